#!/usr/bin/env tclsh
# tclsh sustained.tcl OUT
# The element-alone shift of vout's mean under the tone against a long
# transient of the whole loop at 85 C, for each form at the points listed
# below, into the table OUT.

source [file join [file dirname [info script]] feedback.tcl]

set out [::feedback::output_path sustained.tcl]
set runs $::feedback::runs
set kit $::feedback::kit
set settings [::feedback::settings]

# form, point and periods of the tone: five of the slowest loop time
# constant at least
set cases {
    vref fs_85 200
    vref tt_85 600
    vout tt_85 600
    lowpass fs_85 200
    follower fs_85 600
    middle fs_85 600
}

set rows {}
foreach {form point_name periods} $cases {
    set point [::feedback::point $point_name]
    set folder [file join $runs sustained ${form}_$point_name]
    file delete -force $folder
    set deck [::feedback::sustained_deck $settings $periods [file join $folder sustained.sp]]
    set figures [::arbuno::bench::run $deck [file join $folder run] "" "" [dict get $point temp] \
        -netlist [file join $runs $form bpamp.spice] -head [::arbuno::kit::corner_lines $kit $point] \
        -parameters [list vdd [dict get $point vdd]]]
    set loop [::feedback::loop_shift $figures]
    set alone [dict get [::feedback::result [file join $runs $form $point_name] tone] tone shift_mv]
    lappend rows [format "%-9s %-6s %7d %10.2f %10.2f %10.2f %9.3f" $form $point_name $periods $loop $alone \
        [expr {$alone - $loop}] [dict get $figures thd_pct]]
}

# THD under the sustained tone at the limits' hot corners, for every form
# that leaves vout a level there
set hot {}
foreach form [dict keys [::feedback::forms]] {
    foreach corner_name {ss_hot ff_hot} {
        set corner [::arbuno::kit::corner $kit $corner_name]
        set folder [file join $runs sustained ${form}_$corner_name]
        file delete -force $folder
        set deck [::feedback::sustained_deck $settings 1500 [file join $folder sustained.sp]]
        if {[catch {::arbuno::bench::run $deck [file join $folder run] "" "" [dict get $corner temp] \
                -netlist [file join $runs $form bpamp.spice] -head [::arbuno::kit::corner_lines $kit $corner] \
                -parameters [list vdd [dict get $corner vdd]]} figures]} {
            error "$form at $corner_name: $figures"
        }
        lappend hot [format "%-9s %-7s %10.2f %9.3f" $form $corner_name [::feedback::loop_shift $figures] \
            [dict get $figures thd_pct]]
    }
}

::feedback::write_lines $out [list \
    "Written by studies/feedback/sustained.tcl (make -C studies/feedback sustained.txt). vout's mean under" \
    "a sustained 0.5 Vpp tone at 1 kHz against its level without it, in mV: from a transient of the whole block" \
    "on the schematic with each form's fgn side, over the periods given and read over the last ten, beside the" \
    "element-alone figure of the same point (runs/FORM/POINT/result.tcl), and the THD of vout over the last" \
    "ten periods of the whole loop." \
    "" \
    [format "%-9s %-6s %7s %10s %10s %10s %9s" form point periods loop_mv alone_mv difference thd_pct] \
    {*}$rows \
    "" \
    "The same whole-loop run of 1500 periods at the limits' hot corners (their supply, res and cap), for every form." \
    "" \
    [format "%-9s %-7s %10s %9s" form corner loop_mv thd_pct] \
    {*}$hot]
