kind = "analog"

[[corner]]
name = "tt"
process = "tt"
temp = 27
