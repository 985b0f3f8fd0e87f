namespace eval ::arbuno::outline {}

# SHAPE OF A CAPACITOR ARRAY
# Rows and columns of active units inside the dummy ring, which the layout
# draws and the area estimate counts. The least total of units wins, then
# the squarer block.
proc ::arbuno::outline::array_shape {count pitch_x pitch_y} {
    set best {}
    for {set rows 1} {$rows <= $count} {incr rows} {
        set columns [expr {($count + $rows - 1) / $rows}]
        set width [expr {($columns + 2) * $pitch_x}]
        set height [expr {($rows + 2) * $pitch_y}]
        set units [expr {($rows + 2) * ($columns + 2)}]
        set skew [expr {max($width, $height) / min($width, $height)}]
        if {$skew > 2.0} continue
        set score [list $units $skew]
        if {$best eq "" || [lindex $score 0] < [lindex $best 0] ||
            ([lindex $score 0] == [lindex $best 0] && [lindex $score 1] < [lindex $best 1])} {
            set best [list $units $skew $rows $columns]
        }
    }
    return [lrange $best 2 3]
}

# GATE AREAS OF THE CORE
# Every transistor of the netlist, cell by cell, with the derivations of
# arbuno/netlist.tcl: the bias devices are tail fingers or the kit's
# reference, the replica stack has sink fingers, and the cascode-gate
# diodes are cascode fingers scaled in length.
proc ::arbuno::outline::gates {sizes kit} {
    set counts [::arbuno::sizes::counts sizes $sizes]
    dict with counts {}
    set reference [dict get $kit bias reference]
    foreach section {pair tail sink cascode mirror mirror_cascode} {
        set gate($section) [expr {[dict get $sizes $section w] * [dict get $sizes $section l]}]
    }
    foreach section {tail sink cascode mirror_cascode} {
        set finger($section) [expr {$gate($section) / [dict get $counts ${section}_fingers]}]
    }

    set pair [expr {2 * $gate(pair)}]
    set ota [expr {$gate(tail) + 2 * ($gate(sink) + $gate(cascode) + $gate(mirror) + $gate(mirror_cascode))
        + 3 * [dict get $reference w] * [dict get $reference l] + 3 * $finger(tail)
        + 2 * $cascode_scale * $finger(cascode) + $replica_stack * $finger(sink)
        + $cascode_scale * $finger(mirror_cascode)}]
    set elements [::arbuno::sizes::whole sizes pseudo.elements [dict get $sizes pseudo elements] 1]
    dict create pair $pair ota $ota pseudo_devices [expr {4 * $elements + 4}] \
        resistors [expr {2 + $replica_resistors + $cascode_bias + $mirror_bias}] \
        resistor_strips [expr {2 * (max(2 + $replica_resistors + $mirror_bias, $cascode_bias) + 2)}]
}

# SHAPE OF CL
# Rows and columns of CL's units, which the layout draws and the area
# estimate counts: the fewest rows whose width fits, which gives the
# flattest block, or nothing where no row count fits both ways.
proc ::arbuno::outline::load_shape {count pitch_x pitch_y block_w block_h width_most height_most} {
    for {set rows 1} {$rows <= $count} {incr rows} {
        set columns [expr {($count + $rows - 1) / $rows}]
        if {($rows - 1) * $pitch_y + $block_h > $height_most} break
        if {($columns - 1) * $pitch_x + $block_w <= $width_most} {
            return [list $rows $columns]
        }
    }
    return {}
}

proc ::arbuno::outline::load_area {count outline} {
    foreach key {load_pitch_x load_pitch_y load_block_w load_block_h load_width_most load_height_most} {
        set $key [dict get $outline $key]
    }
    set shape [load_shape $count $load_pitch_x $load_pitch_y $load_block_w $load_block_h $load_width_most $load_height_most]
    if {$shape eq ""} {
        error "load.cl: $count units do not fit in $load_width_most um by $load_height_most um" {} [list ARBUNO SIZE area]
    }
    lassign $shape rows columns
    expr {(($columns - 1) * $load_pitch_x + $load_block_w) * (($rows - 1) * $load_pitch_y + $load_block_h)}
}

# AREA ESTIMATE
# Each cell's outline as the layout draws it. The arrays come from their
# shape and pitch, the pair and the OTA from their gate area, the reset and
# pseudo-resistor cell from its device count, and CL from its rows of units. The
# resistors take two groups of strips, the cascode chain in one and the rest
# in the other, both padded with dummies to the taller one's count plus one
# at each end. CL lies over the resistors, so the two count once, at the
# larger. Channels between the cells take the routing share on top.
proc ::arbuno::outline::estimate {sizes kit routing} {
    set outline [dict get $kit outline]
    set unit [dict get $kit capacitor]
    set pitch_x [dict get $unit pitch_x]
    set pitch_y [dict get $unit pitch_y]
    set active [expr {[dict get $sizes caparray c1] + [dict get $sizes caparray c2] + [dict get $sizes caparray cw]}]
    set shape [array_shape $active $pitch_x $pitch_y]
    if {$shape eq ""} {
        error "caparray: $active units make no block within 2 to 1" {} [list ARBUNO SIZE area]
    }
    lassign $shape rows columns
    set array_w [expr {($columns + 2) * $pitch_x + [dict get $outline array_margin_x]}]
    set array_h [expr {($rows + 2) * $pitch_y + [dict get $outline array_margin_y]}]

    set gates [gates $sizes $kit]
    set resistor_l [expr {[dict get $sizes degeneration l] + [dict get $outline resistor_extra]}]
    set resistors [expr {[dict get $gates resistor_strips] * [dict get $outline resistor_pitch] * $resistor_l
        + [dict get $outline resistor_margin]}]
    set load [load_area [dict get $sizes load cl] $outline]
    set cells [dict create \
        arrays [expr {2 * $array_w * $array_h}] \
        pair [expr {[dict get $gates pair] * [dict get $outline pair_per_gate]}] \
        ota [expr {[dict get $gates ota] * [dict get $outline ota_per_gate]}] \
        pseudo [expr {[dict get $gates pseudo_devices] * [dict get $outline pseudo_per_device]}] \
        resistors $resistors \
        load $load]
    set overlap [expr {min($resistors, $load)}]
    set sum [expr {[tcl::mathop::+ {*}[dict values $cells]] - $overlap}]
    dict create cells $cells overlap $overlap sum $sum total [expr {$sum * $routing}] \
        array_rows $rows array_columns $columns gates $gates
}
