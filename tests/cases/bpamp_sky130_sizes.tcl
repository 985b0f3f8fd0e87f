# Hand-written sizes of the SKY130 amplifier for arbuno predict, from the
# plan's first cut, until arbuno size writes them. Lengths in um.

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

bias {
    ibias_ua 0.1
    branches_ua 0.3
    vref 0.6
    swing 0.25
}

input {
    current_ua 1.8
    vds 0.7
}

tail {
    flavour pfet_01v8
    w 20
    l 8
    finger_w 10
    fingers 2
    current_ua 3.6
    vds 0.89
}

sink {
    flavour nfet_01v8
    w 40
    l 8
    finger_w 10
    fingers 4
    current_ua 2.05
    vds 0.2
}

cascode {
    flavour nfet_01v8
    w 10
    l 1
    finger_w 10
    fingers 1
    current_ua 0.25
    vds 0.4
}

mirror {
    flavour pfet_01v8
    w 10
    l 4
    finger_w 10
    fingers 1
    current_ua 0.25
    vds 0.2
}

mirror_cascode {
    flavour pfet_01v8
    w 10
    l 1
    finger_w 10
    fingers 1
    current_ua 0.25
    vds 0.9
}

pseudo {
    flavour pfet_01v8
    w 0.42
    l 0.35
    elements 1
}

load {
    cl 38
}

wiring {
    fg_ff 100
    out_ff 50
}
