package require tcltest 2.5
namespace import ::tcltest::*

source [file join $root arbuno kit.tcl]
source [file join $root arbuno tables.tcl]

proc tables_case {name} {
    file join $::tests_dir cases $name
}

proc tables_near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

proc tables_refusal {script} {
    list [catch {uplevel 1 $script} message] $message
}

# Runs one deck in its own folder and returns ngspice's output
proc tables_simulate {name spiceinit deck {environment {}}} {
    set folder [file join $::work tables_$name]
    file delete -force $folder
    file mkdir $folder
    foreach {file text} [list .spiceinit $spiceinit op.cir $deck] {
        set channel [open [file join $folder $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    set here [pwd]
    cd $folder
    try {
        exec env {*}$environment ngspice -b op.cir >op.log 2>@1
    } finally {
        cd $here
    }
    set channel [open [file join $folder op.log] r]
    set text [read $channel]
    close $channel
    return $text
}

proc tables_vector {text name} {
    foreach line [split $text \n] {
        if {[string first "$name = " $line] == 0} {
            set value [string range $line [string length "$name = "] end]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "ngspice printed '$line'"
            }
            return $value
        }
    }
    error "ngspice printed no $name"
}

# ONE POINT AGAINST NGSPICE
test tables-point-sky130 "a gm/ID lookup of pfet_01v8_lvt agrees with a direct operating point" -body {
    set kit [::arbuno::kit::load sky130]
    set table [::arbuno::tables::corner sky130 tt]
    set point [::arbuno::tables::lookup $table pfet_01v8_lvt 2 0.9 gm_id 20]
    set vgs [dict get $point vgs]
    set shape [::arbuno::tables::geometry $kit [dict get $kit devices pfet_01v8_lvt] 800 2 80]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set fet m.x1.msky130_fd_pr__pfet_01v8_lvt
    set deck [join [list "* table point against a direct operating point" \
        ".lib \"$library\" tt" ".temp 27" "vg g 0 -$vgs" "vd d 0 -0.9" \
        "x1 d g 0 0 sky130_fd_pr__pfet_01v8_lvt $shape" \
        ".control" "op" "print @$fet\[id\] @$fet\[gm\]" ".endc" ".end"] \n]\n

    set start [clock milliseconds]
    set log [tables_simulate point_sky130 "set num_threads=1\n" $deck]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set id [expr {abs([tables_vector $log "@$fet\[id\]"])}]
    set gm [expr {abs([tables_vector $log "@$fet\[gm\]"])}]
    set id_w [expr {$id / 800}]
    set gm_id [expr {$gm / $id}]
    puts [format "    sky130 tt pfet_01v8_lvt L 2 VDS 0.9 at gm/ID 20: vgs %.4f V" $vgs]
    puts [format "    table id_w %.4g A/um gm_id %.3f, ngspice id_w %.4g A/um gm_id %.3f (%.1f s)" \
        [dict get $point id_w] [dict get $point gm_id] $id_w $gm_id $seconds]

    set between [expr {abs($vgs / 0.02 - round($vgs / 0.02)) > 0.01}]
    list $between [tables_near $id_w [dict get $point id_w] 0.03] \
        [tables_near $gm_id [dict get $point gm_id] 0.02]
} -result {1 ok ok}

# R12: about 0.24 V at 1.8 uA as 80 fingers of 10 um, against 0.50 V as
# one finger. The instance is written by hand, in metres.
test tables-point-sg13g2 "an id_w lookup of sg13_lv_pmos agrees with a direct operating point" -body {
    set current 1.8e-6
    set table [::arbuno::tables::corner sg13g2 tt]
    set point [::arbuno::tables::lookup $table sg13_lv_pmos 2 0.6 id_w [expr {$current / 800}]]
    set vgs [dict get $point vgs]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set fet n.x1.nsg13_lv_pmos
    set deck [join [list "* table point against a direct operating point" \
        ".lib \"[file join $models models cornerMOSlv.lib]\" mos_tt" ".temp 27" \
        "vg g 0 -$vgs" "vd d 0 -0.6" "x1 d g 0 0 sg13_lv_pmos w=800u l=2u ng=80" \
        ".control" "op" "print @$fet\[ids\] @$fet\[gm\]" ".endc" ".end"] \n]\n
    set spiceinit "set num_threads=1\nosdi '[file join $models osdi psp103.osdi]'\n"

    set start [clock milliseconds]
    set log [tables_simulate point_sg13g2 $spiceinit $deck PDK=ihp-sg13g2]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set id [expr {abs([tables_vector $log "@$fet\[ids\]"])}]
    set gm [expr {abs([tables_vector $log "@$fet\[gm\]"])}]
    set gm_id [expr {$gm / $id}]
    puts [format "    sg13g2 tt sg13_lv_pmos L 2 VDS 0.6 at 1.8 uA: vgs %.4f V, table id_w column %.4g A/um" \
        $vgs [dict get $point id_w]]
    puts [format "    table gm_id %.3f, ngspice current %.4g A gm_id %.3f (%.1f s)" \
        [dict get $point gm_id] $id $gm_id $seconds]

    list [expr {$vgs > 0.2 && $vgs < 0.3}] [tables_near $id $current 0.03] \
        [tables_near $gm_id [dict get $point gm_id] 0.02]
} -result {1 ok ok}

# READER
foreach {case message} {
    table_absent ": cannot be read"
    table_no_header ": the first line does not name the generator"
    table_wrong_columns ": the second line is not the column list"
    table_no_rows ": no rows"
    table_missing_field ":5: 11 fields, not 12"
    table_dotted_number ":4: gm_id '1.2.3' is not a number"
    table_word ":3: vth 'abc' is not a number"
    table_nan ":5: cgg_w 'nan' is not a number"
    table_inf ":4: id_w 'inf' is not a number"
    table_overflow ":5: sth_w '1e999' is not a number"
    table_na_l ":4: l is not given"
    table_na_vds ":5: vds is not given"
    table_na_vgs ":4: vgs is not given"
    table_na_id_w ":3: id_w is not given"
    table_vgs_falling ": pfet_01v8_lvt l 2 vds 0.9: vgs does not rise"
    table_vgs_repeated ": pfet_01v8_lvt l 2 vds 0.9: vgs does not rise"
} {
    test tables-refuses-$case "the reader refuses $case" -body {
        tables_refusal {::arbuno::tables::load [tables_case $case.csv]}
    } -result [list 1 "[tables_case $case.csv]$message"]
}

test tables-reads-na "na in a data column is read as it stands" -body {
    set table [::arbuno::tables::load [tables_case table_na.csv]]
    set rows [dict get $table pfet_01v8_lvt 2 0.9]
    list [llength $rows] [dict get [lindex $rows end] sfl_w] [dict get [lindex $rows end] gds_id]
} -result {4 na 0.20104}

# LOOKUP REFUSALS
foreach {case arguments message} {
    length {pfet_01v8_lvt 3 0.9 gm_id 20} "pfet_01v8_lvt: l 3 is not a table length (0.5, 1, 2, 4, 8)"
    vds_above {pfet_01v8_lvt 2 1.0 gm_id 20} "pfet_01v8_lvt: vds 1.0 lies outside the table (0.1 to 0.9)"
    vds_below {pfet_01v8_lvt 2 0.05 gm_id 20} "pfet_01v8_lvt: vds 0.05 lies outside the table (0.1 to 0.9)"
    gm_id_above {pfet_01v8_lvt 2 0.9 gm_id 40} "pfet_01v8_lvt l 2 vds 0.9: gm_id 40 lies outside the table"
    id_w_above {pfet_01v8_lvt 2 0.9 id_w 1} "pfet_01v8_lvt l 2 vds 0.9: id_w 1 lies outside the table"
    vgs_below {pfet_01v8_lvt 2 0.9 vgs 0.05} "pfet_01v8_lvt l 2 vds 0.9: vgs 0.05 lies outside the table"
    device {nfet_03v3 2 0.9 gm_id 20} "no device nfet_03v3 in the table"
    by {pfet_01v8_lvt 2 0.9 gds_id 0.2} "cannot look up by gds_id"
} {
    test tables-lookup-refuses-$case "a lookup refuses $case" -body {
        set table [::arbuno::tables::corner sky130 tt]
        tables_refusal {::arbuno::tables::lookup $table {*}$arguments}
    } -result [list 1 $message]
}

foreach {case value} {fraction 2/3 nan nan} {
    test tables-lookup-refuses-$case "a lookup refuses the value $value and names it" -body {
        set table [::arbuno::tables::corner sky130 tt]
        lassign [tables_refusal {::arbuno::tables::lookup $table pfet_01v8_lvt 2 0.9 gm_id $value}] code message
        list $code [string match "*$value*" $message] $message
    } -match glob -result [list 1 1 *]
}

test tables-lookup-beside-na "a lookup clear of the na row succeeds" -body {
    set table [::arbuno::tables::load [tables_case table_na.csv]]
    set point [::arbuno::tables::lookup $table pfet_01v8_lvt 2 0.9 vgs 0.29]
    tables_near [dict get $point gm_id] 22.0575 1e-6
} -result ok

test tables-lookup-refuses-na "a lookup across the na row names the column" -body {
    set table [::arbuno::tables::load [tables_case table_na.csv]]
    tables_refusal {::arbuno::tables::lookup $table pfet_01v8_lvt 2 0.9 vgs 0.33}
} -result {1 {pfet_01v8_lvt l 2 vds 0.9: the table gives no sfl_w near vgs 0.33}}

# GM/ID ABOVE THE PEAK
# By hand. Early peak: 18 lies between 20 at 0.3 V and 15 at 0.4 V, a
# fraction of 0.4, so vgs 0.34 and id_w 4e-9 x 2.5^0.4 = 5.7708e-9; the
# rising side would give 0.153 V. Late peak: 20 lies between 25 at 0.4 V and
# 16 at 0.5 V, a fraction of 5/9, so vgs 0.4556 and id_w
# 3e-9 x (8/3)^(5/9) = 5.1733e-9; the rising side would give 0.3375 V.
foreach {case value vgs id_w gds_id} {
    peak_early 18 0.34 5.77080e-9 0.52
    peak_late 20 0.455556 5.17333e-9 0.288889
} {
    test tables-gm-id-$case "gm/ID $value on both sides of the peak gives the upper side" -body {
        set table [::arbuno::tables::load [tables_case table_$case.csv]]
        set point [::arbuno::tables::lookup $table pfet_01v8_lvt 2 0.9 gm_id $value]
        list [tables_near [dict get $point vgs] $vgs 1e-5] [tables_near [dict get $point id_w] $id_w 1e-5] \
            [tables_near [dict get $point gds_id] $gds_id 1e-5] [tables_near [dict get $point gm_id] $value 1e-9]
    } -result {ok ok ok ok}
}

foreach {case value} {below_peak 12 above_peak 30} {
    test tables-gm-id-refuses-$case "gm/ID $value with no crossing above the peak" -body {
        set table [::arbuno::tables::load [tables_case table_peak_late.csv]]
        tables_refusal {::arbuno::tables::lookup $table pfet_01v8_lvt 2 0.9 gm_id $value}
    } -result [list 1 "pfet_01v8_lvt l 2 vds 0.9: gm_id $value lies outside the table"]
}

# ID/W IN ITS LOGARITHM
# By hand: log(3.1623e-9 / 1e-9) / log(10) = 0.5, so vgs 0.33. A linear
# search would give 0.3144.
test tables-id-w-in-log "a lookup by id_w interpolates in the logarithm" -body {
    set table [::arbuno::tables::load [tables_case table_log.csv]]
    set point [::arbuno::tables::lookup $table pfet_01v8_lvt 2 0.9 id_w 3.1623e-9]
    expr {abs([dict get $point vgs] - 0.33) < 1e-4}
} -result 1

test tables-id-w-returned "a lookup by id_w returns the id_w it was given" -body {
    set table [::arbuno::tables::load [tables_case table_log.csv]]
    set point [::arbuno::tables::lookup $table pfet_01v8_lvt 2 0.9 id_w 3.1623e-9]
    tables_near [dict get $point id_w] 3.1623e-9 1e-4
} -result ok

# VDS BETWEEN SLICES
# By hand at vgs 0.35: the 0.2 V slice gives id_w sqrt(1e-9 x 1e-8) =
# 3.1623e-9, gm_id 22 and gds_id 0.45, the 0.4 V slice 6.3246e-9, 20 and
# 0.25. id_w is blended in its logarithm between the slices too. By gm_id 21
# the slices give vgs 0.375 and 0.325, id_w 1e-9 x 10^0.75 and
# 2e-9 x 10^0.25, whose geometric mean is 4.4721e-9.
foreach {case vds by value expected} {
    middle 0.3 vgs 0.35 {vds 0.3 vgs 0.35 id_w 4.47214e-9 gm_id 21 gds_id 0.35 vth 0.44}
    quarter 0.25 vgs 0.35 {vds 0.25 vgs 0.35 id_w 3.76060e-9 gm_id 21.5 gds_id 0.4 vth 0.445}
    slice 0.4 vgs 0.35 {vds 0.4 vgs 0.35 id_w 6.32456e-9 gm_id 20 gds_id 0.25 vth 0.43}
    gm_id 0.3 gm_id 21 {vds 0.3 vgs 0.35 id_w 4.47214e-9 gm_id 21}
} {
    test tables-vds-$case "a lookup at vds $vds by $by blends the two slices" -body {
        set table [::arbuno::tables::load [tables_case table_two_vds.csv]]
        set point [::arbuno::tables::lookup $table pfet_01v8_lvt 2 $vds $by $value]
        set outcome {}
        dict for {column number} $expected {
            lappend outcome $column [tables_near [dict get $point $column] $number 1e-6]
        }
        set outcome
    } -result [dict map {column number} $expected { string cat ok }]
}

# NGSPICE OUTPUT
test tables-values-no-end "output without the end marker is refused" -body {
    set text [join [list "arbuno point 0.1" "@m.x1.mfet\[id\] = 1.0e-06"] \n]
    tables_refusal {::arbuno::tables::values $text}
} -result {1 {ngspice stopped before the end of the sweep}}

test tables-values-garbage "a garbled value inside a point is refused" -body {
    set text [join [list "arbuno point 0.1" "@m.x1.mfet\[id\] = 1.0e-06" \
        "@m.x1.mfet\[gm\] = garbage" "arbuno end"] \n]
    tables_refusal {::arbuno::tables::values $text}
} -result {1 {ngspice printed '@m.x1.mfet[gm] = garbage'}}

test tables-values-nan "nan is read as na" -body {
    set text [join [list "Circuit: arbuno" "arbuno pseudo" "@p = 2.0e-09" "arbuno point 0.1" \
        "@a = nan" "@b = -nan" "@c = 3.5e-06" "arbuno end"] \n]
    ::arbuno::tables::values $text
} -result {{0.1 {@a na @b na @c 3.5e-06}} {@p 2.0e-09}}

# PSEUDO-RESISTOR AND SWITCH READERS
proc tables_stand_in {name columns rows} {
    set folder [file join $::work tables readers]
    file mkdir $folder
    set channel [open [file join $folder $name] w]
    puts $channel "# generated by arbuno/tables.tcl format: a stand-in that tables.test writes"
    puts $channel [join $columns ,]
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return $folder
}

test tables-pseudo-point "the 0.42/0.35 row of the committed tt table" -body {
    ::arbuno::tables::pseudo_point sky130 tt pfet_01v8 0.42 0.35
} -result {g_ch 6.0347e-14 g_j 1.5747e-14}

test tables-pseudo-length "a length that the table does not hold is refused with the table's sizes" -body {
    list [catch {::arbuno::tables::pseudo_point sky130 tt pfet_01v8 0.42 3} message] \
        [string match "*tt_pseudo.csv: no pseudo-resistor pfet_01v8 w 0.42 l 3 (table: pfet_01v8/0.42/0.3, *" $message]
} -result {1 1}

foreach {case row reason} {
    garbled   "pfet_01v8,0.42,0.5,1e-1x,1e-14"  "channel conductance '1e-1x' is not a positive number"
    zero      "pfet_01v8,0.42,0.5,1e-13,0"      "junction conductance '0' is not a positive number"
    negative  "pfet_01v8,0.42,0.5,-1e-13,1e-14" "channel conductance '-1e-13' is not a positive number"
    short     "pfet_01v8,0.42,0.5,1e-13"        "'pfet_01v8,0.42,0.5,1e-13' has 4 fields, not 5"
} {
    test tables-pseudo-$case "a $case row after the one asked for still stops the reader" -body {
        set folder [tables_stand_in tt_pseudo.csv $::arbuno::tables::pseudo_columns \
            [list "pfet_01v8,0.42,0.35,1e-13,1e-14" $row]]
        list [catch {::arbuno::tables::pseudo_point sky130 tt pfet_01v8 0.42 0.35 $folder} message] \
            [string match "*tt_pseudo.csv: $reason" $message]
    } -result [list 1 1]
}

test tables-pseudo-missing "a missing table is refused" -body {
    list [catch {::arbuno::tables::pseudo_point sky130 nocorner pfet_01v8 0.42 0.35} message] \
        [string match "*nocorner_pseudo.csv: cannot be read" $message]
} -result {1 1}

# Half way from vsg 0.82 to 0.84 V in tt_switch.csv at l 0.15: g_s is the
# geometric mean of 1.4079e-5 and 1.6122e-5 S, the rest the plain mean
test tables-switch-point "the switch between two grid points, g_s blended in its logarithm" -body {
    set point [::arbuno::tables::switch_point sky130 tt pfet_01v8 0.42 0.15 0.83]
    list [tables_near [dict get $point g_s] 1.506577e-5 1e-5] [tables_near [dict get $point qd_c] 6.010750e-17 1e-6] \
        [tables_near [dict get $point cov_f] 3.108850e-17 1e-6] [tables_near [dict get $point vth] 0.71607 1e-6]
} -result {ok ok ok ok}

test tables-switch-lowest "lowest gives the table's first point" -body {
    set point [::arbuno::tables::switch_point sky130 tt pfet_01v8 0.42 0.15 lowest]
    list [dict get $point vsg] [tables_near [dict get $point qd_c] 1.1827e-18 1e-9]
} -result {0.1 ok}

test tables-switch-outside "a voltage past the grid is refused as outside" -body {
    list [catch {::arbuno::tables::switch_point sky130 tt pfet_01v8 0.42 0.15 5} message options] \
        [lrange [dict get $options -errorcode] 0 2] [string match "*vsg 5 lies outside the table" $message]
} -result {1 {ARBUNO TABLES OUTSIDE} 1}

test tables-switch-garbled "a garbled field of the switch table is refused with its line" -body {
    set folder [tables_stand_in tt_switch.csv $::arbuno::tables::switch_columns \
        [list "pfet_01v8,0.42,0.15,0.1,1e-9,0.7,1e-18,3e-17" "pfet_01v8,0.42,0.15,0.2,1e-8,0.7,2e-1x,3e-17"]]
    list [catch {::arbuno::tables::switch_point sky130 tt pfet_01v8 0.42 0.15 0.1 $folder} message] \
        [string match "*tt_switch.csv:4: qd_c '2e-1x' is not a number" $message]
} -result {1 1}

test tables-switch-length "a switch length that the table does not hold is refused" -body {
    list [catch {::arbuno::tables::switch_point sky130 tt pfet_01v8 0.42 0.3 0.5} message] \
        [string match "*tt_switch.csv: no switch pfet_01v8 w 0.42 l 0.3" $message]
} -result {1 1}

# COMMITTED TABLES
foreach kit_name {sky130 sg13g2} {
    set kit [::arbuno::kit::load $kit_name]
    foreach corner [dict get $kit corners] {
        test tables-committed-$kit_name-[dict get $corner name] "the $kit_name [dict get $corner name] table is whole" -body {
            set name [dict get $corner name]
            set table [::arbuno::tables::corner $kit_name $name]
            set points [llength [::arbuno::tables::grid {*}[dict get $kit vgs]]]
            set expected 0
            set wrong {}
            dict for {device entry} [dict get $kit devices] {
                foreach l [dict get $entry lengths] {
                    foreach vds [dict get $kit vds] {
                        incr expected $points
                        if {![dict exists $table $device $l $vds] ||
                                [llength [dict get $table $device $l $vds]] != $points} {
                            lappend wrong "$device l $l vds $vds"
                        }
                    }
                }
            }
            set rows 0
            dict for {device lengths} $table {
                dict for {l slices} $lengths {
                    dict for {vds slice} $slices { incr rows [llength $slice] }
                }
            }
            set channel [open [file join $root tables $kit_name $name.csv] r]
            set header [gets $channel]
            close $channel
            list [expr {$rows == $expected ? "ok" : "$rows rows, not $expected"}] $wrong \
                [expr {$header eq [::arbuno::tables::header $kit $corner]}]
        } -result {ok {} 1}
    }
}
