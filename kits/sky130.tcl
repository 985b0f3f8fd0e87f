# SKY130, 1.8 V devices. Key and value pairs, read and never evaluated.
# Lengths are in um; scale turns them into what an instance line takes.

pdk sky130A
limits signoff/bpamp_sky130.limits.toml
models sky130A/libs.tech/combined/sky130.lib.spice
sections {tt tt ss ss ff ff sf sf fs fs}
scale 1

# CORNER FILES
# The combined library's files for one process corner, with the corner's own
# res and cap settings, which its .lib sections cannot pair freely. The
# signoff decks include the same list. A corner without res or cap takes the
# nominal names. The rescap files exist for low and high paired in any way
# and for typical with typical, so a corner that crosses nom with low or
# high takes the typical pair. They set the wiring's tolerances, the generic
# layers' sheets and the vpp capacitors, which no device of ours reads.
corner_files {
    folder sky130A/libs.tech/combined
    switches {MC_MM_SWITCH 0 MC_PR_SWITCH 0 corner_factor 1 process_mc_factor 1 mismatch_factor 1}
    nominal {res nom cap nom res_set typical cap_set typical}
    paired {low high}
    mismatch_switch MC_MM_SWITCH
    files {
        continuous/parameters_fet_%process%.spice
        continuous/parameters_res_%res%.spice
        continuous/parameters_cap_%cap%.spice
        continuous/models_global.spice
        continuous/models_fet.spice
        continuous/models_bjt.spice
        continuous/models_diodes.spice
        continuous/models_resistors.spice
        continuous/models_capacitors.spice
        corners/%process%.spice
        corners/%process%/specialized_cells.spice
        rescap/res_%res_set%__cap_%cap_set%.spice
        rescap/res_%res_set%__cap_%cap_set%__lin.spice
    }
}
fingers_parameter nf
vdd 1.8

# NGSPICE NAMES
# The model instance inside each kit subcircuit, its operating-point
# parameters and its noise generators.
internal m
noise_separator .
op {id id gm gm gds gds vth vth vdsat vdsat cgg cgg gbd gbd qd qd cgdo cgdo}
thermal {id}
flicker {1overf}

# TABLE GRID
vgs {0.1 1.8 0.02}
vds {0.1 0.2 0.4 0.9}

# DEVICES
# Widths and lengths in um, drawn as the layout draws them: fingers of
# finger_w, with diffusion beside each finger of diffusion_l. l_max, where
# given, is the longest length that the models bin (nshort_model, 20.2 um).
devices {
    nfet_01v8 {
        model sky130_fd_pr__nfet_01v8
        type n
        finger_w 10
        fingers 8
        lengths {0.5 1 2 4 8}
        diffusion_l 0.29
        l_max 20.2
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
# Two diode-connected devices back to back, measured at zero bias: the
# channel of one device and the junction of one of its diffusions. The
# amplifier puts every body on vref; at zero bias every terminal and the
# body sit at one voltage, so the table holds for that too.
pseudo {
    device pfet_01v8
    w 0.42
    lengths {0.3 0.35 0.4 0.5 1 2 4}
}

# RESET SWITCH AND ITS INVERTER
# The switch joins a floating node to its reference with its body on vref.
# The tables measure it at zero drain-source voltage over the gate grid, at
# each length that the sizer may choose, at the kit's narrowest width.
switch {
    device pfet_01v8
    w 0.42
    lengths {0.15 0.25 0.5 1}
}
inverter {
    n {device nfet_01v8 w 0.42 l 0.15}
    p {device pfet_01v8 w 0.84 l 0.15}
}

# UNIT CAPACITOR
# C = area_ff (w + edge) (l + edge) in fF, from the kit's model, with the
# values of its cap corners.
capacitor {
    model sky130_fd_pr__cap_mim_m3_1
    unit_w 8
    unit_l 8
    unit_ff 132.8
    area_ff {nominal 2.0 high 2.23 low 1.78}
    edge {nominal 0.15 high 0.245 low 0.055}
    pitch_x 11.0
    pitch_y 9.54
}

# DEGENERATION RESISTOR
# R = sheet (l + length_extra) / width_effective + head, the kit model's
# own equation at its nominal temperature. The res corners move the sheet.
# The xhigh_po model is avoided because its voltage coefficient has a
# second, non-physical root that ngspice's gmin stepping can land in.
resistor {
    model sky130_fd_pr__res_high_po_0p35
    w 0.35
    sheet 325
    sheet_high 370
    sheet_low 277
    length_extra 0.247
    width_effective 0.3262
    head 718
    tc1 0.514e-3
    tnom 30
}

# BIAS DEVICES
# The reference units mirror ibias into the bias branches.
bias {
    reference {device nfet_01v8 w 2 l 8}
}

# OUTLINES OF THE DRAWN CELLS
# Measured on the cells of layout/sky130/ for the area estimate: each
# array's margin beyond its slots, outline per um2 of gate for the pair and
# the OTA, per device for the reset and pseudo-resistor cell, the resistor
# strips' pitch, length beyond l and ring, and CL's pitch, the block of
# one unit with its bus and edge, and the widest and tallest block that
# fits over the resistors.
outline {
    array_margin_x 6.0
    array_margin_y -1.18
    pair_per_gate 4.765
    ota_per_gate 2.06
    pseudo_per_device 34
    resistor_pitch 1.0
    resistor_extra 4.16
    resistor_margin 548
    load_pitch_x 9.85
    load_pitch_y 8.84
    load_block_w 11.36
    load_block_h 10.74
    load_width_most 165
    load_height_most 45
}
