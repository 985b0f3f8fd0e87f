[[corner]]
name = "tt"
process = "tt"
vdd = 1.8.0
temp = 27
