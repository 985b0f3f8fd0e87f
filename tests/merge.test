package require tcltest 2.5
namespace import ::tcltest::*

# arbuno merge makes one node of each piece of the floating nets in an
# extracted netlist. signoff judges the amplifier's rows on the merged
# netlist (make merged-netlist, and the cell's extracted key), since double
# precision cannot resolve the floating nets' DC level with the wiring's
# resistors in place.
source [file join $root arbuno merge.tcl]

proc merge_case {} {
    ::arbuno::merge::read_file [file join $::root tests cases merge_small.spice]
}

proc merge_lines {text} {
    lsearch -all -inline -not -glob [split $text \n] {\**}
}

test merge-pieces "the pieces of fgp and fgn become one node each, and only their wiring goes" -body {
    lassign [::arbuno::merge::netlist small [merge_case] {fgp fgn}] text counts
    list [regexp {fg[pn]__} $text] [regexp -all -line {^Rw} $text] \
        [lsearch -inline -glob [merge_lines $text] X1*] \
        [lsearch -inline -glob [merge_lines $text] C1*] $counts
} -result {0 2 {X1 tail fgp foldp tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2} {C1 fgn fgp 0.4e-15} {fgn 3 2 fgp 3 2}}

test merge-pattern "a pattern takes every net it matches, and other nets keep their pieces" -body {
    lassign [::arbuno::merge::netlist small [merge_case] {fgp pr*}] text counts
    list [lsearch -inline -glob [merge_lines $text] X2*] [regexp {vdd__label6xt1} $text] \
        [regexp {fgn__label5xt2} $text] $counts
} -result {{X2 prp1m prp1m fgp vref sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35} 1 1 {fgp 3 2 prp1m 2 1}}

test merge-refuse-missing-net "a net that the netlist lacks is refused" -body {
    ::arbuno::merge::netlist small [merge_case] {fgp fgq}
} -returnCodes error -result {small: no net matches fgq}

test merge-refuse-short-line "a resistor line without its value is refused with its line number" -body {
    ::arbuno::merge::netlist small "R1 fgp__a fgp__b\n" {fgp}
} -returnCodes error -result {small line 1: R element with fewer than two nodes and a value}

test merge-refuse-unknown-element "an element of a kind that is not read is refused" -body {
    ::arbuno::merge::netlist small "L1 fgp__a fgp__b 1n\n" {fgp}
} -returnCodes error -result {small line 1: element L1 is of a kind that is not read}

test merge-refuse-continuation "a continuation line is refused" -body {
    ::arbuno::merge::netlist small "X1 fgp__a vinp\n+ sky130_fd_pr__cap_mim_m3_1 l=8 w=8\n" {fgp}
} -returnCodes error -result {small: continuation lines are not read; Magic's ext2spice writes none}

test merge-refuse-missing-file "a netlist that is not there is refused" -body {
    exec tclsh [file join $root bin arbuno] merge [file join $::work nothing.spice] --nets fgp --out [file join $::work merged.spice]
} -returnCodes error -match glob -result {*nothing.spice: no such file*}

proc merge_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    string trimright $text \n
}

test merge-command "arbuno merge NETLIST --nets fgp,fgn --out FILE writes the merged netlist and prints each net's counts" -body {
    set out [file join $::work merge_small_merged.spice]
    file delete $out
    set printed [exec tclsh [file join $root bin arbuno] merge [file join $root tests cases merge_small.spice] \
        --nets fgp,fgn --out $out]
    list [split $printed \n] [expr {[merge_read $out] eq [merge_read [file join $root tests cases merge_small_merged.spice]]}]
} -cleanup {
    file delete $out
} -result [list [list "fgn: 3 pieces made one node, 2 resistors and capacitors between them dropped" \
    "fgp: 3 pieces made one node, 2 resistors and capacitors between them dropped" \
    "wrote [file join $::work merge_small_merged.spice]"] 1]

cleanupTests
