# Sizes of the SKY130 bandpass amplifier, in um.
# Written by hand for now, from the first cut of the plan. The sizing tool
# (arbuno size) will write this file once it exists.
# The file is read as key and value pairs and never evaluated.

kit sky130

pair {
    flavour pfet_01v8_lvt
    w 800
    l 2
    finger_w 10
    fingers 80
}

caparray {
    unit_w 8
    unit_l 8
    c1 100
    c2 1
    cw 1
}
