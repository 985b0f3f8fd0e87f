package require tcltest 2.5
namespace import ::tcltest::*

source [file join $root arbuno bench.tcl]

proc benches_settings {} {
    dict create vdd 1.8 vref 0.8 ibias_ua 0.1 cell bpamp netlist bpamp.spice \
        noise_from_hz 10 noise_to_hz 10000 thd_vout_pp 0.5 thd_f_hz 1000 \
        psrr_f_hz 1000 cmrr_f_hz 1000 reset_pulse_ms 1 reset_after_ms 1 \
        probes {branch_p_ua @r.xdut.rp[i] branch_n_ua @r.xdut.rn[i]}
}

proc benches_near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

proc benches_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a written deck on a stand-in, without models, in its own folder
proc benches_run {deck case args} {
    benches_run_at 27 $deck $case {*}$args
}

# at 1.8 V unless -parameters gives another vdd
proc benches_run_at {temp deck case args} {
    ::arbuno::bench::run [file join $::work benches decks $deck.sp] \
        [file join $::work benches runs $case $temp] "" tt $temp \
        -netlist [file join $::tests_dir cases bench_cal_$case.spice] -parameters {vdd 1.8} {*}$args
}

proc benches_refusal {name text} {
    set folder [file join $::work benches refusals]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    list [catch {::arbuno::bench::run $deck [file join $::work benches runs refuse_$name] "" tt 27 \
        -parameters {vdd 1.8}} message] \
        [regsub {^.*?: } $message ""]
}

file delete -force [file join $::work benches]
::arbuno::bench::write [file join $::work benches decks] [benches_settings]

# WRITTEN DECKS
test benches-written "nine decks, each with its title, the do-not-edit line and the figures it prints" -body {
    set heads [list $::arbuno::bench::decks \
        [lsort [glob -tails -directory [file join $::work benches decks] *.sp]]]
    foreach deck {ac noise op thd psrr cmrr recovery overload check} {
        set lines [split [benches_text [file join $::work benches decks $deck.sp]] \n]
        lappend heads [string match "* bpamp $deck testbench*" [lindex $lines 0]] \
            [lindex $lines 1] [lindex $lines 2]
    }
    return $heads
} -result [list {ac noise op thd psrr cmrr recovery overload check} \
    {ac.sp check.sp cmrr.sp noise.sp op.sp overload.sp psrr.sp recovery.sp thd.sp} \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." "* Figures: gain_db f_high_hz f_low_hz" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." "* Figures: vin_uvrms" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." "* Figures: idd_ua fg_offset_mv" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." "* Figures: thd_pct" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." "* Figures: psrr_db" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." "* Figures: cmrr_db" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." \
        "* Figures: powerup_mv overload_mv inject_fgp_uv" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." \
        "* Figures: late_10ms_mv late_1s_mv" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." \
        "* Figures: gain_db f_high_hz vout_band_uv vout_whole_uv branch_p_ua branch_n_ua"]

# signoff refuses a deck that sets its own temperature
test benches-no-kit-lines "no deck sets models, temperature or vdd, and each feeds the cell from {vdd}, recovery and overload by a ramp" -body {
    set found {}
    foreach deck {ac noise op thd psrr cmrr recovery overload check} {
        set text [benches_text [file join $::work benches decks $deck.sp]]
        set supply {^vdd vdd 0 dc \{vdd\}}
        if {$deck in {recovery overload}} {
            set supply {^vdd vdd 0 pwl\(0 0 \S+ \{vdd\}\)$}
        }
        lappend found [regexp -nocase -line {^\s*\.(lib|temp|param\s+vdd)} $text] \
            [regexp -line $supply $text] [regexp -line {^\.include bpamp\.spice$} $text]
    }
    return $found
} -result {0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1}

test benches-settings-missing "the writer names a missing setting" -body {
    list [catch {::arbuno::bench::write [file join $::work benches none] \
        [dict remove [benches_settings] thd_f_hz]} message] $message
} -result {1 {bench settings: thd_f_hz is missing}}

# A pulse of 2 ms after a 10 us ramp falls at 2.01 ms; the power-up figure
# follows 3 ms later, the overload runs 1 ms from 100 ns after it, the second
# pulse from its end, and the overload figure 3 ms after that pulse falls.
test benches-recovery-timing "the reset pulse and the wait come from the settings" -body {
    set settings [dict merge [benches_settings] {reset_pulse_ms 2 reset_after_ms 3}]
    set folder [file join $::work benches timing]
    file delete -force $folder
    ::arbuno::bench::write $folder $settings
    set text [benches_text [file join $folder recovery.sp]]
    list [regexp -line {^vreset reset 0 pwl\(0 0 1e-05 \{vdd\} 0\.00201 \{vdd\} 0\.0020101 0 0\.0060101 0 0\.0060102 \{vdd\} 0\.0080101 \{vdd\} 0\.0080102 0\)$} $text] \
        [regexp -line {^meas tran vout_powerup find v\(vout\) at=0\.00501$} $text] \
        [regexp -line {^meas tran vout_overload find v\(vout\) at=0\.0110101$} $text] \
        [regexp -line {^tran 2e-06 \S+ 0 2e-05 uic$} $text]
} -result {1 1 1 1}

foreach {key value} {reset_pulse_ms 0 reset_after_ms -1 reset_pulse_ms 1x} {
    test benches-settings-$key-$value "the writer refuses $key $value" -body {
        list [catch {::arbuno::bench::write [file join $::work benches none] \
            [dict merge [benches_settings] [list $key $value]]} message] $message
    } -result [list 1 "bench settings: $key is '$value', not a positive number"]
}

# The check deck prints the probes beside its gain, corner and noise figures
test benches-settings-probe "the writer refuses a probe named like a figure of the check deck" -body {
    set settings [benches_settings]
    dict set settings probes {gain_db @r.xdut.rp[i]}
    list [catch {::arbuno::bench::write [file join $::work benches none] $settings} message] $message
} -result {1 {bench settings: probe name gain_db is taken}}

test benches-settings-probe-twice "the writer refuses two probes of one name" -body {
    set settings [benches_settings]
    dict set settings probes {branch_p_ua @r.xdut.rp[i] branch_p_ua @r.xdut.rn[i]}
    list [catch {::arbuno::bench::write [file join $::work benches none] $settings} message] $message
} -result {1 {bench settings: probe name branch_p_ua is taken}}

# GMIN
# Faults in one deck's text. Every deck but recovery and overload holds the
# temperature node and both aids, and runs the gmin lines (an op, then gmin
# set from a threshold at or below 27 C) before any analysis and again after
# every reset. The recovery and overload decks state 1e-22 S and hold none
# of them.
proc benches_gmin_faults {deck text} {
    set lines [lmap line [split $text \n] {string trim $line}]
    set start [lsearch -exact $lines .control]
    set stop [lsearch -exact $lines .endc]
    if {$start < 0 || $stop < $start} {
        return {{no control part}}
    }
    set netlist [lsearch -all -inline -not -glob [lrange $lines 0 [expr {$start - 1}]] {[*]*}]
    set control [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]]
    set faults {}
    set stated {}
    foreach line $netlist {
        if {[regexp -nocase {^\.options?\s.*\mgmin\s*=\s*(\S+)} $line - value]} {
            lappend stated $value
        }
    }

    # recovery and overload
    if {$deck in {recovery overload}} {
        if {[llength $stated] != 1 || ![string is double -strict $stated] || $stated != 1e-22} {
            lappend faults "gmin stated as '$stated', not 1e-22"
        }
        foreach line [concat $netlist $control] {
            if {[regexp -nocase {bench_temp|\mtemper\M|^baid} $line]} {
                lappend faults "temperature or aid line: $line"
            }
            if {[regexp -nocase {^option\s.*\mgmin} $line]} {
                lappend faults "gmin set in the control part: $line"
            }
        }
        return $faults
    }

    # temperature node and aids
    foreach {name pattern} {
        btemp {^btemp bench_temp 0 v=temper$}
        baidp {^baidp xdut\.fgp vref i=}
        baidn {^baidn xdut\.fgn vout i=}
    } {
        if {[lsearch -regexp $netlist $pattern] < 0} {
            lappend faults "no $name line"
        }
    }

    # control part
    set ready 0
    set blocks 0
    for {set index 0} {$index < [llength $control]} {incr index} {
        set line [lindex $control $index]
        if {$line eq "op"
                && [regexp {^if v\(bench_temp\) >= (\S+)$} [lindex $control $index+1] - threshold]
                && [regexp {^option gmin=(\S+)$} [lindex $control $index+2] - value]
                && [lindex $control $index+3] eq "end"} {
            if {![string is double -strict $threshold] || $threshold > 27
                    || ![string is double -strict $value] || $value > 1e-22} {
                lappend faults "at 27 C gmin is not 1e-22 or below: threshold $threshold, gmin $value"
            }
            set ready 1
            incr blocks
            incr index 3
            continue
        }
        set command [lindex [split $line] 0]
        if {$command eq "reset"} {
            set ready 0
        } elseif {$command in {op ac noise tran dc tf pz sens disto} && !$ready} {
            lappend faults "$command before the gmin lines"
        } elseif {[regexp -nocase {^option\s.*\mgmin} $line]} {
            lappend faults "gmin set outside the gmin lines: $line"
        }
    }
    if {$blocks == 0} {
        lappend faults "no gmin lines"
    }
    return $faults
}

test benches-gmin "every deck but recovery and overload runs the gmin lines first and after each reset, those two state 1e-22 S" -body {
    set found {}
    foreach deck {ac noise op thd psrr cmrr recovery overload check} {
        lappend found $deck [benches_gmin_faults $deck [benches_text [file join $::work benches decks $deck.sp]]]
    }
    return $found
} -result {ac {} noise {} op {} thd {} psrr {} cmrr {} recovery {} overload {} check {}}

# Each change must take, or the case reports that nothing was planted
set benches_block "op\nif v(bench_temp) >= 0\n  option gmin=1e-22\nend\n"
foreach {benches_name benches_deck benches_from benches_to benches_faults} [list \
    thd_after_reset thd "reset\n$benches_block" "reset\n" {{tran before the gmin lines}} \
    psrr_after_reset psrr "reset\n$benches_block" "reset\n" {{ac before the gmin lines}} \
    check_first check ".control\n$benches_block" ".control\n" {{op before the gmin lines} {ac before the gmin lines} {noise before the gmin lines} {noise before the gmin lines} {no gmin lines}} \
    ac_warm_gmin ac "option gmin=1e-22" "option gmin=1e-12" {{at 27 C gmin is not 1e-22 or below: threshold 0, gmin 1e-12}} \
    noise_threshold noise ">= 0\n" ">= 30\n" {{at 27 C gmin is not 1e-22 or below: threshold 30, gmin 1e-22}} \
    op_no_aid op "baidn xdut.fgn" "* baidn xdut.fgn" {{no baidn line}} \
    recovery_cold recovery ".option gmin=1e-22" ".option gmin=1e-14" {{gmin stated as '1e-14', not 1e-22}} \
    recovery_aid recovery ".control\n" "btemp bench_temp 0 v=temper\n.control\n" \
        {{temperature or aid line: btemp bench_temp 0 v=temper}} \
    overload_cold overload ".option gmin=1e-22" ".option gmin=1e-14" {{gmin stated as '1e-14', not 1e-22}} \
] {
    test benches-gmin-planted-$benches_name "the gmin check finds a planted fault: $benches_name" -body {
        set text [benches_text [file join $::work benches decks $benches_deck.sp]]
        set planted [string map [list $benches_from $benches_to] $text]
        if {$planted eq $text} {
            return "nothing planted"
        }
        benches_gmin_faults $benches_deck $planted
    } -result $benches_faults
}

# CALIBRATION ON STAND-INS
# The corners are 10 Hz and 20 kHz, 1/(2 pi R C). Where the gain is 3 dB
# down, and not 3.01 dB, each lies 0.24 % outside, well inside 2 %.
test benches-ac "a divider of 0.1 between a 10 Hz high-pass and a 20 kHz low-pass" -body {
    set figures [benches_run ac ac]
    list [expr {abs([dict get $figures gain_db] + 20) < 0.05}] \
        [benches_near [dict get $figures f_low_hz] 10 0.02] \
        [benches_near [dict get $figures f_high_hz] 20000 0.02]
} -result {1 ok ok}

# Each band alone is jx/(1+jx) / (1+jx/10) with x = f/f1, buffered between
# its RCs. It peaks at sqrt(10) f1 at 10/11 (-0.83 dB) and is 3 dB down
# where u / ((1+u) (1+u/100)) = 0.501 * 100/121 with u = x^2, which gives
# 0.846 f1 and 11.82 f1 rather than f1 and 10 f1. The half-height band
# adds 0.5 f / 10 kHz or 0.5 * 100 Hz / f. At the peak it is in quadrature
# and changes the gain by under 0.001 dB, but at the corner facing it the
# two are 135 degrees apart. The gain there drops 0.65 %, which moves that
# corner 1.1 % toward the peak (116.9 Hz, 8.55 kHz) and the far one 0.1 %.
foreach {benches_case benches_larger benches_gain benches_low benches_high} {
    ac_peaks_low "10 Hz to 100 Hz" -0.83 8.454 116.9
    ac_peaks_high "10 kHz to 100 kHz" -0.83 8553 118300
} {
    test benches-$benches_case "two bands at 1 and 0.5, the peak and its corners are those of $benches_larger" -body {
        set figures [benches_run ac $benches_case]
        list [expr {abs([dict get $figures gain_db] - $benches_gain) < 0.05}] \
            [benches_near [dict get $figures f_low_hz] $benches_low 0.02] \
            [benches_near [dict get $figures f_high_hz] $benches_high 0.02]
    } -result {1 ok ok}
}

test benches-noise "1 Mohm at 27 C over 10 Hz to 10 kHz is sqrt(4 k T R (f2 - f1))" -body {
    set expected [expr {1e6 * sqrt(4 * 1.380649e-23 * 300.15 * 1e6 * (10000 - 10))}]
    benches_near [dict get [benches_run noise noise] vin_uvrms] $expected 0.02
} -result ok

# R = 1 Mohm and C = 15.9155 pF put the corner at 10 kHz. The band holds
# 4 k T R fc (atan(f2/fc) - atan(f1/fc)) and the whole band kT/C, so the
# output noise is 11.40 uV from 10 Hz to 10 kHz and 16.14 uV in all. The
# probes read 1.8 V over 360 and 900 kohm.
test benches-check "an RC low-pass at 10 kHz: gain, corner, output noise of band and whole band, and both probes" -body {
    set figures [benches_run check check]
    set kt [expr {1.380649e-23 * 300.15}]
    set band [expr {1e6 * sqrt(4 * $kt * 1e6 * 1e4 * (atan(1.0) - atan(1e-3)))}]
    set whole [expr {1e6 * sqrt($kt / 15.91549e-12)}]
    list [expr {abs([dict get $figures gain_db]) < 0.01}] \
        [benches_near [dict get $figures f_high_hz] 10000 0.02] \
        [benches_near [dict get $figures vout_band_uv] $band 0.02] \
        [benches_near [dict get $figures vout_whole_uv] $whole 0.02] \
        [benches_near [dict get $figures branch_p_ua] 5 1e-6] \
        [benches_near [dict get $figures branch_n_ua] 2 1e-6]
} -result {1 ok ok ok ok ok}

test benches-op "1.8 V over 180, 360 and 900 kohm and the 0.1 uA reference is 17.1 uA, fgp and fgn at vref" -body {
    set figures [benches_run op op]
    list [benches_near [dict get $figures idd_ua] 17.1 1e-6] \
        [expr {abs([dict get $figures fg_offset_mv]) < 1e-9}]
} -result {ok 1}

# Each pair gives the far node to the other side once, and the one below
# vref is the larger only by magnitude.
foreach {benches_case benches_offset benches_nodes} {
    op_fgp_far 30 "fgp at +30 mV over fgn at +12 mV"
    op_fgn_far 30 "fgn at +30 mV over fgp at +12 mV"
    op_fgp_below 40 "fgp at -40 mV over fgn at +25 mV"
} {
    test benches-$benches_case "fg_offset_mv is the larger offset by magnitude: $benches_nodes" -body {
        benches_near [dict get [benches_run op $benches_case] fg_offset_mv] $benches_offset 1e-6
    } -result ok
}

# A DC solution drives no current into the inputs. 1.05 nA out of vinp, or
# into vinn, is past the deck's 1 nA: the deck solves a third time, after
# the gmin lines' op and its own, with Newton's limit raised, and the run
# is refused when that point drives as much. 0.95 nA is read after two.
proc benches_op_count {case} {
    regexp -all {No\. of Data Rows} \
        [benches_text [file join $::work benches runs $case 27 op.log]]
}

foreach {benches_case benches_where} {op_input_past "out of vinp" op_input_past_n "into vinn"} {
    test benches-$benches_case "1.05 nA $benches_where is no DC solution after a second try, and the run is refused" -body {
        list [catch {benches_run op $benches_case} message] \
            [regexp -nocase {ngspice: error: the operating point drives 1\.05\d* nA into the inputs and is no DC solution$} $message] \
            [benches_op_count $benches_case]
    } -result {1 1 3}
}

test benches-op-input-inside "0.95 nA out of vinp is within the limit, and the figures are read without a second try" -body {
    list [benches_near [dict get [benches_run op op_input_inside] idd_ua] 17.1 1e-6] \
        [benches_op_count op_input_inside]
} -result {ok 2}

test benches-op-retry "the op deck's second try raises Newton's limit to 1000" -body {
    set lines [lmap line [split [benches_text [file join $::work benches decks op.sp]] \n] {string trim $line}]
    set retry [lsearch -exact $lines "option itl1=1000"]
    list [expr {$retry > 0}] [lindex $lines $retry-1] [lindex $lines $retry+1]
} -result {1 {if input_dc_na > 1} op}

test benches-op-vdd "a vdd given to the run gives 15.4 uA at 1.62 V" -body {
    benches_near [dict get [benches_run op op -parameters {vdd 1.62}] idd_ua] 15.4 1e-6
} -result ok

# fgn has 1e-20 S to vout, which sits at vref, and 1e-18 S to vdd, 1 V
# above. From 0 C up baidn is 0 S and fgn sits at 1 V * 1e-18 / 1.01e-18,
# 990.1 mV. Below 0 C its 1e-13 S to vout leaves 1 V * 1e-18 /
# (1e-13 + 1.01e-18), 10.0 uV.
test benches-op-cold "baidn holds fgn at vout at -40 C and is absent at 0 C and 27 C" -body {
    set warm [expr {1e3 / 1.01}]
    set cold [expr {1e3 * 1e-18 / (1e-13 + 1.01e-18)}]
    lmap {temp expected} [list 27 $warm 0 $warm -40 $cold] {
        benches_near [dict get [benches_run_at $temp op op_cold] fg_offset_mv] $expected 1e-6
    }
} -result {ok ok ok}

# fgp has 1e-20 S to vref and a junction reverse-biased by about 0.8 V,
# which carries only gmin. fgp then sits 0.8 V * gmin / (gmin + 1e-20)
# below vref, 7.921 mV at 1e-22 S. At -40 C the deck keeps 1e-14 S and
# baidp adds 1e-13 S to vref: 0.8 V * 1e-14 / 1.1e-13, 72.73 mV.
test benches-op-gmin "the junctions see gmin 1e-22 S at 0 C and 27 C and 1e-14 S at -40 C" -body {
    set warm [expr {800 * 1e-22 / 1.01e-20}]
    set cold [expr {800 * 1e-14 / (1.1e-13 + 1e-20)}]
    lmap {temp expected} [list 27 $warm 0 $warm -40 $cold] {
        benches_near [dict get [benches_run_at $temp op op_gmin] fg_offset_mv] $expected 1e-4
    }
} -result {ok ok ok}

# With vout = vref + a x + b x^2 and an input of A, the second harmonic is
# b A^2 / 2 against a A. For 0.25 V out and a = 100, A is 2.5 mV.
foreach {benches_case benches_square} {thd_low 400 thd_high 1600} {
    test benches-$benches_case "THD is b A / (2 a) with b = $benches_square" -body {
        set expected [expr {100 * $benches_square * 2.5e-3 / 200}]
        benches_near [dict get [benches_run thd $benches_case] thd_pct] $expected 0.03
    } -result ok
}

test benches-psrr "differential gain 100 against supply gain 0.1 is 60 dB" -body {
    expr {abs([dict get [benches_run psrr psrr] psrr_db] - 60) < 0.01}
} -result 1

test benches-cmrr "differential gain 100 against common-mode gain 0.01 is 80 dB" -body {
    expr {abs([dict get [benches_run cmrr cmrr] cmrr_db] - 80) < 0.01}
} -result 1

# Reset ties fgn to vref until it falls at 1.01 ms and at 4.01 ms, and
# fgn then charges toward 160 mV through 10 Mohm into 1 nF (10 ms). One
# millisecond after each fall it is 160 mV (1 - e^-0.1), 15.226 mV. The
# overload, 0.18 V for 1 ms into 405 nS and 1.8 nF, leaves -40.5 mV at vout
# that no reset clears (399 nS leave -39.9 mV), so overload_mv is 25.274 mV
# (24.674 mV). fgp stays at vref. The switch opens halfway down the 100 ns
# edge, which moves each figure by under 1e-4.
foreach {benches_case benches_siemens benches_side} {
    recovery_above 405e-9 above
    recovery_below 399e-9 below
} {
    test benches-$benches_case "overload_mv lands just $benches_side the 25 mV limit, and every figure is as by hand" -body {
        set figures [benches_run recovery $benches_case]
        set residue [expr {1e3 * $benches_siemens * 0.18 * 1e-3 / 1.8e-9}]
        set settled [expr {160 * (1 - exp(-0.1))}]
        list [benches_near [dict get $figures powerup_mv] $settled 2e-4] \
            [benches_near [dict get $figures overload_mv] [expr {$residue - $settled}] 2e-4] \
            [expr {[dict get $figures overload_mv] > 25}] \
            [expr {abs([dict get $figures inject_fgp_uv]) < 1e-3}]
    } -result [list ok ok [expr {$benches_side eq "above"}] 1]
}

# The overload deck on the same stand-in: reset falls only at 1.01 ms, the
# overload runs from 2.01 ms to 3.01 ms and leaves -40.5 mV, and 10 ms
# after it ends fgn is at 160 mV (1 - e^-1.2), 111.809 mV, so late_10ms_mv
# is 71.309 mV and late_1s_mv 119.5 mV. The run stops at the second point.
test benches-overload "the late figures after an overload without reset are as by hand" -body {
    set figures [benches_run overload recovery_above]
    set residue [expr {1e3 * 405e-9 * 0.18 * 1e-3 / 1.8e-9}]
    list [benches_near [dict get $figures late_10ms_mv] [expr {160 * (1 - exp(-1.2)) - $residue}] 2e-4] \
        [benches_near [dict get $figures late_1s_mv] [expr {160 - $residue}] 2e-4] \
        [regexp -line {^tran 1e-06 1\.0030101 0 1e-05 uic$} \
            [benches_text [file join $::work benches decks overload.sp]]]
} -result {ok ok 1}

test benches-recovery-unlabelled "the runner refuses a recovery run whose measure of fgp fails" -body {
    list [catch {benches_run recovery recovery_unlabelled} message] [regsub {^.*?: } $message ""]
} -result {1 {ngspice: Error: no such vector as v(xdut.fgp).}}

# RUNNER REFUSALS
set benches_head "* refusal\n* Figures: gain_db\nv1 a 0 dc 1 ac 1\nr1 a b 1k\nc1 b 0 1u\n.control\nop\n"
foreach {benches_name benches_lines benches_message} {
    missing {echo "done"} {gain_db is not printed}
    garbled {echo "gain_db = abc"} {gain_db is 'abc', not a finite number}
    overflow {echo "gain_db = 1e999"} {gain_db is '1e999', not a finite number}
    twice {echo "gain_db = 1" ; echo "gain_db = 2"} {gain_db is printed twice}
    error {let gain_db = nosuchvector} {ngspice: Error: RHS "nosuchvector" invalid}
    measure {ac dec 10 1 1k ; meas ac gain_db when v(b)=5 cross=1} {ngspice: Error: measure  gain_db  when(WHEN) : out of interval}
} {
    test benches-refuse-$benches_name "the runner refuses a run: $benches_name" -body {
        benches_refusal $benches_name "$benches_head[string map {" ; " \n} $benches_lines]\n.endc\n.end\n"
    } -result [list 1 $benches_message]
}

test benches-refuse-netlist "a netlist in place of the cell needs exactly one .include" -body {
    set text "* two includes\n* Figures: gain_db\n.include a.spice\n.include b.spice\n.end\n"
    set deck [file join $::work benches refusals includes.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    list [catch {::arbuno::bench::run $deck [file join $::work benches runs refuse_includes] "" tt 27 \
        -netlist [file join $::tests_dir cases bench_cal_op.spice] -parameters {vdd 1.8}} message] \
        [regsub {^.*?: } $message ""]
} -result {1 {-netlist needs exactly one .include, the deck has 2}}

# signoff sets vdd ahead of the deck's lines, where a .param of the deck's
# own would override it: a run needs vdd, and a deck that sets it is refused
test benches-refuse-no-vdd "the runner refuses a run given no vdd" -body {
    list [catch {::arbuno::bench::run [file join $::work benches decks op.sp] \
        [file join $::work benches runs refuse_no_vdd] "" tt 27 \
        -netlist [file join $::tests_dir cases bench_cal_op.spice]} message] [regsub {^.*?: } $message ""]
} -result {1 {no vdd for the run: give -parameters {vdd VOLTS}}}

test benches-refuse-own-vdd "the runner refuses a deck that sets vdd itself" -body {
    benches_refusal own_vdd "$benches_head\n.param vdd=1.8\necho \"gain_db = 1\"\n.endc\n.end\n"
} -result {1 {sets vdd itself, which would override the corner's}}
