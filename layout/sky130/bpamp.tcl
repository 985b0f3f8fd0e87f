set bpamp_here [file dirname [file normalize [info script]]]
set bpamp_leaves {bpamp_pair bpamp_caparray bpamp_ota bpamp_resistors bpamp_pseudo bpamp_cload}
foreach leaf $bpamp_leaves {
    source [file join $bpamp_here $leaf.tcl]
}

# FLOORPLAN
set bpamp_lower_gap 10.0     ;# resistors to OTA, the channel of their seven nets
set bpamp_channel 12.0       ;# lower row to upper row
set bpamp_side 12.0          ;# input pair to each capacitor array
set bpamp_pseudo_gap 4.05    ;# pseudo-resistor cell to the pair above it
set bpamp_cl_inset 21.1      ;# right edge of the resistors to that of CL
set bpamp_rails 6.0          ;# supply rails under the lower row

# WIRES
set bpamp_width [dict create metal1 0.4 metal2 0.5 metal3 0.6 metal4 0.8 metal5 1.6]
set bpamp_vias [dict create via1 {0.4 metal1 metal2} via2 {0.4 metal2 metal3} \
    via3 {0.4 metal3 metal4} via4 {1.2 metal4 metal5}]

proc bpamp_outline {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return [lmap value $values { expr {$value * 0.005} }]
}

# A box of a placed cell in the top cell's coordinates: layer x1 y1 x2 y2
proc bpamp_box {key name} {
    global bpamp_at
    lassign $bpamp_at($key) cell x y mirror
    lassign [::draw::marked $cell $name] layer x1 y1 x2 y2
    if {$mirror} {
        return [list $layer [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]
    }
    return [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc bpamp_centre {key name} {
    lassign [bpamp_box $key $name] - x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Places a cell with its outline's lower left corner at (x, y)
proc bpamp_put {key cell x y {mirror 0}} {
    global bpamp_at
    lassign [::draw::marked $cell outline] - x1 y1 x2 y2
    if {$mirror} {
        set origin_x [expr {$x + $x2}]
        ::draw::place $cell $origin_x [expr {$y - $y1}] [string toupper $key] h
    } else {
        set origin_x [expr {$x - $x1}]
        ::draw::place $cell $origin_x [expr {$y - $y1}] [string toupper $key]
    }
    set bpamp_at($key) [list $cell $origin_x [expr {$y - $y1}] $mirror]
    return [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
}

# A path of straight wires through the given points, each end and corner
# covered by half the width. The layer may carry its own width, as
# metal2:0.3 beside the narrow pins of the resistors and the
# pseudo-resistor cell.
proc bpamp_path {layer args} {
    global bpamp_width
    lassign [split $layer :] layer width
    if {$width eq ""} {
        set width [dict get $bpamp_width $layer]
    }
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        ::draw::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc bpamp_via {type x y} {
    global bpamp_vias bpamp_width
    lassign [dict get $bpamp_vias $type] size lower upper
    foreach layer [list $lower $upper] {
        set pad [expr {max($size + 0.2, [dict get $bpamp_width $layer]) / 2.0}]
        ::draw::rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    ::draw::via $type $x $y $size $size
}

# Vias from one metal up to another, each level moved on by (dx, dy) from
# the one below, so no via sits on another
proc bpamp_stack {from to x y dx dy} {
    set level [string index $from end]
    set last [string index $to end]
    while {$level < $last} {
        bpamp_via via$level $x $y
        if {$level + 1 < $last} {
            bpamp_path metal[expr {$level + 1}] $x $y [expr {$x + $dx}] [expr {$y + $dy}]
        }
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
        incr level
    }
    return [list $x $y]
}

# The OTA riser that a metal3 span from a to b at height y would come
# within 0.35 um of, or nothing
proc bpamp_riser_at {risers a b y} {
    foreach {net x1 x2 top} $risers {
        if {$top > $y && $a < $x2 + 0.35 && $b > $x1 - 0.35} {
            return $net
        }
    }
    return ""
}

proc bpamp_label {name layer x y {port 1}} {
    global bpamp_width
    set half [expr {[dict get $bpamp_width $layer] / 2.0}]
    if {$port} {
        ::draw::pin $name $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    } else {
        ::draw::area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        label $name c $layer
    }
}

proc bpamp_draw {path sizes} {
    global bpamp_leaves bpamp_lower_gap bpamp_channel bpamp_side bpamp_pseudo_gap bpamp_cl_inset bpamp_rails

    # CELLS
    foreach cell $bpamp_leaves {
        load $cell
        ${cell}_draw $path $sizes
        ::draw::mark outline - {*}[bpamp_outline $cell]
    }
    load bpamp
    # getcell places nothing until the reloaded cell is made the edit cell
    select top cell
    edit
    select clear

    # PLACEMENT
    # Lower row: resistors with CL over them, then the OTA. Upper row,
    # right-aligned over it: array p, pair, array n, with the
    # pseudo-resistor cell under the pair.
    lassign [bpamp_put resistors bpamp_resistors 0 0] - - r_x2 r_y2
    lassign [::draw::marked bpamp_cload outline] - x1 y1 x2 y2
    set cl_w [expr {$x2 - $x1}]
    set cl_h [expr {$y2 - $y1}]
    set cl_x2 [expr {$r_x2 - $bpamp_cl_inset}]
    if {$cl_x2 - $cl_w < 0 || $cl_h > $r_y2} {
        error "$path: load.cl: CL of [format %.2f $cl_w] um by [format %.2f $cl_h] um does not fit over the resistors"
    }
    bpamp_put cload bpamp_cload [expr {$cl_x2 - $cl_w}] [expr {($r_y2 - $cl_h) / 2.0}] 1
    lassign [bpamp_put ota bpamp_ota [expr {$r_x2 + $bpamp_lower_gap}] 0] ota_x1 - ota_x2 ota_y2

    set channel_y1 [expr {max($r_y2, $ota_y2)}]
    set row_y [expr {$channel_y1 + $bpamp_channel}]
    lassign [::draw::marked bpamp_caparray outline] - x1 y1 x2 y2
    set cap_w [expr {$x2 - $x1}]
    lassign [::draw::marked bpamp_pair outline] - x1 y1 x2 y2
    set pair_w [expr {$x2 - $x1}]
    lassign [::draw::marked bpamp_pseudo outline] - x1 y1 x2 y2
    set pseudo_w [expr {$x2 - $x1}]
    set pseudo_h [expr {$y2 - $y1}]
    set cap_n_x1 [expr {$ota_x2 - $cap_w}]
    # The pair and the pseudo-resistor cell under it share one slot between
    # the arrays, as wide as the wider of the two, each centred in it.
    set slot_w [expr {max($pair_w, $pseudo_w)}]
    set slot_x1 [expr {$cap_n_x1 - $bpamp_side - $slot_w}]
    set pair_x1 [expr {$slot_x1 + ($slot_w - $pair_w) / 2.0}]
    set cap_p_x1 [expr {$slot_x1 - $bpamp_side - $cap_w}]
    # An upper row wider than the lower one reaches past the resistors'
    # left edge, and the vss strap and rails reach with it.
    set left_x [expr {min(0.0, $cap_p_x1)}]
    bpamp_put cap_p bpamp_caparray $cap_p_x1 $row_y
    bpamp_put cap_n bpamp_caparray $cap_n_x1 $row_y 1
    set pseudo_x1 [expr {$slot_x1 + ($slot_w - $pseudo_w) / 2.0}]
    lassign [bpamp_put pseudo bpamp_pseudo $pseudo_x1 $row_y] - - - pseudo_y2
    bpamp_put pair bpamp_pair $pair_x1 [expr {$pseudo_y2 + $bpamp_pseudo_gap}]

    # CHANNEL TRACKS
    # Metal4 runs along the channel and metal3 or metal2 across it, so the
    # drops from both rows pass under every track but their own.
    # The folding nodes drop on metal4 from the pair beside the
    # pseudo-resistor cell's reset pin, foldp on the left, and take the two
    # top tracks. The drop to the lower of the two passes the upper one's
    # height, so the upper one is the node whose track runs away from the
    # other's drop: foldn where the OTA's pins lie to the right, foldp where
    # they lie to the left.
    lassign [bpamp_centre pseudo reset] reset_x -
    set fold_drop [dict create foldp [expr {$reset_x - 2.0}] foldn [expr {$reset_x + 2.0}]]
    set foldp_ota_x [lindex [bpamp_centre ota foldp] 0]
    set foldn_ota_x [lindex [bpamp_centre ota foldn] 0]
    if {$foldn_ota_x > [dict get $fold_drop foldp]} {
        set fold_tracks {foldp 8.6 foldn 9.8}
    } elseif {$foldp_ota_x < [dict get $fold_drop foldn]} {
        set fold_tracks {foldn 8.6 foldp 9.8}
    } else {
        error "$path: the OTA's foldp and foldn pins lie on either side of the folding nodes' drops"
    }
    set track [dict create]
    foreach {net offset} [list vdd 1.0 vss 3.0 vref 5.0 vout 6.2 tail 7.4 {*}$fold_tracks] {
        dict set track $net [expr {$channel_y1 + $offset}]
    }
    set rail_vdd [expr {-$bpamp_rails + 1.2}]
    set rail_vss [expr {-$bpamp_rails + 4.2}]

    # FLOATING NODES
    # Each array's top-plate spine reaches its gate spine on metal5 above
    # the array's own c2 and cw bars, and the gate spine runs down past the
    # pair's rings to the pseudo-resistor cell, so fgp and fgn cross nothing
    # but their own array and the pair's rings.
    # Where the two spines share no height, as beside a short pair, the
    # metal5 line turns at the pair's edge to the nearest end of the gate
    # spine.
    foreach side {p n} gate {g1 g2} drain {d1 d2} {
        lassign [bpamp_box cap_$side fg_spine] - fg_x1 fg_y1 fg_x2 fg_y2
        lassign [bpamp_box pair ${gate}_spine] - g_x1 g_y1 g_x2 g_y2
        lassign [bpamp_box cap_$side c2_bar] - - - - c2_y2
        lassign [bpamp_box cap_$side cw_bar] - - - - cw_y2
        set array_low [expr {max($fg_y1, $c2_y2 + 3.0, $cw_y2 + 3.0)}]
        set array_high [expr {$fg_y2 - 1.0}]
        if {$array_low > $array_high} {
            error "$path: fg$side: the array's spine has no height above its c2 and cw bars"
        }
        set low [expr {max($array_low, $g_y1)}]
        set high [expr {min($array_high, $g_y2 - 1.0)}]
        if {$low <= $high} {
            set fg_y [expr {($low + $high) / 2.0}]
            set gate_y $fg_y
        } elseif {$array_low > $g_y2 - 1.0} {
            set fg_y $array_low
            set gate_y [expr {$g_y2 - 1.0}]
        } else {
            set fg_y $array_high
            set gate_y $g_y1
        }
        set g_x [expr {($g_x1 + $g_x2) / 2.0}]
        lassign [bpamp_box pair outline] - pair_x1 - pair_x2 -
        if {$side eq "p"} {
            set edge_x [expr {$fg_x2 - 0.8}]
            set via_x [expr {$pair_x1 + 1.0}]
        } else {
            set edge_x [expr {$fg_x1 + 0.8}]
            set via_x [expr {$pair_x2 - 1.0}]
        }
        bpamp_path metal5 $edge_x $fg_y $via_x $fg_y $via_x $gate_y
        bpamp_via via4 $via_x $gate_y
        bpamp_path metal4 $via_x $gate_y $g_x $gate_y
        bpamp_via via3 $g_x $gate_y
        bpamp_label fg$side metal5 [expr {($edge_x + $via_x) / 2.0}] $fg_y 0

        lassign [bpamp_box pseudo fg$side] - pin_x1 - pin_x2 pin_y2
        set pin_x [expr {($pin_x1 + $pin_x2) / 2.0}]
        set jog_y [expr {$pin_y2 + 1.0}]
        bpamp_path metal3 $g_x $g_y1 $g_x $jog_y
        bpamp_via via2 $g_x $jog_y
        bpamp_path metal2 $g_x $jog_y $pin_x $jog_y $pin_x [expr {$pin_y2 - 0.3}]
    }

    # OTA RISERS
    # foldp, foldn, vout and tail rise from the OTA's top edge on metal3 to
    # their tracks, each a span of x up to the height of its track.
    set risers {}
    foreach net {foldp foldn vout tail} {
        set x [lindex [bpamp_centre ota $net] 0]
        lappend risers $net [expr {$x - 0.3}] [expr {$x + 0.3}] [dict get $track $net]
    }

    # FOLDING NODES
    # Each drain spine leaves at its foot on metal4 and drops over the
    # pseudo-resistor cell's inverter, away from its fg lines.
    foreach drain {d1 d2} net {foldp foldn} {
        lassign [bpamp_box pair ${drain}_spine] - x1 y1 x2 -
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {$y1 + 0.25}]
        bpamp_via via3 $x $y
        set drop_x [dict get $fold_drop $net]
        lassign [bpamp_centre ota $net] ota_x ota_y
        bpamp_path metal4 $x $y $drop_x $y $drop_x [dict get $track $net] $ota_x [dict get $track $net]
        bpamp_via via3 $ota_x [dict get $track $net]
        bpamp_path metal3 $ota_x [dict get $track $net] $ota_x $ota_y
    }

    # TAIL
    # The pair's n-well ring is its source; it is taken at the ring's lower
    # right corner into the channel beside array n, past the right edge of
    # the pair and of the pseudo-resistor cell.
    lassign [bpamp_box pair s_ring] - - ring_y1 ring_x2 -
    lassign [bpamp_box pair outline] - - - pair_x2 -
    lassign [bpamp_box pseudo outline] - pseudo_x1 - pseudo_x2 -
    set tail_x [expr {max($pair_x2, $pseudo_x2) + 3.2}]
    set y [expr {$ring_y1 + 0.3}]
    bpamp_via via1 [expr {$ring_x2 - 0.6}] $y
    bpamp_path metal2 [expr {$ring_x2 - 0.6}] $y $tail_x $y
    bpamp_via via2 $tail_x $y
    set riser [bpamp_riser_at $risers [expr {$tail_x - 0.3}] [expr {$tail_x + 0.3}] [dict get $track tail]]
    if {$riser ne ""} {
        error "$path: the pair's tail drop crosses the OTA's $riser riser"
    }
    bpamp_path metal3 $tail_x $y $tail_x [dict get $track tail]
    bpamp_via via3 $tail_x [dict get $track tail]
    lassign [bpamp_centre ota tail] ota_x ota_y
    bpamp_path metal4 $tail_x [dict get $track tail] $ota_x [dict get $track tail]
    bpamp_via via3 $ota_x [dict get $track tail]
    bpamp_path metal3 $ota_x [dict get $track tail] $ota_x $ota_y

    # ARRAY EDGES
    # c2 and cw leave each array on metal3 towards the pair. The net whose
    # bar sits higher takes the outer column, so neither crosses the other.
    # Every metal3 piece that comes down into the channel is kept as an x
    # span in crossing, so that CL's riser can keep clear of them all.
    set crossing {}
    set column [dict create]
    foreach side {p n} c2_net {vref vout} {
        lassign [bpamp_box cap_$side outline] - cap_x1 - cap_x2 -
        set toward [expr {$side eq "p" ? 1 : -1}]
        set edge [expr {$side eq "p" ? $cap_x2 : $cap_x1}]
        set c2_y [lindex [bpamp_centre cap_$side c2] 1]
        set cw_y [lindex [bpamp_centre cap_$side cw] 1]
        set columns [expr {$c2_y > $cw_y ? {cw c2} : {c2 cw}}]
        foreach net $columns offset {1.6 3.6} {
            lassign [bpamp_centre cap_$side $net] x y
            set column_x [expr {$edge + $toward * $offset}]
            set to [expr {$net eq "cw" ? "vss" : $c2_net}]
            set riser [bpamp_riser_at $risers [expr {$column_x - 0.3}] [expr {$column_x + 0.3}] \
                [dict get $track $to]]
            if {$riser ne ""} {
                error "$path: array $side's $net column crosses the OTA's $riser riser"
            }
            bpamp_path metal3 $x $y $column_x $y $column_x [dict get $track $to]
            bpamp_via via3 $column_x [dict get $track $to]
            dict set column $to$side $column_x
            lappend crossing [expr {$column_x - 0.3}] [expr {$column_x + 0.3}]
        }
    }

    # PAIR SUBSTRATE RING
    # Taken at the ring's lower left corner, and down to the channel left of
    # the pseudo-resistor cell where that cell is the wider.
    lassign [bpamp_box pair sub_ring] - sub_x1 sub_y1 - -
    set x [expr {$sub_x1 + 1.1}]
    set y [expr {$sub_y1 + 0.3}]
    set drop_x [expr {min($x, $pseudo_x1 - 1.1)}]
    bpamp_via via1 $x $y
    bpamp_path metal2 $x $y $drop_x $y $drop_x [dict get $track vss]
    bpamp_stack metal2 metal4 $drop_x [dict get $track vss] 0.8 0
    lappend crossing [expr {$drop_x - 0.3}] [expr {$drop_x + 1.1}]

    # PSEUDO-RESISTOR CELL
    # Each pin drops on metal2 to its track and steps up there. Where the
    # step would come within 0.35 um of an OTA riser that passes the track,
    # as when the upper row sits over the OTA, the drop first runs along
    # the track on metal2, in 0.5 um steps up to 3 um, away from the pins
    # that reach lower tracks: vref and vdd to the left, vss and vout to
    # the right.
    foreach net {vref vout vdd vss} dx {0.8 -0.8 0.8 0.8} away {-1 1 -1 1} {
        lassign [bpamp_box pseudo $net] - x1 y1 x2 -
        set x [expr {($x1 + $x2) / 2.0}]
        set y [dict get $track $net]
        set landing ""
        for {set step 0} {$step <= 6} {incr step} {
            set try [expr {$x + $away * 0.5 * $step}]
            set a [expr {min($try, $try + $dx) - 0.3}]
            set b [expr {max($try, $try + $dx) + 0.3}]
            if {[bpamp_riser_at $risers $a $b $y] eq ""} {
                set landing $try
                break
            }
        }
        if {$landing eq ""} {
            error "$path: the pseudo-resistor cell's $net finds no landing on its track clear of the OTA's\
                [bpamp_riser_at $risers $a $b $y] riser"
        }
        bpamp_path metal2:0.3 $x [expr {$y1 + 0.3}] $x $y $landing $y
        bpamp_stack metal2 metal4 $landing $y $dx 0
        lappend crossing [expr {min($landing, $landing + $dx) - 0.3}] [expr {max($landing, $landing + $dx) + 0.3}]
    }
    lassign [bpamp_centre pseudo reset] reset_x reset_y
    set reset_low [expr {$row_y - 1.6}]
    bpamp_path metal2:0.3 $reset_x $reset_y $reset_x $reset_low

    # ARRAYS' GROUND
    foreach key {cap_p cap_n} {
        lassign [bpamp_box $key gnd_spine] - x1 y1 x2 -
        set x [expr {($x1 + $x2) / 2.0}]
        set riser [bpamp_riser_at $risers [expr {$x - 0.3}] [expr {$x + 0.3}] [dict get $track vss]]
        if {$riser ne ""} {
            error "$path: $key's ground drop crosses the OTA's $riser riser"
        }
        bpamp_path metal3 $x [expr {$y1 + 0.3}] $x [dict get $track vss]
        bpamp_via via3 $x [dict get $track vss]
        lappend crossing [expr {$x - 0.3}] [expr {$x + 0.3}]
    }

    # OUTPUT
    # CL's vout bus rises on metal4 past its own outline before it drops to
    # metal3, since CL's bottom plates fill the outline on metal3. The riser
    # leaves the bus, which spans CL's width, at its pin, or at the nearest
    # point in steps of 1 um that keeps 0.3 um from every metal3 piece in
    # the channel.
    lassign [bpamp_box cload vout] - x1 - x2 y2
    lassign [bpamp_box cload outline] - cl_x1 cl_y1 cl_x2 cl_y2
    set middle [expr {($x1 + $x2) / 2.0}]
    set x ""
    for {set step 0} {$step <= 2 * ($cl_x2 - $cl_x1)} {incr step} {
        set try [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2)}]
        if {$try < $cl_x1 + 0.5 || $try > $cl_x2 - 0.5} continue
        set clear 1
        foreach {a b} $crossing {
            if {$try > $a - 0.6 && $try < $b + 0.6} {
                set clear 0
            }
        }
        if {$clear} {
            set x $try
            break
        }
    }
    if {$x eq ""} {
        error "$path: load.cl: no point of CL's vout bus keeps clear of the channel's metal3"
    }
    set y [expr {$cl_y2 + 1.0}]
    bpamp_path metal4 $x [expr {$y2 - 0.4}] $x $y
    bpamp_via via3 $x $y
    bpamp_path metal3 $x $y $x [dict get $track vout]
    bpamp_via via3 $x [dict get $track vout]
    lassign [bpamp_centre ota vout] ota_x ota_y
    # The track spans every drop onto it: CL's, the OTA's, array n's c2
    # column and the pseudo-resistor cell's, wherever the upper row sits.
    lassign [bpamp_centre pseudo vout] pseudo_vout_x -
    set ends [list $x $ota_x [dict get $column voutn] [expr {$pseudo_vout_x - 0.8}]]
    bpamp_path metal4 [tcl::mathfunc::min {*}$ends] [dict get $track vout] \
        [tcl::mathfunc::max {*}$ends] [dict get $track vout]
    bpamp_via via3 $ota_x [dict get $track vout]
    bpamp_path metal3 $ota_x [dict get $track vout] $ota_x $ota_y

    # CHANNEL SPANS
    lassign [bpamp_box cap_p outline] - cap_p_x1 - cap_p_x2 -
    lassign [bpamp_box cap_n outline] - cap_n_x1 - cap_n_x2 -
    lassign [bpamp_box pseudo vref] - x1 - x2 -
    bpamp_path metal4 [dict get $column vrefp] [dict get $track vref] [expr {($x1 + $x2) / 2.0 + 0.8}] [dict get $track vref]
    set vdd_x [expr {$cl_x2 + 5.5}]
    lassign [bpamp_box pseudo vdd] - x1 - x2 -
    bpamp_path metal4 [expr {($x1 + $x2) / 2.0}] [dict get $track vdd] $vdd_x [dict get $track vdd] \
        $vdd_x [expr {$channel_y1 - 1.0}]
    bpamp_via via4 $vdd_x [expr {$channel_y1 - 1.0}]
    ::draw::rect metal4 [expr {$left_x + 0.5}] [expr {[dict get $track vss] - 1.0}] $ota_x2 \
        [expr {[dict get $track vss] + 1.0}]

    # SUPPLY RAILS
    # vss on metal4 and vdd on metal5 under the lower row. vss drops to it
    # at both ends of the channel, vdd on metal5 between CL and the OTA.
    ::draw::rect metal4 [expr {$left_x + 0.5}] [expr {$rail_vss - 1.0}] $ota_x2 [expr {$rail_vss + 1.0}]
    ::draw::rect metal4 [expr {$left_x + 0.5}] $rail_vss [expr {$left_x + 2.5}] [dict get $track vss]
    ::draw::rect metal4 [expr {$ota_x2 - 2.0}] $rail_vss $ota_x2 [dict get $track vss]
    bpamp_path metal5 $vdd_x [expr {$channel_y1 - 1.0}] $vdd_x $rail_vdd
    lassign [bpamp_centre ota vdd] ota_vdd_x -
    bpamp_path metal5 $vdd_x $rail_vdd [expr {$ota_vdd_x + 1.0}] $rail_vdd

    # CL's bottom plates
    lassign [bpamp_box cload vss] - x1 y1 x2 y2
    set x [expr {$cl_x2 + 1.6}]
    set y [expr {($y1 + $y2) / 2.0}]
    bpamp_path metal3 $x2 $y $x $y $x $rail_vss
    bpamp_via via3 $x $rail_vss

    # RESISTORS TO OTA
    # Each net leaves the resistors on metal2, crosses the gap on metal3 in
    # its own column and enters the OTA on metal2.
    lassign [bpamp_box resistors outline] - - - r_x2 -
    set column_x [expr {$r_x2 + 1.2}]
    foreach net {ncd repdeg degp degn pcd vdd} {
        lassign [bpamp_centre resistors $net] x y
        bpamp_path metal2:0.28 $x $y $column_x $y
        bpamp_via via2 $column_x $y
        if {$net eq "vdd"} {
            bpamp_path metal3 $column_x $y $column_x $rail_vdd
            bpamp_stack metal3 metal5 $column_x $rail_vdd 1.0 0
        } else {
            lassign [bpamp_centre ota $net] ota_x ota_y
            bpamp_path metal3 $column_x $y $column_x $ota_y
            bpamp_via via2 $column_x $ota_y
            bpamp_path metal2 $column_x $ota_y $ota_x $ota_y
        }
        set column_x [expr {$column_x + 1.4}]
    }
    lassign [bpamp_centre resistors vss] x y
    bpamp_path metal2:0.3 $x $y $x $rail_vss
    bpamp_stack metal2 metal4 $x $rail_vss 0.8 0
    # The OTA's vss steps up to the right, or to the left where its ibias
    # pin, which runs down past the rails on metal3, lies just to the right.
    lassign [bpamp_centre ota vss] x y
    lassign [bpamp_centre ota ibias] ibias_x -
    bpamp_path metal2 $x $y $x $rail_vss
    bpamp_stack metal2 metal4 $x $rail_vss [expr {$ibias_x > $x && $ibias_x - $x < 2.0 ? -0.8 : 0.8}] 0
    lassign [bpamp_centre ota vdd] x y
    bpamp_path metal3 $x $y $x $rail_vdd
    bpamp_stack metal3 metal5 $x $rail_vdd 1.0 0
    lassign [bpamp_centre ota ibias] ibias_x ibias_y
    set bottom [expr {-$bpamp_rails + 0.3}]
    bpamp_path metal3 $ibias_x $ibias_y $ibias_x $bottom

    # PORTS
    lassign [bpamp_centre cap_p c1] x y
    bpamp_label vinp metal3 $x $y
    lassign [bpamp_centre cap_n c1] x y
    bpamp_label vinn metal3 $x $y
    bpamp_label vout metal4 [dict get $column voutn] [dict get $track vout]
    bpamp_label vref metal4 [dict get $column vrefp] [dict get $track vref]
    bpamp_label ibias metal3 $ibias_x $bottom
    bpamp_label reset metal2 $reset_x $reset_low
    bpamp_label vdd metal5 $ota_vdd_x $rail_vdd
    bpamp_label vss metal4 [expr {$left_x + 1.5}] $rail_vss

    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "bpamp: outline %.2f x %.2f um, %.0f um2" [expr {($x2 - $x1) * 0.005}] \
        [expr {($y2 - $y1) * 0.005}] [expr {($x2 - $x1) * ($y2 - $y1) * 0.005 * 0.005}]]
}
