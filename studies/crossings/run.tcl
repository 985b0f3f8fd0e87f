#!/usr/bin/env tclsh
# tclsh run.tcl names | crossing NAME | sample SEED | voltages SEED
# Runs one crossing's benches, or one mismatch sample's at tt, on the
# extracted block that runs/bpamp_merged.spice holds, each bench in its own
# folder under runs/ with one ngspice thread.

source [file join [file dirname [info script]] crossings.tcl]
set runs $::crossings::runs
set netlist [file join $runs bpamp_merged.spice]

# Each bench runs even when one before it fails, so every log is left for
# the table, which refuses a failed one.
proc run_benches {folder benches head corner} {
    global netlist
    set failed {}
    foreach {bench deck} $benches {
        set path [::crossings::deck $folder $deck]
        if {[catch {::arbuno::bench::run $path [file join $folder $bench] "" "" [dict get $corner temp] \
                -netlist $netlist -head $head -parameters [list vdd [dict get $corner vdd]]} message]} {
            lappend failed "$bench: $message"
        }
    }
    if {[llength $failed] > 0} {
        puts stderr [join $failed \n]
        exit 1
    }
}

lassign $argv command name
if {![file readable $netlist] && $command ne "names"} {
    puts stderr "$netlist: missing; make copies it from the extraction that make merged-netlist writes"
    exit 1
}
set kit [::arbuno::kit::load sky130]
switch -- $command {
    names {
        puts [join [lmap crossing [::crossings::grid] { dict get $crossing name }] \n]
    }
    crossing {
        set crossing [::crossings::crossing $name]
        run_benches [file join $runs crossings $name] $::crossings::benches \
            [::arbuno::kit::corner_lines $kit $crossing] $crossing
    }
    sample {
        set corner [::arbuno::kit::corner $kit tt]
        run_benches [file join $runs mismatch $name] $::crossings::sample_benches \
            [::arbuno::kit::corner_lines $kit $corner $name] $corner
    }
    voltages {
        set corner [::arbuno::kit::corner $kit tt]
        run_benches [file join $runs voltages $name] $::crossings::voltages_benches \
            [::arbuno::kit::corner_lines $kit $corner $name] $corner
    }
    default {
        puts stderr "usage: tclsh run.tcl names | crossing NAME | sample SEED | voltages SEED"
        exit 2
    }
}
