#!/usr/bin/env tclsh
# tclsh devices.tcl OUT
# Channel and junction conductance at zero bias of each candidate element
# device, at every process at -40, 27 and 85 C, from one ngspice run each,
# into the table OUT.

source [file join [file dirname [info script]] feedback.tcl]

set out [::feedback::output_path devices.tcl]
set kit $::feedback::kit

set values [dict create]
foreach process $::feedback::processes {
    foreach temp {-40 27 85} {
        dict set values $process $temp [::feedback::device_run $kit $process $temp \
            [file join $::feedback::runs devices ${process}_$temp]]
    }
}

set rows {}
foreach candidate $::feedback::candidates {
    lassign $candidate device l
    foreach process $::feedback::processes {
        foreach temp {-40 27 85} {
            set measured [dict get $values $process $temp $device/$l]
            lappend rows [format "%-15s %5s %-4s %4d %11.3e %11.3e %10.3g" $device $l $process $temp \
                [dict get $measured channel] [dict get $measured junction] \
                [expr {[dict get $measured channel] / [dict get $measured junction]}]]
        }
    }
}

::feedback::write_lines $out [list \
    "Written by studies/feedback/devices.tcl (make -C studies/feedback devices.txt). The channel of one" \
    "diode-connected device of width 0.42 um and the junction of one of its diffusions, at zero bias with the" \
    "body on the source, at 1.80 V with res and cap nom; ratio is channel over junction." \
    "" \
    [format "%-15s %5s %-4s %4s %11s %11s %10s" device l process temp channel_S junction_S ratio] \
    {*}$rows]
