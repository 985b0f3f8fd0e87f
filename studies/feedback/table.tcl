#!/usr/bin/env tclsh
# tclsh table.tcl NOTE
# Reads every job's result.tcl under runs/ and writes the Markdown note
# NOTE: each form's figures at every point, its mismatch samples, its cold
# recovery and its cost, and each form against the choice's limits.

source [file join [file dirname [info script]] feedback.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh table.tcl NOTE"
    exit 2
}
set runs $::feedback::runs
set channel [open [file join $runs commit] r]
set commit [string trim [read $channel]]
close $channel

set points [lmap point [::feedback::points] { dict get $point name }]
set conditions {tt_27 tt_85 sf_27 sf_85}
set out {}
lappend out "# SKY130 amplifier: feedback forms at every point" "" \
    "Written by studies/feedback/table.tcl (make -C studies/feedback) from the runs of $commit on the schematic\
    of designs/bpamp_sky130 with each form's fgn side. Do not edit. Every point is at 1.80 V with res and cap nom,\
    but for the lower corner, gain and upper corner, which are at cap low. The design note \"SKY130 amplifier:\
    the feedback element's junctions\" describes the forms and the methods." ""

lappend out "## Each form against the choice's limits" "" \
    "| Form | fraction, least (at least [dict get $::feedback::limits fraction_min]) | tone shift, largest (at most\
    [dict get $::feedback::limits tone_mv] mV) | f_low at fs_85, cap low (at most [dict get $::feedback::limits f_low_hz] Hz)\
    | THD of the farthest sample (at most [dict get $::feedback::limits thd_pct]%) |" "|---|---|---|---|---|"
set details {}
foreach form [dict keys [::feedback::forms]] {
    set results [dict create]
    foreach point $points {
        dict set results $point [::feedback::result [file join $runs $form $point] {fraction gain_db f_low_hz f_high_hz thd_pct tone}]
    }
    set samples [dict create]
    foreach condition $conditions {
        dict set samples $condition [::feedback::result [file join $runs $form samples_$condition] \
            {offsets fg_offset farthest thd_pct}]
    }
    set cold [dict create]
    foreach process $::feedback::processes {
        dict set cold $process [::feedback::result [file join $runs $form cold_$process] {powerup_mv overload_mv}]
    }
    set cost [::feedback::result [file join $runs $form cost] {idd_ua noise_uv}]

    set figures [dict create f_low_hz [dict get $results fs_85 f_low_hz]]
    foreach point $points {
        dict set figures fraction $point [dict get $results $point fraction]
        dict set figures tone_mv $point [dict get $results $point tone shift_mv]
    }
    foreach condition $conditions {
        dict set figures thd_pct $condition [dict get $samples $condition thd_pct]
    }
    set verdict [::feedback::judge $figures]
    set cells {}
    foreach {key format} {fraction %.3f tone_mv %.1f f_low_hz %.1f thd_pct %.3f} {
        set entry [dict get $verdict $key]
        set value [dict get $entry value]
        set shown [expr {$value eq "none" ? "no level" : [format $format $value]}]
        lappend cells "$shown at [dict get $entry worst], [expr {[dict get $entry holds] ? "holds" : "missed"}]"
    }
    lappend out "| $form | [join $cells { | }] |"

    lappend details "## Form $form" "" \
        "| Point | fraction | f_low (Hz) | gain (dB) | f_high (Hz) | THD (%) | vout quiet (V) | vout with the tone (V) | tone shift (mV) |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach point $points {
        set result [dict get $results $point]
        set tone [dict get $result tone]
        if {[dict get $tone shift_mv] eq "none"} {
            set levels "no level within the supply | no level within the supply | none"
        } else {
            set levels [format "%.4f | %.4f | %.1f" [dict get $tone quiet_v] [dict get $tone tone_v] \
                [dict get $tone shift_mv]]
        }
        lappend details [format "| %s | %.4f | %.3g | %.3f | %.0f | %.3f | %s |" $point \
            [dict get $result fraction] [dict get $result f_low_hz] [dict get $result gain_db] \
            [dict get $result f_high_hz] [dict get $result thd_pct] $levels]
    }
    lappend details "" "| Samples | vout - vref mean (mV) | sigma (mV) | least (mV) | greatest (mV) | fg_offset greatest (mV) | farthest | THD there (%) |" \
        "|---|---|---|---|---|---|---|---|"
    foreach condition $conditions {
        set sample [dict get $samples $condition]
        set offsets [dict values [dict get $sample offsets]]
        lassign [::crossings::spread $offsets] mean sigma
        set sorted [lsort -real $offsets]
        lappend details [format "| %s | %.2f | %.2f | %.2f | %.2f | %.3f | seed %s | %.3f |" $condition $mean $sigma \
            [lindex $sorted 0] [lindex $sorted end] [tcl::mathfunc::max {*}[dict values [dict get $sample fg_offset]]] \
            [dict get $sample farthest] [dict get $sample thd_pct]]
    }
    lappend details "" "| Cold recovery at -40 C | powerup (mV) | overload (mV) |" "|---|---|---|"
    foreach process $::feedback::processes {
        lappend details [format "| %s | %.4f | %.4f |" $process [dict get $cold $process powerup_mv] \
            [dict get $cold $process overload_mv]]
    }
    lappend details "" "| Cost | tt_27 | fs_85 |" "|---|---|---|" \
        [format "| supply current (uA) | %.3f | %.3f |" [dict get $cost idd_ua tt_27] [dict get $cost idd_ua fs_85]] \
        [format "| input-referred noise, 10 Hz to 10 kHz (uV) | %.3f | %.3f |" [dict get $cost noise_uv tt_27] \
            [dict get $cost noise_uv fs_85]] "" [format "Added area, estimated: %.0f um2." [::feedback::added_area $form]] ""
}
lappend out "" {*}$details

set channel [open [lindex $argv 0] w]
puts -nonewline $channel [join $out \n]
close $channel
