namespace eval ::arbuno::afga {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable pi 3.141592653589793
}

source [file join [file dirname [info script]] number.tcl]

# INPUT CHECKS
# Each check names the calling proc and the argument, then replaces the
# argument by its double. The conversion matters: Tcl 8.6 reads "010" as
# octal 8 and divides integers as integers.
proc ::arbuno::afga::require {kind args} {
    set caller arbuno::afga::[namespace tail [lindex [info level -1] 0]]
    foreach name $args {
        upvar 1 $name value
        if {![::arbuno::number::finite $value] || [scan $value %g number] != 1} {
            error "$caller: $name: '$value' is not a finite number" {} \
                [list ARBUNO AFGA $caller $name]
        }
        switch -- $kind {
            positive {set reason [expr {$number > 0.0 ? "" : "must be positive"}]}
            nonnegative {set reason [expr {$number >= 0.0 ? "" : "must not be negative"}]}
            fraction {
                set inside [expr {$number > 0.0 && $number <= 1.0}]
                set reason [expr {$inside ? "" : "must lie above 0 and at most 1"}]
            }
            finite {set reason ""}
            default {error "unknown kind of check '$kind'"}
        }
        if {$reason ne ""} {
            error "$caller: $name: $value $reason" {} [list ARBUNO AFGA $caller $name]
        }
        set value [expr {double($number)}]
    }
}

proc ::arbuno::afga::refuse {argument reason} {
    set caller arbuno::afga::[namespace tail [lindex [info level -1] 0]]
    error "$caller: $argument: $reason" {} [list ARBUNO AFGA $caller $argument]
}

# TEMPERATURE
proc ::arbuno::afga::kelvin {celsius} {
    require finite celsius
    set kelvin [expr {$celsius + 273.15}]
    if {$kelvin <= 0.0} {
        refuse celsius "$celsius is at or below absolute zero"
    }
    return $kelvin
}

proc ::arbuno::afga::thermal_voltage {kelvin} {
    variable boltzmann
    variable charge
    require positive kelvin
    return [expr {$boltzmann * $kelvin / $charge}]
}

# CAPACITANCES
proc ::arbuno::afga::c_total {c1 c2 cw cin} {
    require positive c1 c2
    require nonnegative cw cin
    return [expr {$c1 + $c2 + $cw + $cin}]
}

proc ::arbuno::afga::c_out {c2 cl cout} {
    require positive c2 cl
    require nonnegative cout
    return [expr {$c2 + $cl + $cout}]
}

proc ::arbuno::afga::b_factor {c2 ct co} {
    require positive c2 ct co
    if {$ct <= $c2} {
        refuse ct "$ct does not exceed c2 ($c2)"
    }
    if {$co < $c2} {
        refuse co "$co is below c2 ($c2)"
    }
    return [expr {1.0 - $c2 * $c2 / ($ct * $co)}]
}

# DEVICE
proc ::arbuno::afga::kappa {gm_id ut} {
    require positive gm_id ut
    return [expr {$gm_id * $ut}]
}

# UPPER CORNER AND FEEDTHROUGH
proc ::arbuno::afga::tau_h {ut ct co b kappa id c2} {
    require positive ut ct co kappa id c2
    require fraction b
    return [expr {$ut * $ct * $co * $b / ($kappa * $id * $c2)}]
}

proc ::arbuno::afga::corner_hz {tau} {
    variable pi
    require positive tau
    return [expr {1.0 / (2.0 * $pi * $tau)}]
}

# Eqs. 5 and 6 give C2^2/C_o in the denominator, the paper prints C2^2/C_T.
proc ::arbuno::afga::a_h {c1 ct b} {
    require positive c1 ct
    require fraction b
    return [expr {$c1 / ($ct * $b)}]
}

proc ::arbuno::afga::a_h_printed {c1 c2 ct} {
    require positive c1 c2 ct
    if {$ct <= $c2} {
        refuse ct "$ct does not exceed c2 ($c2)"
    }
    return [expr {$c1 / ($ct - $c2 * $c2 / $ct)}]
}

# MIDBAND GAIN
proc ::arbuno::afga::gain_midband {c1 c2 ct a0} {
    require positive c1 c2 ct a0
    return [expr {($c1 / $c2) / (1.0 + $ct / ($a0 * $c2))}]
}

# LINEAR RANGE
proc ::arbuno::afga::v_li {ut kappa ct c1 b} {
    require positive ut kappa ct c1
    require fraction b
    return [expr {($ut / $kappa) * ($ct / $c1) * $b}]
}

proc ::arbuno::afga::v_lo {c1 c2 v_li} {
    require positive c1 c2 v_li
    return [expr {($c1 / $c2) * $v_li}]
}

# NOISE AND DYNAMIC RANGE
proc ::arbuno::afga::noise_whole_band {ut kappa ct b c2 co} {
    variable charge
    require positive ut kappa ct c2 co
    require fraction b
    return [expr {$charge * $ut * $ct / ($kappa * $b * $c2 * $co)}]
}

proc ::arbuno::afga::dr_printed {kappa v_lo co b} {
    variable charge
    require positive kappa v_lo co
    require fraction b
    return [expr {$kappa * $v_lo * $co * $b * $b / (2.0 * $charge)}]
}

# Kappa cancels once eq. 10 is put into V_Lo^2 over twice eq. 12.
proc ::arbuno::afga::dr_derived {v_lo co b} {
    variable charge
    require positive v_lo co
    require fraction b
    return [expr {$v_lo * $co * $b * $b / (2.0 * $charge)}]
}

proc ::arbuno::afga::dr {v_lo v_out_squared} {
    require positive v_lo v_out_squared
    return [expr {$v_lo * $v_lo / (2.0 * $v_out_squared)}]
}

# CLIP-LIMITED RANGE
# A folded-cascode output branch turns off when the pair steers 2 I_b,
# long before the paper's single pFET leaves its linear range.
proc ::arbuno::afga::clip_dv_fg {ut kappa i_branch i_tail} {
    require positive ut kappa i_branch i_tail
    if {2.0 * $i_branch >= $i_tail} {
        refuse i_branch "twice $i_branch reaches i_tail ($i_tail), so the branch never turns off"
    }
    set steered [expr {2.0 * $i_branch / $i_tail}]

    # atanh, which Tcl 8.6 lacks
    return [expr {(2.0 * $ut / $kappa) * 0.5 * log((1.0 + $steered) / (1.0 - $steered))}]
}

proc ::arbuno::afga::v_li_clip {dv_fg ct c1 b} {
    require positive dv_fg ct c1
    require fraction b
    return [expr {$dv_fg * ($ct / $c1) * $b}]
}

proc ::arbuno::afga::v_lo_clip {c1 c2 v_li_clip headroom} {
    require positive c1 c2 v_li_clip headroom
    return [expr {min(($c1 / $c2) * $v_li_clip, $headroom)}]
}

# BAND NOISE
proc ::arbuno::afga::band {f1 f2} {
    if {$f1 >= $f2} {
        uplevel 1 [list refuse f1 "$f1 is not below f2 ($f2)"]
    }
}

proc ::arbuno::afga::band_white {s_white f1 f2 fh} {
    require positive s_white f2 fh
    require nonnegative f1
    band $f1 $f2
    return [expr {$s_white * $fh * (atan($f2 / $fh) - atan($f1 / $fh))}]
}

proc ::arbuno::afga::band_flicker {k_1hz f1 f2 fh} {
    require positive k_1hz f1 f2 fh
    band $f1 $f2
    set rolloff [expr {(1.0 + ($f2 / $fh) ** 2) / (1.0 + ($f1 / $fh) ** 2)}]
    return [expr {$k_1hz * (log($f2 / $f1) - 0.5 * log($rolloff))}]
}

# Flicker noise k/f through the high-pass at fl and the low-pass at fh,
# from f1 to f2. The integrand k fh^2 f / ((f^2 + fl^2) (f^2 + fh^2)) has
# the primitive k fh^2 ln((f^2 + fl^2) / (f^2 + fh^2)) / (2 (fh^2 - fl^2)).
proc ::arbuno::afga::flicker_through {k_1hz f1 f2 fl fh} {
    require positive k_1hz f2 fl fh
    require nonnegative f1
    band $f1 $f2
    if {$fl >= $fh} {
        refuse fl "$fl is not below fh ($fh)"
    }
    set scale [expr {$k_1hz * $fh * $fh / (2.0 * ($fh * $fh - $fl * $fl))}]
    set upper [expr {log(($f2 * $f2 + $fl * $fl) / ($f2 * $f2 + $fh * $fh))}]
    set lower [expr {log(($f1 * $f1 + $fl * $fl) / ($f1 * $f1 + $fh * $fh))}]
    return [expr {$scale * ($upper - $lower)}]
}

proc ::arbuno::afga::band_share {f1 f2 fl} {
    variable pi
    require positive f2 fl
    require nonnegative f1
    band $f1 $f2
    return [expr {(2.0 / $pi) * (atan($f2 / $fl) - atan($f1 / $fl))}]
}

# Each pseudo-resistor puts kT/C2 at the output with its corner at f_l.
proc ::arbuno::afga::pseudo_noise_band {kelvin c2 f1 f2 fl} {
    variable boltzmann
    require positive kelvin c2 f2 fl
    require nonnegative f1
    band $f1 $f2
    return [expr {2.0 * $boltzmann * $kelvin / $c2 * [band_share $f1 $f2 $fl]}]
}

# CORNERS AND SLEW
proc ::arbuno::afga::f_low {r_pr c2} {
    variable pi
    require positive r_pr c2
    return [expr {1.0 / (2.0 * $pi * $r_pr * $c2)}]
}

proc ::arbuno::afga::f_max {i_max co amplitude} {
    variable pi
    require positive i_max co amplitude
    return [expr {$i_max / (2.0 * $pi * $co * $amplitude)}]
}

# UNITY-GAIN CASE
# The coefficient X in tau_h = X U_T C / (kappa I) (1.5 + Cw/C), taken from
# the general forms with C1 = C2 = CL = C. Eq. 11 prints 1.5, this gives 2.
proc ::arbuno::afga::unity_gain_coefficient {ut kappa i c cw} {
    require positive ut kappa i c
    require nonnegative cw
    set ct [c_total $c $c $cw 0.0]
    set co [c_out $c $c 0.0]
    set b [b_factor $c $ct $co]
    set tau [tau_h $ut $ct $co $b $kappa $i $c]
    return [expr {$tau / ($ut * $c / ($kappa * $i) * (1.5 + $cw / $c))}]
}

proc ::arbuno::afga::eq11_printed_tau {ut kappa i c cw} {
    require positive ut kappa i c
    require nonnegative cw
    return [expr {1.5 * $ut * $c / ($kappa * $i) * (1.5 + $cw / $c)}]
}
