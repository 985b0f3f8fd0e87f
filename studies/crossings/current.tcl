#!/usr/bin/env tclsh
# tclsh current.tcl VARIANT
# The supply current over 200 mismatch samples at tt on the schematic, as
# drawn (base) and with the bias mirrors' small devices four times as wide:
# the reference units XREF, XPBN and XPCN (reference), the pbias units XPB,
# XREPF and XNCF (pbias), or both. Prints one line of the table.

source [file join [file dirname [info script]] crossings.tcl]
set variants {
    base {}
    reference {XREF XPBN XPCN}
    pbias {XPB XREPF XNCF}
    both {XREF XPBN XPCN XPB XREPF XNCF}
}
set variant [lindex $argv 0]
if {[llength $argv] != 1 || ![dict exists $variants $variant]} {
    puts stderr "usage: tclsh current.tcl [join [dict keys $variants] |]"
    exit 2
}
set folder [file join $::crossings::runs current $variant]
file delete -force $folder
file mkdir $folder

# NETLIST
# Only w changes; the diffusion areas stay those of the drawn width, which
# moves the junctions' leakage alone.
set channel [open [file join $::crossings::designs bpamp.spice] r]
set lines [split [read $channel] \n]
close $channel
set widened 0
set out [lmap line $lines {
    if {[lindex [regexp -all -inline {\S+} $line] 0] in [dict get $variants $variant]} {
        if {![regexp {\mw=([0-9.]+)\M} $line - w]} {
            error "no width on '$line'"
        }
        regsub {\mw=[0-9.]+\M} $line "w=[expr {4 * $w}]" line
        incr widened
    }
    set line
}]
if {$widened != [llength [dict get $variants $variant]]} {
    error "$variant: widened $widened devices, not [llength [dict get $variants $variant]]"
}
set netlist [file join $folder bpamp.spice]
set channel [open $netlist w]
puts -nonewline $channel [join $out \n]
close $channel

# SAMPLES
set kit [::arbuno::kit::load sky130]
set corner [::arbuno::kit::corner $kit tt]
set deck [::crossings::deck $folder op_offset.sp]
set values {}
for {set seed 1} {$seed <= 200} {incr seed} {
    set figures [::arbuno::bench::run $deck [file join $folder $seed] "" "" [dict get $corner temp] \
        -netlist $netlist -head [::arbuno::kit::corner_lines $kit $corner $seed] \
        -parameters [list vdd [dict get $corner vdd]]]
    lappend values [dict get $figures idd_ua]
}
lassign [::crossings::spread $values] mean sigma
set over [llength [lmap value $values { if {$value <= 5} continue; set value }]]
puts [format "%-10s %8.3f %8.3f %8.3f %8.3f %5d" $variant $mean $sigma [tcl::mathfunc::max {*}$values] \
    [expr {$mean + 3 * $sigma}] $over]
