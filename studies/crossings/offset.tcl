#!/usr/bin/env tclsh
# vout - vref over 30 mismatch samples at sf, 1.80 V, 85 C with nominal
# passives, where the chain's DC feedback fraction is least, and at sf,
# 27 C, the corner sf of the limits, with the THD of the sample farthest
# from vref, on the extracted block of runs/bpamp_merged.spice. Prints the
# table.

source [file join [file dirname [info script]] crossings.tcl]
set runs $::crossings::runs
set kit [::arbuno::kit::load sky130]
puts "Written by studies/crossings/offset.tcl (make -C studies/crossings offset.txt). vout - vref and the larger"
puts "offset of fgp and fgn from vref (fg_offset), in mV, over 30 mismatch samples (seeds 1 to 30) on the merged"
puts "extraction, and the THD at 0.5 Vpp and 1 kHz of the sample farthest from vref and without mismatch."
puts ""
puts [format "%-20s %8s %8s %8s %8s %9s | %8s %5s %8s %8s" crossing mean sigma least greatest fg_offset \
    worst_mv seed thd_pct thd_nom]
foreach name {sf_1.80_27_nom_nom sf_1.80_85_nom_nom} {
    set crossing [::crossings::crossing $name]
    set folder [file join $runs offset $name]
    file delete -force $folder
    file mkdir $folder
    set deck [::crossings::deck $folder op_offset.sp]

    set samples [dict create]
    set fg {}
    for {set seed 1} {$seed <= 30} {incr seed} {
        set figures [::arbuno::bench::run $deck [file join $folder $seed] "" "" [dict get $crossing temp] \
            -netlist [file join $runs bpamp_merged.spice] -head [::arbuno::kit::corner_lines $kit $crossing $seed] \
            -parameters [list vdd [dict get $crossing vdd]]]
        dict set samples $seed [dict get $figures vout_offset_mv]
        lappend fg [dict get $figures fg_offset_mv]
    }

    # THD at the row's swing and frequency
    set worst [::crossings::farthest $samples 0]
    set thd {}
    foreach seed [list $worst ""] part {worst nominal} {
        set figures [::arbuno::bench::run [::crossings::deck $folder thd.sp] [file join $folder thd_$part] \
            "" "" [dict get $crossing temp] -netlist [file join $runs bpamp_merged.spice] \
            -head [::arbuno::kit::corner_lines $kit $crossing $seed] -parameters [list vdd [dict get $crossing vdd]]]
        lappend thd [dict get $figures thd_pct]
    }

    lassign [::crossings::spread [dict values $samples]] mean sigma
    set sorted [lsort -real [dict values $samples]]
    puts [format "%-20s %8.1f %8.1f %8.1f %8.1f %9.3f | %8.1f %5d %8.3f %8.3f" $name $mean $sigma [lindex $sorted 0] \
        [lindex $sorted end] [tcl::mathfunc::max {*}$fg] [dict get $samples $worst] $worst {*}$thd]
}
