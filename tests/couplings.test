package require tcltest 2.5
namespace import ::tcltest::*

# arbuno couplings sums each floating node's coupling to every other net of
# an extraction and holds the two sides' differences to a limit. By hand,
# tests/cases/couplings_small.spice gives vinp / vinn 3 and 3 fF, tail 10.2
# and 10.0 fF, foldn / foldp 1.1 and 1.0 fF, vout / vref 0 and 0.3 fF and
# fgn / fgp 5 fF on both sides, so the differences add up to 0.6 fF.
source [file join $root arbuno merge.tcl]
source [file join $root arbuno couplings.tcl]

proc couplings_run {name limit} {
    set code 0
    if {[catch {exec tclsh [file join $::root bin arbuno] couplings \
            [file join $::root tests cases $name] --limit $limit 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
    }
    list $code $output
}

proc couplings_text {text} {
    set path [file join $::work couplings_case.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test couplings-table "each net beside its twin, pieces added and a net's own pieces left out" -body {
    set name [file join $root tests cases couplings_small.spice]
    set rows [::arbuno::couplings::table small [::arbuno::couplings::read small [::arbuno::merge::read_file $name]]]
    lmap row $rows {
        lassign $row p n on_p on_n
        list $p $n [format %.2f [expr {$on_p * 1e15}]] [format %.2f [expr {$on_n * 1e15}]]
    }
} -result {{tail tail 10.20 10.00} {fgn fgp 5.00 5.00} {vinp vinn 3.00 3.00} {foldn foldp 1.10 1.00} {vout vref 0.00 0.30}}

test couplings-hand-sum "the sum of the differences is the hand figure of 0.6 fF" -body {
    lassign [couplings_run couplings_small.spice 1] code output
    list $code [regexp {sum of the differences 0\.600 fF, limit 1\.000 fF} $output] [string match "*COUPLINGS PASS" $output]
} -result {0 1 1}

test couplings-limit-past "a limit just under the sum fails the command" -body {
    lassign [couplings_run couplings_small.spice 0.59] code output
    list $code [string match "*\nCOUPLINGS FAIL: the two sides differ by more than the limit*" $output]
} -result {1 1}

test couplings-limit-inside "a limit just over the sum passes" -body {
    lindex [couplings_run couplings_small.spice 0.61] 0
} -result 0

test couplings-sides-swapped "the larger coupling on either side gives the same sum, with the sign of each difference turned" -body {
    lassign [couplings_run couplings_swapped.spice 0.61] code output
    list $code [regexp {\ntail +10\.000 +10\.200 +-0\.200\n} $output] [regexp {sum of the differences 0\.600 fF} $output] \
        [lindex [couplings_run couplings_swapped.spice 0.59] 0]
} -result {0 1 1 1}

test couplings-refuse-missing-file "a netlist that is not there fails" -body {
    lassign [couplings_run nothing.spice 1] code output
    list $code [string match "*nothing.spice: no such file*" $output] [string match "*COUPLINGS FAIL*" $output]
} -result {1 1 1}

test couplings-refuse-garbled-value "a capacitor value that is no number fails with its line" -body {
    ::arbuno::couplings::read case "C1 fgp fgn 1.2e-15\nC2 fgp tail 3.4xf\n"
} -returnCodes error -result {case line 2: capacitor value '3.4xf' is not a number}

test couplings-refuse-short-line "a capacitor line without its value fails" -body {
    ::arbuno::couplings::read case "C1 fgp fgn\n"
} -returnCodes error -result {case line 1: capacitor with fewer than two nodes and a value}

test couplings-refuse-one-side "an extraction without one floating node fails" -body {
    set path [couplings_text "C1 fgp tail 1f\nC2 fgp vss 2f\n"]
    lassign [couplings_run $path 1] code output
    file delete $path
    list $code [string match "*no capacitor on fgn*" $output] [string match "*COUPLINGS FAIL*" $output]
} -result {1 1 1}

test couplings-refuse-empty "an extraction without capacitors fails" -body {
    ::arbuno::couplings::read case "X1 a b c d sky130_fd_pr__pfet_01v8 w=1 l=1\n"
} -returnCodes error -result {case: no capacitor}

test couplings-refuse-continuation "a continuation line fails" -body {
    ::arbuno::couplings::read case "C1 fgp\n+ fgn 1f\n"
} -returnCodes error -result {case: continuation lines are not read; Magic's ext2spice writes none}

test couplings-refuse-limit "a limit that is no positive number is a usage error" -body {
    lmap limit {0 -1 x} { lindex [couplings_run couplings_small.spice $limit] 0 }
} -result {2 2 2}

test couplings-usage "a netlist without --limit, or with an unknown option, is a usage error" -body {
    set results {}
    foreach extra {{} {--limit 1 --sides fgp}} {
        set code 0
        if {[catch {exec tclsh [file join $::root bin arbuno] couplings \
                [file join $::root tests cases couplings_small.spice] {*}$extra 2>@1} output options]} {
            set code [lindex [dict get $options -errorcode] end]
        }
        lappend results $code [string match "*usage: arbuno couplings NETLIST --limit FF*" $output]
    }
    return $results
} -result {2 1 2 1}

test couplings-scale-letters "values with ext2spice's scale letters read as farads" -body {
    lmap text {67.01305f 1.5p 2e-15 300a} { format %.4g [::arbuno::couplings::farads $text] }
} -result {6.701e-14 1.5e-12 2e-15 3e-16}

cleanupTests
