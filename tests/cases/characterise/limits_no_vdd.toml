[[corner]]
name = "tt"
process = "tt"
temp = 25
lib = ["lib/a.lib"]
