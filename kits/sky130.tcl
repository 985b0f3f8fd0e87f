# SKY130, 1.8 V devices. Key and value pairs, read and never evaluated.
# Lengths are in um; scale turns them into what an instance line takes.

pdk sky130A
limits signoff/bpamp_sky130.limits.toml
models sky130A/libs.tech/combined/sky130.lib.spice
sections {tt tt ss ss ff ff sf sf fs fs}
scale 1
fingers_parameter nf
vdd 1.8

# NGSPICE NAMES
# The model instance inside each kit subcircuit, its operating-point
# parameters and its noise generators.
internal m
noise_separator .
op {id id gm gm gds gds vth vth vdsat vdsat cgg cgg gbd gbd}
thermal {id}
flicker {1overf}

# TABLE GRID
vgs {0.1 1.8 0.02}
vds {0.1 0.2 0.4 0.9}

# DEVICES
# Widths and lengths in um, drawn as the layout draws them: fingers of
# finger_w, with diffusion beside each finger of diffusion_l.
devices {
    nfet_01v8 {
        model sky130_fd_pr__nfet_01v8
        type n
        finger_w 10
        fingers 8
        lengths {0.5 1 2 4 8}
        diffusion_l 0.29
    }
    pfet_01v8 {
        model sky130_fd_pr__pfet_01v8
        type p
        finger_w 10
        fingers 8
        lengths {0.5 1 2 4 8}
        diffusion_l 0.29
    }
    pfet_01v8_lvt {
        model sky130_fd_pr__pfet_01v8_lvt
        type p
        finger_w 10
        fingers 80
        lengths {0.5 1 2 4 8}
        diffusion_l 0.29
    }
}

# PSEUDO-RESISTOR
# Two diode-connected devices back to back, each body on its own source,
# measured at zero bias.
pseudo {
    device pfet_01v8
    w 0.42
    lengths {1 2 4 10}
}

capacitor {
    model sky130_fd_pr__cap_mim_m3_1
    unit_w 8
    unit_l 8
    unit_ff 132.8
}
