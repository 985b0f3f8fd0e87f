[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27
voltage = 1.8
