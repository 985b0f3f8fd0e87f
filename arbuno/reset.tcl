namespace eval ::arbuno::reset {
    # time constants of the reset that must fit in the reset pulse
    variable settle_count 20
    # largest step at vout that one switch may inject, as a share of the
    # recovery limit; the two switches' steps cancel to first order
    variable inject_share 0.2
    # name, unit, scale from SI, format, description
    variable figures {
        switch_ron_kohm kohm    1e-3    %.1f  "switch on-resistance at zero VDS, gate at 0 V"
        reset_tau_us    us      1e6     %.2f  "slowest settling time constant while reset is high"
        inject_fc       fC      1e15    %.3f  "charge that one switch leaves on its floating node"
        inject_fgp_uv   uV      1e6     %.2f  "step of fgp when reset falls"
        inject_vout_mv  mV      1e3     %.3f  "step at vout from one switch alone"
    }
}

proc ::arbuno::reset::fail {message} {
    error $message {} [list ARBUNO RESET]
}

# FIGURES OF ONE CORNER
# While reset is high the switch's gate is at 0 V and both its terminals
# and its body at vref, so it conducts at VSG = vref and VDS = 0. The fgp
# side is one pole, the switch into C_T. The fgn side is the OTA as a
# follower through the switch: the OTA integrates into C_o (unity-gain
# frequency wu = gm / C_o) and the switch into C_T adds the pole
# wf = 1 / (R C_T), so s^2 + wf s + wu wf = 0. Below wf = 4 wu the pair of
# roots decays at wf / 2.
#
# When reset falls the gate rises from 0 V to vdd and the channel empties.
# At zero drain-source voltage the model gives the drain half of the
# channel's charge, qd, which leaves through the floating node; the table's
# lowest vsg stands for the switch off, where qd is about 2 percent of its
# value at vref at tt. The overlap couples the whole gate step into the node as
# well. The charge sits on C_T, and the loop carries it onto C2, so one
# switch alone moves vout by q / C2. The switch on fgp moves vout up and
# the one on fgn moves it down by as much, so the two cancel to first
# order.
proc ::arbuno::reset::corner_figures {sizes kit corner amplifier {folder ""}} {
    set part [dict get $sizes reset]
    set vref [dict get $sizes bias vref]
    set vdd [dict get $corner vdd]
    set kit_name [dict get $kit name]
    set name [dict get $corner name]
    set device [dict get $part flavour]
    set on [::arbuno::tables::switch_point $kit_name $name $device [dict get $part w] [dict get $part l] $vref $folder]
    set ron [expr {1.0 / [dict get $on g_s]}]
    set off [::arbuno::tables::switch_point $kit_name $name $device [dict get $part w] [dict get $part l] lowest $folder]
    set charge [expr {max(0.0, [dict get $on qd_c] - [dict get $off qd_c]) + [dict get $on cov_f] * $vdd}]

    set ct [dict get $amplifier ct_pf]
    set co [dict get $amplifier co_pf]
    set c2 [expr {[dict get $sizes caparray c2] * [::arbuno::predict::unit_capacitance $kit $corner]}]
    set gm [dict get $amplifier gm_us]
    set tau_p [expr {$ron * $ct}]
    set wu [expr {$gm / $co}]
    set wf [expr {1.0 / ($ron * $ct)}]
    if {$wf < 4 * $wu} {
        set tau_n [expr {2.0 / $wf}]
    } else {
        set tau_n [expr {2.0 / ($wf - sqrt($wf * $wf - 4 * $wu * $wf))}]
    }
    dict create switch_ron_kohm $ron reset_tau_us [expr {max($tau_p, $tau_n)}] inject_fc $charge \
        inject_fgp_uv [expr {$charge / $ct}] inject_vout_mv [expr {$charge / $c2}]
}

# SIZING
# The kit's narrowest switch, at the longest of its lengths whose reset
# settles in the pulse at every corner and whose step stays within its
# share of the recovery limit. A longer switch matches its partner better,
# so the two steps cancel better. The sizes gain reset_choice, a line for
# each length tried, longest first, with the reason it was refused.
proc ::arbuno::reset::size {sizes spec kit} {
    variable settle_count
    variable inject_share
    if {![dict exists $kit switch] || ![dict exists $kit inverter]} {
        fail "kit [dict get $kit name]: switch or inverter: missing, so the reset cannot be sized"
    }
    if {![dict exists $spec recovery_mv]} {
        fail "recovery_mv: missing from the specification, so the reset cannot be sized"
    }
    set limit [expr {[dict get $spec recovery_mv max] * 1e-3}]
    set pulse [expr {[dict get $spec recovery_mv pulse_ms] * 1e-3}]
    set switch [dict get $kit switch]
    set inverter [dict get $kit inverter]
    set amplifiers {}
    foreach corner [dict get $kit corners] {
        dict set amplifiers [dict get $corner name] [::arbuno::predict::corner_figures $sizes $kit $corner]
    }
    set refusals {}
    foreach l [lsort -real -decreasing [dict get $switch lengths]] {
        dict set sizes reset [dict create flavour [dict get $switch device] w [dict get $switch w] l $l \
            inverter_n [dict get $inverter n device] inverter_n_w [dict get $inverter n w] \
            inverter_p [dict get $inverter p device] inverter_p_w [dict get $inverter p w] \
            inverter_l [dict get $inverter n l]]
        set reason ""
        foreach corner [dict get $kit corners] {
            set name [dict get $corner name]
            set figures [corner_figures $sizes $kit $corner [dict get $amplifiers $name]]
            if {[dict get $figures reset_tau_us] * $settle_count > $pulse} {
                set reason [format "l %g: tau %.1f us at %s, over 1/%d of the %g ms pulse" $l \
                    [expr {[dict get $figures reset_tau_us] * 1e6}] $name $settle_count [expr {$pulse * 1e3}]]
                break
            }
            if {[dict get $figures inject_vout_mv] > $inject_share * $limit} {
                set reason [format "l %g: step %.2f mV at %s, over %g of the %g mV limit" $l \
                    [expr {[dict get $figures inject_vout_mv] * 1e3}] $name $inject_share [expr {$limit * 1e3}]]
                break
            }
        }
        if {$reason eq ""} {
            lappend refusals "l $l: kept"
            dict set sizes reset_choice $refusals
            return $sizes
        }
        lappend refusals $reason
    }
    fail "no reset switch length serves: [join $refusals {; }]"
}

# TABLE FOR sizing.txt, one column a corner
proc ::arbuno::reset::report {sizes kit amplifiers {folder ""}} {
    variable figures
    set part [dict get $sizes reset]
    set corners [dict get $kit corners]
    set names [lmap corner $corners { dict get $corner name }]
    set lines {}
    lappend lines [format "Reset switches, %s w %g um l %g um, body on vref; inverter %s %g um and %s %g um at l %g um" \
        [dict get $part flavour] [dict get $part w] [dict get $part l] [dict get $part inverter_p] \
        [dict get $part inverter_p_w] [dict get $part inverter_n] [dict get $part inverter_n_w] [dict get $part inverter_l]]
    lappend lines [format "%-16s %-6s" figure unit][join [lmap name $names { format %11s $name }] ""]
    set results {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict set results $name [corner_figures $sizes $kit $corner [dict get $amplifiers $name] $folder]
    }
    foreach {name unit scale form about} $figures {
        set line [format "%-16s %-6s" $name $unit]
        foreach corner $names {
            append line [format %11s [format $form [expr {[dict get $results $corner $name] * $scale}]]]
        }
        lappend lines $line
    }
    return [list [join $lines \n] $results]
}
