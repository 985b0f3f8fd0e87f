package require tcltest 2.5
namespace import ::tcltest::*

# The crossing and mismatch study (studies/crossings): its grid, the rows
# it reads from a limits file, its reader of the runs' logs and its worst
# case and spread.
source [file join $root studies crossings crossings.tcl]

proc crossings_case {name} {
    file join $::root tests cases $name
}

proc crossings_rows {} {
    ::crossings::rows [crossings_case crossings_limits.toml] {ac noise op recovery}
}

proc crossings_row {name} {
    foreach row [crossings_rows] {
        if {[dict get $row name] eq $name} { return $row }
    }
    error "no row $name"
}

# key value ... at 27 C, each result holding one figure
proc crossings_results {figure args} {
    set results [dict create]
    foreach {key value} $args {
        dict set results $key [list [dict create name $key temp 27] [dict create $figure $value]]
    }
    return $results
}

proc crossings_worst {row args} {
    set entry [dict get [::crossings::worst [list [crossings_row $row]] [crossings_results {*}$args]] $row]
    list [dict get $entry worst] [dict get $entry missed]
}

# GRID
test crossings-grid "405 crossings of five processes, three supplies, three temperatures and three res and cap each" -body {
    set grid [::crossings::grid]
    set names [lmap crossing $grid { dict get $crossing name }]
    list [llength $grid] [llength [lsort -unique $names]] [lindex $names 0] [lindex $names end] \
        [::crossings::crossing ss_1.62_-40_low_low]
} -result {405 405 tt_1.62_-40_low_low fs_1.98_85_high_high {name ss_1.62_-40_low_low process ss vdd 1.62 temp -40 res low cap low}}

test crossings-grid-required "the grid holds every crossing that the study must run" -body {
    lmap name {ss_1.62_-40_low_low ff_1.62_85_high_high ff_1.62_85_low_low ss_1.98_85_nom_nom
            sf_1.80_-40_nom_nom sf_1.80_85_nom_nom fs_1.80_-40_nom_nom fs_1.80_85_nom_nom} {
        dict get [::crossings::crossing $name] name
    }
} -result {ss_1.62_-40_low_low ff_1.62_85_high_high ff_1.62_85_low_low ss_1.98_85_nom_nom sf_1.80_-40_nom_nom sf_1.80_85_nom_nom fs_1.80_-40_nom_nom fs_1.80_85_nom_nom}

test crossings-grid-unknown "a name outside the grid is refused" -body {
    list [catch {::crossings::crossing nokit_1.80_27_nom_nom} message] $message
} -result {1 {no crossing named 'nokit_1.80_27_nom_nom'}}

# ROWS
test crossings-rows "the rows of the study's benches, without mismatch rows, with the temperatures of a row's corners" -body {
    lmap row [crossings_rows] {
        list [dict get $row name] [expr {[dict exists $row temps] ? [dict get $row temps] : "-"}] [dict get $row stretch]
    }
} -result {{gain - 0} {current - 0} {fg_offset {27 85} 0} {f_low - 1}}

test crossings-rows-locked "the locked limits give the amplifier's eight rows of the ac, noise, op and recovery benches" -body {
    lmap row [::crossings::rows [file join $::root signoff bpamp_sky130.limits.toml] {ac noise op recovery}] {
        dict get $row name
    }
} -result {gain f_high noise current recovery_powerup recovery_overload fg_offset f_low}

foreach {case message} {
    crossings_limits_unknown_corner.toml "row fg_offset names no corner 'warm'"
    crossings_limits_garbled_list.toml "hot\]', not an array of strings"
    crossings_limits_no_limit.toml "row current has no limit"
    crossings_limits_text_limit.toml {max is '"5"', not a number}
    crossings_limits_repeated.toml "max given twice"
    crossings_limits_overflow.toml "max is '1e999', not a number"
    crossings_limits_stretch_word.toml "stretch is 'yes', not true or false"
    crossings_limits_unknown_key.toml "unknown spec key 'stretched'"
    crossings_absent.toml "cannot be read"
} {
    test crossings-rows-refuses-$case "the rows reader refuses $case" -body {
        set status [catch {::crossings::rows [crossings_case $case] {ac noise op recovery}} result]
        list $status [string match "*$message" $result]
    } -result {1 1}
}

test crossings-applies "a row limited to tt and hot holds at 27 C and 85 C, not at -40 C" -body {
    set row [crossings_row fg_offset]
    lmap temp {-40 27 85} { ::crossings::applies $row [dict create temp $temp] }
} -result {0 1 1}

# MARGINS JUST PAST EACH LIMIT
test crossings-margin-limits "just inside and just past both limits of the gain and the lone limit of the current" -body {
    set gain [crossings_row gain]
    set current [crossings_row current]
    lmap {row value} [list $gain 38.999 $gain 39.001 $gain 40.999 $gain 41.001 $current 4.999 $current 5.001] {
        expr {[::crossings::margin $row $value] < 0 ? "past" : "inside"}
    }
} -result {past inside inside past inside past}

test crossings-margin-nearer "a row with two limits takes the nearer" -body {
    list [format %.3f [::crossings::margin [crossings_row gain] 39.4]] [format %.3f [::crossings::margin [crossings_row gain] 40.8]]
} -result {0.400 0.200}

# WORST CASE
test crossings-worst-max "the greater current is the worst, in both orders" -body {
    list [crossings_worst current op.idd_ua a 4.7 b 4.9] [crossings_worst current op.idd_ua a 4.9 b 4.7]
} -result {{b {}} {a {}}}

test crossings-worst-two-limits "the gain nearer either limit is the worst, in both orders" -body {
    list [crossings_worst gain ac.gain_db a 39.5 b 40.8] [crossings_worst gain ac.gain_db a 40.8 b 39.5]
} -result {{b {}} {a {}}}

test crossings-worst-missed "every crossing past the limit is listed, in the results' order" -body {
    crossings_worst current op.idd_ua a 5.2 b 4.1 c 5.01
} -result {a {a c}}

test crossings-worst-equal "of equal margins the first stays the worst" -body {
    crossings_worst current op.idd_ua a 4.5 b 4.5
} -result {a {}}

test crossings-worst-range "the least and greatest value and the count judged" -body {
    set entry [dict get [::crossings::worst [list [crossings_row gain]] \
        [crossings_results ac.gain_db a 40.2 b 39.7 c 40.6]] gain]
    list [dict get $entry least] [dict get $entry greatest] [dict get $entry judged] [dict get $entry value]
} -result {39.7 40.6 3 40.6}

test crossings-worst-cold "a row limited by temperature passes over a cold crossing that misses it" -body {
    set results [dict create cold [list [dict create temp -40] [dict create op.fg_offset_mv 9.0]] \
        warm [list [dict create temp 27] [dict create op.fg_offset_mv 1.0]]]
    set entry [dict get [::crossings::worst [list [crossings_row fg_offset]] $results] fg_offset]
    list [dict get $entry worst] [dict get $entry judged] [dict get $entry missed]
} -result {warm 1 {}}

test crossings-worst-no-figure "a result without the row's figure stops the worst case" -body {
    list [catch {::crossings::worst [list [crossings_row gain]] [crossings_results op.idd_ua a 4.0]} message] $message
} -result {1 {a: no ac.gain_db}}

test crossings-worst-none "a row that holds at no crossing stops the worst case" -body {
    set results [dict create cold [list [dict create temp -40] [dict create op.fg_offset_mv 1.0]]]
    list [catch {::crossings::worst [list [crossings_row fg_offset]] $results} message] $message
} -result {1 {row fg_offset holds at none of the crossings}}

# READING THE RUNS
set crossings_benches {ac ac.sp op op_offset.sp}

test crossings-read "a run's figures by bench, from the decks' Figures lines" -body {
    ::crossings::read_run [crossings_case crossings/good] $crossings_benches
} -result {ac.gain_db 3.998714e+01 ac.f_high_hz 7.265338e+03 ac.f_low_hz 3.077307e-02 op.idd_ua 4.4782210856e+00 op.fg_offset_mv 9.2906461078e-03 op.vout_offset_mv -1.552085085e+00}

foreach {case message} {
    log_missing "op_offset.log: cannot be read"
    deck_missing "ac.sp: cannot be read"
    no_figures "ac.sp: no '* Figures:' line"
    garbled "ac.log: f_high_hz is '7.265338e+0x3', not a finite number"
    figure_missing "op_offset.log: vout_offset_mv is not printed"
    ngspice_error "op_offset.log: ngspice: Error: no such vector vout"
    repeated "ac.log: gain_db is printed twice"
    absent "cannot be read"
} {
    test crossings-read-refuses-$case "the reader refuses a run with $case" -body {
        set status [catch {::crossings::read_run [crossings_case crossings/$case] $crossings_benches} result]
        list $status [string match "*$message" $result]
    } -result {1 1}
}

# SPREAD
test crossings-spread-hand "mean and sigma of 1, 2, 3 and 4: 2.5 and sqrt(5/3) by hand" -body {
    lmap value [::crossings::spread {1 2 3 4}] { format %.6f $value }
} -result {2.500000 1.290994}

test crossings-spread-one "one value gives no spread" -body {
    list [catch {::crossings::spread {4.2}} message] $message
} -result {1 {a spread needs two values or more, not 1}}

test crossings-farthest "the sample farthest from the centre, in both orders, and below it too" -body {
    list [::crossings::farthest {1 0.5 2 -0.8} 0] [::crossings::farthest {1 -0.8 2 0.5} 0] \
        [::crossings::farthest {1 0.2 2 -0.1} 0.3]
} -result {2 1 2}

test crossings-farthest-none "no samples stops" -body {
    list [catch {::crossings::farthest {} 0} message] $message
} -result {1 {no samples}}

# THE OFFSET'S SECOND RUN
test crossings-offset-agrees "the deck's offset against the two voltages of a second run, within and past the tolerance, in both senses" -body {
    lmap offset {-1.5521 -1.5536 -1.5537 -1.5506 -1.5505 1.5521} {
        expr {[catch {::crossings::offset_agrees $offset 0.8484479 0.85}] ? "refused" : "agrees"}
    }
} -result {agrees agrees refused agrees refused refused}

test crossings-offset-small "near zero the tolerance is 0.1 uV" -body {
    lmap offset {0.00005 0.00015} {
        expr {[catch {::crossings::offset_agrees $offset 0.85 0.85}] ? "refused" : "agrees"}
    }
} -result {agrees refused}

# DECKS
test crossings-offset-deck "the op deck gains the signed offset of vout from vref before .endc" -body {
    set to [file join $::work crossings_op_offset.sp]
    ::crossings::offset_deck [file join $::root designs bpamp_sky130 op.sp] $to
    set channel [open $to r]
    set lines [split [read $channel] \n]
    close $channel
    set end [lsearch -exact $lines .endc]
    list [lindex $lines 2] [lrange $lines [expr {$end - 2}] $end]
} -result {{* Figures: idd_ua fg_offset_mv vout_offset_mv} {{let vout_offset_mv = 1e3 * (v(vout) - v(vref))} {print vout_offset_mv} .endc}}

test crossings-offset-deck-other "a deck without a control part is refused" -body {
    list [catch {::crossings::offset_deck [crossings_case crossings/good/ac/ac.sp] [file join $::work crossings_bad.sp]} message] \
        [string match "*needs exactly one Figures line and one .endc" $message]
} -result {1 1}

# THE TABLE
# table.tcl reads the runs folder beside it, so the child tclsh traces
# ::crossings::runs and sets it back to the test's folder when crossings.tcl
# sets it. Every crossing and every sample links to the one run in
# tests/cases/crossings_table.
set crossings_table_script [file join $root studies crossings table.tcl]

proc crossings_table_runs {} {
    set fixture [crossings_case crossings_table]
    set runs [file join $::work crossings_table_runs]
    file delete -force $runs
    file mkdir [file join $runs crossings] [file join $runs mismatch] [file join $runs voltages]
    file copy [file join $fixture commit] $runs
    foreach crossing [::crossings::grid] {
        file link -symbolic [file join $runs crossings [dict get $crossing name]] [file join $fixture run]
    }
    for {set seed 1} {$seed <= 200} {incr seed} {
        file link -symbolic [file join $runs mismatch $seed] [file join $fixture run]
    }
    file link -symbolic [file join $runs voltages 1] [file join $fixture voltages]
    return $runs
}

test crossings-table-parentheses "fg_offset is plain where it is judged and in parentheses at -40 C, and no other figure is" -body {
    set runs [crossings_table_runs]
    set table [file join $::work crossings_table.md]
    file delete $table
    set child [join [list [list namespace eval ::crossings {}] \
        [list trace add variable ::crossings::runs write [list apply {{runs args} { set ::crossings::runs $runs }} $runs]] \
        [list set argv [list $table [file join $::work crossings_table.dat]]] \
        [list source $::crossings_table_script]] \n]
    exec [info nameofexecutable] << $child
    set channel [open $table r]
    set lines [split [read $channel] \n]
    close $channel
    lmap name {tt_1.80_-40_nom_nom tt_1.80_27_nom_nom tt_1.80_85_nom_nom} {
        lsearch -inline -glob $lines "| $name |*"
    }
} -result {{| tt_1.80_-40_nom_nom | 40.012 | 7021 | 0.113 | 3.609 | 4.409 | (0.003) | 0.006 | 0.0283 | 0.0232 |  |} {| tt_1.80_27_nom_nom | 40.012 | 7021 | 0.113 | 3.609 | 4.409 | 0.003 | 0.006 | 0.0283 | 0.0232 |  |} {| tt_1.80_85_nom_nom | 40.012 | 7021 | 0.113 | 3.609 | 4.409 | 0.003 | 0.006 | 0.0283 | 0.0232 |  |}}

test crossings-table-usage "table.tcl with one or three arguments stops with its usage and status 2, and writes nothing" -body {
    set table [file join $::work crossings_table_usage.md]
    file delete $table
    set codes [lmap arguments [list [list $table] [list $table [file join $::work crossings_table_usage.dat] extra]] {
        set output [open |[list [info nameofexecutable] $::crossings_table_script {*}$arguments 2>@1] r]
        set text [read $output]
        list [expr {[catch {close $output}] ? [lindex $::errorCode 2] : 0}] [string trim $text]
    }]
    list $codes [file exists $table]
} -result {{{2 {usage: tclsh table.tcl TABLE DATA}} {2 {usage: tclsh table.tcl TABLE DATA}}} 0}
