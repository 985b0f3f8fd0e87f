# Sizes of the bandpass amplifier on sky130, in um,
# written by arbuno size specs/bpamp.spec --kit sky130 (arbuno/size.tcl); do not edit

kit sky130

pair {
    flavour pfet_01v8_lvt
    w 400
    l 2
    finger_w 10
    fingers 40
}

caparray {
    unit_w 8
    unit_l 8
    c1 101
    c2 1
    cw 1
}

bias {
    ibias_ua 0.1
    branches_ua 0.4
    vref 0.85
    swing 0.25
}

input {
    current_ua 1.7
    vds 0.862
}

tail {
    flavour pfet_01v8
    w 340
    l 2
    finger_w 10
    fingers 34
    current_ua 3.4
    vds 0.606
}

sink {
    flavour nfet_01v8
    w 40
    l 8
    finger_w 10
    fingers 4
    current_ua 2
    vds 0.153
}

degeneration {
    l 89.4
}

cascode_bias {
    resistors 37
}

mirror_bias {
    resistors 23
}

cascode {
    flavour nfet_01v8
    w 10
    l 4
    finger_w 10
    fingers 1
    current_ua 0.3
    vds 0.517
}

mirror {
    flavour pfet_01v8_lvt
    w 10
    l 8
    finger_w 10
    fingers 1
    current_ua 0.3
    vds 0.207
}

mirror_cascode {
    flavour pfet_01v8
    w 10
    l 1
    finger_w 10
    fingers 1
    current_ua 0.3
    vds 0.743
}

pseudo {
    flavour pfet_01v8
    w 0.42
    l 0.35
    elements 1
}

reset {
    flavour pfet_01v8
    w 0.42
    l 0.15
    inverter_n nfet_01v8
    inverter_n_w 0.42
    inverter_p pfet_01v8
    inverter_p_w 0.84
    inverter_l 0.15
}

load {
    cl 46
}

wiring {
    fg_ff 100
    out_ff 50
}
