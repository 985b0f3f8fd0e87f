source [file join [file dirname [info script]] reset.tcl]

namespace eval ::arbuno::predict {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # name, unit, scale from SI, format, description
    variable figures {
        pair_gm_id      1/V     1       %.2f  "gm/ID of each input device"
        kappa           -       1       %.3f  "kappa = (gm/ID) U_T"
        gm_us           uS      1e6     %.2f  "gm of one input device"
        cin_pf          pF      1e12    %.3f  "Cin, gate capacitance and wiring"
        ct_pf           pF      1e12    %.3f  "C_T"
        co_pf           pF      1e12    %.3f  "C_o"
        b               -       1       %.6f  "B"
        a0_db           dB      1       %.1f  "OTA DC gain A0"
        diode_vds_v     V       1       %.3f  "VDS that the top mirror's diode leaves the p-side cascode"
        psrr_db         dB      1       %.1f  "supply rejection through the p-side cascode"
        gain_ideal_db   dB      1       %.3f  "C1/C2"
        gain_db         dB      1       %.3f  "midband gain with finite loop gain"
        tau_h_us        us      1e6     %.2f  "tau_h"
        f_high_hz       Hz      1       %.0f  "upper corner"
        a_h             -       1       %.6f  "A_h, derived"
        a_h_printed     -       1       %.6f  "A_h as printed"
        v_li_mv         mV      1e3     %.2f  "V_Li, eq. 10"
        v_lo_v          V       1       %.3f  "V_Lo, eq. 10"
        dv_fg_clip_mv   mV      1e3     %.2f  "floating-node step at which a branch turns off"
        v_li_clip_mv    mV      1e3     %.2f  "V_Li, clip-limited"
        v_lo_clip_v     V       1       %.3f  "V_Lo, clip- and swing-limited"
        vout_whole_uv   uVrms   1e6     %.1f  "output noise over all frequencies, eq. 12"
        excess          -       1       %.3f  "OTA thermal density over eq. 12's two devices at 2qI"
        vout_excess_uv  uVrms   1e6     %.1f  "eq. 12 with the excess factor"
        pair_th_2qi     -       1       %.3f  "pair thermal density over 2qI"
        sink_th_2qi     -       1       %.3f  "sink thermal density over 2qI"
        dr13_printed_db dB      1       %.1f  "DR, eq. 13 as printed"
        dr13_derived_db dB      1       %.1f  "DR, V_Lo^2 over twice eq. 12"
        dr_clip_db      dB      1       %.1f  "DR, clip-limited V_Lo"
        vout_band_uv    uVrms   1e6     %.1f  "output noise in the band"
        vin_band_uv     uVrms   1e6     %.2f  "input-referred noise in the band"
        r_pr_gohm       Gohm    1e-9    %.4g  "pseudo-resistor chain at zero bias, wells on vref: 1 / y_t"
        beta_fgn        -       1       %.3g  "DC feedback fraction of the fgn chain"
        f_low_hz        Hz      1       %.3g  "lower corner"
        f_max_hz        Hz      1       %.0f  "full-power bandwidth at the THD amplitude"
        idd_ua          uA      1e6     %.2f  "supply current with ibias"
    }
}

proc ::arbuno::predict::fail {message} {
    error $message {} [list ARBUNO PREDICT]
}

# Operating point of one device from the tables, at its own current and VDS
proc ::arbuno::predict::point {table kit section current vds} {
    set flavour [dict get $section flavour]
    set device [::arbuno::kit::device $kit $flavour]
    if {abs([dict get $section finger_w] - [dict get $device finger_w]) > 1e-9} {
        fail "$flavour: finger width [dict get $section finger_w] um, but the tables are at\
            [dict get $device finger_w] um"
    }
    set w [dict get $section w]
    set row [::arbuno::tables::lookup $table $flavour [dict get $section l] $vds id_w [expr {$current / $w}]]
    dict set row w $w
    dict set row id $current
    dict set row gm [expr {[dict get $row gm_id] * $current}]
    dict set row gds [expr {[dict get $row gds_id] * $current}]
    dict set row s_thermal [expr {[dict get $row sth_w] * $w}]
    dict set row s_flicker [expr {[dict get $row sfl_w] * $w}]
    return $row
}

proc ::arbuno::predict::section_current {sizes name} {
    expr {[dict get $sizes $name current_ua] * 1e-6}
}

# Degeneration resistor of length l at one corner, from the kit's equation
proc ::arbuno::predict::resistance {kit corner l} {
    set resistor [dict get $kit resistor]
    set sheet [dict get $resistor sheet]
    if {[dict exists $corner res]} {
        set sheet [dict get $resistor sheet_[dict get $corner res]]
    }
    set warm [expr {1 + [dict get $resistor tc1] * ([dict get $corner temp] - [dict get $resistor tnom])}]
    expr {$sheet * ($l + [dict get $resistor length_extra]) / [dict get $resistor width_effective] * $warm
        + [dict get $resistor head]}
}

# Unit capacitor at one corner. Where the kit gives no cap corners, or the
# corner names none, the unit is the nominal one.
proc ::arbuno::predict::unit_capacitance {kit corner} {
    set unit [dict get $kit capacitor]
    set farad [expr {[dict get $unit unit_ff] * 1e-15}]
    if {[dict exists $unit area_ff] && [dict exists $corner cap]} {
        set which [dict get $corner cap]
        set nominal [expr {[dict get $unit area_ff nominal] * ([dict get $unit unit_w] + [dict get $unit edge nominal])
            * ([dict get $unit unit_l] + [dict get $unit edge nominal])}]
        set shifted [expr {[dict get $unit area_ff $which] * ([dict get $unit unit_w] + [dict get $unit edge $which])
            * ([dict get $unit unit_l] + [dict get $unit edge $which])}]
        set farad [expr {$farad * $shifted / $nominal}]
    }
    return $farad
}

# PSEUDO-RESISTOR CHAIN AS A LADDER
# The fgn chain runs from fgn to vout: 2 elements devices in series, each a
# conductance g_ch at zero bias. Every body is on vref, so each diffusion is
# a junction g_j to vref (an AC ground): two at each inner node (the two
# drains of an element's middle, or the sources of two elements), and two at
# fgn (the first device and the reset switch, of the same width). The chain
# is a reciprocal two-port from fgn to vout, the product of its ABCD
# matrices; with [A B; C D] and the current of port 2 taken outward,
# y_t = 1 / B is the current into a held fgn per volt at vout, which sets
# the lower corner y_t / (2 pi C2), and y_in = D / B is the conductance of
# fgn into the chain with vout held. Left to itself at DC, fgn follows vout
# by beta = y_t / (y_in + 2 g_j) = 1 / (D + 2 g_j B), the loop's DC feedback
# fraction: the OTA's input offset reaches vout times 1 / beta. Without
# junctions beta is 1.
proc ::arbuno::predict::ladder {g_ch g_j elements} {
    foreach {name value} [list g_ch $g_ch g_j $g_j] {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "ladder: $name '$value' is not a positive conductance"
        }
    }
    if {![string is integer -strict $elements] || $elements < 1} {
        error "ladder: elements '$elements' is not a whole number of at least 1"
    }
    set g_ch [expr {double($g_ch)}]
    set shunt [expr {2.0 * $g_j}]
    # from the vout end: a series device, then shunt and device in turn
    lassign [list 1.0 [expr {1.0 / $g_ch}] 0.0 1.0] a b c d
    for {set index 1} {$index < 2 * $elements} {incr index} {
        # times the shunt [1 0; y 1]
        lassign [list [expr {$a + $b * $shunt}] $b [expr {$c + $d * $shunt}] $d] a b c d
        # times the series [1 1/g; 0 1]
        lassign [list $a [expr {$a / $g_ch + $b}] $c [expr {$c / $g_ch + $d}]] a b c d
    }
    dict create y_t [expr {1.0 / $b}] y_in [expr {$d / $b}] beta [expr {1.0 / ($d + $shunt * $b)}]
}

# VDS that the top mirror's diode leaves the p-side cascode: vdd less the
# mirror's VSG and the folding node's level, which the cascode-gate chain
# sets, or vref less the cascode's VDS where the sizes hold no chain
proc ::arbuno::predict::diode_vds {sizes kit corner mirror_vgs} {
    if {[dict exists $sizes degeneration l] && [dict exists $sizes cascode_bias resistors]} {
        set r [resistance $kit $corner [dict get $sizes degeneration l]]
        set fold [expr {[dict get $sizes cascode_bias resistors] * [dict get $sizes bias ibias_ua] * 1e-6 * $r}]
    } else {
        set fold [expr {[dict get $sizes bias vref] - [dict get $sizes cascode vds]}]
    }
    expr {[dict get $corner vdd] - $mirror_vgs - $fold}
}

# FIGURES OF ONE CORNER
proc ::arbuno::predict::corner_figures {sizes kit corner {folder ""}} {
    namespace upvar ::arbuno::afga charge q boltzmann boltzmann
    set kit_name [dict get $kit name]
    set corner_name [dict get $corner name]
    set table [::arbuno::tables::corner $kit_name $corner_name $folder]
    set kelvin [::arbuno::afga::kelvin [dict get $corner temp]]
    set ut [::arbuno::afga::thermal_voltage $kelvin]

    # CURRENTS
    set i_pair [section_current $sizes input]
    set i_tail [section_current $sizes tail]
    set i_sink [section_current $sizes sink]
    set i_branch [section_current $sizes cascode]
    foreach {name expected} [list tail [expr {2 * $i_pair}] sink [expr {$i_pair + $i_branch}] \
            mirror $i_branch mirror_cascode $i_branch] {
        set given [section_current $sizes $name]
        if {abs($given - $expected) > 1e-3 * $expected} {
            fail [format "%s.current_ua is %.4g, but the other currents give %.4g" $name [expr {$given * 1e6}] [expr {$expected * 1e6}]]
        }
    }

    # DEVICES
    set pair [point $table $kit [dict get $sizes pair] $i_pair [dict get $sizes input vds]]
    set devices [dict create pair $pair]
    foreach name {tail sink cascode mirror mirror_cascode} {
        dict set devices $name [point $table $kit [dict get $sizes $name] \
            [section_current $sizes $name] [dict get $sizes $name vds]]
    }

    # CAPACITANCES
    set unit [dict get $kit capacitor]
    foreach key {unit_w unit_l} {
        if {abs([dict get $sizes caparray $key] - [dict get $unit $key]) > 1e-9} {
            fail "caparray.$key is [dict get $sizes caparray $key], but the kit's unit capacitor is [dict get $unit $key] um"
        }
    }
    set c_unit [unit_capacitance $kit $corner]
    set c1 [expr {[dict get $sizes caparray c1] * $c_unit}]
    set c2 [expr {[dict get $sizes caparray c2] * $c_unit}]
    set cw [expr {[dict get $sizes caparray cw] * $c_unit}]
    set cl [expr {[dict get $sizes load cl] * $c_unit}]
    set cin [expr {[dict get $pair cgg_w] * [dict get $pair w] + [dict get $sizes wiring fg_ff] * 1e-15}]
    set cout [expr {[dict get $sizes wiring out_ff] * 1e-15}]
    set ct [::arbuno::afga::c_total $c1 $c2 $cw $cin]
    set co [::arbuno::afga::c_out $c2 $cl $cout]
    set b [::arbuno::afga::b_factor $c2 $ct $co]

    # SMALL SIGNAL
    set gm [dict get $pair gm]
    set kappa [::arbuno::afga::kappa [dict get $pair gm_id] $ut]
    set cascode [dict get $devices cascode]
    set mirror_cascode [dict get $devices mirror_cascode]
    # a source resistor divides the sink's output conductance by 1 + gm R
    set sink_gds [dict get $devices sink gds]
    set degenerated [dict exists $sizes degeneration]
    if {$degenerated} {
        set r_source [resistance $kit $corner [dict get $sizes degeneration l]]
        set sink_gds [expr {$sink_gds / (1 + ([dict get $devices sink gm] + $sink_gds) * $r_source)}]
    }
    set below [expr {1.0 / ($sink_gds + [dict get $pair gds])}]
    set r_down [expr {[dict get $cascode gm] / [dict get $cascode gds] * $below}]
    set r_up [expr {[dict get $mirror_cascode gm] / [dict get $mirror_cascode gds] / [dict get $devices mirror gds]}]
    set r_out [expr {$r_down * $r_up / ($r_down + $r_up)}]
    set a0 [expr {$gm * $r_out}]

    # SUPPLY REJECTION
    # The top mirror's diode holds the p-side cascode's drain one VSG under
    # vdd, so a step on vdd reaches that branch through r_down of the p side
    # and the mirror hands it to vout. Referred to the input through gm and
    # C_T/C1 it bounds the rejection at (C1/C_T) gm r_down, with the cascode
    # read at the VDS that the diode leaves it, clamped to the tables' grid.
    set vds_grid [dict get $kit vds]
    set diode_vds [diode_vds $sizes $kit $corner [dict get $devices mirror vgs]]
    set cascode_p [point $table $kit [dict get $sizes cascode] $i_branch \
        [expr {min([tcl::mathfunc::max {*}$vds_grid], max([tcl::mathfunc::min {*}$vds_grid], $diode_vds))}]]
    set r_down_p [expr {[dict get $cascode_p gm] / [dict get $cascode_p gds] * $below}]
    set psrr [expr {20 * log10($c1 / $ct * $gm * $r_down_p)}]
    set tau [::arbuno::afga::tau_h $ut $ct $co $b $kappa $i_pair $c2]
    set gain [::arbuno::afga::gain_midband $c1 $c2 $ct $a0]

    # LINEAR RANGE
    set v_li [::arbuno::afga::v_li $ut $kappa $ct $c1 $b]
    set v_lo [::arbuno::afga::v_lo $c1 $c2 $v_li]
    set dv_fg [::arbuno::afga::clip_dv_fg $ut $kappa $i_branch $i_tail]
    set v_li_clip [::arbuno::afga::v_li_clip $dv_fg $ct $c1 $b]
    set swing [dict get $sizes bias swing]
    set v_lo_clip [::arbuno::afga::v_lo_clip $c1 $c2 $v_li_clip $swing]

    # NOISE
    # Every device whose drain noise reaches the output whole is referred to
    # the input through the pair's gm and C_T/C1. Cascodes and the tail add
    # next to nothing and are left out.
    set whole [::arbuno::afga::noise_whole_band $ut $kappa $ct $b $c2 $co]
    set f_from [dict get $sizes band from_hz]
    set f_to [dict get $sizes band to_hz]
    set f_high [::arbuno::afga::corner_hz $tau]
    set to_input [expr {($ct / $c1) ** 2 / $gm ** 2}]
    set contributions {}
    set white_in 0.0
    set flicker_in 0.0
    # A source resistor R divides the sink's own noise current by
    # (1 + gm R) squared and adds its own 4kT/R times (gm R / (1 + gm R))^2.
    set sources {}
    foreach name {pair sink mirror} {
        set device [dict get $devices $name]
        dict set sources $name [list [dict get $device s_thermal] [dict get $device s_flicker]]
    }
    if {$degenerated} {
        set gm_r [expr {[dict get $devices sink gm] * $r_source}]
        set divide [expr {(1 + $gm_r) ** 2}]
        lassign [dict get $sources sink] thermal flicker
        dict set sources sink [list [expr {$thermal / $divide}] [expr {$flicker / $divide}]]
        set s_resistor [expr {4 * $boltzmann * $kelvin / $r_source}]
        dict set sources degeneration [list [expr {$s_resistor * $gm_r ** 2 / $divide}] 0.0]
    }
    set drain_thermal 0.0
    dict for {name source} $sources {
        lassign $source thermal flicker
        set drain_thermal [expr {$drain_thermal + 2 * $thermal}]
        set white [expr {2 * $thermal * $to_input}]
        set flicker [expr {2 * $flicker * $to_input}]
        set band [expr {$white * ($f_to - $f_from) + $flicker * log(double($f_to) / $f_from)}]
        dict set contributions $name $band
        set white_in [expr {$white_in + $white}]
        set flicker_in [expr {$flicker_in + $flicker}]
    }
    set device [::arbuno::tables::pseudo_point $kit_name $corner_name \
        [dict get $sizes pseudo flavour] [dict get $sizes pseudo w] [dict get $sizes pseudo l] $folder]
    set elements [::arbuno::sizes::whole sizes pseudo.elements [dict get $sizes pseudo elements] 1]
    set chain [ladder [dict get $device g_ch] [dict get $device g_j] $elements]
    set r_pr [expr {1.0 / [dict get $chain y_t]}]
    set f_low [::arbuno::afga::f_low $r_pr $c2]
    set pseudo_out [::arbuno::afga::pseudo_noise_band $kelvin $c2 $f_from $f_to $f_low]
    dict set contributions pseudo [expr {$pseudo_out / $gain ** 2}]
    set vin_band 0.0
    dict for {name power} $contributions {
        set vin_band [expr {$vin_band + $power}]
    }
    set vout_band [expr {$gain ** 2 * ([::arbuno::afga::band_white $white_in $f_from $f_to $f_high]
        + [::arbuno::afga::band_flicker $flicker_in $f_from $f_to $f_high]) + $pseudo_out}]

    # Eq. 12 takes two devices at 2qI, so the excess compares with 4qI
    set excess [expr {$drain_thermal / (4 * $q * $i_pair)}]

    set dr_printed [::arbuno::afga::dr_printed $kappa $v_lo $co $b]
    set dr_derived [::arbuno::afga::dr $v_lo $whole]
    set dr_clip [::arbuno::afga::dr $v_lo_clip $whole]

    # CURRENTS AND SLEW
    # The output can source or sink at most one sink's current, when the
    # pair steers the whole tail to one side.
    set f_max [::arbuno::afga::f_max $i_sink $co [dict get $sizes amplitude]]
    set idd [expr {$i_tail + 2 * $i_branch + ([dict get $sizes bias branches_ua] + [dict get $sizes bias ibias_ua]) * 1e-6}]

    set result [dict create \
        pair_gm_id [dict get $pair gm_id] kappa $kappa gm_us $gm cin_pf $cin ct_pf $ct co_pf $co b $b \
        a0_db [expr {20 * log10($a0)}] diode_vds_v $diode_vds psrr_db $psrr gain_ideal_db [expr {20 * log10($c1 / $c2)}] \
        gain_db [expr {20 * log10($gain)}] tau_h_us $tau f_high_hz $f_high \
        a_h [::arbuno::afga::a_h $c1 $ct $b] a_h_printed [::arbuno::afga::a_h_printed $c1 $c2 $ct] \
        v_li_mv $v_li v_lo_v $v_lo dv_fg_clip_mv $dv_fg v_li_clip_mv $v_li_clip v_lo_clip_v $v_lo_clip \
        vout_whole_uv [expr {sqrt($whole)}] excess $excess vout_excess_uv [expr {sqrt($whole * $excess)}] \
        pair_th_2qi [expr {[dict get $pair s_thermal] / (2 * $q * $i_pair)}] \
        sink_th_2qi [expr {[dict get $devices sink s_thermal] / (2 * $q * $i_sink)}] \
        dr13_printed_db [expr {10 * log10($dr_printed)}] dr13_derived_db [expr {10 * log10($dr_derived)}] \
        dr_clip_db [expr {10 * log10($dr_clip)}] \
        vout_band_uv [expr {sqrt($vout_band)}] vin_band_uv [expr {sqrt($vin_band)}] \
        r_pr_gohm $r_pr beta_fgn [dict get $chain beta] f_low_hz $f_low f_max_hz $f_max idd_ua $idd]
    dict set result contributions $contributions
    dict set result spectrum [dict create flicker_out [expr {$gain ** 2 * $flicker_in}] \
        f_low $f_low f_high $f_high c2 $c2 kelvin $kelvin]
    return $result
}

# OUTPUT NOISE OF A RUN FROM f1 TO f2
# Eq. 12 with the excess factor for the white part, which holds when the run
# reaches far past f_high, then the flicker noise through both corners and
# the pseudo-resistors' 2 kT/C2 with their band share.
proc ::arbuno::predict::whole_run {figures f1 f2} {
    set spectrum [dict get $figures spectrum]
    dict with spectrum {}
    set thermal [expr {[dict get $figures vout_excess_uv] ** 2}]
    set flicker [::arbuno::afga::flicker_through $flicker_out $f1 $f2 $f_low $f_high]
    set pseudo [::arbuno::afga::pseudo_noise_band $kelvin $c2 $f1 $f2 $f_low]
    dict create thermal $thermal flicker $flicker pseudo $pseudo total [expr {$thermal + $flicker + $pseudo}]
}

# A path under the project's root, shown relative to it
proc ::arbuno::predict::shown {path} {
    variable root
    set normal [file normalize $path]
    if {[string first $root/ $normal] == 0} {
        return [string range $normal [string length $root/] end]
    }
    return $path
}

# COMMAND
proc ::arbuno::predict::sizes_path {path} {
    if {[file isdirectory $path]} {
        return [file join $path sizes.tcl]
    }
    return $path
}

proc ::arbuno::predict::report {path spec_path {folder ""}} {
    variable figures
    set sizes [::arbuno::sizes::read $path]
    ::arbuno::sizes::require $path $sizes {bias input tail sink cascode mirror mirror_cascode pseudo load wiring}
    set kit [::arbuno::kit::load [dict get $sizes kit]]
    set spec [::arbuno::spec::read $spec_path [dict get $sizes kit]]
    set from_hz [dict get $spec noise_uvrms from_hz]
    set to_hz [dict get $spec noise_uvrms to_hz]
    dict set sizes band [dict create from_hz $from_hz to_hz $to_hz]
    dict set sizes amplitude [expr {[dict get $spec thd_pct vout_pp] / 2.0}]
    set corners [dict get $kit corners]

    set results {}
    foreach corner $corners {
        dict set results [dict get $corner name] [corner_figures $sizes $kit $corner $folder]
    }

    set names [lmap corner $corners { dict get $corner name }]
    set lines {}
    variable root
    set shown [shown $spec_path]
    lappend lines "arbuno predict $path, kit [dict get $kit name], specification $shown,\
        band $from_hz Hz to $to_hz Hz"
    lappend lines [format "%-16s %-6s" figure unit][join [lmap name $names { format %11s $name }] ""]
    foreach {name unit scale form about} $figures {
        set line [format "%-16s %-6s" $name $unit]
        foreach corner $names {
            append line [format %11s [format $form [expr {[dict get $results $corner $name] * $scale}]]]
        }
        lappend lines $line
    }
    lappend lines ""
    lappend lines "input-referred noise in the band, uVrms, two devices of each kind"
    foreach device {pair sink degeneration mirror pseudo} {
        if {![dict exists $results [lindex $names 0] contributions $device]} continue
        set line [format "%-23s" $device]
        foreach corner $names {
            append line [format %11.3f [expr {sqrt([dict get $results $corner contributions $device]) * 1e6}]]
        }
        lappend lines $line
    }
    if {[dict exists $sizes reset]} {
        lassign [::arbuno::reset::report $sizes $kit $results $folder] text reset
        lappend lines "" $text
        dict for {corner switch} $reset {
            dict set results $corner reset $switch
        }
    }
    lappend lines ""
    lappend lines "The unit capacitor follows each corner's cap setting where the kit gives one. Cout is wiring only."
    return [list [join $lines \n] $results]
}

proc ::arbuno::predict::command {arguments} {
    variable root
    lassign $arguments path option spec_path
    if {!([llength $arguments] == 1 || [llength $arguments] == 3 && $option eq "--spec")} {
        puts stderr "usage: arbuno predict SIZES ?--spec FILE?"
        return 2
    }
    if {$spec_path eq ""} {
        set spec_path [file join $root specs bpamp.spec]
    }
    if {[catch {report [sizes_path $path] $spec_path} result]} {
        puts stderr "arbuno: $result"
        return 1
    }
    puts [lindex $result 0]
    return 0
}
