# Two corners, the second with a comment at the end of a line
[[corner]]
name = "hot"
process = "ss"
vdd = 1.62
temp = 85  # hottest

[[spec]]
name = "gain"
min = 39

[[corner]]
name = "cold"
process = "ff"
vdd = 1.98
temp = -40
cap = "low"
