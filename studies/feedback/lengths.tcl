#!/usr/bin/env tclsh
# tclsh lengths.tcl OUT
# Each form's lower corner at fs, 85 C and cap low with its chain at the
# form's length and at the kit's next shorter pseudo-resistor length, from
# the block's ac deck, into the table OUT.

source [file join [file dirname [info script]] feedback.tcl]

set out [::feedback::output_path lengths.tcl]
set runs $::feedback::runs
set kit $::feedback::kit
set lengths [dict get $kit pseudo lengths]
set point [dict replace [::feedback::point fs_85] cap low]
set design [file join $::feedback::designs bpamp.spice]

set rows {}
foreach form [dict keys [::feedback::forms]] {
    set chosen [dict get [::feedback::form $form] element_l]
    set index [lsearch -real $lengths $chosen]
    if {$index < 1} {
        error "$form: its length $chosen has no shorter one among the kit's $lengths"
    }
    foreach l [list $chosen [lindex $lengths [expr {$index - 1}]]] {
        set folder [file join $runs lengths ${form}_$l]
        file delete -force $folder
        file mkdir $folder
        set netlist [file join $folder bpamp.spice]
        ::feedback::netlist $form $design $netlist $l
        set figures [::arbuno::bench::run [file join $::feedback::designs ac.sp] [file join $folder ac] "" "" \
            [dict get $point temp] -netlist $netlist -head [::arbuno::kit::corner_lines $kit $point] \
            -parameters [list vdd [dict get $point vdd]]]
        lappend rows [format "%-9s %5s %10.2f %s" $form $l [dict get $figures f_low_hz] \
            [expr {$l == $chosen ? "chosen" : "next shorter"}]]
    }
}

::feedback::write_lines $out [list \
    "Written by studies/feedback/lengths.tcl (make -C studies/feedback lengths.txt). Each form's lower corner in" \
    "Hz at fs, 85 C, 1.80 V and cap low, from the block's ac deck, with the chain at the form's length and at the" \
    "kit's next shorter pseudo-resistor length." \
    "" \
    [format "%-9s %5s %10s" form l f_low_hz] \
    {*}$rows]
