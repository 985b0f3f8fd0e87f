package require tcltest 2.5
namespace import ::tcltest::*

foreach part {number kit spec tables afga sizes predict bench check stretch} {
    source [file join $root arbuno $part.tcl]
}

set stretch_folder [file join $::work stretch]
file delete -force $stretch_folder
file mkdir $stretch_folder

proc stretch_write {name text} {
    set path [file join $::stretch_folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The notes of a spec check as signoff writes them in report.json
proc stretch_report {name notes} {
    set quoted [lmap note $notes {string cat \" [string map {\\ \\\\ \" \\\"} $note] \"}]
    stretch_write $name "{\"version\": \"1.6c\", \"name\": \"bpamp_sky130\", \"verdict\": \"open\",
 \"checks\": {\"spec\": {\"status\": \"pass\", \"items\": \[\],
  \"notes\": \[[join $quoted ",\n   "]\]}}}\n"
}

set stretch_notes {
    "stretch row gain_sigma, measured: 0.01054989 dB (no limit) at tt, sigma of 30 samples"
    "fg_offset: at -40 C the floating nodes take days to reach their DC level"
    "stretch row f_low, met: 9.66438 Hz (at most 20) at ff_hot; 7 values from 0.00048107 to 9.6644"
    "stretch row psrr, missed: 64.75421 dB (at least 80) at ss_cold; 7 values from 64.754 to 77.152, 7 outside"
    "stretch row cmrr, missed: 66.63216 dB (at least 80) at ff_cold; 7 values from 66.632 to 68.784, 7 outside"
}
set stretch_main [stretch_report report.json $stretch_notes]

set stretch_listed {
    "arbuno:stretch:psrr   worst 64.75 dB at ss_cold"
    "arbuno:stretch:cmrr   worst 66.63 dB at ff_cold"
}

# Runs the command on a report and a pending list of the given rows, and
# returns its exit code and its last line
proc stretch_run {report rows} {
    set pending [stretch_write pending "# stretch rows\n[join $rows \n]\n"]
    set output [open |[list tclsh [file join $::root bin arbuno] stretch $report --pending $pending 2>@1] r]
    set text [read $output]
    set code [expr {[catch {close $output}] ? [lindex $::errorCode 2] : 0}]
    list $code [lindex [split [string trimright $text \n] \n] end] $text
}

proc stretch_short {report rows} {
    lrange [stretch_run $report $rows] 0 1
}

# VERDICTS
test stretch-listed "both missed rows listed with figures, the met and measured rows not listed" -body {
    lassign [stretch_run $stretch_main $stretch_listed] code last text
    list $code $last [regexp {psrr: missed, 64\.75421 dB .*, listed as arbuno:stretch:psrr} $text] \
        [regexp {f_low: met, 9\.66438 Hz} $text]
} -result {0 {STRETCH PASS} 1 1}

# Each missed row left off in turn
test stretch-psrr-unlisted "psrr missed and not listed" -body {
    lassign [stretch_run $stretch_main [lrange $stretch_listed 1 1]] code last text
    list $code $last [regexp {psrr: missed, .*arbuno:stretch:psrr is not on the pending list} $text] \
        [regexp {cmrr: missed, .*listed as} $text]
} -result {1 {STRETCH FAIL} 1 1}

test stretch-cmrr-unlisted "cmrr missed and not listed" -body {
    lassign [stretch_run $stretch_main [lrange $stretch_listed 0 0]] code last text
    list $code $last [regexp {cmrr: missed, .*arbuno:stretch:cmrr is not on the pending list} $text] \
        [regexp {psrr: missed, .*listed as} $text]
} -result {1 {STRETCH FAIL} 1 1}

test stretch-no-figure "a listed miss whose reason gives no figure" -body {
    stretch_short $stretch_main [list [lindex $stretch_listed 0] "arbuno:stretch:cmrr   not met yet"]
} -result {1 {STRETCH FAIL}}

test stretch-met-listed "a met row still listed" -body {
    lassign [stretch_run $stretch_main [concat $stretch_listed {"arbuno:stretch:f_low   9.66 Hz"}]] code last text
    list $code $last [regexp {f_low: met, .*arbuno:stretch:f_low is still on the pending list} $text]
} -result {1 {STRETCH FAIL} 1}

test stretch-measured-listed "a row with no limit listed" -body {
    stretch_short $stretch_main [concat $stretch_listed {"arbuno:stretch:gain_sigma   0.0105 dB"}]
} -result {1 {STRETCH FAIL}}

test stretch-unknown-key "a listed key that names no stretch row" -body {
    lassign [stretch_run $stretch_main [concat $stretch_listed {"arbuno:stretch:thd   0.46%"}]] code last text
    list $code $last [regexp {arbuno:stretch:thd names no stretch row} $text]
} -result {1 {STRETCH FAIL} 1}

test stretch-other-keys "rows of other areas are left alone" -body {
    stretch_short $stretch_main [concat $stretch_listed {"arbuno:views:lef   no LEF yet" "bpamp_sky130:faults:tail_doubled   not caught"}]
} -result {0 {STRETCH PASS}}

# UNREADABLE INPUTS
test stretch-missing-report "a report that does not exist" -body {
    stretch_short [file join $stretch_folder none.json] $stretch_listed
} -result {1 {STRETCH FAIL}}

test stretch-garbled-report "a report cut short" -body {
    set channel [open $stretch_main r]
    set text [read $channel]
    close $channel
    stretch_short [stretch_write cut.json [string range $text 0 200]] $stretch_listed
} -result {1 {STRETCH FAIL}}

test stretch-no-notes "a report without the spec check's notes" -body {
    stretch_short [stretch_write nonotes.json "{\"checks\": {\"spec\": {\"status\": \"pass\"}}}\n"] $stretch_listed
} -result {1 {STRETCH FAIL}}

test stretch-garbled-note "a stretch note without its state" -body {
    set notes [lreplace $stretch_notes 3 3 "stretch row psrr missed 64.75421 dB at ss_cold"]
    lassign [stretch_run [stretch_report garbled_note.json $notes] $stretch_listed] code last text
    list $code $last [regexp {stretch note not understood} $text]
} -result {1 {STRETCH FAIL} 1}

test stretch-noted-twice "a stretch row noted twice" -body {
    stretch_short [stretch_report twice.json [concat $stretch_notes [lrange $stretch_notes 3 3]]] $stretch_listed
} -result {1 {STRETCH FAIL}}

test stretch-missing-pending "a pending list that does not exist" -body {
    set output [open |[list tclsh [file join $::root bin arbuno] stretch $stretch_main \
        --pending [file join $stretch_folder nopending] 2>@1] r]
    read $output
    list [catch {close $output}] [lindex $::errorCode 2]
} -result {1 1}

# USAGE
test stretch-usage "no report, an unknown option and an option without its value stop with the usage" -body {
    lmap arguments [list {} [list $stretch_main --spec x] [list $stretch_main --pending]] {
        set output [open |[list tclsh [file join $::root bin arbuno] stretch {*}$arguments 2>@1] r]
        set text [read $output]
        list [expr {[catch {close $output}] ? [lindex $::errorCode 2] : 0}] [string match "usage: arbuno stretch*" $text]
    }
} -result {{2 1} {2 1} {2 1}}

cleanupTests
