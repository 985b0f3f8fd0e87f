set pseudo_p_flavours {pfet_01v8 pfet_01v8_lvt}
set pseudo_n_flavours {nfet_01v8}

# The cell spans most of the 50 um gap under the input pair, so fgp and fgn
# come out near the two capacitor arrays.
set pseudo_width 44.0

# HEIGHTS
# Fixed levels from the bottom edge, in um. Everything above the switch row
# follows from the devices' own shapes.
set pseudo_ring 0.6
set pseudo_vref_y 0.7 ;# metal3 bus joining both wells' taps
set pseudo_well_y 1.0
set pseudo_tap_y {1.25 1.85}
set pseudo_resetb_y 1.7 ;# metal3 bus to both switch gates
set pseudo_bus_w 0.4

# Checks one device's flavour and size and returns {flavour w l}
proc pseudo_device {path part section flavour_key w_key l_key flavours kind} {
    set flavour [dict get $part $flavour_key]
    if {$flavour ni $flavours} {
        error "$path: $section.$flavour_key: $flavour is not $kind device of the kit ([join $flavours {, }])"
    }
    set defaults [sky130::sky130_fd_pr__${flavour}_defaults]
    set w [dict get $part $w_key]
    set l [dict get $part $l_key]
    if {$w < [dict get $defaults wmin]} {
        error "$path: $section.$w_key: $w um is under the kit's minimum width of [dict get $defaults wmin] um for $flavour"
    }
    if {$l < [dict get $defaults lmin]} {
        error "$path: $section.$l_key: $l um is under the kit's minimum length of [dict get $defaults lmin] um for $flavour"
    }
    return [list $flavour $w $l]
}

proc pseudo_check {path sizes} {
    global pseudo_p_flavours pseudo_n_flavours
    ::arbuno::sizes::require $path $sizes {pseudo reset}
    set pseudo [dict get $sizes pseudo]
    set reset [dict get $sizes reset]
    set devices [dict create]
    dict set devices elements [::arbuno::sizes::whole $path pseudo.elements [dict get $pseudo elements] 1]
    dict set devices chain [pseudo_device $path $pseudo pseudo flavour w l $pseudo_p_flavours "a p-channel"]
    dict set devices switch [pseudo_device $path $reset reset flavour w l $pseudo_p_flavours "a p-channel"]
    dict set devices inverter_p [pseudo_device $path $reset reset inverter_p inverter_p_w inverter_l \
        $pseudo_p_flavours "a p-channel"]
    dict set devices inverter_n [pseudo_device $path $reset reset inverter_n inverter_n_w inverter_l \
        $pseudo_n_flavours "an n-channel"]
    return $devices
}

# Shape of one generated device around its origin: the diffusion box, the
# centres of its two contact strips, the metal1 gate pad, the poly's height
# and, for a p-channel device, its n-well.
proc pseudo_shape {cell diffusion} {
    lassign [::draw::extent $cell $diffusion] x1 y1 x2 y2
    lassign [::draw::extent $cell ${diffusion}c] contact_x1 - contact_x2 -
    lassign [::draw::extent $cell polycont] pad_x1 pad_y1 pad_x2 pad_y2
    lassign [::draw::extent $cell poly] - poly_y1 - poly_y2
    set shape [dict create \
        cell $cell \
        diff [list $x1 $y1 $x2 $y2] \
        left [expr {$contact_x1 + 0.085}] \
        right [expr {$contact_x2 - 0.085}] \
        pad [list [expr {$pad_x1 - 0.06}] [expr {$pad_y1 - 0.03}] [expr {$pad_x2 + 0.06}] [expr {$pad_y2 + 0.03}]] \
        poly [list $poly_y1 $poly_y2]]
    if {$diffusion eq "pdiff"} {
        dict set shape well [::draw::extent $cell nwell]
    }
    return $shape
}

proc pseudo_up {value} {
    return [expr {ceil($value * 100 - 1e-6) / 100.0}]
}

# A via1 on a contact strip, with the metal1 under it widened to the via
proc pseudo_strip_via {x y} {
    ::draw::via metal1 $x $y 0.26 0.36
    ::draw::via via1 $x $y 0.26 0.3
    ::draw::via metal2 $x $y 0.3 0.36
}

proc pseudo_label {name layer x1 y1 x2 y2} {
    ::draw::area $x1 $y1 $x2 $y2
    label $name c $layer
}

# One side: the chain in a row, the switch centred under it, the n-tap strip
# along the bottom of the well. Both sides are drawn by this proc, so they
# differ by a shift alone. Returns the x of the fg line, of the low line
# (vref or vout) and of the tap's riser.
proc pseudo_side {side x0 rows chain switch elements} {
    global pseudo_vref_y pseudo_well_y pseudo_tap_y pseudo_resetb_y
    dict with rows {}
    set upper [string toupper $side]
    set pitch [dict get $chain pitch]
    lassign [dict get $chain diff] - chain_diff_y1 - chain_diff_y2
    lassign [dict get $chain pad] pad_x1 pad_y1 pad_x2 pad_y2
    set left [dict get $chain left]
    set right [dict get $chain right]
    set strip_y [expr {$chain_y + ($chain_diff_y1 + $chain_diff_y2) / 2.0}]

    # CHAIN
    set x [list]
    for {set index 0} {$index < 2 * $elements} {incr index} {
        lappend x [expr {$x0 + $index * $pitch}]
    }
    for {set element 1} {$element <= $elements} {incr element} {
        set xa [lindex $x [expr {2 * $element - 2}]]
        set xb [lindex $x [expr {2 * $element - 1}]]
        ::draw::place [dict get $chain cell] $xa $chain_y XPR${upper}${element}A
        ::draw::place [dict get $chain cell] $xb $chain_y XPR${upper}${element}B

        # both gates on the shared inner diffusion
        ::draw::rect metal1 [expr {$xa + $pad_x1}] [expr {$chain_y + $pad_y1}] \
            [expr {$xb + $pad_x2}] [expr {$chain_y + $pad_y2}]
        ::draw::rect metal1 [expr {$xa + $right - 0.115}] [expr {$chain_y + $chain_diff_y1}] \
            [expr {$xb + $left + 0.115}] [expr {$chain_y + $pad_y2}]
        pseudo_label pr${side}${element}m metal1 [expr {$xa + $right - 0.115}] [expr {$chain_y + $chain_diff_y1}] \
            [expr {$xb + $left + 0.115}] [expr {$chain_y + $chain_diff_y2}]

        # next element
        if {$element < $elements} {
            set xn [lindex $x [expr {2 * $element}]]
            ::draw::rect metal1 [expr {$xb + $right - 0.115}] [expr {$chain_y + $chain_diff_y1}] \
                [expr {$xn + $left + 0.115}] [expr {$chain_y + $chain_diff_y2}]
            pseudo_label pr${side}${element} metal1 [expr {$xb + $right - 0.115}] [expr {$chain_y + $chain_diff_y1}] \
                [expr {$xn + $left + 0.115}] [expr {$chain_y + $chain_diff_y2}]
        }
    }
    set fg_x [expr {[lindex $x 0] + $left}]
    set low_x [expr {[lindex $x end] + $right}]

    # SWITCH
    set switch_x [expr {($fg_x + $low_x) / 2.0 - ([dict get $switch left] + [dict get $switch right]) / 2.0}]
    ::draw::place [dict get $switch cell] $switch_x $switch_y XSW$upper
    lassign [dict get $switch diff] - switch_diff_y1 - switch_diff_y2
    set switch_strip_y [expr {$switch_y + ($switch_diff_y1 + $switch_diff_y2) / 2.0}]
    set switch_fg_x [expr {$switch_x + [dict get $switch left]}]
    set switch_low_x [expr {$switch_x + [dict get $switch right]}]

    # fg and low lines on metal2, the fg line up to the top edge
    pseudo_strip_via $fg_x $strip_y
    pseudo_strip_via $switch_fg_x $switch_strip_y
    ::draw::rect metal2 [expr {$fg_x - 0.15}] [expr {$switch_strip_y - 0.18}] [expr {$fg_x + 0.15}] $height
    ::draw::rect metal2 [expr {$fg_x - 0.15}] [expr {$switch_strip_y - 0.18}] \
        [expr {$switch_fg_x + 0.13}] [expr {$switch_strip_y + 0.18}]
    pseudo_strip_via $low_x $strip_y
    pseudo_strip_via $switch_low_x $switch_strip_y
    ::draw::rect metal2 [expr {$low_x - 0.15}] 0 [expr {$low_x + 0.15}] [expr {$strip_y + 0.18}]
    ::draw::rect metal2 [expr {$switch_low_x - 0.13}] [expr {$switch_strip_y - 0.18}] \
        [expr {$low_x + 0.15}] [expr {$switch_strip_y + 0.18}]

    # switch gate down to the resetb bus
    lassign [dict get $switch pad] gate_x1 gate_y1 gate_x2 gate_y2
    set gate_x [expr {$switch_x + ($gate_x1 + $gate_x2) / 2.0}]
    set via_y [expr {$switch_y + $gate_y1 - 0.3}]
    ::draw::rect metal1 [expr {$switch_x + $gate_x1}] [expr {$via_y - 0.18}] \
        [expr {$switch_x + $gate_x2}] [expr {$switch_y + $gate_y2}]
    ::draw::via via1 $gate_x $via_y 0.26 0.3
    ::draw::rect metal2 [expr {$gate_x - 0.14}] [expr {$pseudo_resetb_y - 0.185}] \
        [expr {$gate_x + 0.14}] [expr {$via_y + 0.18}]
    ::draw::via via2 $gate_x $pseudo_resetb_y 0.28 0.28

    # WELL AND TAP
    lassign [dict get $chain well] - - - chain_well_y2
    set well_x1 [expr {[lindex $x 0] + [lindex [dict get $chain well] 0] - 0.2}]
    set well_x2 [expr {[lindex $x end] + [lindex [dict get $chain well] 2] + 0.2}]
    ::draw::rect nwell $well_x1 $pseudo_well_y $well_x2 [expr {$chain_y + $chain_well_y2 + 0.2}]
    lassign $pseudo_tap_y tap_y1 tap_y2
    ::draw::tap nsubdiff nsubdiffcont [expr {$well_x1 + 0.25}] $tap_y1 [expr {$well_x2 - 0.25}] $tap_y2
    set tap_x [expr {$well_x1 + 0.6}]
    set tap_y [expr {($tap_y1 + $tap_y2) / 2.0}]
    ::draw::via via1 $tap_x $tap_y 0.26 0.3
    ::draw::rect metal2 [expr {$tap_x - 0.14}] [expr {$pseudo_vref_y - 0.185}] [expr {$tap_x + 0.14}] [expr {$tap_y + 0.18}]
    ::draw::via via2 $tap_x $pseudo_vref_y 0.28 0.28

    return [list $fg_x $low_x $tap_x]
}

proc bpamp_pseudo_draw {path sizes} {
    global pseudo_width pseudo_ring pseudo_vref_y pseudo_tap_y pseudo_resetb_y pseudo_bus_w
    set devices [pseudo_check $path $sizes]
    set elements [dict get $devices elements]

    # DEVICES
    set shapes [dict create]
    foreach {role top bottom diffusion} {
        chain 1 0 pdiff
        switch 0 1 pdiff
        inverter_p 0 1 pdiff
        inverter_n 1 0 ndiff
    } {
        lassign [dict get $devices $role] flavour w l
        set cell [::draw::device bpamp_pseudo sky130_fd_pr__$flavour \
            w $w l $l nf 1 guard 0 full_metal 1 topc $top botc $bottom]
        dict set shapes $role [pseudo_shape $cell $diffusion]
    }
    set chain [dict get $shapes chain]
    set switch [dict get $shapes switch]
    set pfet [dict get $shapes inverter_p]
    set nfet [dict get $shapes inverter_n]
    lassign [dict get $chain diff] chain_diff_x1 chain_diff_y1 chain_diff_x2 chain_diff_y2
    lassign [dict get $chain poly] poly_y1 -
    lassign [dict get $chain well] chain_well_x1 - chain_well_x2 chain_well_y2
    dict set chain pitch [pseudo_up [expr {$chain_diff_x2 - $chain_diff_x1 + 0.37}]]
    lassign [dict get $switch diff] - switch_diff_y1 - switch_diff_y2
    lassign [dict get $switch pad] - switch_pad_y1 - -
    lassign [dict get $switch poly] - switch_poly_y2
    lassign [dict get $nfet diff] - nfet_diff_y1 - nfet_diff_y2
    lassign [dict get $nfet pad] nfet_pad_x1 nfet_pad_y1 nfet_pad_x2 nfet_pad_y2
    lassign [dict get $nfet poly] - nfet_poly_y2
    lassign [dict get $pfet diff] pfet_diff_x1 pfet_diff_y1 - pfet_diff_y2
    lassign [dict get $pfet pad] - pfet_pad_y1 - pfet_pad_y2
    lassign [dict get $pfet poly] pfet_poly_y1 -
    lassign [dict get $pfet well] - pfet_well_y1 pfet_well_x2 pfet_well_y2

    # ROWS
    # The switch's gate via must clear the tap strip's metal1 by 0.14 um.
    lassign $pseudo_tap_y - tap_y2
    set switch_y [pseudo_up [expr {$tap_y2 - 0.1 + 0.14 + 0.48 - $switch_pad_y1}]]
    set chain_y [pseudo_up [expr {max($switch_y + $switch_diff_y2 - $chain_diff_y1 + 0.5, $switch_y + $switch_poly_y2 - $poly_y1 + 0.3)}]]

    # INVERTER SHAPE
    # Relative to the inverter's axis. The vdd tap stands left of the pfet.
    # The resetb riser is placed on the cell's axis, so both switch gates see
    # the same wire.
    set tap_h [expr {max($pfet_diff_y2 - $pfet_diff_y1, 0.6)}]
    set vdd_x2 [expr {$pfet_diff_x1 - 0.3}]
    set vdd_x1 [expr {$vdd_x2 - 0.6}]
    set vdd_well [list [expr {$vdd_x1 - 0.25}] [expr {min($pfet_well_y1, $pfet_diff_y1 - 0.25)}] \
        $pfet_well_x2 [expr {max($pfet_well_y2, $pfet_diff_y1 + $tap_h + 0.25)}]]
    set bar_x1 [expr {max([dict get $nfet right], [dict get $pfet right]) + 0.115 + 0.2}]
    set bar_x2 [expr {$bar_x1 + 0.32}]
    set riser [expr {($bar_x1 + $bar_x2) / 2.0}]
    set reach [expr {max($riser - [lindex $vdd_well 0], [lindex $vdd_well 2] - $riser)}]
    set n_y [pseudo_up [expr {$pseudo_ring + 0.3 - $nfet_diff_y1}]]
    set p_y [pseudo_up [expr {max($n_y + $nfet_diff_y2 + 0.4 - [lindex $vdd_well 1], $n_y + $nfet_poly_y2 + 0.25 - $pfet_poly_y1)}]]

    # OUTLINE
    set height [expr {max($chain_y + $chain_well_y2 + 0.2, $p_y + [lindex $vdd_well 3]) + 0.3 + $pseudo_ring}]
    set height [expr {ceil($height * 10 - 1e-6) / 10.0}]
    set rows [dict create switch_y $switch_y chain_y $chain_y height $height]
    set margin 1.0
    set side_w [expr {(2 * $elements - 1) * [dict get $chain pitch] + $chain_well_x2 - $chain_well_x1 + 0.4}]
    set width [expr {max($pseudo_width, ceil(2 * ($margin + $side_w + 1.5 + $reach)))}]

    # SIDES
    set p_x0 [expr {$margin - $chain_well_x1 + 0.2}]
    set n_x0 [expr {$width - $p_x0 - (2 * $elements - 1) * [dict get $chain pitch]}]
    lassign [pseudo_side p $p_x0 $rows $chain $switch $elements] fgp_x vref_x tap_p_x
    lassign [pseudo_side n $n_x0 $rows $chain $switch $elements] fgn_x vout_x tap_n_x
    ::draw::via via2 $vref_x $pseudo_vref_y 0.28 0.28

    # INVERTER
    set xc [expr {$width / 2.0 - $riser}]
    ::draw::place [dict get $nfet cell] $xc $n_y XINVN
    ::draw::place [dict get $pfet cell] $xc $p_y XINVP

    # vdd tap and well
    set vdd_y1 [expr {$p_y + $pfet_diff_y1}]
    set vdd_y2 [expr {$vdd_y1 + $tap_h}]
    ::draw::tap nsubdiff nsubdiffcont [expr {$xc + $vdd_x1}] $vdd_y1 [expr {$xc + $vdd_x2}] $vdd_y2
    lassign $vdd_well x1 y1 x2 y2
    ::draw::rect nwell [expr {$xc + $x1}] [expr {$p_y + $y1}] [expr {$xc + $x2}] [expr {$p_y + $y2}]
    ::draw::rect metal1 [expr {$xc + $vdd_x2 - 0.1}] $vdd_y1 [expr {$xc + [dict get $pfet left] + 0.115}] \
        [expr {$p_y + $pfet_diff_y2}]

    # gates
    ::draw::rect metal1 [expr {$xc + $nfet_pad_x1}] [expr {$n_y + $nfet_pad_y1}] [expr {$xc + $nfet_pad_x2}] [expr {$p_y + $pfet_pad_y2}]
    set reset_y [expr {($n_y + $nfet_pad_y2 + $p_y + $pfet_pad_y1) / 2.0}]
    ::draw::via via1 $xc $reset_y 0.26 0.3
    ::draw::rect metal2 [expr {$xc - 0.15}] 0 [expr {$xc + 0.15}] [expr {max($reset_y + 0.18, $pseudo_ring)}]

    # drains to resetb
    set n_strip_y [expr {$n_y + ($nfet_diff_y1 + $nfet_diff_y2) / 2.0}]
    ::draw::rect metal1 [expr {$xc + [dict get $nfet right] - 0.115}] [expr {$n_y + $nfet_diff_y1}] \
        [expr {$xc + $bar_x2}] [expr {$n_y + $nfet_diff_y2}]
    ::draw::rect metal1 [expr {$xc + [dict get $pfet right] - 0.115}] [expr {$p_y + $pfet_diff_y1}] \
        [expr {$xc + $bar_x2}] [expr {$p_y + $pfet_diff_y2}]
    ::draw::rect metal1 [expr {$xc + $bar_x1}] [expr {min($n_y + $nfet_diff_y1, $n_strip_y - 0.18)}] \
        [expr {$xc + $bar_x2}] [expr {$p_y + $pfet_diff_y2}]
    set riser_x [expr {$xc + $riser}]
    ::draw::via via1 $riser_x $n_strip_y 0.26 0.3
    ::draw::rect metal2 [expr {$riser_x - 0.14}] [expr {min($n_strip_y - 0.18, $pseudo_resetb_y - 0.185)}] \
        [expr {$riser_x + 0.14}] [expr {max($n_strip_y + 0.18, $pseudo_resetb_y + 0.185)}]
    ::draw::via via2 $riser_x $pseudo_resetb_y 0.28 0.28

    # sources
    set vss_x [expr {$xc + [dict get $nfet left]}]
    ::draw::rect metal1 [expr {$vss_x - 0.115}] [expr {$pseudo_ring / 2.0}] [expr {$vss_x + 0.115}] [expr {$n_y + $nfet_diff_y2}]
    set vdd_x [expr {$xc + ($vdd_x1 + $vdd_x2) / 2.0}]
    set vdd_y [expr {($vdd_y1 + $vdd_y2) / 2.0}]
    ::draw::via via1 $vdd_x $vdd_y 0.26 0.3
    ::draw::rect metal2 [expr {$vdd_x - 0.15}] 0 [expr {$vdd_x + 0.15}] [expr {$vdd_y + 0.18}]
    set vss_pin_x [expr {$xc + $bar_x2 + 0.8}]
    ::draw::via via1 $vss_pin_x [expr {$pseudo_ring / 2.0}] 0.26 0.3
    ::draw::rect metal2 [expr {$vss_pin_x - 0.15}] 0 [expr {$vss_pin_x + 0.15}] $pseudo_ring

    # BUSES
    set half [expr {$pseudo_bus_w / 2.0}]
    ::draw::rect metal3 [expr {$tap_p_x - 0.2}] [expr {$pseudo_vref_y - $half}] \
        [expr {$tap_n_x + 0.2}] [expr {$pseudo_vref_y + $half}]
    # The resetb bus runs under the whole of both sides, so each fg line sees
    # the same stretch of it.
    ::draw::rect metal3 [expr {$fgp_x - 0.5}] [expr {$pseudo_resetb_y - $half}] \
        [expr {$vout_x + 0.5}] [expr {$pseudo_resetb_y + $half}]
    pseudo_label resetb metal3 [expr {$riser_x - 0.14}] [expr {$pseudo_resetb_y - $half}] \
        [expr {$riser_x + 0.14}] [expr {$pseudo_resetb_y + $half}]

    # SUBSTRATE RING
    ::draw::ring psubdiff psubdiffcont 0 0 $width $height

    # PORTS
    set top [expr {$height - $pseudo_ring}]
    ::draw::pin fgp metal2 [expr {$fgp_x - 0.15}] $top [expr {$fgp_x + 0.15}] $height
    ::draw::pin fgn metal2 [expr {$fgn_x - 0.15}] $top [expr {$fgn_x + 0.15}] $height
    foreach {net x} [list vout $vout_x vref $vref_x reset $xc vdd $vdd_x vss $vss_pin_x] {
        ::draw::pin $net metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $pseudo_ring
    }

    puts "bpamp_pseudo: $elements-element chains, outline $width x $height um"
}
