package require tcltest 2.5
namespace import ::tcltest::*

set magic_rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Runs one layout script on a sizes file. Returns the exit status, the last
# line that Magic wrote to stderr, and whether a GDS was left behind.
proc build_layout {cell sizes {project ""}} {
    global root magic_rc
    if {$project eq ""} {
        set project $root
    }
    set gds [file join $::work layout_$cell.gds]
    file delete -force $gds $gds.partial
    set script [file join $project layout sky130 build.tcl]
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
    bpamp_caparray caparray_no_shape "caparray: 3 units of 30 um by 2 um make no block within 2 to 1"
    bpamp_pair sizes_kit_nokit "kit: nokit is not sky130, which these scripts draw"
    bpamp_pair sizes_nan "caparray.unit_w: 'NaN' is not a finite decimal number"
    bpamp_caparray sizes_inf "caparray.unit_l: 'Inf' is not a finite decimal number"
    bpamp_pair sizes_repeated_nested_key "pair.l: given twice"
    bpamp_ota ota_sink_missing "sink: missing"
    bpamp_ota ota_sink_fingers_zero "sink.fingers: 0 is not a whole number of at least 1"
    bpamp_ota ota_sink_fingers_odd "sink.fingers: 3 fingers cannot make a common centroid in one row, which needs an even count"
    bpamp_ota ota_sink_finger_narrow "sink.finger_w: the sink row's tracks miss the diffusion of the kit's bias reference, 2 um wide, beside it"
    bpamp_ota ota_cascode_l_under_minimum "cascode.l: 0.14 um is under the kit's minimum length of 0.15 um for nfet_01v8"
    bpamp_ota ota_mirror_fingers_negative "mirror.fingers: -1 is not a whole number of at least 1"
    bpamp_ota ota_tail_flavour_nfet "tail.flavour: nfet_01v8 is not a p-channel device of the kit (pfet_01v8, pfet_01v8_lvt)"
    bpamp_ota sizes_kit_nokit "kit: nokit is not sky130, which these scripts draw"
    bpamp_cload cload_load_missing "load: missing"
    bpamp_cload cload_cl_zero "load.cl: 0 is not a whole number of at least 1"
    bpamp_cload cload_cl_negative "load.cl: -1 is not a whole number of at least 1"
    bpamp_cload cload_unit_under_minimum "caparray.unit_w: 1.99 um is outside the kit's range of 2.00 to 30.0 um for cap_mim_m3_1"
    bpamp_cload cload_cl_over_fit "load.cl: 65 units do not fit in 165 um by 45 um at a pitch of 9.85 um by 8.84 um"
    bpamp_cload sizes_kit_nokit "kit: nokit is not sky130, which these scripts draw"
    bpamp_resistors resistors_degeneration_missing "degeneration: missing"
    bpamp_resistors resistors_cascode_zero "cascode_bias.resistors: 0 is not a whole number of at least 1"
    bpamp_resistors resistors_mirror_negative "mirror_bias.resistors: -1 is not a whole number of at least 1"
    bpamp_resistors resistors_l_under_minimum "degeneration.l: 0.49 um is under the kit's minimum length of 0.50 um for res_high_po_0p35"
    bpamp_resistors resistors_l_short_body "degeneration.l: 0.5 um draws a body of 0.340 um, under the 0.350 um that rule P+ poly.1a asks in both directions"
    bpamp_resistors sizes_kit_nokit "kit: nokit is not sky130, which these scripts draw"
    bpamp_pseudo pseudo_no_pseudo "pseudo: missing"
    bpamp_pseudo pseudo_no_reset "reset: missing"
    bpamp_pseudo pseudo_elements_zero "pseudo.elements: 0 is not a whole number of at least 1"
    bpamp_pseudo pseudo_elements_negative "pseudo.elements: -1 is not a whole number of at least 1"
    bpamp_pseudo pseudo_reset_w_under_minimum "reset.w: 0.41 um is under the kit's minimum width of 0.42 um for pfet_01v8"
    bpamp_pseudo sizes_kit_nokit "kit: nokit is not sky130, which these scripts draw"
} {
    test layout-refuses-$cell-$case "$cell refuses $case" -body {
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
    bpamp_ota ota_mirror_two
    bpamp_cload cload_cl_partial
    bpamp_resistors resistors_small
    bpamp_pseudo pseudo_elements_three
} {
    test layout-draws-$case "$cell draws $case" -body {
        lrange [build_layout $cell [case_file $case]] 0 2
    } -result [list 0 "" 1]
}

# THE WHOLE AMPLIFIER
# The top cell draws its six cells first, so a cell's refusal stops it
# with the cell's own message. Its drawings of the planted faults' sizes
# are built by signoff's fault runs.
proc bpamp_sizes_copy {name from to} {
    set channel [open [file join $::root designs bpamp_sky130 sizes.tcl] r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "the committed sizes hold no '$from'"
    }
    set path [file join $::work layout_$name.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $path
}

test layout-refuses-bpamp-nokit "the top cell refuses sizes on the kit nokit" -body {
    set path [bpamp_sizes_copy bpamp_nokit "kit sky130" "kit nokit"]
    build_layout bpamp $path
} -result [list 1 "layout bpamp: [file join $::work layout_bpamp_nokit.tcl]: kit: nokit is not sky130, which these scripts draw" 0]

test layout-refuses-bpamp-cl-over "the top cell stops where CL's cell refuses 65 units" -body {
    set path [bpamp_sizes_copy bpamp_cl_65 "    cl 46\n" "    cl 65\n"]
    build_layout bpamp $path
} -result [list 1 "layout bpamp: [file join $::work layout_bpamp_cl_65.tcl]: load.cl: 65 units do not fit in 165 um by 45 um at a pitch of 9.85 um by 8.84 um" 0]

# ARRANGEMENT
source [file join $root arbuno outline.tcl]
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
    list [::arbuno::outline::array_shape 102 11.0 9.54] [::arbuno::outline::array_shape 102 9.54 11.0]
} -result {{13 8} {8 13}}

test layout-caparray-c2-central "C2 and Cw take the slots nearest the centre" -body {
    set roles [caparray_roles 13 8 100 1 1]
    list [dict get $roles 6,3] [dict get $roles 6,2] \
        [llength [lsearch -all [dict values $roles] c1]] \
        [lsort [dict keys [dict filter $roles value dummy]]]
} -result {c2 cw 100 {0,0 12,7}}

# CENTROIDS OF MATCHED DEVICES
# Made-up units on a 2 um pitch. The check passes at one pitch apart and
# fails 5 nm past it, whatever the order of the lines or of the devices.

# KLayout's Python module is in $PYTHON_EXE, or in the python3 on PATH
proc python_exe {} {
    expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}
}

proc centroids_run {input args} {
    global root
    set script [file join $root layout sky130 centroids.py]
    set status 0
    try {
        set output [exec [python_exe] $script $input {*}$args 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    list $status [lindex [split [string trim $output] \n] end]
}

proc centroids_case {name} {
    return [file join $::tests_dir cases centroids_$name.txt]
}

foreach {case group outcome} {
    abba XA,XB {0 {centroids: PASS}}
    at_pitch XA,XB {0 {centroids: PASS}}
    at_pitch XB,XA {0 {centroids: PASS}}
    past_pitch XA,XB {1 {centroids: FAIL}}
    past_pitch XB,XA {1 {centroids: FAIL}}
    past_pitch_reversed XA,XB {1 {centroids: FAIL}}
    three XA,XB,XC {1 {centroids: FAIL}}
    three XC,XB,XA {1 {centroids: FAIL}}
    three XA,XB {0 {centroids: PASS}}
} {
    test layout-centroids-$case-[string map {, _} $group] "centroids of $group in $case" -body {
        centroids_run [centroids_case $case] $group
    } -result $outcome
}

test layout-centroids-apart "the two devices' centroids and their distance, 5 nm past the pitch" -body {
    catch {exec [python_exe] [file join $root layout sky130 centroids.py] [centroids_case past_pitch] XA,XB} output
    lindex [split $output \n] 0
} -result "XA,XB: XA (2.000, 0.000) XB (4.005, 0.000), apart 2.005 um, pitch 2.000 um: FAIL"

test layout-centroids-two-groups "one failing group fails the cell, in either order" -body {
    list [centroids_run [centroids_case three] XA,XB XB,XC] [centroids_run [centroids_case three] XB,XC XA,XB]
} -result {{1 {centroids: FAIL}} {1 {centroids: FAIL}}}

foreach {name input group message} {
    garbled garbled XA,XB "not NAME X1 Y1 X2 Y2: XB_1 1.5 -0.5 2.5"
    missing no_such_file XA,XB "No such file or directory"
    no-unit abba XA,XQ "device XQ has no unit named XQ_N"
    one-device abba XA "group 'XA' names fewer than two devices"
} {
    test layout-centroids-refuses-$name "the check fails on $name input" -body {
        lassign [centroids_run [centroids_case $input] $group] status line
        list $status [string match "centroids: *$message*" $line]
    } -result {1 1}
}

test layout-centroids-binary-units "a binary file given as units fails the check" -body {
    set path [file join $::work binary_units.txt]
    set channel [open $path wb]
    puts -nonewline $channel [binary format c* {0 1 2 200 201 255 10}]
    close $channel
    lassign [centroids_run $path XA,XB] status line
    list $status [string match "centroids: *not a text list of units*" $line]
} -result {1 1}

test layout-centroids-garbled-gds "a file that is no GDS fails the check" -body {
    set path [file join $::work not_a_layout.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    lassign [centroids_run $path XA,XB] status line
    list $status [string match "centroids: *cannot be read as GDS*" $line]
} -result {1 1}

# CENTROIDS IN THE DRAWN OTA
# The sinks and the top mirror of the committed sizes, and the sinks of a
# copy whose script carries the deliberate test bug of
# tests/cases/ota_sinks_apart.patch, drawn apart.
test layout-ota-centroids "the drawn OTA's sinks and top mirror each share one centroid within a pitch" -body {
    build_layout bpamp_ota [file join $root designs bpamp_sky130 sizes.tcl]
    centroids_run [file join $::work layout_bpamp_ota.gds] XSINKP,XSINKN XMIRP,XMIRN
} -result {0 {centroids: PASS}}

test layout-ota-centroids-apart "the OTA drawn from the patched copy fails the centroid check" -body {
    set copy [file join $::work ota_sinks_apart]
    file delete -force $copy
    file mkdir $copy
    foreach folder {layout arbuno kits signoff} {
        file copy [file join $root $folder] $copy
    }
    exec patch -s -p1 -d $copy < [file join $::tests_dir cases ota_sinks_apart.patch]
    set built [build_layout bpamp_ota [file join $root designs bpamp_sky130 sizes.tcl] $copy]
    list $built [centroids_run [file join $::work layout_bpamp_ota.gds] XSINKP,XSINKN] \
        [centroids_run [file join $::work layout_bpamp_ota.gds] XMIRP,XMIRN]
} -result {{0 {} 1} {1 {centroids: FAIL}} {0 {centroids: PASS}}}

# With one finger a side the top mirror's two units are the group's pitch
# apart, so its check above passes at the limit and cannot fail. The case
# ota_mirror_two draws two fingers a side, where the order A B B A matters,
# and the deliberate test bug of tests/cases/ota_mirror_apart.patch puts
# them A A B B.
test layout-ota-mirror-two-centroids "two mirror fingers a side share one centroid, and the patched order does not" -body {
    build_layout bpamp_ota [case_file ota_mirror_two]
    set drawn [centroids_run [file join $::work layout_bpamp_ota.gds] XMIRP,XMIRN]
    set copy [file join $::work ota_mirror_apart]
    file delete -force $copy
    file mkdir $copy
    foreach folder {layout arbuno kits signoff} {
        file copy [file join $root $folder] $copy
    }
    exec patch -s -p1 -d $copy < [file join $::tests_dir cases ota_mirror_apart.patch]
    set built [build_layout bpamp_ota [case_file ota_mirror_two] $copy]
    list $drawn $built [centroids_run [file join $::work layout_bpamp_ota.gds] XMIRP,XMIRN]
} -result {{0 {centroids: PASS}} {0 {} 1} {1 {centroids: FAIL}}}

# AREA ESTIMATE AGAINST THE DRAWN CELLS
# The factors of the estimate were measured on these cells, so at the
# committed sizes each estimate must lie within 2% of the drawn outline.
foreach part {sizes kit} {
    source [file join $root arbuno $part.tcl]
}

proc drawn_area {gds} {
    set script {import sys, klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
box = layout.top_cell().bbox()
print(box.width() * box.height() * layout.dbu ** 2)}
    exec [python_exe] -c $script $gds
}

proc estimate_off {cells} {
    global root
    set path [file join $root designs bpamp_sky130 sizes.tcl]
    set estimate [dict get [::arbuno::outline::estimate [::arbuno::sizes::read $path] \
        [::arbuno::kit::load sky130] 1.0] cells]
    set off {}
    foreach {cell key} $cells {
        build_layout $cell $path
        set drawn [drawn_area [file join $::work layout_$cell.gds]]
        if {abs([dict get $estimate $key] / $drawn - 1) > 0.02} {
            lappend off [format "%s estimated %.0f um2, drawn %.0f um2" $cell [dict get $estimate $key] $drawn]
        }
    }
    return $off
}

test layout-estimate-drawn "the estimate of each cell with a fitted outline lies within 2% of the drawn cell" -body {
    estimate_off {bpamp_ota ota bpamp_resistors resistors bpamp_pseudo pseudo bpamp_cload load}
} -result {}

test layout-estimate-drawn-pair "the input pair's estimate lies within 2% of the drawn cell" -body {
    estimate_off {bpamp_pair pair}
} -result {}
