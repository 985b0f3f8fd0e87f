# RULES
# MIM capacitors keep 0.84 um apart (capm.2a), and via3 keeps 0.14 um from
# one (capm.5). Metal4 wider than 3 um keeps 0.4 um from other metal4
# (m4.5b), which the top plates of units that large need.
set cload_capm_space 0.84
set cload_via3_to_capm 0.14
set cload_metal4_space 0.4

# OUTLINE
# The cell covers the resistor cell, so it stays inside that cell's outline.
set cload_width_most 165
set cload_height_most 45
set cload_edge_w 1.5 ;# bare sheet left of the units, where vss is taken
set cload_bus_w 2.0
set cload_bridge_w 2.0

proc cload_check {path sizes} {
    ::arbuno::sizes::require $path $sizes {load}
    set cap [dict get $sizes caparray]
    ::draw::mim_unit $path $cap
    set count [::arbuno::sizes::whole $path load.cl [dict get $sizes load cl] 1]
    return [dict create unit_w [dict get $cap unit_w] unit_l [dict get $cap unit_l] count $count]
}

# Rows and columns of the units, by the rule that the area estimate uses
proc cload_shape {path count pitch_x pitch_y block_w block_h} {
    global cload_width_most cload_height_most
    set shape [::arbuno::outline::load_shape $count $pitch_x $pitch_y $block_w $block_h \
        $cload_width_most $cload_height_most]
    if {$shape eq ""} {
        error "$path: load.cl: $count units do not fit in $cload_width_most um by $cload_height_most um\
            at a pitch of $pitch_x um by $pitch_y um"
    }
    return $shape
}

proc bpamp_cload_draw {path sizes} {
    global cload_capm_space cload_via3_to_capm cload_metal4_space cload_edge_w cload_bus_w cload_bridge_w
    set load [cload_check $path $sizes]
    dict with load {}

    set unit [::draw::device bpamp_cload sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_l]
    lassign [::draw::extent $unit mimcap] capm_x1 capm_y1 capm_x2 capm_y2
    lassign [::draw::extent $unit metal3] plate_x1 plate_y1 plate_x2 plate_y2
    lassign [::draw::extent $unit metal4] metal4_x1 metal4_y1 metal4_x2 metal4_y2
    lassign [::draw::extent $unit via3] - - strip_x2 -
    lassign [::draw::extent $unit mimcc] top_x1 top_y1 top_x2 top_y2

    # PITCH
    # One metal3 sheet on vss holds every bottom plate, so capm.11 does not
    # apply between units. The generator's bottom-plate contact and its
    # metal4 strip on the right then set the pitch across, and the MIM
    # spacing sets it up the block.
    set pitch_x [expr {max($metal4_x2 + $cload_metal4_space - $metal4_x1,
        $strip_x2 + $cload_via3_to_capm - $capm_x1, $capm_x2 + $cload_capm_space - $capm_x1)}]
    set pitch_y [expr {max($capm_y2 + $cload_capm_space - $capm_y1,
        $metal4_y2 + $cload_metal4_space - $metal4_y1)}]
    set pitch_x [expr {ceil($pitch_x * 100) / 100.0}]
    set pitch_y [expr {ceil($pitch_y * 100) / 100.0}]

    set block_w [expr {$cload_edge_w + $plate_x2 - $plate_x1}]
    set block_h [expr {$metal4_y2 - $plate_y1 + $cload_metal4_space + $cload_bus_w}]
    lassign [cload_shape $path $count $pitch_x $pitch_y $block_w $block_h] rows columns
    set width [expr {($columns - 1) * $pitch_x + $block_w}]
    set height [expr {($rows - 1) * $pitch_y + $block_h}]

    # UNITS
    # Row 0 is the top row, next to the vout bus, so a short last row sits
    # at the bottom and every column reaches the bus without a break.
    set origin_x [expr {$cload_edge_w - $plate_x1}]
    set origin_y [expr {-$plate_y1}]
    set top_y [expr {$origin_y + ($rows - 1) * $pitch_y}]
    set bus_y1 [expr {$top_y + $metal4_y2 + $cload_metal4_space}]
    set bus_y2 [expr {$bus_y1 + $cload_bus_w}]
    set bridge_w [expr {min($cload_bridge_w, $top_x2 - $top_x1)}]
    set bridge_x [expr {($top_x1 + $top_x2) / 2.0}]
    for {set index 0} {$index < $count} {incr index} {
        set row [expr {$index / $columns}]
        set column [expr {$index % $columns}]
        set x [expr {$origin_x + $column * $pitch_x}]
        set y [expr {$top_y - $row * $pitch_y}]
        ::draw::place $unit $x $y XCL_[expr {$index + 1}]

        # top plate up to the unit above, or to the bus
        set reach [expr {$row == 0 ? $bus_y1 + 0.1 : $y + $pitch_y + $top_y1 + 0.1}]
        ::draw::rect metal4 [expr {$x + $bridge_x - $bridge_w / 2}] [expr {$y + $top_y2 - 0.1}] \
            [expr {$x + $bridge_x + $bridge_w / 2}] $reach
    }

    # SHEET AND BUS
    ::draw::rect metal3 0 0 $width $height
    ::draw::rect metal4 0 $bus_y1 $width $bus_y2

    # PORTS
    ::draw::pin vout metal4 0 $bus_y1 $cload_bus_w $bus_y2
    set mid_y [expr {$height / 2.0}]
    ::draw::pin vss metal3 0 [expr {$mid_y - 0.5}] 1.0 [expr {$mid_y + 0.5}]

    puts "bpamp_cload: $count units in $rows rows of up to $columns, pitch $pitch_x x $pitch_y um,\
        outline [format %.2f $width] x [format %.2f $height] um"
}
