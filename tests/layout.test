package require tcltest 2.5
namespace import ::tcltest::*

set magic_rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Runs one layout script on a sizes file. Returns the exit status, the last
# line that Magic wrote to stderr, and whether a GDS was left behind.
proc build_layout {cell sizes} {
    global root magic_rc
    set gds [file join $::work layout_$cell.gds]
    file delete -force $gds $gds.partial
    set script [file join $root layout sky130 build.tcl]
    set status 0
    set error_text ""
    set saved [array get ::env]
    set ::env(CELL) $cell
    set ::env(SIZES) $sizes
    set ::env(GDS) $gds
    try {
        exec magic -dnull -noconsole -rcfile $magic_rc $script \
            <@ [open /dev/null r] >@ [open /dev/null w] 2> [file join $::work layout_stderr]
    } trap CHILDSTATUS {- options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {} {
        set status killed
    }
    array unset ::env CELL
    array unset ::env SIZES
    array unset ::env GDS
    set channel [open [file join $::work layout_stderr] r]
    foreach line [split [read $channel] \n] {
        if {[string match "layout *" $line]} {
            set error_text $line
        }
    }
    close $channel
    set written [expr {[file exists $gds] || [file exists $gds.partial]}]
    return [list $status $error_text $written]
}

proc case_file {name} {
    return [file join $::tests_dir cases $name.tcl]
}

# BAD SIZES STOP THE SCRIPT
# Each case must end with a non-zero status, a message naming the file, the
# key and the reason, and no GDS.
foreach {cell case message} {
    bpamp_pair pair_fingers_zero "pair.fingers: 0 is not a whole number of at least 1"
    bpamp_pair pair_w_not_multiple "pair.w: 805 um is no multiple of the finger width 10 um"
    bpamp_pair pair_w_under_minimum "pair.w: 0.41 um is under the kit's minimum width of 0.42 um for pfet_01v8_lvt"
    bpamp_pair pair_flavour_nokit "pair.flavour: nokit is not a p-channel device of the kit (pfet_01v8, pfet_01v8_lvt)"
    bpamp_pair pair_l_under_minimum "pair.l: 0.34 um is under the kit's minimum length of 0.35 um for pfet_01v8_lvt"
    bpamp_pair pair_fingers_odd "pair.fingers: 81 fingers cannot be split into an even number of units, which the common centroid needs"
    bpamp_caparray caparray_unit_under_minimum "caparray.unit_w: 1.99 um is outside the kit's range of 2.00 to 30.0 um for cap_mim_m3_1"
    bpamp_caparray caparray_unit_over_maximum "caparray.unit_l: 30.01 um is outside the kit's range of 2.00 to 30.0 um for cap_mim_m3_1"
    bpamp_caparray caparray_c1_zero "caparray.c1: 0 is not a whole number of at least 1"
    bpamp_pair sizes_kit_nokit "kit: nokit is not sky130, which these scripts draw"
    bpamp_pair sizes_nan "caparray.unit_w: 'NaN' is not a finite decimal number"
    bpamp_caparray sizes_inf "caparray.unit_l: 'Inf' is not a finite decimal number"
    bpamp_pair sizes_repeated_nested_key "pair.l: given twice"
} {
    test layout-refuses-$case "$cell refuses $case" -body {
        build_layout $cell [case_file $case]
    } -result [list 1 "layout $cell: [case_file $case]: $message" 0]
}

test layout-refuses-missing-sizes "a sizes file that does not exist stops the script" -body {
    build_layout bpamp_pair [file join $::work no_such_sizes.tcl]
} -result [list 1 "layout bpamp_pair: [file join $::work no_such_sizes.tcl]: -: cannot be read" 0]

test layout-refuses-unknown-cell "a cell with no script stops the build" -body {
    build_layout bpamp_nocell [file join $root designs bpamp_sky130 sizes.tcl]
} -result [list 1 "layout bpamp_nocell: no layout script for cell bpamp_nocell" 0]

# GOOD SIZES DRAW
foreach {cell case} {
    bpamp_pair pair_small
    bpamp_pair pair_pfet_01v8_shortest
    bpamp_caparray caparray_c2_four
} {
    test layout-draws-$case "$cell draws $case" -body {
        lrange [build_layout $cell [case_file $case]] 0 2
    } -result [list 0 "" 1]
}

# ARRANGEMENT
source [file join $root layout sky130 bpamp_pair.tcl]
source [file join $root layout sky130 bpamp_caparray.tcl]

# Centroid and unit count of each device, with dummies counted apart
proc centroids {rows columns} {
    set sum [dict create 1 {0 0 0} 2 {0 0 0} dummy {0 0 0}]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column <= $columns + 1} {incr column} {
            set device [bpamp_pair_role $row $column [expr {$columns + 1}]]
            lassign [dict get $sum $device] x y count
            dict set sum $device [list [expr {$x + $column}] [expr {$y + $row}] [incr count]]
        }
    }
    set result {}
    foreach device {1 2 dummy} {
        lassign [dict get $sum $device] x y count
        lappend result [expr {double($x) / $count}] [expr {double($y) / $count}] $count
    }
    return $result
}

test layout-pair-shape-even "the pair's checkerboard has an even number of rows and of columns" -body {
    set wrong {}
    foreach units {4 8 12 40 120 400} {
        lassign [bpamp_pair_shape $units 10.05 13.97] rows columns
        if {$rows % 2 || $columns % 2 || $rows * $columns != $units} {
            lappend wrong $units
        }
    }
    list $wrong [bpamp_pair_shape 40 10.05 13.97]
} -result {{} {4 10}}

test layout-pair-common-centroid "both devices of the default pair share one centroid" -body {
    centroids 4 10
} -result {5.5 1.5 20 5.5 1.5 20 5.5 1.5 8}

test layout-caparray-shape-pitch-order "the array's shape follows the longer pitch, whichever it is" -body {
    list [caparray_shape 102 11.0 9.54] [caparray_shape 102 9.54 11.0]
} -result {{13 8} {8 13}}

test layout-caparray-c2-central "C2 and Cw take the slots nearest the centre" -body {
    set roles [caparray_roles 13 8 100 1 1]
    list [dict get $roles 6,3] [dict get $roles 6,2] \
        [llength [lsearch -all [dict values $roles] c1]] \
        [lsort [dict keys [dict filter $roles value dummy]]]
} -result {c2 cw 100 {0,0 12,7}}
