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
    unit_l 30.01
    c1 100
    c2 1
    cw 1
}
