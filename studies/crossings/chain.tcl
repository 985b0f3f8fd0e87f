#!/usr/bin/env tclsh
# The fgn chain's device at every process and temperature of the crossings,
# from tables that arbuno's table deck writes for those corners, and the
# lower corner that the ladder predicts from it against the one that the ac
# bench measured at 1.80 V with nominal res. Writes the table on stdout.

source [file join [file dirname [info script]] crossings.tcl]
set runs $::crossings::runs

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh chain.tcl TABLE"
    exit 2
}
set kit [::arbuno::kit::load sky130]
set sizes [::arbuno::sizes::read [file join $::crossings::designs sizes.tcl]]
set corners {}
foreach process $::crossings::processes {
    foreach temp $::crossings::temperatures {
        lappend corners [dict create name ${process}_$temp process $process vdd 1.80 temp $temp]
    }
}
dict set kit corners $corners
set tables [file join $runs chain tables]
::arbuno::tables::build $kit $tables [file join $runs chain work] 4

set out {}
lappend out "Written by studies/crossings/chain.tcl (make -C studies/crossings chain.txt). The fgn chain's device"
lappend out "([dict get $sizes pseudo elements] x [dict get $sizes pseudo flavour] [dict get $sizes pseudo w]/[dict get $sizes pseudo l] um)\
    at zero bias: channel and junction conductance, the ladder's"
lappend out "beta and f_low = y_t / (2 pi C2) with C2 at each cap setting, against the ac bench's f_low at 1.80 V, res nom."
lappend out "Below 0 C the benches' stand-in conductance of 1e-13 S sets the measured f_low, not the chain."
lappend out ""
lappend out [format "%-8s %5s %10s %10s %8s | %9s %9s %9s | %9s %9s %9s" process temp g_ch_S g_j_S beta \
    pred_low pred_nom pred_high meas_low meas_nom meas_high]
foreach corner $corners {
    set device [::arbuno::tables::pseudo_point sky130 [dict get $corner name] [dict get $sizes pseudo flavour] \
        [dict get $sizes pseudo w] [dict get $sizes pseudo l] $tables]
    set chain [::arbuno::predict::ladder [dict get $device g_ch] [dict get $device g_j] [dict get $sizes pseudo elements]]
    set predicted {}
    set measured {}
    foreach cap $::crossings::passives {
        set setting [dict merge $corner [dict create cap $cap]]
        if {$cap eq "nom"} { dict unset setting cap }
        set c2 [expr {[dict get $sizes caparray c2] * [::arbuno::predict::unit_capacitance $kit $setting]}]
        lappend predicted [::arbuno::afga::f_low [expr {1.0 / [dict get $chain y_t]}] $c2]
        set name [dict get $corner process]_1.80_[dict get $corner temp]_nom_$cap
        lappend measured [dict get [::crossings::read_run [file join $runs crossings $name] {ac ac.sp}] ac.f_low_hz]
    }
    lappend out [format "%-8s %5s %10.3g %10.3g %8.3g | %9.3g %9.3g %9.3g | %9.3g %9.3g %9.3g" [dict get $corner process] \
        [dict get $corner temp] [dict get $device g_ch] [dict get $device g_j] [dict get $chain beta] {*}$predicted {*}$measured]
}

set channel [open [lindex $argv 0] w]
puts $channel [join $out \n]
close $channel
