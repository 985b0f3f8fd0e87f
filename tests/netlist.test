package require tcltest 2.5
namespace import ::tcltest::*

# arbuno netlist writes bpamp.spice from a sizes file alone. The planted
# faults build their netlist with it from patched sizes.
set netlist_sizes [file join $root designs bpamp_sky130 sizes.tcl]

proc netlist_run {args} {
    set code [catch {exec tclsh [file join $::root bin arbuno] netlist {*}$args} message]
    list $code $message
}

# The netlist's devices and nets, without its comment lines
proc netlist_body {path} {
    set channel [open $path r]
    set lines [lsearch -all -inline -not -glob [split [read $channel] \n] {\**}]
    close $channel
    return $lines
}

proc netlist_copy {name text} {
    set path [file join $::work netlist $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc netlist_sizes_text {} {
    set channel [open $::netlist_sizes r]
    set text [read $channel]
    close $channel
    return $text
}

test netlist-committed "the committed sizes give the committed netlist, comments aside" -body {
    set out [file join $::work netlist committed.spice]
    file mkdir [file dirname $out]
    file delete $out
    lassign [netlist_run $netlist_sizes --out $out] code message
    list $code [expr {[netlist_body $out] eq [netlist_body [file join $root designs bpamp_sky130 bpamp.spice]]}]
} -result {0 1}

# A hand count: the patch c2_doubled gives each side two C2 units, and
# nothing else changes.
test netlist-c2-doubled "two C2 units on each side from the patched sizes" -body {
    set text [string map {"    c2 1\n" "    c2 2\n"} [netlist_sizes_text]]
    set path [netlist_copy c2_two.tcl $text]
    set out [file join $::work netlist c2_two.spice]
    file delete $out
    lassign [netlist_run $path --out $out] code message
    set body [netlist_body $out]
    list $code [llength [lsearch -all $body {XC2P_*}]] [llength [lsearch -all $body {XC2N_*}]] \
        [llength [lsearch -all $body {XC1P_*}]] [llength $body]
} -result [list 0 2 2 101 [expr {[llength [netlist_body [file join $root designs bpamp_sky130 bpamp.spice]]] + 2}]]

test netlist-usage "no sizes, or an unknown option, prints the usage" -body {
    list [lindex [netlist_run] 0] [lindex [netlist_run $netlist_sizes --kit sky130] 0] \
        [string match "usage: arbuno netlist SIZES*" [lindex [netlist_run] 1]]
} -result {1 1 1}

test netlist-missing "a sizes file that does not exist is refused and nothing is written" -body {
    set out [file join $::work netlist missing.spice]
    file delete $out
    lassign [netlist_run [file join $::work netlist no_such_sizes.tcl] --out $out] code message
    list $code [string match "*no_such_sizes.tcl: -: cannot be read*" $message] [file exists $out]
} -result {1 1 0}

test netlist-garbled "a garbled number is refused and nothing is written" -body {
    set out [file join $::work netlist garbled.spice]
    file delete $out
    lassign [netlist_run [file join $::tests_dir cases sizes_nan.tcl] --out $out] code message
    list $code [string match "*caparray.unit_w: 'NaN' is not a finite decimal number*" $message] [file exists $out]
} -result {1 1 0}

test netlist-section-missing "sizes without the sinks are refused" -body {
    set out [file join $::work netlist no_sink.spice]
    file delete $out
    lassign [netlist_run [file join $::tests_dir cases ota_sink_missing.tcl] --out $out] code message
    list $code [string match "*sink: missing*" $message] [file exists $out]
} -result {1 1 0}

test netlist-kit-nokit "sizes on the kit nokit are refused" -body {
    set path [netlist_copy nokit.tcl [string map {"kit sky130" "kit nokit"} [netlist_sizes_text]]]
    set out [file join $::work netlist nokit.spice]
    file delete $out
    lassign [netlist_run $path --out $out] code message
    list $code [string match "*no such kit 'nokit'*" $message] [file exists $out]
} -result {1 1 0}

cleanupTests
