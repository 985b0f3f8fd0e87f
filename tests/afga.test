package require tcltest 2.5
namespace import ::tcltest::*

source [file join $root arbuno afga.tcl]

proc afga_near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

proc afga_call {command} {
    ::arbuno::afga::[lindex $command 0] {*}[lrange $command 1 end]
}

proc afga_simpson {function low high intervals} {
    set step [expr {($high - $low) / double($intervals)}]
    set sum [expr {[apply $function $low] + [apply $function $high]}]
    for {set index 1} {$index < $intervals} {incr index} {
        set weight [expr {$index % 2 ? 4.0 : 2.0}]
        set sum [expr {$sum + $weight * [apply $function [expr {$low + $index * $step}]]}]
    }
    return [expr {$sum * $step / 3.0}]
}

# FIRST-CUT NUMBERS
# 27 C, gm/ID 18.5, C1 15 pF, C2 0.15 pF, Cw 0.134 pF, Cin 4.1 pF, CL 5 pF
proc afga_first_cut {} {
    set ut [::arbuno::afga::thermal_voltage [::arbuno::afga::kelvin 27]]
    set kappa [::arbuno::afga::kappa 18.5 $ut]
    set ct [::arbuno::afga::c_total 15e-12 0.15e-12 0.134e-12 4.1e-12]
    set co [::arbuno::afga::c_out 0.15e-12 5e-12 0]
    set b [::arbuno::afga::b_factor 0.15e-12 $ct $co]
    return [dict create ut $ut kappa $kappa ct $ct co $co b $b]
}

# HAND NUMBERS
foreach {name command expected} {
    kelvin {kelvin 27} 300.15
    thermal-voltage {thermal_voltage 300} 0.0258519997864355
    c-total {c_total 15e-12 0.15e-12 0.134e-12 4.1e-12} 19.384e-12
    c-out {c_out 0.15e-12 5e-12 0} 5.15e-12
    b-factor {b_factor 1e-12 4e-12 5e-12} 0.95
    kappa {kappa 18.5 0.025} 0.4625
    tau-h {tau_h 0.025 20e-12 6e-12 0.9 0.5 1e-6 0.2e-12} 2.7e-5
    corner-hz {corner_hz 1e-3} 159.15494309189532
    a-h {a_h 6e-12 20e-12 0.75} 0.4
    a-h-printed {a_h_printed 6e-12 2e-12 20e-12} 0.30303030303030304
    gain-midband {gain_midband 22e-12 0.2e-12 20e-12 1000} 100.0
    v-li {v_li 0.025 0.5 20e-12 10e-12 0.9} 0.09
    v-lo {v_lo 10e-12 0.5e-12 0.09} 1.8
    noise-whole-band {noise_whole_band 0.025 0.5 20e-12 0.8 0.5e-12 4e-12} 1.00136039625e-7
    dr-printed {dr_printed 0.5 2 4e-12 0.5} 3.1207545372303813e6
    dr-derived {dr_derived 2 4e-12 0.5} 6.241509074460763e6
    dr {dr 2 1e-6} 2e6
    clip-dv-fg {clip_dv_fg 0.025 0.5 0.3e-6 1.2e-6} 0.054930614433405484
    v-li-clip {v_li_clip 0.015 20e-12 10e-12 0.9} 0.027
    v-lo-clip-gain {v_lo_clip 10e-12 0.5e-12 0.027 1} 0.54
    v-lo-clip-headroom {v_lo_clip 10e-12 0.5e-12 0.027 0.25} 0.25
    band-white {band_white 1e-16 10 10000 8000} 7.15844308177908e-13
    band-white-quarter {band_white 1e-16 0 1000 1000} 7.853981633974483e-14
    band-flicker {band_flicker 1e-12 10 10000 8000} 6.437264387999264e-12
    band-flicker-flat {band_flicker 1e-12 10 1000 1e12} 4.605170185988092e-12
    flicker-through-wide {flicker_through 1e-12 1e-3 1e9 1 1e4} 9.210339964029835e-12
    band-share-half {band_share 0 1 1} 0.5
    band-share-sixth {band_share 1 1.7320508075688772 1} 0.16666666666666667
    band-share-pseudo {band_share 10 10000 1} 0.06338737288408246
    pseudo-noise-band {pseudo_noise_band 300 0.15e-12 1 1.7320508075688772 1} 9.204326666666667e-9
    f-low {f_low 1e12 0.15e-12} 1.061032953945969
    f-max {f_max 1e-6 5e-12 0.25} 127323.95447351628
    eq11-printed-tau {eq11_printed_tau 0.025 0.5 1e-6 1e-12 0.5e-12} 1.5e-7
} {
    test afga-hand-$name "$command against a hand calculation" -body {
        afga_near [afga_call $command] $expected 1e-9
    } -result ok
}

# NUMERICAL INTEGRATION
test afga-band-white-simpson "white band noise against Simpson's rule" -body {
    set numeric [afga_simpson {{f} {expr {1e-16 / (1.0 + ($f / 8000.0) ** 2)}}} 10.0 10000.0 10000]
    afga_near [::arbuno::afga::band_white 1e-16 10 10000 8000] $numeric 1e-9
} -result ok

# Flicker noise is integrated over ln f, where K/f df becomes K du.
test afga-band-flicker-simpson "flicker band noise against Simpson's rule" -body {
    set numeric [afga_simpson {{u} {expr {1e-12 / (1.0 + (exp($u) / 8000.0) ** 2)}}} \
        [expr {log(10.0)}] [expr {log(10000.0)}] 2000]
    afga_near [::arbuno::afga::band_flicker 1e-12 10 10000 8000] $numeric 1e-9
} -result ok

# Over ln f the integrand is K / ((1 + (fl/f)^2) (1 + (f/fh)^2)).
test afga-flicker-through-simpson "flicker noise through both corners against Simpson's rule" -body {
    set numeric [afga_simpson {{u} {expr {1e-12 / ((1.0 + (2.0 / exp($u)) ** 2) * (1.0 + (exp($u) / 8000.0) ** 2))}}} \
        [expr {log(0.01)}] [expr {log(1e6)}] 20000]
    afga_near [::arbuno::afga::flicker_through 1e-12 0.01 1e6 2 8000] $numeric 1e-9
} -result ok

test afga-flicker-through-corners "a high-pass corner at or above the low-pass corner is refused" -body {
    list [catch {::arbuno::afga::flicker_through 1e-12 1 1e6 8000 8000} message] \
        [string match "arbuno::afga::flicker_through: fl: *" $message] \
        [expr {[::arbuno::afga::flicker_through 1e-12 1 1e6 7999 8000] > 0.0}]
} -result {1 1 1}

# BAND SHARES
test afga-band-share-whole "the share of the whole band is one" -body {
    afga_near [::arbuno::afga::band_share 0 1e12 1] 1.0 1e-9
} -result ok

test afga-band-share-r6 "the band to 10 kHz holds 53% to 63% of eq. 12 at f_h of 9.2 to 6.6 kHz" -body {
    set low [::arbuno::afga::band_share 0 10000 9200]
    set high [::arbuno::afga::band_share 0 10000 6600]
    list [afga_near $low 0.5265104892265423 1e-9] [afga_near $high 0.62861320908218 1e-9] \
        [expr {$low > 0.525 && $high < 0.635}]
} -result {ok ok 1}

# UPPER CORNER, UNITY GAIN
test afga-unity-gain-coefficient "the general tau_h gives a coefficient of 2 where eq. 11 prints 1.5" -body {
    set coefficients {}
    foreach cw {0 0.134e-12 1e-12 3e-12} {
        lappend coefficients [::arbuno::afga::unity_gain_coefficient 0.025 0.5 1e-6 1e-12 $cw]
    }
    set derived [lindex $coefficients 1]
    puts [format "unity gain, eq. 11: derived coefficient %.9f, printed 1.5, ratio %.6f" \
        $derived [expr {$derived / 1.5}]]
    lmap coefficient $coefficients {afga_near $coefficient 2.0 1e-9}
} -result {ok ok ok ok}

# C = 1 pF, Cw = 0.5 pF, so C_T = 2.5 pF, C_o = 2 pF and B = 0.8.
test afga-unity-gain-tau "unity-gain tau_h from the general procs against eq. 11 as printed" -body {
    set ct [::arbuno::afga::c_total 1e-12 1e-12 0.5e-12 0]
    set co [::arbuno::afga::c_out 1e-12 1e-12 0]
    set b [::arbuno::afga::b_factor 1e-12 $ct $co]
    set derived [::arbuno::afga::tau_h 0.025 $ct $co $b 0.5 1e-6 1e-12]
    set printed [::arbuno::afga::eq11_printed_tau 0.025 0.5 1e-6 1e-12 0.5e-12]
    list [afga_near $b 0.8 1e-12] [afga_near $derived 2e-7 1e-9] \
        [afga_near [expr {$derived / $printed}] [expr {4.0 / 3.0}] 1e-9]
} -result {ok ok ok}

test afga-unity-gain-v-li "eq. 11's V_Li agrees with the general eq. 10" -body {
    set ct [::arbuno::afga::c_total 1e-12 1e-12 0.5e-12 0]
    set co [::arbuno::afga::c_out 1e-12 1e-12 0]
    set b [::arbuno::afga::b_factor 1e-12 $ct $co]
    afga_near [::arbuno::afga::v_li 0.025 0.5 $ct 1e-12 $b] 0.1 1e-9
} -result ok

# FEEDTHROUGH AT THE FIRST CUT
# A step too fast for the channel current leaves only the capacitors of
# eqs. 5 and 6 (C_T dV_fg = C1 dV_in + C2 dV_out, C_o dV_out = C2 dV_fg).
# For a 1 V step, dV_fg = 15 * 5.15 / (19.384 * 5.15 - 0.15 * 0.15).
test afga-a-h-step "A_h against the step solution of eqs. 5 and 6" -body {
    set step [expr {15.0 * 5.15 / (19.384 * 5.15 - 0.15 * 0.15)}]
    set first [afga_first_cut]
    set derived [::arbuno::afga::a_h 15e-12 [dict get $first ct] [dict get $first b]]
    set printed [::arbuno::afga::a_h_printed 15e-12 0.15e-12 [dict get $first ct]]
    puts [format "A_h at the first cut: derived %.9f, printed %.9f, difference %.3e (%.3e of derived)" \
        $derived $printed [expr {$derived - $printed}] [expr {($derived - $printed) / $derived}]]
    list [afga_near $derived $step 1e-12] [expr {abs($printed / $step - 1.0) > 1e-4}]
} -result {ok 1}

# The floating gate leaves its linear range when A_h V_Li reaches U_T/kappa.
test afga-a-h-eq10 "the derived A_h is the one that makes eq. 10 hold" -body {
    set first [afga_first_cut]
    dict with first {}
    set v_li [::arbuno::afga::v_li $ut $kappa $ct 15e-12 $b]
    set v_lo [::arbuno::afga::v_lo 15e-12 0.15e-12 $v_li]
    set derived [::arbuno::afga::a_h 15e-12 $ct $b]
    set printed [::arbuno::afga::a_h_printed 15e-12 0.15e-12 $ct]
    set limit [expr {$ut / $kappa}]
    list [afga_near [expr {$derived * $v_li}] $limit 1e-12] \
        [expr {abs($printed * $v_li / $limit - 1.0) > 1e-4}] \
        [afga_near [expr {$v_lo / $v_li}] 100.0 1e-12] \
        [afga_near $v_lo [expr {$limit * $ct / 0.15e-12 * $b}] 1e-12]
} -result {ok 1 ok ok}

# DYNAMIC RANGE AT THE FIRST CUT
test afga-eq13 "eq. 13 as printed against V_Lo^2 over twice eq. 12" -body {
    set first [afga_first_cut]
    dict with first {}
    set v_li [::arbuno::afga::v_li $ut $kappa $ct 15e-12 $b]
    set v_lo [::arbuno::afga::v_lo 15e-12 0.15e-12 $v_li]
    set noise [::arbuno::afga::noise_whole_band $ut $kappa $ct $b 0.15e-12 $co]
    set printed [::arbuno::afga::dr_printed $kappa $v_lo $co $b]
    set derived [::arbuno::afga::dr_derived $v_lo $co $b]
    set general [::arbuno::afga::dr $v_lo $noise]
    puts [format "eq. 13 at the first cut: printed %.6e (%.2f dB), V_Lo^2/(2 eq. 12) %.6e (%.2f dB), ratio %.6f, kappa %.6f" \
        $printed [expr {10.0 * log10($printed)}] $general [expr {10.0 * log10($general)}] \
        [expr {$printed / $general}] $kappa]
    list [afga_near $derived $general 1e-12] [afga_near [expr {$printed / $general}] $kappa 1e-12]
} -result {ok ok}

# CLIP POINT
# R7 at 27 C: 2 U_T/kappa = 2/18.5 V, atanh(0.5/3.6) = 0.5 ln(41/31).
test afga-clip-r7 "the folded cascode clips near 15 mV on the gate and 20 mV at the input" -body {
    set first [afga_first_cut]
    dict with first {}
    set dv_fg [::arbuno::afga::clip_dv_fg $ut $kappa 0.25e-6 3.6e-6]
    set v_li [::arbuno::afga::v_li_clip $dv_fg $ct 15e-12 $b]
    set v_lo [::arbuno::afga::v_lo_clip 15e-12 0.15e-12 $v_li 0.25]
    set noise [::arbuno::afga::noise_whole_band $ut $kappa $ct $b 0.15e-12 $co]
    set dr_clip [::arbuno::afga::dr $v_lo $noise]
    puts [format "clip point at the first cut: dV_fg %.3f mV, V_Li %.3f mV, V_Lo %.3f V, DR %.2f dB" \
        [expr {$dv_fg * 1e3}] [expr {$v_li * 1e3}] $v_lo [expr {10 * log10($dr_clip)}]]
    list [afga_near $dv_fg [expr {2.0 / 18.5 * 0.5 * log(41.0 / 31.0)}] 1e-9] \
        [afga_near $v_li 0.019525230565744525 1e-9] \
        [expr {abs($dv_fg - 0.015) < 0.0005 && abs($v_li - 0.020) < 0.001}] $v_lo
} -result {ok ok 1 0.25}

# LIMITS OF THE INPUT CHECKS
test afga-clip-limit-reached "a branch of exactly half the tail never turns off" -body {
    ::arbuno::afga::clip_dv_fg 0.025 0.5 0.5e-6 1e-6
} -returnCodes error -match glob -result "arbuno::afga::clip_dv_fg: i_branch: *"

test afga-clip-limit-below "a branch just below half the tail clips" -body {
    expr {[::arbuno::afga::clip_dv_fg 0.025 0.5 0.4999999e-6 1e-6] > 0.0}
} -result 1

foreach command {
    {band_white 1e-16 10 10 8000}
    {band_flicker 1e-12 10 10 8000}
    {flicker_through 1e-12 10 10 1 8000}
    {band_share 10 10 1}
    {pseudo_noise_band 300 0.15e-12 10 10 1}
} {
    set name [lindex $command 0]
    test afga-band-empty-$name "$name refuses f1 equal to f2" -body {
        afga_call $command
    } -returnCodes error -match glob -result "arbuno::afga::$name: f1: *"

    test afga-band-narrow-$name "$name takes f1 just below f2" -body {
        set index [lsearch [info args ::arbuno::afga::$name] f1]
        expr {[afga_call [lreplace $command $index+1 $index+1 9.999999]] > 0.0}
    } -result 1
}

test afga-b-factor-ct "C_T no larger than C2 is refused" -body {
    ::arbuno::afga::b_factor 1e-12 1e-12 5e-12
} -returnCodes error -match glob -result "arbuno::afga::b_factor: ct: *"

test afga-b-factor-co-below "C_o just below C2 is refused, and the error names co" -body {
    ::arbuno::afga::b_factor 1e-12 4e-12 0.999e-12
} -returnCodes error -result "arbuno::afga::b_factor: co: 9.99e-13 is below c2 (1e-12)"

test afga-b-factor-co "C_o equal to C2 is taken" -body {
    afga_near [::arbuno::afga::b_factor 1e-12 4e-12 1e-12] 0.75 1e-12
} -result ok

test afga-b-above-one "B above one is refused" -body {
    ::arbuno::afga::tau_h 0.025 20e-12 6e-12 1.0000001 0.5 1e-6 0.2e-12
} -returnCodes error -match glob -result "arbuno::afga::tau_h: b: *"

test afga-absolute-zero "absolute zero is refused and just above it is taken" -body {
    list [catch {::arbuno::afga::kelvin -273.15} message] $message \
        [expr {[::arbuno::afga::kelvin -273.14] > 0.0}]
} -match glob -result {1 {arbuno::afga::kelvin: celsius: *} 1}

# GARBLED AND NON-POSITIVE INPUTS
# A valid call for each proc, and the arguments that may be zero.
set afga_calls {
    thermal_voltage {300} {}
    kelvin {27} {}
    c_total {15e-12 0.15e-12 0.134e-12 4.1e-12} {cw cin}
    c_out {0.15e-12 5e-12 0} {cout}
    b_factor {1e-12 4e-12 5e-12} {}
    kappa {18.5 0.025} {}
    tau_h {0.025 20e-12 6e-12 0.9 0.5 1e-6 0.2e-12} {}
    corner_hz {1e-3} {}
    a_h {6e-12 20e-12 0.75} {}
    a_h_printed {6e-12 2e-12 20e-12} {}
    gain_midband {22e-12 0.2e-12 20e-12 1000} {}
    v_li {0.025 0.5 20e-12 10e-12 0.9} {}
    v_lo {10e-12 0.5e-12 0.09} {}
    noise_whole_band {0.025 0.5 20e-12 0.8 0.5e-12 4e-12} {}
    dr_printed {0.5 2 4e-12 0.5} {}
    dr_derived {2 4e-12 0.5} {}
    dr {2 1e-6} {}
    clip_dv_fg {0.025 0.5 0.3e-6 1.2e-6} {}
    v_li_clip {0.015 20e-12 10e-12 0.9} {}
    v_lo_clip {10e-12 0.5e-12 0.027 0.25} {}
    band_white {1e-16 10 10000 8000} {f1}
    band_flicker {1e-12 10 10000 8000} {}
    flicker_through {1e-12 0.001 1e9 1 8000} {f1}
    band_share {10 10000 1} {f1}
    pseudo_noise_band {300 0.15e-12 10 10000 1} {f1}
    f_low {1e12 0.15e-12} {}
    f_max {1e-6 5e-12 0.25} {}
    unity_gain_coefficient {0.025 0.5 1e-6 1e-12 0.5e-12} {cw}
    eq11_printed_tau {0.025 0.5 1e-6 1e-12 0.5e-12} {cw}
}

test afga-every-proc-listed "every proc of the namespace has a refusal case" -body {
    set listed {}
    foreach {name valid zero_allowed} $afga_calls {
        lappend listed $name
    }
    set missing {}
    foreach command [info procs ::arbuno::afga::*] {
        set name [namespace tail $command]
        if {$name ni {require refuse band} && $name ni $listed} {
            lappend missing $name
        }
    }
    set missing
} -result {}

foreach {name valid zero_allowed} $afga_calls {
    test afga-refuses-$name "$name refuses garbled, negative and zero inputs" -body {
        set faults {}
        set index -1
        foreach argument [info args ::arbuno::afga::$name] {
            incr index
            set bad [list NaN "" abc Inf -Inf 1e400 0x10]
            if {$argument ne "celsius"} {
                lappend bad -1
                if {$argument ni $zero_allowed} {
                    lappend bad 0
                }
            }
            foreach garbled $bad {
                set code [catch {::arbuno::afga::$name {*}[lreplace $valid $index $index $garbled]} message]
                if {!$code || ![string match "arbuno::afga::$name: $argument: *" $message]} {
                    lappend faults "$argument=$garbled: $message"
                }
            }
            if {$argument in $zero_allowed} {
                if {[catch {::arbuno::afga::$name {*}[lreplace $valid $index $index 0]} message]} {
                    lappend faults "$argument=0: $message"
                }
            }
        }
        set faults
    } -result {}
}
