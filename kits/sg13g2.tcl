# SG13G2, 1.2 V devices. Key and value pairs, read and never evaluated.
# Lengths are in um; scale turns them into what an instance line takes.

pdk ihp-sg13g2
limits signoff/bpamp_sg13g2.limits.toml
models ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
sections {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
osdi {ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi}
scale 1e-6
fingers_parameter ng
vdd 1.2

# NGSPICE NAMES
# The model instance inside each kit subcircuit, its operating-point
# parameters and its noise generators.
internal n
noise_separator _
op {id ids gm gm gds gds vth vth vdsat vdss cgg cgg gbd gjd}
thermal {idid ididedge}
flicker {flicker}

# TABLE GRID
vgs {0 1.2 0.02}
vds {0.1 0.2 0.3 0.6}

# DEVICES
# The models compute the diffusion of every finger from w, l and ng.
devices {
    sg13_lv_nmos {
        model sg13_lv_nmos
        type n
        finger_w 10
        fingers 8
        lengths {0.5 1 2 4 8}
    }
    sg13_lv_pmos {
        model sg13_lv_pmos
        type p
        finger_w 10
        fingers 80
        lengths {0.5 1 2 4 8}
    }
}

# PSEUDO-RESISTOR
# Two diode-connected devices back to back, measured at zero bias: the
# channel of one device and the junction of one of its diffusions.
pseudo {
    device sg13_lv_pmos
    w 0.42
    lengths {0.3 0.35 0.4 0.5 1 2 4}
}

capacitor {
    model cap_cmim
    unit_w 8
    unit_l 8
    unit_ff 97.28
}
