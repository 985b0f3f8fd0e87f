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
