# RULES
# capm.11: a MIM capacitor keeps 1.34 um from any metal3 that is not its own
# bottom plate. capm.8: via2 keeps 0.1 um from a MIM capacitor.
set capm_to_metal3 1.34
set via2_to_capm 0.2

# A via that Magic's generator did not draw may not overlap the generator's
# capacitor contact, so each top plate reaches metal5 through a metal4 tab
# just above its capacitor.
set tab_w 1.6
set via4_y 0.5

proc caparray_check {path sizes} {
    set cap [dict get $sizes caparray]
    ::draw::mim_unit $path $cap
    dict set cap c1 [::arbuno::sizes::whole $path caparray.c1 [dict get $cap c1] 1]
    dict set cap c2 [::arbuno::sizes::whole $path caparray.c2 [dict get $cap c2] 1]
    dict set cap cw [::arbuno::sizes::whole $path caparray.cw [dict get $cap cw] 1]
    return $cap
}

# Role of each inner slot, keyed row,column. C2 sits at the centre with Cw
# beside it. Spare slots become dummies at opposite corners, in pairs.
proc caparray_roles {rows columns c1 c2 cw} {
    set centre_row [expr {$rows / 2}]
    set centre_column [expr {($columns - 1) / 2}]
    set order {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend order $row,$column
        }
    }
    set roles [dict create]
    set special [concat [lrepeat $c2 c2] [lrepeat $cw cw]]
    set ranked [lsort -command [list caparray_nearer $centre_row $centre_column] $order]
    foreach role $special slot [lrange $ranked 0 [expr {[llength $special] - 1}]] {
        dict set roles $slot $role
    }
    set spare [expr {$rows * $columns - $c1 - $c2 - $cw}]
    set low 0
    set high [expr {[llength $order] - 1}]
    while {$spare > 0} {
        foreach index [list $low $high] {
            set slot [lindex $order $index]
            if {$spare > 0 && ![dict exists $roles $slot]} {
                dict set roles $slot dummy
                incr spare -1
            }
        }
        incr low
        incr high -1
    }
    foreach slot $order {
        if {![dict exists $roles $slot]} {
            dict set roles $slot c1
        }
    }
    return $roles
}

proc caparray_nearer {row column a b} {
    lassign [split $a ,] row_a column_a
    lassign [split $b ,] row_b column_b
    set distance_a [expr {abs($row_a - $row) + abs($column_a - $column)}]
    set distance_b [expr {abs($row_b - $row) + abs($column_b - $column)}]
    if {$distance_a != $distance_b} {
        return [expr {$distance_a < $distance_b ? -1 : 1}]
    }
    if {$row_a != $row_b} {
        return [expr {abs($row_a - $row) - abs($row_b - $row)}]
    }
    return [expr {$column_a - $column_b}]
}

proc bpamp_caparray_draw {path sizes} {
    global capm_to_metal3 via2_to_capm tab_w via4_y
    set cap [caparray_check $path $sizes]
    dict with cap {}

    set unit [::draw::device bpamp_caparray sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_l]
    lassign [::draw::extent $unit mimcap] capm_x1 capm_y1 capm_x2 capm_y2
    lassign [::draw::extent $unit metal3] plate_x1 plate_y1 plate_x2 plate_y2
    lassign [::draw::extent $unit via3] strip_x1 - strip_x2 -
    lassign [::draw::extent $unit mimcc] top_x1 top_y1 top_x2 top_y2

    # PITCH
    set pitch_x [expr {max($plate_x2 + $capm_to_metal3 - $capm_x1, $capm_x2 + $capm_to_metal3 - $plate_x1)}]
    set pitch_y [expr {max($plate_y2 + $capm_to_metal3 - $capm_y1, $capm_y2 + $capm_to_metal3 - $plate_y1)}]
    set pitch_x [expr {ceil($pitch_x * 100) / 100.0}]
    set pitch_y [expr {ceil($pitch_y * 100) / 100.0}]

    set active [expr {$c1 + $c2 + $cw}]
    set shape [::arbuno::outline::array_shape $active $pitch_x $pitch_y]
    if {$shape eq ""} {
        error "$path: caparray: $active units of $unit_w um by $unit_l um make no block within 2 to 1"
    }
    lassign $shape rows columns
    set roles [caparray_roles $rows $columns $c1 $c2 $cw]

    # TRACKS
    # Each bottom plate drops through via2 to a metal2 track under the array.
    # The tracks sit at different heights, so a track passes under the via of
    # another net without touching it.
    set capm_cy [expr {($capm_y1 + $capm_y2) / 2.0}]
    set half [expr {($capm_y2 - $capm_y1) / 2.0}]
    set track_y [dict create \
        dummy [expr {$capm_cy + 0.6 * $half}] \
        c1 [expr {$capm_cy + 0.2 * $half}] \
        c2 [expr {$capm_cy - 0.2 * $half}] \
        cw [expr {$capm_cy - 0.6 * $half}]]
    set track_w 0.5
    set via_x [expr {$capm_x2 + $via2_to_capm + 0.3}]

    # UNITS
    set last_row [expr {$rows + 1}]
    set last_column [expr {$columns + 1}]
    set ends [dict create]
    for {set row 0} {$row <= $last_row} {incr row} {
        for {set column 0} {$column <= $last_column} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            set role dummy
            if {$row > 0 && $row < $last_row && $column > 0 && $column < $last_column} {
                set role [dict get $roles [expr {$row - 1}],[expr {$column - 1}]]
            }
            ::draw::place $unit $x $y
            ::draw::via via2 [expr {$x + $via_x}] [expr {$y + [dict get $track_y $role]}] 0.6 0.5
            if {$role eq "dummy"} {
                # top plate to bottom plate, both on the ground
                ::draw::rect metal4 [expr {$x + $top_x2 - 0.2}] [expr {$y + $capm_cy - 0.5}] \
                    [expr {$x + $strip_x1 + 0.1}] [expr {$y + $capm_cy + 0.5}]
            } else {
                set tx [expr {$x + ($top_x1 + $top_x2) / 2.0}]
                set ty [expr {$y + $capm_y2 + $via4_y}]
                ::draw::rect metal4 [expr {$tx - $tab_w / 2}] [expr {$y + $top_y2 - 0.1}] \
                    [expr {$tx + $tab_w / 2}] [expr {$ty + $tab_w / 2}]
                ::draw::via via4 $tx $ty 1.2 1.2
            }
            dict lappend ends $row,$role $x
        }
    }

    # SPINES
    set c1_spine_x2 [expr {$capm_x1 - $capm_to_metal3}]
    set c1_spine_x1 [expr {$c1_spine_x2 - 1.0}]
    set ground_spine_x2 [expr {$c1_spine_x1 - 0.5}]
    set ground_spine_x1 [expr {$ground_spine_x2 - 1.0}]
    set right_x [expr {$last_column * $pitch_x + $plate_x2}]
    set bar_x1 [dict create c2 [expr {$right_x + 1.0}] cw [expr {$right_x + 2.5}]]
    set fg_spine_x1 [expr {$right_x + 1.0}]
    set fg_spine_x2 [expr {$fg_spine_x1 + 2.0}]
    set bottom_y [expr {$plate_y1}]
    set top_y [expr {$last_row * $pitch_y + $plate_y2}]

    set port_y [dict create]
    for {set row 0} {$row <= $last_row} {incr row} {
        set y [expr {$row * $pitch_y}]
        set ty [expr {$y + [dict get $track_y dummy]}]
        ::draw::rect metal2 $ground_spine_x1 [expr {$ty - $track_w / 2}] \
            [expr {$last_column * $pitch_x + $via_x + 0.2}] [expr {$ty + $track_w / 2}]
        ::draw::rect via2 $ground_spine_x1 [expr {$ty - 0.2}] $ground_spine_x2 [expr {$ty + 0.2}]
        if {$row == 0 || $row == $last_row} continue

        set ty [expr {$y + [dict get $track_y c1]}]
        ::draw::rect metal2 $c1_spine_x1 [expr {$ty - $track_w / 2}] \
            [expr {$columns * $pitch_x + $via_x + 0.2}] [expr {$ty + $track_w / 2}]
        ::draw::rect via2 $c1_spine_x1 [expr {$ty - 0.2}] $c1_spine_x2 [expr {$ty + 0.2}]

        foreach net {c2 cw} {
            if {![dict exists $ends $row,$net]} continue
            set ty [expr {$y + [dict get $track_y $net]}]
            set start [tcl::mathfunc::min {*}[dict get $ends $row,$net]]
            set bar_x [dict get $bar_x1 $net]
            ::draw::rect metal2 [expr {$start + $via_x - 0.2}] [expr {$ty - $track_w / 2}] \
                [expr {$bar_x + 1.0}] [expr {$ty + $track_w / 2}]
            ::draw::rect via2 $bar_x [expr {$ty - 0.2}] [expr {$bar_x + 1.0}] [expr {$ty + 0.2}]
            dict lappend port_y $net $ty
        }

        # top plates of the row
        set cy [expr {$y + $capm_y2 + $via4_y}]
        ::draw::rect metal5 [expr {$pitch_x + $capm_x1}] [expr {$cy - 0.8}] $fg_spine_x2 [expr {$cy + 0.8}]
    }
    ::draw::rect metal3 $ground_spine_x1 [expr {$bottom_y}] $ground_spine_x2 [expr {$top_y}]
    ::draw::rect metal3 $c1_spine_x1 [expr {$pitch_y + $bottom_y}] $c1_spine_x2 [expr {$rows * $pitch_y + $plate_y2}]
    ::draw::rect metal5 $fg_spine_x1 [expr {$pitch_y + $capm_y2 + $via4_y - 0.8}] \
        $fg_spine_x2 [expr {$rows * $pitch_y + $capm_y2 + $via4_y + 0.8}]
    ::draw::mark fg_spine metal5 $fg_spine_x1 [expr {$pitch_y + $capm_y2 + $via4_y - 0.8}] \
        $fg_spine_x2 [expr {$rows * $pitch_y + $capm_y2 + $via4_y + 0.8}]
    ::draw::mark gnd_spine metal3 $ground_spine_x1 $bottom_y $ground_spine_x2 $top_y

    # PORTS
    set mid_y [expr {($rows + 1) * $pitch_y / 2.0}]
    ::draw::pin fg metal5 $fg_spine_x1 [expr {$mid_y - 1.0}] $fg_spine_x2 [expr {$mid_y + 1.0}]
    ::draw::pin c1 metal3 $c1_spine_x1 [expr {$mid_y - 0.5}] $c1_spine_x2 [expr {$mid_y + 0.5}]
    foreach net {c2 cw} {
        set x1 [dict get $bar_x1 $net]
        set low [tcl::mathfunc::min {*}[dict get $port_y $net]]
        set high [tcl::mathfunc::max {*}[dict get $port_y $net]]
        ::draw::rect metal3 $x1 [expr {$low - 0.5}] [expr {$x1 + 1.0}] [expr {$high + 0.5}]
        ::draw::mark ${net}_bar metal3 $x1 [expr {$low - 0.5}] [expr {$x1 + 1.0}] [expr {$high + 0.5}]
        ::draw::pin $net metal3 $x1 [expr {$low - 0.5}] [expr {$x1 + 1.0}] [expr {$low + 0.5}]
    }
    ::draw::pin gnd metal3 $ground_spine_x1 [expr {$mid_y - 0.5}] $ground_spine_x2 [expr {$mid_y + 0.5}]

    puts "bpamp_caparray: $rows x $columns active slots in a ring of dummies, pitch $pitch_x x $pitch_y um"
}
