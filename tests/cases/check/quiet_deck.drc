# A deck that runs to the end and writes nothing.
puts "nothing to report"
