source [file join [file dirname [info script]] number.tcl]

namespace eval ::arbuno::bench {
    variable decks {ac noise op thd psrr cmrr check}
    variable needed {vdd vref ibias_ua cell netlist noise_from_hz noise_to_hz
        thd_vout_pp thd_f_hz psrr_f_hz cmrr_f_hz probes}
    variable points_per_decade 50
    variable noise_points_per_decade 100 ;# the total moves 0.4 % from 50 to 200
    variable whole_band {1e-3 1e9} ;# Hz, far outside f_low and f_high
    variable whole_points_per_decade 20
    variable settle_periods 4
    variable analysed_periods 4
    variable points_per_period 512
    variable harmonics 9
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
    foreach key {vdd vref ibias_ua noise_from_hz noise_to_hz thd_vout_pp thd_f_hz psrr_f_hz cmrr_f_hz} {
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
    set names idd_ua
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
proc ::arbuno::bench::header {settings title figures} {
    set cell [dict get $settings cell]
    list "* $cell $title" \
        "* Written by arbuno size (arbuno/bench.tcl). Do not edit." \
        "* Figures: [join $figures]" \
        ".include [dict get $settings netlist]" \
        ".param vdd=[number [dict get $settings vdd]]" \
        ".param vref=[number [dict get $settings vref]]"
}

# The reference current hangs from vdd, so the supply current includes it
proc ::arbuno::bench::fixture {settings {supply_ac ""}} {
    set lines [list "vdd vdd 0 dc {vdd}$supply_ac" "vss vss 0 0" "vref vref 0 dc {vref}"]
    lappend lines "ibias vdd ibias [number [expr {[dict get $settings ibias_ua] * 1e-6}]]"
    lappend lines "xdut vinp vinn vout vref ibias vdd vss [dict get $settings cell]"
    return $lines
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
    lappend lines ".control" {*}[response] \
        "meas ac f_low_hz when gain=edge rise=last to=\$&f_peak" \
        "meas ac f_high_hz when gain=edge fall=1 from=\$&f_peak"
    concat $lines [footer]
}

proc ::arbuno::bench::response {} {
    variable points_per_decade
    list "ac dec $points_per_decade 0.1 10meg" \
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
    lappend lines ".control" \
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
    set lines [header $settings "check testbench: gain, upper corner and output noise for arbuno check" \
        {gain_db f_high_hz vout_band_uv vout_whole_uv}]
    lappend lines {*}[fixture $settings]
    lappend lines "vinp vinp 0 dc {vref} ac 1" "vinn vinn 0 dc {vref}"
    lassign $whole_band whole_from whole_to
    lappend lines ".control" {*}[response] \
        "meas ac f_high_hz when gain=edge fall=1 from=\$&f_peak" \
        "noise v(vout) vinp dec $noise_points_per_decade [number [dict get $settings noise_from_hz]]\
            [number [dict get $settings noise_to_hz]]" \
        "let vout_band_uv = 1e6 * onoise_total" \
        "print vout_band_uv" \
        "noise v(vout) vinp dec $whole_points_per_decade [number $whole_from] [number $whole_to]" \
        "let vout_whole_uv = 1e6 * onoise_total" \
        "print vout_whole_uv"
    concat $lines [footer]
}

# OPERATING POINT
proc ::arbuno::bench::op {settings} {
    set probes [dict get $settings probes]
    set lines [header $settings "op testbench: supply and branch currents" \
        [concat idd_ua [dict keys $probes]]]
    lappend lines {*}[fixture $settings]
    lappend lines "vinp vinp 0 dc {vref}" "vinn vinn 0 dc {vref}"
    lappend lines ".control" "op" "let idd_ua = -1e6 * i(vdd)" "print idd_ua"
    foreach {name vector} $probes {
        lappend lines "let $name = 1e6 * $vector" "print $name"
    }
    concat $lines [footer]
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
    variable harmonics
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
    lappend lines ".control" \
        "ac lin 1 $frequency $frequency" \
        "let amplitude = $amplitude / mag(v(vout))" \
        "alterparam thd_amplitude = \$&amplitude" \
        "reset" \
        "tran $step $stop 0 $step" \
        "linearize v(vout)" \
        "let wave = v(vout)\[$first,$last\] - mean(v(vout)\[$first,$last\])" \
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
    concat $lines [footer]
}

# REJECTION
# Two runs at one frequency: the wanted signal first, then the unwanted
# one, set by alterparam from name and value pairs
proc ::arbuno::bench::rejection {frequency figure unwanted} {
    set lines [list "ac lin 1 $frequency $frequency" "set differential = \$curplot"]
    foreach {name value} $unwanted {
        lappend lines "alterparam $name = $value"
    }
    lappend lines "reset" "ac lin 1 $frequency $frequency" \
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
# and -parameters {NAME VALUE ...} are set after the deck's own, as signoff
# sets vdd. An empty models path runs without a .lib line, and -head LINES
# go in its place, for a corner that the library's sections do not hold.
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
    set figures {}
    set includes 0
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\*\s*figures:(.*)$} $line - names]} {
            set figures [concat $figures $names]
        }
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
    set channel [open [file join $folder $log] r]
    set text [read $channel]
    close $channel
    set where [file join $folder $log]
    if {$failed} {
        error "$where: ngspice stopped: $message"
    }
    figures $text $figures $where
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
