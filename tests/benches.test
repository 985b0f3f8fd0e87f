package require tcltest 2.5
namespace import ::tcltest::*

source [file join $root arbuno bench.tcl]

proc benches_settings {} {
    dict create vdd 1.8 vref 0.8 ibias_ua 0.1 cell bpamp netlist bpamp.spice \
        noise_from_hz 10 noise_to_hz 10000 thd_vout_pp 0.5 thd_f_hz 1000 \
        psrr_f_hz 1000 cmrr_f_hz 1000 \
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
    ::arbuno::bench::run [file join $::work benches decks $deck.sp] \
        [file join $::work benches runs $case] "" tt 27 \
        -netlist [file join $::tests_dir cases bench_cal_$case.spice] {*}$args
}

proc benches_refusal {name text} {
    set folder [file join $::work benches refusals]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    list [catch {::arbuno::bench::run $deck [file join $::work benches runs refuse_$name] "" tt 27} message] \
        [regsub {^.*?: } $message ""]
}

file delete -force [file join $::work benches]
::arbuno::bench::write [file join $::work benches decks] [benches_settings]

# WRITTEN DECKS
test benches-written "seven decks, each with its title, the do-not-edit line and the figures it prints" -body {
    set heads {}
    foreach deck {ac noise op thd psrr cmrr check} {
        set lines [split [benches_text [file join $::work benches decks $deck.sp]] \n]
        lappend heads [string match "* bpamp $deck testbench*" [lindex $lines 0]] \
            [lindex $lines 1] [lindex $lines 2]
    }
    return $heads
} -result [list \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." "* Figures: gain_db f_high_hz f_low_hz" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." "* Figures: vin_uvrms" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." "* Figures: idd_ua branch_p_ua branch_n_ua" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." "* Figures: thd_pct" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." "* Figures: psrr_db" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." "* Figures: cmrr_db" \
    1 "* Written by arbuno size (arbuno/bench.tcl). Do not edit." \
        "* Figures: gain_db f_high_hz vout_band_uv vout_whole_uv"]

# signoff refuses a deck that sets its own temperature
test benches-no-kit-lines "no deck sets models or temperature, and each feeds the cell from {vdd}" -body {
    set found {}
    foreach deck {ac noise op thd psrr cmrr check} {
        set text [benches_text [file join $::work benches decks $deck.sp]]
        lappend found [regexp -nocase -line {^\s*\.(lib|temp)} $text] \
            [regexp -line {^vdd vdd 0 dc \{vdd\}} $text] [regexp -line {^\.include bpamp\.spice$} $text]
    }
    return $found
} -result {0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1}

test benches-settings-missing "the writer names a missing setting" -body {
    list [catch {::arbuno::bench::write [file join $::work benches none] \
        [dict remove [benches_settings] thd_f_hz]} message] $message
} -result {1 {bench settings: thd_f_hz is missing}}

test benches-settings-probe "the writer refuses a probe named like the supply current" -body {
    set settings [benches_settings]
    dict set settings probes {idd_ua @r.xdut.rp[i]}
    list [catch {::arbuno::bench::write [file join $::work benches none] $settings} message] $message
} -result {1 {bench settings: probe name idd_ua is taken}}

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
# output noise is 11.40 uV from 10 Hz to 10 kHz and 16.14 uV in all.
test benches-check "an RC low-pass at 10 kHz: gain, corner and output noise of band and whole band" -body {
    set figures [benches_run check check]
    set kt [expr {1.380649e-23 * 300.15}]
    set band [expr {1e6 * sqrt(4 * $kt * 1e6 * 1e4 * (atan(1.0) - atan(1e-3)))}]
    set whole [expr {1e6 * sqrt($kt / 15.91549e-12)}]
    list [expr {abs([dict get $figures gain_db]) < 0.01}] \
        [benches_near [dict get $figures f_high_hz] 10000 0.02] \
        [benches_near [dict get $figures vout_band_uv] $band 0.02] \
        [benches_near [dict get $figures vout_whole_uv] $whole 0.02]
} -result {1 ok ok ok}

test benches-op "1.8 V over 180, 360 and 900 kohm and the 0.1 uA reference is 17.1 uA" -body {
    set figures [benches_run op op]
    list [benches_near [dict get $figures idd_ua] 17.1 1e-6] \
        [benches_near [dict get $figures branch_p_ua] 5 1e-6] \
        [benches_near [dict get $figures branch_n_ua] 2 1e-6]
} -result {ok ok ok}

test benches-op-vdd "a vdd set after the deck's own, as signoff sets it, gives 15.4 uA at 1.62 V" -body {
    benches_near [dict get [benches_run op op -parameters {vdd 1.62}] idd_ua] 15.4 1e-6
} -result ok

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
        -netlist [file join $::tests_dir cases bench_cal_op.spice]} message] [regsub {^.*?: } $message ""]
} -result {1 {-netlist needs exactly one .include, the deck has 2}}
