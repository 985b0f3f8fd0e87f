kit sky130

pair {
    flavour pfet_01v8_lvt
    w 4
    l 0.5
    finger_w 0.5
    fingers 8
}

caparray {
    unit_w 8
    unit_l 8
    c1 100
    c2 1
    cw 1
}
