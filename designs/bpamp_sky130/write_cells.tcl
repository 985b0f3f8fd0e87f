#!/usr/bin/env tclsh
# The schematics are written from the sizes alone, never from the layout
# scripts, so LVS compares two descriptions made apart.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root arbuno sizes.tcl]

# the folder whose sizes.tcl is read and written beside, by default this one
set folder [expr {$argc > 0 ? [lindex $argv 0] : $here}]
set path [file join $folder sizes.tcl]

proc header {cell} {
    return "* $cell, written by designs/bpamp_sky130/write_cells.tcl from sizes.tcl; edit those, not this file\n"
}

proc write_file {name text} {
    set partial $name.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $name
}

if {[catch {
    set sizes [::arbuno::sizes::read $path]
    set pair [dict get $sizes pair]
    set cap [dict get $sizes caparray]
    set fingers [::arbuno::sizes::whole $path pair.fingers [dict get $pair fingers] 1]
    foreach key {c1 c2 cw} {
        set count($key) [::arbuno::sizes::whole $path caparray.$key [dict get $cap $key] 1]
    }

    # INPUT PAIR
    # One instance a side. With nf the kit's model gives the same current as
    # the fingers drawn one by one, and its mismatch scales with the whole
    # area, which m= would not do.
    set device sky130_fd_pr__[dict get $pair flavour]
    set size "w=[dict get $pair w] l=[dict get $pair l] nf=$fingers"
    set text [header bpamp_pair]
    append text ".subckt bpamp_pair g1 g2 d1 d2 s sub\n"
    append text "XM1 d1 g1 s s $device $size\n"
    append text "XM2 d2 g2 s s $device $size\n"
    append text ".ends bpamp_pair\n"
    write_file [file join $folder bpamp_pair.spice] $text

    # CAPACITOR ARRAY
    # One instance a unit, so each unit draws its own mismatch.
    set unit "w=[dict get $cap unit_w] l=[dict get $cap unit_l]"
    set text [header bpamp_caparray]
    append text ".subckt bpamp_caparray fg c1 c2 cw gnd\n"
    foreach key {c1 c2 cw} {
        append text "* [string toupper $key]\n"
        for {set index 1} {$index <= $count($key)} {incr index} {
            append text "X[string toupper $key]_$index fg $key sky130_fd_pr__cap_mim_m3_1 $unit\n"
        }
    }
    append text ".ends bpamp_caparray\n"
    write_file [file join $folder bpamp_caparray.spice] $text
} message]} {
    puts stderr "write_cells: $message"
    exit 1
}
