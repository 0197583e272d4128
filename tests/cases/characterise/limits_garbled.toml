[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/a.lib"
