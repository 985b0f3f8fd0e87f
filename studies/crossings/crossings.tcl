namespace eval ::crossings {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable runs [file join $here runs]
    variable designs [file join $root designs bpamp_sky130]
    variable processes {tt ss ff sf fs}
    variable supplies {1.62 1.80 1.98}
    variable temperatures {-40 27 85}
    variable passives {low nom high}
    # bench, then the deck that the study runs for it
    variable benches {ac ac.sp noise noise.sp op op_offset.sp recovery recovery.sp}
    variable sample_benches {ac ac.sp noise noise.sp op op_offset.sp}
    variable sample_figures {ac.gain_db ac.f_high_hz noise.vin_uvrms op.idd_ua op.vout_offset_mv}
    variable voltages_benches {op op_voltages.sp}
    # decks that the study writes from the design's op deck
    variable derived {op_offset.sp offset_deck op_voltages.sp voltages_deck}
}

foreach part {number kit spec tables afga sizes outline predict bench} {
    source [file join $::crossings::root arbuno $part.tcl]
}

# CROSSINGS
# Every process with every supply, temperature, res and cap, named
# PROCESS_VDD_TEMP_RES_CAP, in a fixed order
proc ::crossings::grid {} {
    variable processes
    variable supplies
    variable temperatures
    variable passives
    set grid {}
    foreach process $processes {
        foreach vdd $supplies {
            foreach temp $temperatures {
                foreach res $passives {
                    foreach cap $passives {
                        lappend grid [dict create name ${process}_${vdd}_${temp}_${res}_${cap} \
                            process $process vdd $vdd temp $temp res $res cap $cap]
                    }
                }
            }
        }
    }
    return $grid
}

proc ::crossings::crossing {name} {
    foreach crossing [grid] {
        if {[dict get $crossing name] eq $name} { return $crossing }
    }
    error "no crossing named '$name'"
}

# ROWS
# The locked rows that the study's benches print, without the mismatch
# rows. A row limited to some corners holds at the crossings whose
# temperature is one of those corners' temperatures, since the limits give
# temperature as the reason.
proc ::crossings::rows {path benches} {
    set corners [::arbuno::kit::corners $path]
    set specs [::arbuno::kit::tables $path spec {name string figure string cell string min number max number
        unit string about string samples number statistic string stretch boolean corners strings reason string}]
    set rows {}
    foreach spec $specs {
        if {![dict exists $spec name] || ![dict exists $spec figure]} {
            error "$path:[dict get $spec line]: a row needs a name and a figure"
        }
        if {[dict exists $spec samples]} continue
        if {[lindex [split [dict get $spec figure] .] 0] ni $benches} continue
        if {![dict exists $spec min] && ![dict exists $spec max]} {
            error "$path:[dict get $spec line]: row [dict get $spec name] has no limit"
        }
        set row [dict create name [dict get $spec name] figure [dict get $spec figure] \
            stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]]
        foreach key {min max unit} {
            if {[dict exists $spec $key]} { dict set row $key [dict get $spec $key] }
        }
        if {[dict exists $spec corners]} {
            set temps {}
            foreach name [dict get $spec corners] {
                set found ""
                foreach corner $corners {
                    if {[dict get $corner name] eq $name} { set found $corner }
                }
                if {$found eq ""} {
                    error "$path:[dict get $spec line]: row [dict get $spec name] names no corner '$name'"
                }
                lappend temps [dict get $found temp]
            }
            dict set row temps [lsort -unique -real $temps]
        }
        lappend rows $row
    }
    return $rows
}

# Whether a row holds at a crossing
proc ::crossings::applies {row crossing} {
    if {![dict exists $row temps]} { return 1 }
    foreach temp [dict get $row temps] {
        if {$temp == [dict get $crossing temp]} { return 1 }
    }
    return 0
}

# The distance to the nearer limit, negative past it
proc ::crossings::margin {row value} {
    set margins {}
    if {[dict exists $row min]} { lappend margins [expr {$value - [dict get $row min]}] }
    if {[dict exists $row max]} { lappend margins [expr {[dict get $row max] - $value}] }
    if {[llength $margins] == 0} {
        error "row [dict get $row name] has no limit"
    }
    tcl::mathfunc::min {*}$margins
}

proc ::crossings::limit {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts ">= [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "<= [dict get $row max]" }
    join $parts " and "
}

# DECKS
# A deck of the design with more figures printed at the end of its control
# part
proc ::crossings::extend_deck {from to names lines} {
    set channel [open $from r]
    set text [split [string trimright [read $channel] \n] \n]
    close $channel
    set out {}
    set figures 0
    set control 0
    foreach line $text {
        if {[regexp {^\* Figures: } $line]} {
            set line "$line [join $names]"
            incr figures
        }
        if {$line eq ".endc"} {
            lappend out {*}$lines
            incr control
        }
        lappend out $line
    }
    if {$figures != 1 || $control != 1} {
        error "$from: needs exactly one Figures line and one .endc"
    }
    set channel [open $to w]
    puts -nonewline $channel [join $out \n]\n
    close $channel
}

# The op deck with the output's DC offset from vref, signed, for the
# mismatch study and the datasheet, and a second op deck that prints the
# two voltages alone, which the table compares with it at one sample
proc ::crossings::offset_deck {from to} {
    extend_deck $from $to vout_offset_mv {"let vout_offset_mv = 1e3 * (v(vout) - v(vref))" "print vout_offset_mv"}
}

proc ::crossings::voltages_deck {from to} {
    extend_deck $from $to {vout_v vref_v} {"let vout_v = v(vout)" "let vref_v = v(vref)" "print vout_v vref_v"}
}

# The path of a deck for a run in folder: the design's own, or one that
# the study writes there from the design's op deck
proc ::crossings::deck {folder name} {
    variable derived
    variable designs
    if {![dict exists $derived $name]} {
        return [file join $designs $name]
    }
    file mkdir $folder
    set path [file join $folder $name]
    [dict get $derived $name] [file join $designs op.sp] $path
    return $path
}

# READING THE RUNS
# A run folder holds one folder for each bench, which the benches' runner
# left, so its reader refuses a missing deck or log, an ngspice error and a
# figure missing, repeated or not a finite number. Returns BENCH.FIGURE ->
# value for the figures of each deck's Figures line.
proc ::crossings::read_run {folder benches} {
    set values [dict create]
    foreach {bench deck} $benches {
        set where [file join $folder $bench]
        set figures [::arbuno::bench::read_run $where $deck]
        foreach name [::arbuno::bench::deck_figures [file join $where $deck]] {
            dict set values $bench.$name [dict get $figures $name]
        }
    }
    return $values
}

# WORST CASES
# results is NAME -> {crossing values}. For each row, the crossing of least
# margin among those where it holds, the least and greatest value there,
# and the crossings that miss it, in the results' order. The first of equal
# margins stays the worst.
proc ::crossings::worst {rows results} {
    set summary [dict create]
    foreach row $rows {
        set name [dict get $row name]
        set figure [dict get $row figure]
        set entry [dict create worst "" judged 0 missed {}]
        dict for {key result} $results {
            lassign $result crossing values
            if {![applies $row $crossing]} continue
            if {![dict exists $values $figure]} {
                error "$key: no $figure"
            }
            set value [dict get $values $figure]
            set margin [margin $row $value]
            dict incr entry judged
            if {$margin < 0} {
                dict lappend entry missed $key
            }
            if {[dict get $entry worst] eq "" || $margin < [dict get $entry margin]} {
                dict set entry worst $key
                dict set entry value $value
                dict set entry margin $margin
            }
            if {![dict exists $entry least] || $value < [dict get $entry least]} {
                dict set entry least $value
            }
            if {![dict exists $entry greatest] || $value > [dict get $entry greatest]} {
                dict set entry greatest $value
            }
        }
        if {[dict get $entry judged] == 0} {
            error "row $name holds at none of the crossings"
        }
        dict set summary $name $entry
    }
    return $summary
}

# SPREAD
# Mean and sigma (with n - 1) of a list of at least two values
proc ::crossings::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two values or more, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}

# The sample farthest from centre, which a figure without a row is judged
# by. The first of equal distances stays.
proc ::crossings::farthest {samples centre} {
    set worst ""
    dict for {key value} $samples {
        set distance [expr {abs($value - $centre)}]
        if {$worst eq "" || $distance > $most} {
            set worst $key
            set most $distance
        }
    }
    if {$worst eq ""} {
        error "no samples"
    }
    return $worst
}

# SECOND RUN OF THE OFFSET
# The offset of a sample against vout and vref that a second op deck of the
# same seed printed, in V. They must agree within a part in a thousand or
# 0.1 uV, whichever is more, or the study stops. Returns the difference in mV.
proc ::crossings::offset_agrees {offset_mv vout_v vref_v} {
    set second [expr {1e3 * ($vout_v - $vref_v)}]
    set difference [expr {$offset_mv - $second}]
    if {abs($difference) > max(1e-3 * abs($second), 1e-4)} {
        error "vout - vref is $offset_mv mV in the study's op deck and $second mV from the second run's voltages"
    }
    return $difference
}
