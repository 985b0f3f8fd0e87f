#!/usr/bin/env tclsh
# tclsh integration.tcl OUT
# One element-alone tone run of two forms under the study's options and
# under other integration settings, with the held currents and their
# differences from the study's own, into the table OUT.

source [file join [file dirname [info script]] feedback.tcl]

set out [::feedback::output_path integration.tcl]
set runs $::feedback::runs
set kit $::feedback::kit

# form, point, held levels (vout's, then xn's where the form holds it),
# and the settings beside the study's own. On the low-pass form Gear's
# method at reltol 1e-4 collapses its step, so that case tries abstol.
set study "abstol=1e-18 reltol=1e-3 chgtol=1e-22 method=gear"
set cases {
    vref sf_27 {0.85} {"abstol=1e-18 reltol=1e-3 chgtol=1e-22 method=trap"
        "abstol=1e-18 reltol=1e-4 chgtol=1e-22 method=gear"}
    lowpass tt_27 {0.75 0.849} {"abstol=1e-18 reltol=1e-3 chgtol=1e-22 method=trap"
        "abstol=1e-17 reltol=1e-3 chgtol=1e-22 method=gear"}
}

set rows {}
foreach {form point_name levels others} $cases {
    set variants [concat [list $study] $others]
    set point [::feedback::point $point_name]
    set side [::feedback::side_lines [file join $runs $form bpamp.spice]]
    set held [expr {[llength $levels] > 1 ? "xn" : ""}]
    set parameters [list vdd [dict get $point vdd] amplitude $::feedback::tone_v vout_dc [lindex $levels 0]]
    if {$held ne ""} {
        lappend parameters x_dc [lindex $levels 1]
    }
    set base ""
    set index 0
    foreach options $variants {
        incr index
        set folder [file join $runs integration ${form}_$point_name]
        set deck [file join $folder tone_$index.sp]
        ::feedback::tone_deck $side $held 0 gear $deck
        set channel [open $deck r]
        set text [read $channel]
        close $channel
        set channel [open $deck w]
        puts -nonewline $channel [string map [list "abstol=1e-18 reltol=1e-3 chgtol=1e-22 method=gear" $options] $text]
        close $channel
        set figures [::arbuno::bench::run $deck [file join $folder run_$index] "" "" [dict get $point temp] \
            -head [::arbuno::kit::corner_lines $kit $point] -parameters $parameters]
        set current [dict get $figures i_fgn_last]
        if {$base eq ""} {
            set base $current
        }
        lappend rows [format "%-8s %-6s %-52s %12.5e %9.4f%%" $form $point_name $options $current \
            [expr {100.0 * ($current - $base) / abs($base)}]]
    }
}

::feedback::write_lines $out [list \
    "Written by studies/feedback/integration.tcl (make -C studies/feedback integration.txt). fgn's held" \
    "current in A under the sustained tone, element alone, at one held level, with the study's options (first row" \
    "of each case) and with others, and its difference from the first row." \
    "" \
    [format "%-8s %-6s %-52s %12s %10s" form point options i_fgn difference] \
    {*}$rows]
