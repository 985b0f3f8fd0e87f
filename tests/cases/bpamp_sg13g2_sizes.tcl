# Hand-written sizes of the SG13G2 amplifier for arbuno predict, from the
# plan's first cut scaled to 1.2 V, until arbuno size writes them. Lengths in um.

kit sg13g2

pair {
    flavour sg13_lv_pmos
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
    vref 0.55
    swing 0.25
}

input {
    current_ua 1.8
    vds 0.6
}

tail {
    flavour sg13_lv_pmos
    w 20
    l 8
    finger_w 10
    fingers 2
    current_ua 3.6
    vds 0.4
}

sink {
    flavour sg13_lv_nmos
    w 40
    l 8
    finger_w 10
    fingers 4
    current_ua 2.05
    vds 0.15
}

cascode {
    flavour sg13_lv_nmos
    w 10
    l 1
    finger_w 10
    fingers 1
    current_ua 0.25
    vds 0.4
}

mirror {
    flavour sg13_lv_pmos
    w 10
    l 4
    finger_w 10
    fingers 1
    current_ua 0.25
    vds 0.15
}

mirror_cascode {
    flavour sg13_lv_pmos
    w 10
    l 1
    finger_w 10
    fingers 1
    current_ua 0.25
    vds 0.5
}

pseudo {
    flavour sg13_lv_pmos
    w 0.42
    l 4
    elements 1
}

load {
    cl 50
}

wiring {
    fg_ff 100
    out_ff 50
}
