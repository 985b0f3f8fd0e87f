# STRIPS AND TRACKS
set resistors_pitch 1.0
set resistors_margin 0.6             ;# strips to the ring and the spine
set resistors_track_w 0.28

proc resistors_check {path sizes} {
    set counts [::arbuno::sizes::counts $path $sizes]
    set lmin [dict get [sky130::sky130_fd_pr__res_high_po_0p35_defaults] lmin]
    set l [dict get $sizes degeneration l]
    if {$l < $lmin} {
        error "$path: degeneration.l: $l um is under the kit's minimum length of $lmin um for res_high_po_0p35"
    }
    dict create l $l replica [dict get $counts replica_resistors] \
        cascode [dict get $counts cascode_bias] mirror [dict get $counts mirror_bias]
}

# One serpentine chain over the given strips of a group, in chain order. The
# first unit takes its port on the right, and each link sits at the end
# where the previous unit left off. The last unit ends on a port or on vss.
proc resistors_chain {roles_name links_name group strips device first last} {
    upvar $roles_name roles $links_name links
    set count [llength $strips]
    set side right
    for {set index 0} {$index < $count} {incr index} {
        set strip [lindex $strips $index]
        set other [expr {$side eq "right" ? "left" : "right"}]
        set entry [expr {$index == 0 ? [list port $first] : "link"}]
        set exit [expr {$index == $count - 1 ? ($last eq "vss" ? "vss" : [list port $last]) : "link"}]
        dict set roles $group,$strip [dict create name X$device[expr {$index + 1}]_1 $side $entry $other $exit]
        if {$index > 0} {
            lappend links [list $group [lindex $strips [expr {$index - 1}]] $strip $side]
        }
        set side $other
    }
}

# Strips of both groups, bottom to top. The right group holds the replica
# chain, the degeneration pair and the mirror chain, the left group the
# cascode chain. Both are padded with dummies to one height.
proc resistors_arrange {replica cascode mirror} {
    set right_active [expr {$replica + 2 + $mirror}]
    set strips [expr {max($right_active, $cascode) + 2}]
    set roles [dict create]
    set links {}
    set dummy 0
    set ends [dict create]
    foreach group {left right} active [list $cascode $right_active] {
        set extra [expr {$strips - $active}]
        set below [expr {($extra + 1) / 2}]
        dict set ends $group [list $below [expr {$strips - ($extra - $below)}]]
        for {set strip 0} {$strip < $strips} {incr strip} {
            if {$strip < $below || $strip >= $below + $active} {
                dict set roles $group,$strip [dict create name DRES_[incr dummy] left dummy right dummy]
            }
        }
    }

    set base [lindex [dict get $ends left] 0]
    set order {}
    for {set index 0} {$index < $cascode} {incr index} {
        lappend order [expr {$base + $index}]
    }
    resistors_chain roles links left $order RNC ncd vss

    # replica chain downward from the degeneration pair, mirror chain upward
    set base [lindex [dict get $ends right] 0]
    set order {}
    for {set index 0} {$index < $replica} {incr index} {
        lappend order [expr {$base + $replica - 1 - $index}]
    }
    resistors_chain roles links right $order RREP repdeg vss
    set degp [expr {$base + $replica}]
    dict set roles right,$degp [dict create name XRDEGP_1 left vss right {port degp}]
    dict set roles right,[expr {$degp + 1}] [dict create name XRDEGN_1 left vss right {port degn}]
    set order {}
    for {set index 0} {$index < $mirror} {incr index} {
        lappend order [expr {$degp + 2 + $index}]
    }
    resistors_chain roles links right $order RPC vdd pcd

    dict create strips $strips roles $roles links $links ends $ends
}

# Channels between the strips of the right group that carry its port
# tracks, one port each. A port takes the channel below its strip, or the
# one above when that is taken, which happens only to the second port of a
# one-unit mirror chain.
proc resistors_channels {ports} {
    set used [dict create]
    set result [dict create]
    foreach port [lsort -integer -index 1 $ports] {
        lassign $port net strip
        set channel [expr {$strip - 1}]
        if {[dict exists $used $channel]} {
            incr channel
        }
        dict set used $channel 1
        dict set result $net $channel
    }
    return $result
}

proc bpamp_resistors_draw {path sizes} {
    global resistors_pitch resistors_margin resistors_track_w
    set resistors [resistors_check $path $sizes]
    dict with resistors {}
    set arrangement [resistors_arrange $replica $cascode $mirror]
    dict with arrangement {}

    # The generator draws the strip along y. Each unit is turned a quarter
    # after placing, and Magic keeps the lower left corner of its box.
    set unit [::draw::device bpamp_resistors sky130_fd_pr__res_high_po_0p35 l $l guard 0]
    lassign [::draw::extent $unit xpc] cell_x1 cell_y1 cell_x2 cell_y2
    lassign [::draw::extent $unit ppres] - body_y1 - body_y2
    # The generator draws the body 0.16 um shorter than l, so at the kit's
    # own lmin of 0.5 um it is narrower along the strip than Magic's rule
    # P+ poly.1a allows.
    set body [expr {$body_y2 - $body_y1}]
    set wmin [dict get [sky130::sky130_fd_pr__res_high_po_0p35_defaults] wmin]
    if {$body < $wmin - 1e-6} {
        error [format "%s: degeneration.l: %s um draws a body of %.3f um, under the %s um that rule P+ poly.1a asks in both directions" \
            $path $l $body $wmin]
    }
    lassign [::draw::extent $unit metal1] - - head_half metal_y2
    set length [expr {$cell_y2 - $cell_y1}]
    set width [expr {$cell_x2 - $cell_x1}]
    set head_in [expr {$cell_y2 - ($body_y2 + $metal_y2) / 2.0}]
    set bar_w 0.5

    # OUTLINE
    set ring 0.6                     ;# width of ::draw::ring
    set inner [expr {$ring + $resistors_margin}]
    set group_x [dict create left $inner]
    set spine_x1 [expr {$inner + $length + $resistors_margin}]
    set spine_x2 [expr {$spine_x1 + $ring}]
    dict set group_x right [expr {$spine_x2 + $resistors_margin}]
    set outline_w [expr {[dict get $group_x right] + $length + $inner}]
    set outline_h [expr {2 * $inner + ($strips - 1) * $resistors_pitch + $width}]
    # vss rail beside each end of each group
    set vss_x [dict create left,left [expr {$ring / 2}] left,right [expr {$spine_x1 + $ring / 2}] \
        right,left [expr {$spine_x1 + $ring / 2}] right,right [expr {$outline_w - $ring / 2}]]

    # UNITS
    set ports {}
    dict for {slot role} $roles {
        lassign [split $slot ,] group strip
        set x [dict get $group_x $group]
        set y [expr {$inner + $strip * $resistors_pitch}]
        set instance [::draw::place $unit [expr {$x - $cell_x1}] [expr {$y - $cell_y1}] [dict get $role name]]
        select cell $instance
        rotate 90
        select clear
        set centre_y [expr {$y + $width / 2}]
        foreach side {left right} {
            set end [dict get $role $side]
            set head_x [expr {$side eq "left" ? $x + $head_in : $x + $length - $head_in}]
            switch -- [lindex $end 0] {
                vss {
                    set rail [dict get $vss_x $group,$side]
                    ::draw::rect metal1 [expr {min($head_x, $rail)}] [expr {$centre_y - $head_half}] \
                        [expr {max($head_x, $rail)}] [expr {$centre_y + $head_half}]
                }
                port {
                    lappend ports [list [lindex $end 1] $strip $head_x $centre_y]
                }
            }
        }
    }

    # LINKS
    foreach link $links {
        lassign $link group from to side
        set x [dict get $group_x $group]
        set head_x [expr {$side eq "left" ? $x + $head_in : $x + $length - $head_in}]
        set y1 [expr {$inner + min($from, $to) * $resistors_pitch + $width / 2 - $head_half}]
        set y2 [expr {$inner + max($from, $to) * $resistors_pitch + $width / 2 + $head_half}]
        ::draw::rect metal1 [expr {$head_x - $bar_w / 2}] $y1 [expr {$head_x + $bar_w / 2}] $y2
    }

    # DUMMIES
    # Each block of dummies is tied to the ring below or above it at both ends.
    foreach group {left right} {
        lassign [dict get $ends $group] low high
        set x [dict get $group_x $group]
        set top [expr {$inner + ($low - 1) * $resistors_pitch + $width / 2 + $head_half}]
        set bottom [expr {$inner + $high * $resistors_pitch + $width / 2 - $head_half}]
        foreach head_x [list [expr {$x + $head_in}] [expr {$x + $length - $head_in}]] {
            ::draw::rect metal1 [expr {$head_x - $bar_w / 2}] [expr {$ring / 2}] [expr {$head_x + $bar_w / 2}] $top
            ::draw::rect metal1 [expr {$head_x - $bar_w / 2}] $bottom [expr {$head_x + $bar_w / 2}] \
                [expr {$outline_h - $ring / 2}]
        }
    }

    # RING
    ::draw::ring psubdiff psubdiffcont 0 0 $outline_w $outline_h
    ::draw::tap psubdiff psubdiffcont $spine_x1 0 $spine_x2 $outline_h

    # PORTS
    # Each port drops to metal2 at its head and runs to the right edge, the
    # right group's in channels between its strips and the cascode chain's
    # under the strips, where no other track runs.
    set channels [resistors_channels [lsearch -all -inline -index 0 -not $ports ncd]]
    set track_y [dict create ncd [expr {$ring + $resistors_margin / 2}]]
    dict for {net channel} $channels {
        dict set track_y $net [expr {$inner + ($channel + 0.5) * $resistors_pitch + $width / 2}]
    }
    foreach port $ports {
        lassign $port net strip head_x centre_y
        set level [dict get $track_y $net]
        ::draw::rect metal1 [expr {$head_x - 0.25}] [expr {$centre_y - 0.2}] [expr {$head_x + 0.25}] [expr {$centre_y + 0.2}]
        ::draw::rect metal2 [expr {$head_x - 0.25}] [expr {$centre_y - 0.2}] [expr {$head_x + 0.25}] [expr {$centre_y + 0.2}]
        ::draw::via via1 $head_x $centre_y 0.26 0.26
        ::draw::rect metal2 [expr {$head_x - 0.15}] [expr {min($centre_y, $level)}] [expr {$head_x + 0.15}] [expr {max($centre_y, $level)}]
        ::draw::rect metal2 [expr {$head_x - 0.15}] [expr {$level - $resistors_track_w / 2}] \
            $outline_w [expr {$level + $resistors_track_w / 2}]
    }
    ::draw::rect metal2 [expr {$outline_w - $ring}] 0.1 $outline_w [expr {$ring - 0.1}]
    ::draw::via via1 [expr {$outline_w - $ring / 2}] [expr {$ring / 2}] 0.26 0.26
    foreach net {degp degn repdeg ncd pcd vdd} {
        set level [dict get $track_y $net]
        ::draw::pin $net metal2 [expr {$outline_w - $ring}] [expr {$level - $resistors_track_w / 2}] \
            $outline_w [expr {$level + $resistors_track_w / 2}]
    }
    ::draw::pin vss metal2 [expr {$outline_w - $ring}] 0.1 $outline_w [expr {$ring - 0.1}]

    set total [expr {2 + $replica + $cascode + $mirror}]
    puts [format "bpamp_resistors: %d units and %d dummies in two groups of %d strips, pitch %.2f um, outline %.2f x %.2f um" \
        $total [expr {2 * $strips - $total}] $strips $resistors_pitch $outline_w $outline_h]
}
