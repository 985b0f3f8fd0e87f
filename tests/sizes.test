package require tcltest 2.5
namespace import ::tcltest::*

source [file join $root arbuno sizes.tcl]

test sizes-reads-design "the design's sizes file reads as nested key and value pairs, every section given" -body {
    set sizes [::arbuno::sizes::read [file join $root designs bpamp_sky130 sizes.tcl]]
    list [dict get $sizes kit] [lsort [dict keys $sizes]] \
        [string is double -strict [dict get $sizes pair w]] [string is integer -strict [dict get $sizes caparray c1]]
} -result {sky130 {bias caparray cascode cascode_bias degeneration input kit load mirror mirror_bias mirror_cascode pair pseudo reset sink tail wiring} 1 1}

foreach {case message} {
    sizes_unknown_key "caparray.cl: unknown key"
    sizes_missing_key "pair.finger_w: missing"
    sizes_odd_pairs "caparray: not a list of key and value pairs"
    sizes_repeated_key "kit: given twice"
    sizes_hexadecimal "pair.finger_w: '0x0a' is not a finite decimal number"
} {
    test sizes-refuses-$case "the reader refuses $case" -body {
        set path [file join $::tests_dir cases $case.tcl]
        list [catch {::arbuno::sizes::read $path} result] $result
    } -result [list 1 "[file join $::tests_dir cases $case.tcl]: $message"]
}

foreach {value least outcome} {
    3 1 3
    1 1 1
    0.999 1 "x: 0.999 is not a whole number of at least 1"
    2.5 1 "x: 2.5 is not a whole number of at least 1"
    0 1 "x: 0 is not a whole number of at least 1"
} {
    test sizes-whole-$value "a count of $value against a least of $least" -body {
        catch {::arbuno::sizes::whole f x $value $least} result
        set result
    } -result [expr {[string is integer $outcome] ? $outcome : "f: $outcome"}]
}

# COUNTS OF THE CORE
set design_sizes [::arbuno::sizes::read [file join $root designs bpamp_sky130 sizes.tcl]]

test sizes-counts-design "the core's counts of the design" -body {
    ::arbuno::sizes::counts d $design_sizes
} -result {tail_fingers 34 sink_fingers 4 cascode_fingers 1 mirror_cascode_fingers 1 replica_stack 5 replica_resistors 20 cascode_scale 3 cascode_bias 37 mirror_bias 23}

foreach {name path value message} {
    sink-between sink.current_ua 2.05 "d: sink.current_ua: the sink current per finger over ibias is 5.125, not a whole number"
    ibias-over bias.ibias_ua 0.35 "d: tail.current_ua: the tail current per finger over ibias is 0.2857, not a whole number"
    tail-between tail.current_ua 3.45 "d: tail.current_ua: the tail current per finger over ibias is 1.015, not a whole number"
    branch-between cascode.current_ua 0.35 "d: cascode.current_ua: the branch current over ibias is 3.5, not a whole number"
    cascode-zero cascode_bias.resistors 0 "d: cascode_bias.resistors: 0 is not a whole number of at least 1"
} {
    test sizes-counts-refuses-$name "a core count that is no whole number stops ($path $value)" -body {
        set sizes $design_sizes
        dict set sizes {*}[split $path .] $value
        catch {::arbuno::sizes::counts d $sizes} result
        set result
    } -result $message
}

test sizes-counts-missing-section "a missing section of the core stops the counts" -body {
    catch {::arbuno::sizes::counts d [dict remove $design_sizes sink]} result
    set result
} -result "d: sink: missing"
