namespace eval ::arbuno::ota {
    # sizing margins, printed with the results
    variable noise_share 0.9        ;# of the noise limit, at the worst corner
    variable supply_share 0.9       ;# of the supply limit
    variable area_share 0.9         ;# of the area limit
    variable f_high_share 1.2       ;# times the lowest upper corner
    variable saturation 0.05        ;# V above vdsat for every stacked device
    variable window_least 0.2       ;# V of vref window, at the worst corner
    variable branch_share 0.15      ;# of the sink current, at least
    variable pseudo_thermal 2.5     ;# thermal voltages across each pseudo device at full swing
    variable beta_least 0.01        ;# DC feedback fraction of the fgn chain, at the worst corner
    variable routing 1.25           ;# area factor for the channels between cells
}

proc ::arbuno::ota::fail {message} {
    error $message {} [list ARBUNO SIZE]
}

proc ::arbuno::ota::fingers_w {kit flavour fingers} {
    expr {[dict get [::arbuno::kit::device $kit $flavour] finger_w] * $fingers}
}

proc ::arbuno::ota::part {kit flavour l fingers current vds} {
    set device [::arbuno::kit::device $kit $flavour]
    dict create flavour $flavour w [fingers_w $kit $flavour $fingers] l $l \
        finger_w [dict get $device finger_w] fingers $fingers current_ua $current vds $vds
}

proc ::arbuno::ota::row {table kit part {vds ""}} {
    if {$vds eq ""} { set vds [dict get $part vds] }
    ::arbuno::tables::lookup $table [dict get $part flavour] [dict get $part l] $vds id_w \
        [expr {[dict get $part current_ua] * 1e-6 / [dict get $part w]}]
}

# STEP 3: CURRENTS
# Every current is a whole number of ibias units, because each device of the
# bias is one unit.
proc ::arbuno::ota::currents {spec} {
    variable supply_share
    variable branch_share
    set unit [dict get $spec ibias_ua]
    set budget [expr {$supply_share * [dict get $spec supply_ua max]}]
    set bias_units 5                ;# ibias itself and the four branches fed from vdd
    set tail 0
    for {set branch 1} {$branch < 1000} {incr branch} {
        set tail [expr {int(floor(($budget / $unit - $bias_units - 2 * $branch) / 2.0)) * 2}]
        if {$tail < 2} {
            fail "supply_ua: [dict get $spec supply_ua max] uA leaves no tail current after the bias branches"
        }
        set sink [expr {$tail / 2 + $branch}]
        if {$branch >= $branch_share * $sink} break
    }
    dict create unit $unit tail [expr {$tail * $unit}] pair [expr {$tail / 2 * $unit}] \
        sink [expr {$sink * $unit}] branch [expr {$branch * $unit}] \
        units [dict create tail $tail sink $sink branch $branch] \
        bias [expr {$bias_units * $unit}] total [expr {($tail + 2 * $branch + $bias_units) * $unit}]
}

# HEADROOM AT ONE CORNER
# Lowest and highest vref that keep every stacked device at vdsat plus the
# margin, with the output at vref plus and minus the swing.
proc ::arbuno::ota::headroom {sizes kit corner} {
    variable saturation
    set table [::arbuno::tables::corner [dict get $kit name] [dict get $corner name]]
    set vdd [dict get $corner vdd]
    set swing [dict get $sizes bias swing]
    foreach name {tail sink cascode mirror mirror_cascode} {
        set $name [row $table $kit [dict get $sizes $name]]
    }
    set pair_part [dict get $sizes pair]
    dict set pair_part current_ua [dict get $sizes input current_ua]
    set pair [row $table $kit $pair_part [dict get $sizes input vds]]
    set r [::arbuno::predict::resistance $kit $corner [dict get $sizes degeneration l]]
    set unit_drop [expr {[dict get $sizes bias ibias_ua] * 1e-6 * $r}]
    set drop [expr {[dict get $sizes sink current_ua] * 1e-6 * $r}]
    set fold [expr {[dict get $sizes cascode_bias resistors] * $unit_drop}]
    set top [expr {[dict get $sizes mirror_bias resistors] * $unit_drop}]

    set lows [dict create \
        output [expr {$fold + [dict get $cascode vdsat] + $saturation + $swing}] \
        pair [expr {$fold + [dict get $pair vdsat] + $saturation - [dict get $pair vgs]}]]
    set highs [dict create \
        tail [expr {$vdd - [dict get $tail vdsat] - $saturation - [dict get $pair vgs]}] \
        mirror [expr {$vdd - $top - [dict get $mirror_cascode vdsat] - $saturation - $swing}]]
    if {$top < [dict get $mirror vdsat] + $saturation} {
        dict set highs mirror -1e9
    }
    # The p-side cascode's drain is the top mirror's gate, one VSG under vdd
    # whatever vref is, so a mirror that leaves it too little room closes
    # the window outright.
    set diode_vds [::arbuno::predict::diode_vds $sizes $kit $corner [dict get $mirror vgs]]
    if {$diode_vds < [dict get $cascode vdsat] + $saturation} {
        dict set highs diode -1e9
    }
    dict create lows $lows highs $highs pair_vsg [dict get $pair vgs] fold $fold drop $drop top $top \
        sink_vds [expr {$fold - $drop}] sink_vdsat [dict get $sink vdsat] mirror_vds $top mirror_vdsat [dict get $mirror vdsat] \
        diode_vds $diode_vds
}

# Each device's VDS at the typical corner, from the headroom with vref set,
# kept inside the tables' VDS grid. The small-signal figures are read there.
proc ::arbuno::ota::operating_vds {sizes kit} {
    set corner [lindex [dict get $kit corners] 0]
    set room [headroom $sizes $kit $corner]
    set grid [dict get $kit vds]
    set least [::tcl::mathfunc::min {*}$grid]
    set most [::tcl::mathfunc::max {*}$grid]
    set vref [dict get $sizes bias vref]
    set vdd [dict get $corner vdd]
    set fold [dict get $room fold]
    set values [dict create \
        input [expr {$vref + [dict get $room pair_vsg] - $fold}] \
        tail [expr {$vdd - $vref - [dict get $room pair_vsg]}] \
        sink [dict get $room sink_vds] \
        cascode [expr {$vref - $fold}] \
        mirror [dict get $room mirror_vds] \
        mirror_cascode [expr {$vdd - [dict get $room top] - $vref}]]
    dict for {name value} $values {
        dict set sizes $name vds [expr {round(min($most, max($least, $value)) * 1000) / 1000.0}]
    }
    return $sizes
}

# Units of the degeneration resistor under each cascode gate, the fewest
# that leave the sinks and the top mirror their vdsat plus the margin at
# every corner.
proc ::arbuno::ota::chains {sizes kit} {
    variable saturation
    set sink_units [expr {int(round([dict get $sizes sink current_ua] / [dict get $sizes bias ibias_ua]))}]
    set extra 1
    set top 1
    foreach corner [dict get $kit corners] {
        set table [::arbuno::tables::corner [dict get $kit name] [dict get $corner name]]
        set r [::arbuno::predict::resistance $kit $corner [dict get $sizes degeneration l]]
        set unit_drop [expr {[dict get $sizes bias ibias_ua] * 1e-6 * $r}]
        set sink [row $table $kit [dict get $sizes sink]]
        set mirror [row $table $kit [dict get $sizes mirror]]
        set extra [expr {max($extra, int(ceil(([dict get $sink vdsat] + $saturation) / $unit_drop)))}]
        set top [expr {max($top, int(ceil(([dict get $mirror vdsat] + $saturation) / $unit_drop)))}]
    }
    dict set sizes cascode_bias resistors [expr {$sink_units + $extra}]
    dict set sizes mirror_bias resistors $top
    return $sizes
}

# TOP MIRROR FLAVOUR
# The first p-channel flavour of the kit whose diode leaves the p-side
# cascode its vdsat plus the margin at every corner, with the chains set
# for it. Where none does, the last one tried is kept and its window shows
# the corner.
proc ::arbuno::ota::top_mirror {sizes kit} {
    set flavours [lmap {name device} [dict get $kit devices] {
        expr {[dict get $device type] eq "p" ? $name : [continue]}
    }]
    foreach flavour $flavours {
        dict set sizes mirror flavour $flavour
        set sizes [chains $sizes $kit]
        set room 1
        foreach corner [dict get $kit corners] {
            if {[dict exists [dict get [headroom $sizes $kit $corner] highs] diode]} {
                set room 0
                break
            }
        }
        if {$room} break
    }
    return $sizes
}

# Window of vref over every corner, with the corner and constraint at each end
proc ::arbuno::ota::window {sizes kit} {
    set low -1e9
    set high 1e9
    set low_at ""
    set high_at ""
    set corners {}
    foreach corner [dict get $kit corners] {
        set room [headroom $sizes $kit $corner]
        dict set corners [dict get $corner name] $room
        dict for {what value} [dict get $room lows] {
            if {$value > $low} { set low $value; set low_at "[dict get $corner name] $what" }
        }
        dict for {what value} [dict get $room highs] {
            if {$value < $high} { set high $value; set high_at "[dict get $corner name] $what" }
        }
    }
    dict create low $low high $high low_at $low_at high_at $high_at corners $corners
}

proc ::arbuno::ota::resistor_l {kit ohms} {
    set resistor [dict get $kit resistor]
    set l [expr {([dict get $resistor sheet] > 0) ?
        ($ohms - [dict get $resistor head]) * [dict get $resistor width_effective] / [dict get $resistor sheet]
            - [dict get $resistor length_extra] : 0}]
    expr {round($l * 10) / 10.0}
}

# ONE CANDIDATE
# Steps 1, 4, 6, 7 and 8 for a given pair, degeneration and flavour.
proc ::arbuno::ota::candidate {spec kit base} {
    variable routing
    variable noise_share
    variable f_high_share
    set sizes $base
    set corners [dict get $kit corners]

    # window first, since a candidate without headroom is out
    set window [window $sizes $kit]
    set vref [expr {round(([dict get $window low] + [dict get $window high]) / 2 * 100) / 100.0}]
    dict set sizes bias vref $vref
    set sizes [operating_vds $sizes $kit]
    set window [window $sizes $kit]

    # step 1: C2 one unit, C1 from the gain centre and the loop gain
    set gain_target [expr {10 ** (([dict get $spec gain_db min] + [dict get $spec gain_db max]) / 40.0)}]
    dict set sizes caparray c2 1
    dict set sizes caparray c1 [expr {int(round($gain_target))}]
    foreach pass {1 2} {
        set worst 1e9
        foreach corner $corners {
            set figures [::arbuno::predict::corner_figures $sizes $kit $corner]
            set gain [expr {10 ** ([dict get $figures gain_db] / 20.0)}]
            set worst [expr {min($worst, $gain)}]
        }
        set ratio [expr {[dict get $sizes caparray c1] / double($worst)}]
        dict set sizes caparray c1 [expr {int(round($gain_target * $ratio))}]
    }

    # step 7: Cw one unit, more only where the clip-limited output range
    # falls short of the swing at some corner
    dict set sizes caparray cw 1
    while {[dict get $sizes caparray cw] < 8} {
        set short 0
        foreach corner $corners {
            set figures [::arbuno::predict::corner_figures $sizes $kit $corner]
            if {[dict get $figures v_lo_clip_v] < [dict get $sizes bias swing] - 1e-9} {
                set short 1
            }
        }
        if {!$short} break
        dict incr sizes caparray cw
    }

    # step 4: CL, the most units that keep the upper corner with margin
    set target [expr {$f_high_share * [dict get $spec f_high_hz min]}]
    dict set sizes load cl 1
    set lowest 1e12
    foreach corner $corners {
        set lowest [expr {min($lowest, [dict get [::arbuno::predict::corner_figures $sizes $kit $corner] f_high_hz])}]
    }
    if {$lowest < $target} {
        return [dict create sizes $sizes window $window fails "f_high: [format %.0f $lowest] Hz without CL" \
            f_high_hz $lowest]
    }
    set c_unit [expr {[dict get $kit capacitor unit_ff] * 1e-15}]
    set cl [expr {int(floor([lowest_co $sizes $kit $corners $target] / $c_unit))}]
    while {$cl > 1} {
        dict set sizes load cl $cl
        set ok 1
        foreach corner $corners {
            if {[dict get [::arbuno::predict::corner_figures $sizes $kit $corner] f_high_hz] < $target} {
                set ok 0
                break
            }
        }
        if {$ok} break
        incr cl -1
    }
    dict set sizes load cl [expr {max($cl, 1)}]

    # step 8: figures at every corner
    set results {}
    foreach corner $corners {
        dict set results [dict get $corner name] [::arbuno::predict::corner_figures $sizes $kit $corner]
    }
    dict create sizes $sizes window $window results $results area [::arbuno::outline::estimate $sizes $kit $routing] fails ""
}

# C_o that puts the lowest upper corner at the target, from the corner with
# the lowest f_high: f_high scales as 1/C_o at fixed C_T.
proc ::arbuno::ota::lowest_co {sizes kit corners target} {
    set least 1e12
    foreach corner $corners {
        set figures [::arbuno::predict::corner_figures $sizes $kit $corner]
        set co [expr {[dict get $figures co_pf] * [dict get $figures f_high_hz] / $target}]
        set least [expr {min($least, $co - [dict get $figures co_pf])}]
    }
    return $least
}

proc ::arbuno::ota::worst {results name which} {
    set value [expr {$which eq "max" ? -1e300 : 1e300}]
    set at ""
    dict for {corner figures} $results {
        set figure [dict get $figures $name]
        if {$which eq "max" ? $figure > $value : $figure < $value} {
            set value $figure
            set at $corner
        }
    }
    list $value $at
}

# Rows that a candidate misses, as text, empty when it meets them all
proc ::arbuno::ota::misses {spec candidate} {
    variable noise_share
    variable supply_share
    variable area_share
    set results [dict get $candidate results]
    set missed {}
    lassign [worst $results gain_db min] low at_low
    lassign [worst $results gain_db max] high at_high
    if {$low < [dict get $spec gain_db min]} { lappend missed [format "gain %.2f dB at %s" $low $at_low] }
    if {$high > [dict get $spec gain_db max]} { lappend missed [format "gain %.2f dB at %s" $high $at_high] }
    lassign [worst $results f_high_hz min] value at
    if {$value < [dict get $spec f_high_hz min]} { lappend missed [format "f_high %.0f Hz at %s" $value $at] }
    lassign [worst $results vin_band_uv max] value at
    if {$value * 1e6 > $noise_share * [dict get $spec noise_uvrms max]} {
        lappend missed [format "noise %.2f uV at %s" [expr {$value * 1e6}] $at]
    }
    lassign [worst $results idd_ua max] value at
    if {$value * 1e6 > $supply_share * [dict get $spec supply_ua max]} {
        lappend missed [format "current %.2f uA at %s" [expr {$value * 1e6}] $at]
    }
    set area [dict get $candidate area total]
    if {$area > $area_share * [dict get $spec area_um2 max]} { lappend missed [format "area %.0f um2" $area] }
    return $missed
}

# PSEUDO-RESISTOR CHAIN
# Every body is on vref, so each diffusion of the chain is a junction to
# vref (::arbuno::predict::ladder). The chain must conduct enough against
# those junctions that fgn follows vout at DC: the loop's DC feedback
# fraction beta at least beta_least at every corner, so the output offset
# stays within 1 / beta_least times the OTA's input offset. It must also
# conduct little enough at the hottest and fastest corners that the lower
# corner stays within the specification's f_low_hz: its current at the THD
# frequency is then a small share of C2's, so its nonlinearity reaches vout
# weakly, and its noise lies mostly below the band. Fewer elements come
# first (fewer junctions, up to the count that keeps pseudo_thermal thermal
# voltages across each device at full swing), then the shortest length that
# keeps f_low: the strongest channel, so the largest beta. The lines
# give every pair tried and the reason it was refused.
proc ::arbuno::ota::pseudo_choice {spec kit most} {
    variable beta_least
    if {![dict exists $spec f_low_hz]} {
        fail "f_low_hz: missing from the specification, so the pseudo-resistor chain cannot be sized"
    }
    set f_most [dict get $spec f_low_hz max]
    set pseudo [dict get $kit pseudo]
    set device [dict get $pseudo device]
    set w [dict get $pseudo w]
    set lines {}
    for {set elements 1} {$elements <= max(1, $most)} {incr elements} {
        foreach l [lsort -real [dict get $pseudo lengths]] {
            set f_worst 0
            set beta_worst 2
            foreach corner [dict get $kit corners] {
                set name [dict get $corner name]
                set point [::arbuno::tables::pseudo_point [dict get $kit name] $name $device $w $l]
                set chain [::arbuno::predict::ladder [dict get $point g_ch] [dict get $point g_j] $elements]
                set c2 [::arbuno::predict::unit_capacitance $kit $corner]
                set f_low [expr {[dict get $chain y_t] / (2 * acos(-1) * $c2)}]
                if {$f_low > $f_worst} {
                    set f_worst $f_low
                    set f_at $name
                }
                if {[dict get $chain beta] < $beta_worst} {
                    set beta_worst [dict get $chain beta]
                    set beta_at $name
                }
            }
            set line [format "  %d x %s %g/%g: f_low up to %.3g Hz (%s), beta down to %.3g (%s)" $elements $device \
                $w $l $f_worst $f_at $beta_worst $beta_at]
            if {$f_worst > $f_most} {
                lappend lines "$line, f_low over $f_most Hz"
            } elseif {$beta_worst < $beta_least} {
                lappend lines "$line, beta under $beta_least"
            } else {
                lappend lines "$line, kept"
                return [dict create elements $elements l $l lines $lines]
            }
        }
    }
    fail "no pseudo-resistor chain of 1 to [expr {max(1, $most)}] elements serves:\n[join $lines \n]"
}

# FIRST-CUT SIZES
# The devices that the search leaves alone: long sinks and mirrors for low
# flicker noise, short cascodes, the tail in units of ibias.
proc ::arbuno::ota::base {spec kit currents flavour} {
    variable pseudo_thermal
    set lengths [dict get [::arbuno::kit::device $kit $flavour] lengths]
    set longest [lindex [lsort -real $lengths] end]
    set n [dict get $kit devices]
    set nmos [lindex [lmap {name device} $n { expr {[dict get $device type] eq "n" ? $name : [continue]} }] 0]
    set pmos [lindex [lmap {name device} $n { expr {[dict get $device type] eq "p" ? $name : [continue]} }] 0]
    set swing [expr {[dict get $spec thd_pct vout_pp] / 2.0}]
    set hottest -300
    foreach corner [dict get $kit corners] {
        set hottest [expr {max($hottest, [dict get $corner temp])}]
    }
    set ut [::arbuno::afga::thermal_voltage [::arbuno::afga::kelvin $hottest]]
    set most [expr {int(ceil($swing / (2 * $pseudo_thermal * $ut)))}]
    set pseudo [dict get $kit pseudo]
    set choice [pseudo_choice $spec $kit $most]

    dict create kit [dict get $kit name] \
        pair [dict create flavour $flavour w 0 l 0 finger_w [dict get [::arbuno::kit::device $kit $flavour] finger_w] fingers 0] \
        caparray [dict create unit_w [dict get $kit capacitor unit_w] unit_l [dict get $kit capacitor unit_l] c1 100 c2 1 cw 1] \
        bias [dict create ibias_ua [dict get $currents unit] branches_ua [expr {4 * [dict get $currents unit]}] vref 0 swing $swing] \
        input [dict create current_ua [dict get $currents pair] vds 0.4] \
        tail [part $kit $pmos [lindex [lsort -real $lengths] 2] [dict get $currents units tail] [dict get $currents tail] 0.4] \
        sink [part $kit $nmos $longest 4 [dict get $currents sink] 0.2] \
        degeneration [dict create l 0] \
        cascode_bias [dict create resistors 1] \
        mirror_bias [dict create resistors 1] \
        cascode [part $kit $nmos [lindex [lsort -real $lengths] 1] 1 [dict get $currents branch] 0.4] \
        mirror [part $kit $pmos $longest 1 [dict get $currents branch] 0.2] \
        mirror_cascode [part $kit $pmos [lindex [lsort -real $lengths] 1] 1 [dict get $currents branch] 0.4] \
        pseudo [dict create flavour [dict get $pseudo device] w [dict get $pseudo w] l [dict get $choice l] \
            elements [dict get $choice elements]] \
        pseudo_choice [dict get $choice lines] \
        load [dict create cl 1] \
        wiring [dict create fg_ff 100 out_ff 50] \
        band [dict create from_hz [dict get $spec noise_uvrms from_hz] to_hz [dict get $spec noise_uvrms to_hz]] \
        amplitude $swing
}

proc ::arbuno::ota::with_pair {sizes kit l fingers} {
    set flavour [dict get $sizes pair flavour]
    dict set sizes pair w [fingers_w $kit $flavour $fingers]
    dict set sizes pair l $l
    dict set sizes pair fingers $fingers
    return $sizes
}

# The flavour whose window is the widest, and that width
proc ::arbuno::ota::widest {flavours} {
    set chosen ""
    set best -1e9
    dict for {flavour window} $flavours {
        set width [expr {[dict get $window high] - [dict get $window low]}]
        if {$width > $best} {
            set best $width
            set chosen $flavour
        }
    }
    list $chosen $best
}

# STEP 9: CASCODE LENGTH
# The p-side cascode's output resistance sets the supply rejection
# (psrr_db of ::arbuno::predict). The chosen candidate is sized again with
# each longer length of the kit in turn, and the shortest whose predicted
# rejection meets the row at every corner is kept; where none does, the one
# with the best worst corner. A length is tried only while the diodes that
# copy the cascode at cascode_scale times its length stay within the
# models' range, and it is kept only where every row still holds.
proc ::arbuno::ota::cascode_length {spec kit chosen} {
    set sizes [dict get $chosen sizes]
    set flavour [dict get $sizes cascode flavour]
    set device [::arbuno::kit::device $kit $flavour]
    set scale [dict get [::arbuno::sizes::counts sizes $sizes] cascode_scale]
    set least [dict get $sizes cascode l]
    set target [expr {[dict exists $spec psrr_db] ? [dict get $spec psrr_db min] : ""}]
    set lines {}
    set best $chosen
    set best_worst ""
    foreach l [lsort -real [dict get $device lengths]] {
        if {$l < $least - 1e-9} continue
        if {[dict exists $device l_max] && $l * $scale > [dict get $device l_max] + 1e-9} {
            lappend lines [format "  %g um: diodes of %g um, past the models' %g um" $l [expr {$l * $scale}] [dict get $device l_max]]
            break
        }
        set trial $chosen
        if {$l != $least} {
            set base $sizes
            dict set base cascode l $l
            try {
                set trial [candidate $spec $kit $base]
            } trap {ARBUNO TABLES OUTSIDE} {} {
                lappend lines [format "  %g um: a bias outside the tables" $l]
                break
            }
            set missed [expr {[dict get $trial fails] ne "" ? [list [dict get $trial fails]] : [misses $spec $trial]}]
            if {$missed ne ""} {
                lappend lines [format "  %g um: misses %s" $l [join $missed {, }]]
                break
            }
        }
        lassign [worst [dict get $trial results] psrr_db min] worst at
        set line [format "  %g um: %.1f dB at %s" $l $worst $at]
        if {$best_worst eq "" || $worst > $best_worst} {
            set best $trial
            set best_worst $worst
        }
        if {$target eq "" || $worst >= $target} {
            lappend lines "$line, kept"
            set best $trial
            dict set best cascode_choice $lines
            return $best
        }
        lappend lines $line
    }
    lappend lines [format "  kept %g um, the best worst corner, under the row" [dict get $best sizes cascode l]]
    dict set best cascode_choice $lines
    return $best
}

proc ::arbuno::ota::enough {width} {
    variable window_least
    expr {$width >= $window_least}
}

# THE SEARCH
proc ::arbuno::ota::size {spec kit} {
    variable window_least
    variable f_high_share
    set currents [currents $spec]
    set p_flavours [lmap {name device} [dict get $kit devices] {
        expr {[dict get $device type] eq "p" ? $name : [continue]}
    }]
    set resistors {}
    for {set ohms 20e3} {$ohms <= 200e3} {set ohms [expr {$ohms + 10e3}]} {
        lappend resistors [resistor_l $kit $ohms]
    }

    # step 2a: the pair's flavour, by the window of the first cut
    set flavours {}
    foreach flavour $p_flavours {
        set sizes [with_pair [base $spec $kit $currents $flavour] $kit 2 80]
        dict set sizes degeneration l [lindex $resistors 0]
        set sizes [top_mirror $sizes $kit]
        set window [window $sizes $kit]
        dict set flavours $flavour $window
    }
    lassign [widest $flavours] chosen best
    if {![enough $best]} {
        set lines {}
        dict for {flavour window} $flavours {
            lappend lines [format "%s: vref from %.3f V (%s) to %.3f V (%s)" $flavour \
                [dict get $window low] [dict get $window low_at] [dict get $window high] [dict get $window high_at]]
        }
        fail "no vref remains with at least [expr {round($window_least * 1000)}] mV of window:\n  [join $lines "\n  "]"
    }

    # step 2b and 5: pair length and fingers, sink fingers and degeneration
    set base [base $spec $kit $currents $chosen]
    set passing {}
    set closest ""
    set closest_noise 1e9
    set outside 0
    set narrow 0
    set slow 0
    set slow_best 0
    # The layout puts the two sinks in one row in common centroid, which
    # needs an even finger count, so no odd count is tried.
    set unit_count [dict get $currents units sink]
    foreach l [dict get [::arbuno::kit::device $kit $chosen] lengths] {
        foreach fingers {40 80 120} {
            foreach sink_fingers {2 4} {
                if {$unit_count % $sink_fingers != 0} continue
                foreach r_l $resistors {
                    set sizes [with_pair $base $kit $l $fingers]
                    dict set sizes sink fingers $sink_fingers
                    dict set sizes sink w [fingers_w $kit [dict get $sizes sink flavour] $sink_fingers]
                    dict set sizes degeneration l $r_l
                    # a bias that the tables do not reach is no candidate;
                    # any other error stops the search
                    try {
                        set sizes [top_mirror $sizes $kit]
                        set window [window $sizes $kit]
                        if {![enough [expr {[dict get $window high] - [dict get $window low]}]]} {
                            incr narrow
                            continue
                        }
                        set candidate [candidate $spec $kit $sizes]
                    } trap {ARBUNO TABLES OUTSIDE} {} {
                        incr outside
                        continue
                    }
                    if {[dict get $candidate fails] ne ""} {
                        incr slow
                        set slow_best [expr {max($slow_best, [dict get $candidate f_high_hz])}]
                        continue
                    }
                    lassign [worst [dict get $candidate results] vin_band_uv max] noise
                    set missed [misses $spec $candidate]
                    if {$missed eq ""} {
                        lappend passing [list $noise $candidate]
                    } elseif {$noise < $closest_noise} {
                        set closest_noise $noise
                        set closest [list $missed $candidate]
                    }
                }
            }
        }
    }
    if {$passing eq ""} {
        if {$closest eq ""} {
            set lines [list [format "%d leave less than the least vref window of %.0f mV" $narrow [expr {$window_least * 1000}]] \
                "$outside bias a device outside the tables" \
                [format "%d keep f_high under its target of %.0f Hz with one unit of CL%s" \
                    $slow [expr {$f_high_share * [dict get $spec f_high_hz min]}] \
                    [expr {$slow ? [format ", at best %.0f Hz" $slow_best] : ""}]]]
            fail "no size of the $chosen pair is a candidate. Of the [expr {$narrow + $outside + $slow}] sizes tried:\n  [join $lines "\n  "]"
        }
        lassign $closest missed candidate
        set sizes [dict get $candidate sizes]
        fail "no size meets the specification with the sizing margins. The candidate with the least noise\
            (pair [dict get $sizes pair w]/[dict get $sizes pair l] um, degeneration l = [dict get $sizes degeneration l] um)\
            misses: [join $missed {, }]"
    }
    set chosen_candidate [cascode_length $spec $kit [lindex [lsort -real -index 0 $passing] 0 1]]
    dict set chosen_candidate flavours $flavours
    dict set chosen_candidate flavour $chosen
    dict set chosen_candidate currents $currents
    dict set chosen_candidate searched [llength $passing]
    dict set chosen_candidate outside $outside
    return $chosen_candidate
}
