# Three corners and rows of each kind that the crossing study meets
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.98
temp = -40

[[spec]]
name = "gain"
figure = "ac.gain_db"
cell = "bpamp"
min = 39
max = 41
unit = "dB"
about = "Midband gain # in dB"

[[spec]]
name = "current"
figure = "op.idd_ua"
max = 1e999
unit = "uA"

[[spec]]
name = "fg_offset"
figure = "op.fg_offset_mv"
max = 5
unit = "mV"
corners = ["tt", "hot"]  # not cold
reason = "the reset sets the floating nodes at -40 C"

[[spec]]
name = "f_low"
figure = "ac.f_low_hz"
max = 20
stretch = true
unit = "Hz"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 39
max = 41
samples = 30
unit = "dB"

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 1
unit = "%"

[[spec]]
name = "area"
figure = "bpamp.area_um2"
max = 80000
unit = "um2"
