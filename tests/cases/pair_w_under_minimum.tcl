kit sky130

pair {
    flavour pfet_01v8_lvt
    w 0.41
    l 2
    finger_w 0.41
    fingers 1
}

caparray {
    unit_w 8
    unit_l 8
    c1 100
    c2 1
    cw 1
}
