#!/usr/bin/env tclsh
# tclsh mechanism.tcl OUT
# The element alone under the sustained tone with its bodies on five
# nodes: vref, vout, the ideal midpoint of fgn and vout, an ideal copy of
# the chain's inner node, and split (the fgn-side device on vref and the
# vout-side device on vout). The midpoint and the copy are bench sources,
# not circuits, and only show which part of the element's rectification
# each body removes.

source [file join [file dirname [info script]] feedback.tcl]

set out [::feedback::output_path mechanism.tcl]
set kit $::feedback::kit
set rows {}
foreach point_name {tt_27 fs_85} {
    set point [::feedback::point $point_name]
    foreach body {vref vout midpoint inner split} {
        lassign [expr {$body eq "split" ? {vref vout} : [list $body $body]}] near far
        set side [list \
            [::feedback::mos XPRN1A prn1m prn1m fgn $near pfet_01v8 0.42 0.35] \
            [::feedback::mos XPRN1B prn1m prn1m vout $far pfet_01v8 0.42 0.35] \
            "XREF ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
            "emidpoint midpoint 0 vol='0.5 * (v(fgn) + v(vout))'" "einner inner 0 vol='v(prn1m)'"]
        set result [::feedback::tone_shift $kit $point $side {} \
            [file join $::feedback::runs mechanism ${point_name}_$body]]
        lappend rows [format "%-6s %-9s %10.1f" $point_name $body [dict get $result shift_mv]]
    }
}

::feedback::write_lines $out [list \
    "Written by studies/feedback/mechanism.tcl (make -C studies/feedback mechanism.txt). The shift of vout's" \
    "held level under the sustained 0.5 Vpp tone, in mV, for the block's element (one pair of 0.42/0.35 um) alone" \
    "with fgn held at vref and both bodies on the node named: vref, vout, an ideal source at the midpoint of fgn" \
    "and vout, or an ideal source that copies the chain's inner node; split puts the fgn-side device's body on vref" \
    "and the vout-side device's on vout. No reset switch and no well diode." \
    "" \
    [format "%-6s %-9s %10s" point body shift_mv] \
    {*}$rows]
