# A deck that stops before it writes its summary, as a crashed run would.
raise "deck stopped on purpose"
