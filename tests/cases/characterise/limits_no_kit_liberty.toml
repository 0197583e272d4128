[[corner]]
name = "hot"
process = "tt"
vdd = 0.9
temp = 25
lib = ["lib/a.lib"]
