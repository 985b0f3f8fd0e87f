source [file join [file dirname [info script]] number.tcl]

namespace eval ::arbuno::bench {
    variable decks {ac noise op thd psrr cmrr recovery overload check}
    variable needed {vdd vref ibias_ua cell netlist noise_from_hz noise_to_hz
        thd_vout_pp thd_f_hz psrr_f_hz cmrr_f_hz reset_pulse_ms reset_after_ms probes}
    variable points_per_decade 50
    # Hz: the lower corner falls to about 5e-4 Hz at sf
    variable response_band {1e-9 1e7}
    variable noise_points_per_decade 100 ;# the total moves 0.4 % from 50 to 200
    variable whole_band {1e-3 1e9} ;# Hz, far outside f_low and f_high
    variable whole_points_per_decade 20
    variable settle_periods 4
    variable analysed_periods 4
    variable points_per_period 512
    variable harmonics 9
    # ngspice puts gmin across every junction, 1e-12 S unless set. That
    # joins each floating node to vref through more than the pseudo-
    # resistors carry, so every deck runs at gmin far below them. Below
    # cold_below (C) the chain's nodes conduct 1e-19 to 1e-17 S, and no
    # operating point at that gmin converges (gmin and source stepping fail
    # and the transient fallback leaves the floating nodes wherever the
    # ramp put them). There a deck's analyses run at gmin_cold, and two
    # bench conductances of aid_s, fgp to vref and fgn to vout, stand in for
    # the state that the reset leaves, so that fgn carries vout's DC level
    # against the junctions' gmin_cold to vref. The recovery deck, all
    # transient from power-up, runs at gmin at every temperature.
    variable gmin 1e-22
    variable gmin_cold 1e-14
    variable aid_s 1e-13
    variable cold_below 0
    # Newton's iteration limit for the op deck's second try. On one
    # extraction of the block with tail_doubled, at ss_cold, ngspice's
    # limit of 100 left gmin and source stepping short, and its fallback,
    # a transient of 10 us, left every capacitor charging: the op bench
    # read -8.5 uA from vdd with 30 uA into each input. With 1000 gmin
    # stepping reached the operating point (4.47 uA, as on the schematic).
    # Set in every deck it slowed the ac and noise decks of the extracted
    # block by half and more, so only the op deck takes it, and only when
    # its first point is no DC solution.
    variable op_iterations 1000
    # A DC solution drives no current into vinp and vinn, which only
    # capacitors load; the op deck refuses one that drives more than this
    # in all (A), far above the solver's 1e-12 A and far below the 30 uA of
    # a transient's end. Only the op deck guards, since its current can pass
    # its row at such a point (-8.5 uA), while the same fallback on
    # signoff's own extraction left the gain far outside its row (down to
    # -57 dB).
    variable input_dc_limit 1e-9
    # RECOVERY and OVERLOAD, in seconds: the supply ramp, the overload's
    # length, the edges of the reset and input steps, and the overload
    # deck's two late points, for the datasheet. The reset pulse and the
    # time from its fall to each figure are the specification's.
    variable ramp 10e-6
    variable overload 1e-3
    variable edge 100e-9
    variable late {10e-3 1}
    # the input step, as a share of vdd: at 40 dB it drives vout far past
    # either rail
    variable overload_share 0.1
    # the longest time step of the recovery run, as a share of the pulse
    variable recovery_step_share 0.01
}

# SETTINGS
proc ::arbuno::bench::settings {settings} {
    variable needed
    if {[catch {dict size $settings}]} {
        error "bench settings: not a dictionary"
    }
    foreach key $needed {
        if {![dict exists $settings $key]} {
            error "bench settings: $key is missing"
        }
    }
    foreach key {vdd vref ibias_ua noise_from_hz noise_to_hz thd_vout_pp thd_f_hz psrr_f_hz cmrr_f_hz
            reset_pulse_ms reset_after_ms} {
        set value [dict get $settings $key]
        if {![::arbuno::number::finite $value] || $value <= 0} {
            error "bench settings: $key is '$value', not a positive number"
        }
    }
    if {[dict get $settings noise_to_hz] <= [dict get $settings noise_from_hz]} {
        error "bench settings: noise_to_hz must lie above noise_from_hz"
    }
    foreach key {cell netlist} {
        if {![regexp {^[A-Za-z0-9_.]+$} [dict get $settings $key]]} {
            error "bench settings: $key '[dict get $settings $key]' is not a plain name"
        }
    }
    set probes [dict get $settings probes]
    if {[catch {llength $probes} count] || $count % 2 != 0} {
        error "bench settings: probes is not a list of name and vector pairs"
    }
    # the check deck prints the probes beside its own figures
    set names {gain_db f_high_hz vout_band_uv vout_whole_uv}
    foreach {name vector} $probes {
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || ![regexp {^\S+$} $vector]} {
            error "bench settings: probe '$name' '$vector' is not a name and a vector"
        }
        if {$name in $names} {
            error "bench settings: probe name $name is taken"
        }
        lappend names $name
    }
}

# Twelve digits, because a step rounded to six leaves the THD window short
# of whole periods, and the output's DC level then leaks into every bin.
proc ::arbuno::bench::number {value} {
    format %.12g $value
}

# DECK PARTS
# Every deck but the recovery deck starts at gmin_cold, and its control
# part runs gmin_lines before each analysis: an operating point, and gmin
# set to gmin unless the temperature, read from the bench's node
# bench_temp, is below cold_below. ngspice's reset restores the deck's own
# options, so the lines follow every reset as well.
proc ::arbuno::bench::header {settings title figures {fixed 0}} {
    variable gmin
    variable gmin_cold
    variable aid_s
    variable cold_below
    set cell [dict get $settings cell]
    set lines [list "* $cell $title" \
        "* Written by arbuno size (arbuno/bench.tcl). Do not edit." \
        "* Figures: [join $figures]"]
    if {$fixed} {
        lappend lines "* gmin is [number $gmin] S, far below the pseudo-resistors' conductance, so that ngspice's\
                own conductance across each junction does not tie the floating nodes to vref" \
            ".option gmin=[number $gmin]"
    } else {
        set aid "(temper < [number $cold_below] ? [number $aid_s] : 0)"
        lappend lines "* gmin is [number $gmin] S, far below the pseudo-resistors' conductance, so that ngspice's\
                own conductance across each junction does not tie the floating nodes to vref. Below\
                [number $cold_below] C no operating point converges at that gmin: the analyses run at\
                [number $gmin_cold] S, and baidp and baidn, [number $aid_s] S there and 0 S above, stand in for\
                the state that the reset leaves, fgp at vref and fgn at vout's DC level." \
            ".option gmin=[number $gmin_cold]" \
            "btemp bench_temp 0 v=temper" "rtemp bench_temp 0 1" \
            "baidp xdut.fgp vref i=$aid * (v(xdut.fgp) - v(vref))" \
            "baidn xdut.fgn vout i=$aid * (v(xdut.fgn) - v(vout))"
    }
    lappend lines "* KLU finds the operating point of the extracted block four times as fast as Sparse 1.3" \
        ".option klu"
    lappend lines ".include [dict get $settings netlist]" \
        "* vdd is the run's: signoff sets it for each corner ahead of these lines, and a\
                .param here would override it" \
        ".param vref=[number [dict get $settings vref]]"
    return $lines
}

proc ::arbuno::bench::gmin_lines {} {
    variable gmin
    variable cold_below
    list "op" "if v(bench_temp) >= [number $cold_below]" "  option gmin=[number $gmin]" "end"
}

# The reference current hangs from vdd, so the supply current includes it.
# Reset is held low unless a deck drives it.
proc ::arbuno::bench::fixture {settings {supply_ac ""}} {
    set lines [list "vdd vdd 0 dc {vdd}$supply_ac" "vss vss 0 0" "vref vref 0 dc {vref}"]
    lappend lines "ibias vdd ibias [number [expr {[dict get $settings ibias_ua] * 1e-6}]]"
    lappend lines "vreset reset 0 0"
    lappend lines [instance $settings]
    return $lines
}

proc ::arbuno::bench::instance {settings} {
    return "xdut vinp vinn vout vref ibias reset vdd vss [dict get $settings cell]"
}

proc ::arbuno::bench::footer {} {
    list ".endc" ".end"
}

# AC
# Gain at the peak of |v(vout)|, and the corners where it has fallen by
# 3 dB, searched below and above the peak so that neither edge can be
# taken for the other.
proc ::arbuno::bench::ac {settings} {
    set lines [header $settings "ac testbench: midband gain and -3 dB corners" {gain_db f_high_hz f_low_hz}]
    lappend lines {*}[fixture $settings]
    lappend lines "vinp vinp 0 dc {vref} ac 1" "vinn vinn 0 dc {vref}"
    lappend lines ".control" {*}[gmin_lines] {*}[response] \
        "meas ac f_low_hz when gain=edge rise=last to=\$&f_peak" \
        "meas ac f_high_hz when gain=edge fall=1 from=\$&f_peak"
    concat $lines [footer]
}

proc ::arbuno::bench::response {} {
    variable points_per_decade
    variable response_band
    list "ac dec $points_per_decade [number [lindex $response_band 0]] [number [lindex $response_band 1]]" \
        "let gain = db(v(vout))" \
        "meas ac gain_db max gain" \
        "let edge = gain_db - 3" \
        "let index = 0" \
        "let peak = 0" \
        "while index < length(gain)" \
        "  if gain\[index\] > gain\[peak\]" \
        "    let peak = index" \
        "  end" \
        "  let index = index + 1" \
        "end" \
        "let f_peak = real(frequency\[peak\])"
}

# NOISE
proc ::arbuno::bench::noise {settings} {
    variable noise_points_per_decade
    set lines [header $settings "noise testbench: input-referred noise" vin_uvrms]
    lappend lines {*}[fixture $settings]
    lappend lines "vinp vinp 0 dc {vref} ac 1" "vinn vinn 0 dc {vref}"
    lappend lines ".control" {*}[gmin_lines] \
        "* ngspice has no noise analysis with KLU" "option sparse" \
        "noise v(vout) vinp dec $noise_points_per_decade [number [dict get $settings noise_from_hz]]\
            [number [dict get $settings noise_to_hz]]" \
        "setplot noise2" \
        "let vin_uvrms = 1e6 * inoise_total" \
        "print vin_uvrms"
    concat $lines [footer]
}

# PREDICTION CHECK
# The gain and upper corner as the ac bench reads them, and the output
# noise over the specification's band and over the whole band. After each
# noise run the integrated noise is the current plot.
proc ::arbuno::bench::check {settings} {
    variable noise_points_per_decade
    variable whole_band
    variable whole_points_per_decade
    set probes [dict get $settings probes]
    set lines [header $settings "check testbench: gain, upper corner and output noise for arbuno check" \
        [concat gain_db f_high_hz vout_band_uv vout_whole_uv [dict keys $probes]]]
    lappend lines {*}[fixture $settings]
    lappend lines "vinp vinp 0 dc {vref} ac 1" "vinn vinn 0 dc {vref}"
    lassign $whole_band whole_from whole_to
    lappend lines ".control" {*}[gmin_lines] {*}[probe_lines $probes] {*}[response] \
        "meas ac f_high_hz when gain=edge fall=1 from=\$&f_peak" \
        "* ngspice has no noise analysis with KLU" "option sparse" \
        "noise v(vout) vinp dec $noise_points_per_decade [number [dict get $settings noise_from_hz]]\
            [number [dict get $settings noise_to_hz]]" \
        "let vout_band_uv = 1e6 * onoise_total" \
        "print vout_band_uv" \
        "noise v(vout) vinp dec $whole_points_per_decade [number $whole_from] [number $whole_to]" \
        "let vout_whole_uv = 1e6 * onoise_total" \
        "print vout_whole_uv"
    concat $lines [footer]
}

# The branch currents, read from devices by name, so only on the
# schematic: the check deck prints them, and the op bench does not
proc ::arbuno::bench::probe_lines {probes} {
    set lines {op}
    foreach {name vector} $probes {
        lappend lines "let $name = 1e6 * $vector" "print $name"
    }
    return $lines
}

# OPERATING POINT
# The supply current, and the larger DC offset of the two floating nodes
# from vref. Both are read from nets, so the bench runs on the extracted
# netlist as well, where fgp and fgn are labelled. A point that drives
# more than input_dc_limit into the inputs is no DC solution: the deck
# solves again with Newton's limit at op_iterations, and if that point
# fails too it prints an error line, which voids the run.
proc ::arbuno::bench::op {settings} {
    variable input_dc_limit
    variable op_iterations
    set lines [header $settings "op testbench: supply current and the floating nodes' offset" \
        {idd_ua fg_offset_mv}]
    lappend lines {*}[fixture $settings]
    lappend lines "vinp vinp 0 dc {vref}" "vinn vinn 0 dc {vref}"
    set limit_na [number [expr {$input_dc_limit * 1e9}]]
    set input_dc "let input_dc_na = 1e9 * (abs(i(vinp)) + abs(i(vinn)))"
    lappend lines ".control" {*}[gmin_lines] "op" $input_dc \
        "if input_dc_na > $limit_na" "  option itl1=$op_iterations" "  op" "  $input_dc" "end" \
        "if input_dc_na > $limit_na" \
        "  echo error: the operating point drives \$&input_dc_na nA into the inputs and is no DC solution" \
        "end" \
        "let idd_ua = -1e6 * i(vdd)" "print idd_ua" \
        "let offset_p = 1e3 * abs(v(xdut.fgp) - v(vref))" \
        "let offset_n = 1e3 * abs(v(xdut.fgn) - v(vref))" \
        "let fg_offset_mv = offset_n" \
        "if offset_p > offset_n" \
        "  let fg_offset_mv = offset_p" \
        "end" \
        "print fg_offset_mv"
    concat $lines [footer]
}

# RECOVERY
# One transient from power-up with no operating point solved (uic): every
# capacitor starts uncharged, vref and the inputs at their level. vdd and
# ibias ramp from 0 V in the ramp time with reset high, and reset falls one
# pulse later. Just after the first figure is read, the input steps by a
# tenth of vdd for the overload time, which drives vout into a rail, and a
# reset pulse follows at once. Each figure is |v(vout) - vref| a fixed time
# after reset falls, and the run stops one time step after the second.
# inject_fgp_uv is the step of fgp when the first reset falls, read a
# tenth of the wait later. Every figure is read at a fixed time, and the
# time step is at most a hundredth of the pulse.
proc ::arbuno::bench::recovery {settings} {
    variable recovery_step_share
    set times [recovery_times $settings]
    set step [expr {[dict get $times pulse] * $recovery_step_share}]
    set stop [expr {[dict get $times overload_at] + $step}]
    set lines [header $settings "recovery testbench: output offset after power-up and after an overload" \
        {powerup_mv overload_mv inject_fgp_uv} 1]
    set lines [concat $lines [recovery_sources $settings $times 1]]
    lappend lines ".control" \
        "tran [number [expr {$step / 10}]] [number $stop] 0 [number $step] uic" \
        "meas tran vout_powerup find v(vout) at=[number [dict get $times powerup_at]]" \
        "meas tran vout_overload find v(vout) at=[number [dict get $times overload_at]]" \
        "meas tran fgp_inject find v(xdut.fgp) at=[number [dict get $times inject_at]]" \
        "meas tran vref_level find v(vref) at=[number [dict get $times powerup_at]]" \
        "let powerup_mv = 1e3 * abs(vout_powerup - vref_level)" \
        "let overload_mv = 1e3 * abs(vout_overload - vref_level)" \
        "let inject_fgp_uv = 1e6 * (fgp_inject - vref_level)" \
        "print powerup_mv overload_mv inject_fgp_uv"
    concat $lines [footer]
}

# OVERLOAD
# For the datasheet: the recovery deck's power-up and reset, then the same
# overload with no reset after it, and vout read at the two late points
# after the overload ends. The run lasts more than a second at the
# recovery deck's time step, a hundred times the recovery deck's, so
# signoff does not run it on the extracted block.
proc ::arbuno::bench::overload {settings} {
    variable late
    variable recovery_step_share
    set times [recovery_times $settings]
    set step [expr {[dict get $times pulse] * $recovery_step_share}]
    set free_end [dict get $times kick_end]
    lassign $late first_late second_late
    set stop [expr {$free_end + $second_late}]
    set lines [header $settings "overload testbench: output offset long after an overload without reset" \
        {late_10ms_mv late_1s_mv} 1]
    set lines [concat $lines [recovery_sources $settings $times 0]]
    lappend lines ".control" \
        "tran [number [expr {$step / 10}]] [number $stop] 0 [number $step] uic" \
        "meas tran vout_late_first find v(vout) at=[number [expr {$free_end + $first_late}]]" \
        "meas tran vout_late_second find v(vout) at=[number [expr {$free_end + $second_late}]]" \
        "meas tran vref_level find v(vref) at=[number [dict get $times powerup_at]]" \
        "let late_10ms_mv = 1e3 * abs(vout_late_first - vref_level)" \
        "let late_1s_mv = 1e3 * abs(vout_late_second - vref_level)" \
        "print late_10ms_mv late_1s_mv"
    concat $lines [footer]
}

# The times of the recovery and overload decks, in seconds
proc ::arbuno::bench::recovery_times {settings} {
    variable ramp
    variable overload
    variable edge
    set pulse [expr {[dict get $settings reset_pulse_ms] * 1e-3}]
    set after [expr {[dict get $settings reset_after_ms] * 1e-3}]
    set fall [expr {$ramp + $pulse}]
    set powerup_at [expr {$fall + $after}]
    set kick [expr {$powerup_at + $edge}]
    set kick_end [expr {$kick + $overload}]
    set second_fall [expr {$kick_end + $pulse}]
    dict create pulse $pulse fall $fall powerup_at $powerup_at kick $kick kick_end $kick_end \
        second_fall $second_fall overload_at [expr {$second_fall + $after}] \
        inject_at [expr {$fall + $edge + $after / 10}]
}

# Supplies, reset and inputs: reset high through the power-up pulse and,
# where second_pulse is 1, again for one pulse after the overload
proc ::arbuno::bench::recovery_sources {settings times second_pulse} {
    variable ramp
    variable edge
    variable overload_share
    dict with times {}
    set ibias [expr {[dict get $settings ibias_ua] * 1e-6}]
    set lines [list ".param overload={vdd*[number $overload_share]}"]
    lappend lines "vdd vdd 0 pwl(0 0 [number $ramp] {vdd})" "vss vss 0 0" "vref vref 0 dc {vref}"
    lappend lines "ibias vdd ibias pwl(0 0 [number $ramp] [number $ibias])"
    set reset "vreset reset 0 pwl(0 0 [number $ramp] {vdd} [number $fall] {vdd} [number [expr {$fall + $edge}]] 0"
    if {$second_pulse} {
        append reset " [number $kick_end] 0 [number [expr {$kick_end + $edge}]] {vdd}\
            [number $second_fall] {vdd} [number [expr {$second_fall + $edge}]] 0"
    }
    lappend lines "$reset)"
    lappend lines "vinp vinp 0 pwl(0 {vref} [number $kick] {vref} [number [expr {$kick + $edge}]] {vref+overload}\
        [number $kick_end] {vref+overload} [number [expr {$kick_end + $edge}]] {vref})"
    lappend lines "vinn vinn 0 dc {vref}"
    lappend lines [instance $settings]
    return $lines
}

# DISTORTION
# The input amplitude comes from the small-signal gain at the test
# frequency. The harmonics are read over whole periods of the linearised
# output by correlation with each harmonic's sine and cosine, which is a
# DFT with a rectangular window whose bins fall exactly on the harmonics.
proc ::arbuno::bench::thd {settings} {
    variable settle_periods
    variable analysed_periods
    variable points_per_period
    set frequency [number [dict get $settings thd_f_hz]]
    set amplitude [number [expr {[dict get $settings thd_vout_pp] / 2.0}]]
    set step [number [expr {1.0 / ($frequency * $points_per_period)}]]
    set stop [number [expr {double($settle_periods + $analysed_periods) / $frequency}]]
    set first [expr {$settle_periods * $points_per_period}]
    set last [expr {$first + $analysed_periods * $points_per_period - 1}]

    set lines [header $settings "thd testbench: distortion at the set output swing" thd_pct]
    lappend lines ".param thd_amplitude=1m"
    lappend lines {*}[fixture $settings]
    lappend lines "vinp vinp 0 dc {vref} ac 1 sin({vref} {thd_amplitude} $frequency 0 0 0)" \
        "vinn vinn 0 dc {vref}"
    lappend lines ".control" {*}[gmin_lines] \
        "ac lin 1 $frequency $frequency" \
        "let amplitude = $amplitude / mag(v(vout))" \
        "alterparam thd_amplitude = \$&amplitude" \
        "reset" {*}[gmin_lines] \
        "tran $step $stop 0 $step" \
        "linearize v(vout)" \
        {*}[distortion_lines $frequency $first $last "mean(v(vout)\[$first,$last\])"]
    concat $lines [footer]
}

# THD of v(vout) over the points first to last of a linearised transient,
# about the level that the expression mean gives
proc ::arbuno::bench::distortion_lines {frequency first last mean} {
    variable harmonics
    list "let wave = v(vout)\[$first,$last\] - $mean" \
        "let phase = 2 * pi * $frequency * time\[$first,$last\]" \
        "let re = mean(wave * cos(phase))" \
        "let im = mean(wave * sin(phase))" \
        "let fundamental = re * re + im * im" \
        "let distortion = 0" \
        "let order = 2" \
        "while order <= $harmonics" \
        "  let re = mean(wave * cos(order * phase))" \
        "  let im = mean(wave * sin(order * phase))" \
        "  let distortion = distortion + re * re + im * im" \
        "  let order = order + 1" \
        "end" \
        "let thd_pct = 100 * sqrt(distortion / fundamental)" \
        "print thd_pct"
}

# REJECTION
# Two runs at one frequency: the wanted signal first, then the unwanted
# one, set by alterparam from name and value pairs
proc ::arbuno::bench::rejection {frequency figure unwanted} {
    set lines [concat [gmin_lines] [list "ac lin 1 $frequency $frequency" "set differential = \$curplot"]]
    foreach {name value} $unwanted {
        lappend lines "alterparam $name = $value"
    }
    lappend lines "reset" {*}[gmin_lines] "ac lin 1 $frequency $frequency" \
        "let $figure = db({\$differential}.v(vout)) - db(v(vout))" "print $figure"
}

# The signal on vinp, then the same source on vdd
proc ::arbuno::bench::psrr {settings} {
    set frequency [number [dict get $settings psrr_f_hz]]
    set lines [header $settings "psrr testbench: supply rejection" psrr_db]
    lappend lines ".param psrr_input=1 psrr_supply=0"
    lappend lines {*}[fixture $settings " ac {psrr_supply}"]
    lappend lines "vinp vinp 0 dc {vref} ac {psrr_input}" "vinn vinn 0 dc {vref}"
    lappend lines ".control" {*}[rejection $frequency psrr_db {psrr_input 0 psrr_supply 1}]
    concat $lines [footer]
}

# Half the signal on each input in opposite phase, then the whole signal
# on both
proc ::arbuno::bench::cmrr {settings} {
    set frequency [number [dict get $settings cmrr_f_hz]]
    set lines [header $settings "cmrr testbench: common-mode rejection" cmrr_db]
    lappend lines ".param cmrr_differential=0.5 cmrr_common=0"
    lappend lines {*}[fixture $settings]
    lappend lines "vinp vinp 0 dc {vref} ac {cmrr_common+cmrr_differential}" \
        "vinn vinn 0 dc {vref} ac {cmrr_common-cmrr_differential}"
    lappend lines ".control" {*}[rejection $frequency cmrr_db {cmrr_differential 0 cmrr_common 1}]
    concat $lines [footer]
}

# WRITER
proc ::arbuno::bench::write {folder settings} {
    variable decks
    settings $settings
    file mkdir $folder
    set written {}
    foreach name $decks {
        set path [file join $folder $name.sp]
        set channel [open $path w]
        puts -nonewline $channel [join [$name $settings] \n]\n
        close $channel
        lappend written $path
    }
    return $written
}

# RUNNER
# The models and temperature go after the title and the netlist is included
# by its full path. -netlist FILE stands in for the deck's only .include,
# and -parameters {NAME VALUE ...} are set after the deck's lines. A deck
# sets no vdd, since signoff sets it ahead of the deck's lines and a .param
# of the deck's own would win, so the run needs vdd among its parameters.
# An empty models path runs without a .lib line, and -head LINES go in its
# place, for a corner that the library's sections do not hold.
proc ::arbuno::bench::run {deck folder models section temp args} {
    if {[llength $args] % 2 != 0} {
        error "bench run: options must be pairs"
    }
    set options [dict merge {-netlist "" -parameters {} -head {}} $args]
    foreach key [dict keys $options] {
        if {$key ni {-netlist -parameters -head}} {
            error "bench run: unknown option $key"
        }
    }
    set deck [file normalize $deck]
    set channel [open $deck r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    # Deck copy
    set parameters {}
    dict for {name value} [dict get $options -parameters] {
        lappend parameters ".param $name=$value"
    }
    set figures [figure_names [lrange $lines 1 end]]
    set includes 0
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"]+?)"?\s*$} $line - file]} {
            incr includes
            if {[dict get $options -netlist] ne ""} {
                set file [dict get $options -netlist]
            }
            set line ".include \"[file normalize [file join [file dirname $deck] $file]]\""
        }
        if {[string match -nocase .end $line]} {
            lappend body {*}$parameters
            set parameters {}
        }
        lappend body $line
    }
    lappend body {*}$parameters
    if {[dict get $options -netlist] ne "" && $includes != 1} {
        error "$deck: -netlist needs exactly one .include, the deck has $includes"
    }
    if {[llength $figures] == 0} {
        error "$deck: no '* Figures:' line"
    }
    if {![dict exists [dict get $options -parameters] vdd]} {
        error "$deck: no vdd for the run: give -parameters {vdd VOLTS}"
    }
    foreach line $lines {
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            error "$deck: sets vdd itself, which would override the corner's"
        }
    }
    set head [list [lindex $lines 0]]
    if {$models ne ""} {
        lappend head ".lib \"$models\" $section"
    }
    lappend head {*}[dict get $options -head] ".temp $temp"

    file delete -force $folder
    file mkdir $folder
    set name [file tail $deck]
    set log [file rootname $name].log
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel [join [concat $head $body] \n]\n
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join {"set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck"
        "set norefvalue" "set numdgt=10"} \n]
    close $channel

    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec ngspice -b $name >$log 2>@1} message]
    } finally {
        cd $here
    }
    if {$failed} {
        error "[file join $folder $log]: ngspice stopped: $message"
    }
    read_run $folder $name
}

# The names on the Figures lines among a deck's lines after its title
proc ::arbuno::bench::figure_names {lines} {
    set names {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\*\s*figures:(.*)$} $line - more]} {
            set names [concat $names $more]
        }
    }
    return $names
}

# The figures of a deck file, of which it must name one or more
proc ::arbuno::bench::deck_figures {path} {
    set channel [open $path r]
    set names [figure_names [lrange [split [read $channel] \n] 1 end]]
    close $channel
    if {[llength $names] == 0} {
        error "$path: no '* Figures:' line"
    }
    return $names
}

# A run that ::arbuno::bench::run left in folder, read again: its deck's
# copy gives the figures' names and its log their values. A missing deck or
# log, or a deck without a Figures line, refuses the run as figures does a
# bad log.
proc ::arbuno::bench::read_run {folder deck} {
    set name [file tail $deck]
    set path [file join $folder $name]
    set log [file join $folder [file rootname $name].log]
    foreach file [list $path $log] {
        if {![file readable $file]} {
            error "$file: cannot be read"
        }
    }
    set names [deck_figures $path]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    figures $text $names $log
}

# READING THE LOG
# Every "name = number" line, with meas's "at=" part allowed. An ngspice
# error, a failed measurement, a figure printed twice or not at all, or a
# figure that is not a finite number refuses the run.
proc ::arbuno::bench::figures {text names where} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|\merror\s*:|\mfailed!|timestep too small|aborted} $line]} {
            error "$where: ngspice: [string trim $line]"
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)(\s+at\s*=\s*\S+)?\s*$} $line - name value]} {
            continue
        }
        if {$name in $names} {
            if {[dict exists $values $name]} {
                error "$where: $name is printed twice"
            }
            if {![::arbuno::number::finite $value]} {
                error "$where: $name is '$value', not a finite number"
            }
        } elseif {![::arbuno::number::finite $value]} {
            continue
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$where: $name is not printed"
        }
    }
    return $values
}
