# SPACING
set ota_gap 0.34          ;# between the diffusions of neighbouring units
set ota_ring 0.6
set ota_clear 0.5         ;# from a ring to the devices inside it
set ota_well 0.3          ;# n-well beyond its n-tap ring
set ota_well_space 0.35   ;# p-tap to n-well
set ota_implant 0.125     ;# tap implant that Magic grows beyond the tap
set ota_slot 1.2          ;# pitch of the metal2 tracks over a row

set ota_sections {tail sink cascode mirror mirror_cascode bias degeneration cascode_bias mirror_bias}
set ota_channels {tail p sink n cascode n mirror p mirror_cascode p}

proc bpamp_ota_check {path sizes} {
    global ota_sections ota_channels
    ::arbuno::sizes::require $path $sizes $ota_sections
    set kit [::arbuno::kit::load sky130]
    set devices [dict get $kit devices]

    # DEVICE SECTIONS
    set ota [dict create]
    foreach {section channel} $ota_channels {
        set part [dict get $sizes $section]
        set flavour [dict get $part flavour]
        set allowed {}
        dict for {name device} $devices {
            if {[dict get $device type] eq $channel} {
                lappend allowed $name
            }
        }
        if {$flavour ni $allowed} {
            set kind [dict get {n "an n-channel" p "a p-channel"} $channel]
            error "$path: $section.flavour: $flavour is not $kind device of the kit ([join $allowed {, }])"
        }
        set fingers [::arbuno::sizes::whole $path $section.fingers [dict get $part fingers] 1]
        set defaults [sky130::sky130_fd_pr__${flavour}_defaults]
        set w [dict get $part w]
        set finger_w [dict get $part finger_w]
        set l [dict get $part l]
        if {abs($w - $fingers * $finger_w) > 1e-6} {
            error "$path: $section.w: $w um is not $fingers fingers of $finger_w um"
        }
        if {$finger_w < [dict get $defaults wmin]} {
            error "$path: $section.finger_w: $finger_w um is under the kit's minimum width of [dict get $defaults wmin] um for $flavour"
        }
        if {$l < [dict get $defaults lmin]} {
            error "$path: $section.l: $l um is under the kit's minimum length of [dict get $defaults lmin] um for $flavour"
        }
        dict set ota $section [dict create flavour $flavour w [expr {double($w) / $fingers}] l $l fingers $fingers]
    }

    set sink_fingers [dict get $ota sink fingers]
    if {$sink_fingers % 2 != 0} {
        error "$path: sink.fingers: $sink_fingers fingers cannot make a common centroid in one row, which needs an even count"
    }

    # DERIVED DEVICES
    # The counts are the netlist's own, and each size below is derived from
    # them as arbuno/netlist.tcl derives it
    set counts [::arbuno::sizes::counts $path $sizes]
    set scale [dict get $counts cascode_scale]
    set tail_fingers [dict get $counts tail_fingers]
    dict set ota tail_fingers $tail_fingers
    dict set ota tail_per_unit [expr {$tail_fingers % 2 == 0 ? 2 : 1}]
    dict set ota tail_one [dict create flavour [dict get $ota tail flavour] \
        w [expr {[dict get $sizes tail w] / double($tail_fingers)}] l [dict get $sizes tail l]]
    dict set ota diode [dict create flavour [dict get $ota cascode flavour] \
        w [expr {[dict get $sizes cascode w] / double([dict get $counts cascode_fingers])}] \
        l [expr {[dict get $sizes cascode l] * $scale}]]
    dict set ota pcd [dict create flavour [dict get $ota mirror_cascode flavour] \
        w [expr {[dict get $sizes mirror_cascode w] / double([dict get $counts mirror_cascode_fingers])}] \
        l [expr {[dict get $sizes mirror_cascode l] * $scale}]]
    dict set ota stack [dict get $counts replica_stack]
    set reference [dict get $kit bias reference]
    dict set ota reference [dict create flavour [dict get $reference device] \
        w [dict get $reference w] l [dict get $reference l]]
    dict set ota channels [dict map {name device} $devices {dict get $device type}]
    return $ota
}

# Order of the sinks' units along their row, A for XSINKP and B for XSINKN.
# Repeats of A B B A give both sides one centroid.
proc bpamp_ota_sink_order {count} {
    set order {}
    for {set index 0} {$index < $count / 2} {incr index} {
        lappend order A B B A
    }
    return $order
}

# Order of the top mirror's units. An odd count starts with A B, which
# leaves the two centroids one unit apart for one finger a side and closer
# for more.
proc bpamp_ota_mirror_order {count} {
    set order [expr {$count % 2 ? {A B} : {}}]
    for {set index 0} {$index < $count / 2} {incr index} {
        lappend order A B B A
    }
    return $order
}

# One generated unit and the measures that the routing needs, in um from
# the unit's origin. Strips are the x of each source and drain column.
# diffcov 20 puts contacts over a fifth of each column, as in the input pair:
# the currents are microamperes, and every cut is a node of the extraction.
proc bpamp_ota_shape {top section device channel w l nf} {
    set unit [::draw::device $top sky130_fd_pr__$device \
        w $w l $l nf $nf guard 0 full_metal 1 diffcov 20 topc 1 botc 0]
    lassign [::draw::extent $unit ${channel}diff] diff_x1 diff_y1 diff_x2 diff_y2
    lassign [::draw::extent $unit ${channel}diffc] contact_x1 - contact_x2 -
    lassign [::draw::extent $unit polycont] pad_x1 - pad_x2 -
    lassign [::draw::extent $unit metal1] - - - metal_y2
    lassign [::draw::extent $unit poly] - poly_y1 - poly_y2
    set strips {}
    set pitch [expr {($contact_x2 - $contact_x1 - 0.17) / $nf}]
    for {set index 0} {$index <= $nf} {incr index} {
        lappend strips [expr {$contact_x1 + 0.085 + $index * $pitch}]
    }
    return [dict create cell $unit section $section w $w diff_x1 $diff_x1 diff_y1 $diff_y1 \
        diff_x2 $diff_x2 diff_y2 $diff_y2 pad_x1 $pad_x1 pad_x2 $pad_x2 metal_y2 $metal_y2 \
        poly_y1 $poly_y1 poly_y2 $poly_y2 strips $strips]
}

# Places units from left to right with the first diffusion starting at x.
# Each entry is the unit's name, shape, the net of each strip and the gate.
proc bpamp_ota_row {shapes entries x y} {
    global ota_gap
    set units {}
    foreach entry $entries {
        lassign $entry name kind nets gate
        set shape [dict get $shapes $kind]
        set origin [expr {$x - [dict get $shape diff_x1]}]
        ::draw::place [dict get $shape cell] $origin $y $name
        set strips [lmap strip [dict get $shape strips] {expr {$origin + $strip}}]
        lappend units [dict create name $name kind $kind x $origin y $y strips $strips nets $nets gate $gate]
        set x [expr {$origin + [dict get $shape diff_x2] + $ota_gap}]
    }
    return $units
}

proc bpamp_ota_right {shapes units} {
    set unit [lindex $units end]
    return [expr {[dict get $unit x] + [dict get $shapes [dict get $unit kind] diff_x2]}]
}

# Gate bars, ties and jumpers of units at one height. A strip on the supply
# runs down to the ring (tie "down y") or sideways to it (tie "right x"), a
# strip on the gate's net runs up to the bar, and facing strips of one net
# are joined. Returns the bars and the strips that still need a via.
proc bpamp_ota_wire {shapes units supply tie} {
    set bars {}
    set current {}
    foreach unit $units {
        set shape [dict get $shapes [dict get $unit kind]]
        set x [dict get $unit x]
        set gate [dict get $unit gate]
        set x1 [expr {$x + [dict get $shape pad_x1] - 0.012}]
        set x2 [expr {$x + [dict get $shape pad_x2] + 0.012}]
        foreach strip [dict get $unit strips] net [dict get $unit nets] {
            if {$net eq $gate} {
                set x1 [expr {min($x1, $strip - 0.115)}]
                set x2 [expr {max($x2, $strip + 0.115)}]
            }
        }
        set y2 [expr {[dict get $unit y] + [dict get $shape metal_y2]}]
        if {$current ne {} && [lindex $current 0] eq $gate && $gate ne $supply} {
            lset current 2 $x2
        } else {
            if {$current ne {}} {
                lappend bars $current
            }
            set current [list $gate $x1 $x2 [expr {$y2 - 0.23}] $y2]
        }
    }
    lappend bars $current
    foreach bar $bars {
        lassign $bar - x1 x2 y1 y2
        ::draw::rect metal1 $x1 $y1 $x2 $y2
    }

    set vias {}
    set joined {}
    set previous {}
    foreach unit $units {
        set shape [dict get $shapes [dict get $unit kind]]
        set y [dict get $unit y]
        set diff_y1 [expr {$y + [dict get $shape diff_y1]}]
        set diff_y2 [expr {$y + [dict get $shape diff_y2]}]
        set middle [expr {($diff_y1 + $diff_y2) / 2.0}]
        foreach strip [dict get $unit strips] net [dict get $unit nets] {
            set optional 0
            if {$net eq [dict get $unit gate]} {
                ::draw::rect metal1 [expr {$strip - 0.115}] [expr {$diff_y2 - 0.1}] \
                    [expr {$strip + 0.115}] [expr {$y + [dict get $shape metal_y2] - 0.1}]
                set optional 1
            }
            if {$net eq $supply} {
                lassign $tie direction place
                if {$direction eq "down"} {
                    ::draw::rect metal1 [expr {$strip - 0.115}] $place [expr {$strip + 0.115}] [expr {$diff_y1 + 0.1}]
                } else {
                    ::draw::rect metal1 [expr {$strip - 0.115}] [expr {$middle - 0.2}] $place [expr {$middle + 0.2}]
                }
            } else {
                lappend vias [list $net $strip $diff_y1 $diff_y2 [dict get $shape section] [dict get $shape w] $optional]
            }
        }
        set first [lindex [dict get $unit nets] 0]
        if {$previous ne {} && [lindex $previous 0] eq $first && $first ne $supply} {
            set left [lindex $previous 1]
            set right [lindex [dict get $unit strips] 0]
            ::draw::rect metal1 [expr {$left - 0.115}] [expr {$middle - 0.25}] \
                [expr {$right + 0.115}] [expr {$middle + 0.25}]
            lappend joined $first
        }
        set previous [list [lindex [dict get $unit nets] end] [lindex [dict get $unit strips] end]]
    }
    return [list $bars $vias $joined]
}

# Heights of the metal2 tracks over a row, a slot for each net
proc bpamp_ota_slots {y diff_y1 nets} {
    global ota_slot
    set slots [dict create]
    foreach {net index} $nets {
        dict set slots $net [expr {$y + $diff_y1 + 0.75 + $index * $ota_slot}]
    }
    return $slots
}

# Extends the metal2 track of a net at height y to reach x
proc bpamp_ota_reach {tracks_name net y x} {
    upvar 1 $tracks_name tracks
    set key [format %.3f $y]
    if {[dict exists $tracks $key $net]} {
        lassign [dict get $tracks $key $net] x1 x2
        dict set tracks $key $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    } else {
        dict set tracks $key $net [list $x $x]
    }
}

# Via1 on each strip that a row's tracks serve, at the height of its net's
# slot. A strip too short for its slot stops the script.
proc bpamp_ota_vias {path tracks_name wired slots} {
    upvar 1 $tracks_name tracks
    lassign $wired - vias joined
    foreach via $vias {
        lassign $via net x diff_y1 diff_y2 section w optional
        if {![dict exists $slots $net]} {
            if {$optional || $net in $joined} continue
            error "$path: $section: net $net of the cell has no track in its row"
        }
        set y [dict get $slots $net]
        if {$y - 0.25 < $diff_y1 || $y + 0.25 > $diff_y2 - 0.1} {
            if {$section eq "reference"} {
                error "$path: sink.finger_w: the sink row's tracks miss the diffusion of the kit's bias reference, [format %g $w] um wide, beside it"
            }
            error "$path: $section.finger_w: [format %g $w] um fingers are too narrow for the tracks of their row"
        }
        ::draw::via via1 $x $y 0.26 0.5
        bpamp_ota_reach tracks $net $y $x
    }
}

# A gate bar's via up to the metal2 of its net, placed near the net's
# spine. Returns the height of that metal2.
proc bpamp_ota_link {path tracks_name bars net spine_x} {
    upvar 1 $tracks_name tracks
    foreach bar $bars {
        lassign $bar bar_net x1 x2 y1 y2
        if {$bar_net ne $net} continue
        set x [expr {max($x1 + 0.25, min($x2 - 0.25, $spine_x - 0.7))}]
        set y [expr {$y2 + 0.35}]
        ::draw::rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y2 + 0.6}]
        ::draw::via via1 $x $y 0.26 0.5
        bpamp_ota_reach tracks $net $y $x
        return $y
    }
    error "$path: routing: no gate bar of $net in its row"
}

proc bpamp_ota_draw {path sizes} {
    global ota_gap ota_ring ota_clear ota_well ota_well_space ota_slot ota_implant
    set ota [bpamp_ota_check $path $sizes]
    set channels [dict get $ota channels]

    # UNITS
    set shapes [dict create]
    foreach {kind section part nf} [list \
            tail tail [dict get $ota tail] [dict get $ota tail_per_unit] \
            tail_one tail [dict get $ota tail_one] 1 \
            mirror mirror [dict get $ota mirror] 1 \
            mirror_cascode mirror_cascode [dict get $ota mirror_cascode] 1 \
            pcd mirror_cascode [dict get $ota pcd] 1 \
            sink sink [dict get $ota sink] 1 \
            cascode cascode [dict get $ota cascode] 1 \
            diode cascode [dict get $ota diode] 1 \
            reference reference [dict get $ota reference] 1] {
        set device [dict get $part flavour]
        dict set shapes $kind [bpamp_ota_shape bpamp_ota $section $device [dict get $channels $device] \
            [dict get $part w] [dict get $part l] $nf]
    }

    # ROW CONTENTS
    set tail_units [expr {[dict get $ota tail_fingers] / [dict get $ota tail_per_unit]}]
    set tail_nets {}
    for {set index 0} {$index <= [dict get $ota tail_per_unit]} {incr index} {
        lappend tail_nets [expr {$index % 2 ? "tail" : "vdd"}]
    }
    set top_row [list [list DTAIL_1 tail_one {vdd vdd} vdd]]
    for {set index 1} {$index <= $tail_units} {incr index} {
        lappend top_row [list XTAIL_$index tail $tail_nets pbias]
    }
    lappend top_row {XPB_1 tail_one {vdd pbias} pbias} {XREPF_1 tail_one {vdd nsink} pbias} \
        {XNCF_1 tail_one {vdd ncas} pbias} {DTAIL_2 tail_one {vdd vdd} vdd}

    set mirror_row [list {DMIR_1 mirror {vdd vdd} vdd}]
    set count [dict create A 0 B 0]
    foreach side [bpamp_ota_mirror_order [dict get $ota mirror fingers]] {
        set device [dict get {A XMIRP B XMIRN} $side]
        set drain [dict get {A topp B topn} $side]
        dict incr count $side
        lappend mirror_row [list ${device}_[dict get $count $side] mirror [list vdd $drain] mirror]
    }
    lappend mirror_row {DMIR_2 mirror {vdd vdd} vdd}
    foreach {device nets} {XMCASP {topp mirror} XMCASN {topn vout}} {
        for {set index 1} {$index <= [dict get $ota mirror_cascode fingers]} {incr index} {
            lappend mirror_row [list ${device}_$index mirror_cascode $nets pcas]
        }
    }
    lappend mirror_row {XPCD_1 pcd {pcas pcd} pcas}

    set replica_row {{XNCD_1 diode {ncas ncd} ncas} {XREPC_1 diode {nsink rep0} ncas}}
    set stack [dict get $ota stack]
    set upper rep0
    for {set index 1} {$index <= $stack} {incr index} {
        set lower [expr {$index == $stack ? "repdeg" : "reps$index"}]
        lappend replica_row [list XREPS${index}_1 sink [list $upper $lower] nsink]
        set upper $lower
    }

    set sink_row [list {DSINK_1 sink {vss vss} vss}]
    set count [dict create A 0 B 0]
    set sink_order [bpamp_ota_sink_order [dict get $ota sink fingers]]
    foreach side $sink_order {
        set device [dict get {A XSINKP B XSINKN} $side]
        set nets [dict get {A {degp foldp} B {degn foldn}} $side]
        dict incr count $side
        lappend sink_row [list ${device}_[dict get $count $side] sink $nets nsink]
    }
    lappend sink_row {DSINK_2 sink {vss vss} vss}
    foreach {device nets} {XCASP {foldp mirror} XCASN {foldn vout}} {
        for {set index 1} {$index <= [dict get $ota cascode fingers]} {incr index} {
            lappend sink_row [list ${device}_$index cascode $nets ncas]
        }
    }
    set column {{XREF_1 reference {ibias vss} ibias} {XPBN_1 reference {pbias vss} ibias}
        {XPCN_1 reference {pcas vss} ibias}}

    # HEIGHTS
    # Rows from the bottom: sinks, then the mirror beside the replica, then
    # the tail. Each of the lower two has metal2 above its gate bars.
    set reach [dict create]
    foreach {row kinds} {sink {sink cascode} middle {mirror mirror_cascode pcd diode sink} top {tail tail_one}} {
        set low 0
        set high 0
        foreach kind $kinds {
            set low [expr {min($low, [dict get $shapes $kind poly_y1])}]
            set high [expr {max($high, [dict get $shapes $kind metal_y2], [dict get $shapes $kind poly_y2])}]
        }
        dict set reach $row [list $low $high]
    }
    set link_top 0.6
    set sink_y [expr {$ota_implant + $ota_ring + $ota_clear - [lindex [dict get $reach sink] 0]}]
    set sink_ring_y2 [expr {$sink_y + [lindex [dict get $reach sink] 1] + $link_top + $ota_clear + $ota_ring}]
    set mirror_ring_y1 [expr {$sink_ring_y2 + $ota_well_space + $ota_well}]
    set middle_y [expr {$mirror_ring_y1 + $ota_ring + $ota_clear - [lindex [dict get $reach middle] 0]}]
    set replica_ring_y2 [expr {$middle_y + [lindex [dict get $reach middle] 1] + $link_top + $ota_clear + $ota_ring}]
    set tail_ring_y1 [expr {$replica_ring_y2 + $ota_well_space + $ota_well}]
    set tail_y [expr {$tail_ring_y1 + $ota_ring + $ota_clear - [lindex [dict get $reach top] 0]}]
    set tail_ring_y2 [expr {$tail_y + [lindex [dict get $reach top] 1] + $ota_clear + $ota_ring}]
    set top_y [expr {$tail_ring_y2 + $ota_well}]

    # PLACEMENT
    set start [expr {$ota_ring + $ota_clear}]
    set top_units [bpamp_ota_row $shapes $top_row $start $tail_y]
    set mirror_units [bpamp_ota_row $shapes $mirror_row $start $middle_y]
    set mirror_ring_x2 [expr {[bpamp_ota_right $shapes $mirror_units] + $ota_clear + $ota_ring}]
    set replica_ring_x1 [expr {$mirror_ring_x2 + $ota_well + $ota_well_space}]
    set replica_units [bpamp_ota_row $shapes $replica_row [expr {$replica_ring_x1 + $ota_ring + $ota_clear}] $middle_y]
    set sink_units [bpamp_ota_row $shapes $sink_row $start $sink_y]

    # The bias reference units stand in a column after the cascodes, the
    # middle one on the row's centre line.
    set reference [dict get $shapes reference]
    set column_pitch [expr {[dict get $reference metal_y2] + $link_top + 0.25 - [dict get $reference poly_y1]}]
    set column_x [expr {[bpamp_ota_right $shapes $sink_units] + $ota_gap - [dict get $reference diff_x1]}]
    set column_units {}
    foreach entry $column offset {-1 0 1} {
        set x [expr {$column_x + [dict get $reference diff_x1]}]
        lappend column_units {*}[bpamp_ota_row $shapes [list $entry] $x [expr {$sink_y + $offset * $column_pitch}]]
    }
    set right_x [expr {max([bpamp_ota_right $shapes $top_units], [bpamp_ota_right $shapes $replica_units],
        [bpamp_ota_right $shapes $column_units]) + $ota_clear + $ota_ring}]
    set left_x [expr {-$ota_well}]

    set units [dict create]
    foreach unit [concat $top_units $mirror_units $replica_units $sink_units $column_units] {
        dict set units [dict get $unit name] $unit
    }

    # SPINES
    # Metal3 columns, one a net, that join its tracks in every row
    set middle_tail [dict get $units XTAIL_[expr {($tail_units + 1) / 2}] strips]
    set spines [dict create \
        foldp [dict get $units XSINKP_1 x] \
        foldn [dict get $units XSINKN_1 x] \
        mirror [expr {[dict get $units DMIR_2 x] - 1.0}] \
        vout [expr {[dict get $units DMIR_2 x] + 1.0}] \
        pcas [dict get $units XPCD_1 x] \
        nsink [dict get $units XREPC_1 x] \
        ncas [dict get $units XCASN_[dict get $ota cascode fingers] x] \
        pbias [expr {[lindex [dict get $units XPBN_1 strips] 0] + 1.2}] \
        tail [expr {([lindex $middle_tail 0] + [lindex $middle_tail 1]) / 2.0}]]
    set top_ports {tail foldp foldn vout}
    set left_ports {degp degn repdeg ncd pcd}

    # ROUTING
    # Nets that share a slot height run over different stretches of the row,
    # and the metal2 pass below stops where two of them would meet.
    set tracks [dict create]
    set tail_slots [bpamp_ota_slots $tail_y [dict get $shapes tail diff_y1] {tail 0 pbias 1 nsink 2 ncas 3}]
    set middle_slots [bpamp_ota_slots $middle_y [dict get $shapes mirror diff_y1] \
        {pcd 0 ncd 1 repdeg 2 topp 3 nsink 3 topn 4 ncas 4 mirror 5 pcas 5 vout 6}]
    set sink_slots [bpamp_ota_slots $sink_y [dict get $shapes sink diff_y1] \
        {degp 0 degn 1 foldp 2 foldn 3 pbias 3 mirror 4 vout 5 pcas 6}]

    set wired [bpamp_ota_wire $shapes $top_units vdd [list down [expr {$tail_ring_y1 + 0.3}]]]
    bpamp_ota_vias $path tracks $wired $tail_slots

    set wired [bpamp_ota_wire $shapes $mirror_units vdd [list down [expr {$mirror_ring_y1 + 0.3}]]]
    bpamp_ota_vias $path tracks $wired $middle_slots
    bpamp_ota_link $path tracks [lindex $wired 0] mirror [dict get $spines mirror]

    set wired [bpamp_ota_wire $shapes $replica_units vss {}]
    bpamp_ota_vias $path tracks $wired $middle_slots
    bpamp_ota_link $path tracks [lindex $wired 0] nsink [dict get $spines nsink]

    set wired [bpamp_ota_wire $shapes $sink_units vss [list down [expr {$ota_implant + 0.3}]]]
    bpamp_ota_vias $path tracks $wired $sink_slots
    bpamp_ota_link $path tracks [lindex $wired 0] nsink [dict get $spines nsink]
    bpamp_ota_link $path tracks [lindex $wired 0] ncas [dict get $spines ncas]

    set gate_vias {}
    foreach unit $column_units {
        set wired [bpamp_ota_wire $shapes [list $unit] vss [list right [expr {$right_x - 0.3}]]]
        bpamp_ota_vias $path tracks $wired $sink_slots
        set y [expr {[dict get $unit y] + [dict get $reference metal_y2]}]
        ::draw::rect metal1 [expr {$column_x - 0.2}] [expr {$y - 0.2}] [expr {$column_x + 0.2}] [expr {$y + $link_top}]
        ::draw::via via1 $column_x [expr {$y + 0.35}] 0.26 0.5
        lappend gate_vias [expr {$y + 0.35}]
    }

    # ibias leaves the column on a metal2 bar through the gate vias
    set ibias_y [expr {[lindex $gate_vias 0] - 0.8}]
    ::draw::rect metal2 [expr {$column_x - 0.25}] [expr {$ibias_y - 0.25}] \
        [expr {$column_x + 0.25}] [expr {[lindex $gate_vias end] + 0.25}]
    ::draw::via via2 $column_x $ibias_y 0.6 0.5
    ::draw::rect metal3 [expr {$column_x - 0.3}] 0 [expr {$column_x + 0.3}] [expr {$ibias_y + 0.25}]
    dict set spines ibias $column_x

    # METAL2 AND METAL3
    set extent [dict create ibias [list 0 [expr {$ibias_y + 0.25}]]]
    dict for {key nets} $tracks {
        dict for {net span} $nets {
            if {$net in $left_ports} {
                bpamp_ota_reach tracks $net $key [expr {$left_x + 0.3}]
                continue
            }
            # the mirror's drains reach their cascodes within the row
            if {$net in {topp topn}} continue
            if {![dict exists $spines $net]} {
                error "$path: routing: net $net has a track and no spine"
            }
            set x [dict get $spines $net]
            bpamp_ota_reach tracks $net $key $x
            ::draw::via via2 $x $key 0.6 0.5
            if {[dict exists $extent $net]} {
                lassign [dict get $extent $net] low high
                dict set extent $net [list [expr {min($low, $key - 0.25)}] [expr {max($high, $key + 0.25)}]]
            } else {
                dict set extent $net [list [expr {$key - 0.25}] [expr {$key + 0.25}]]
            }
        }
    }
    foreach net $top_ports {
        lassign [dict get $extent $net] low high
        dict set extent $net [list $low $top_y]
    }
    dict for {net span} $extent {
        if {$net eq "ibias"} continue
        set x [dict get $spines $net]
        ::draw::rect metal3 [expr {$x - 0.3}] [lindex $span 0] [expr {$x + 0.3}] [lindex $span 1]
    }
    dict for {key nets} $tracks {
        set spans [lsort -real -index 1 [lmap {net span} $nets {list $net {*}$span}]]
        set previous {}
        foreach span $spans {
            lassign $span net x1 x2
            if {$previous ne {} && $x1 - 0.3 < [lindex $previous 2] + 0.6} {
                error "$path: routing: tracks of [lindex $previous 0] and $net meet at y = $key"
            }
            ::draw::rect metal2 [expr {$x1 - 0.3}] [expr {$key - 0.25}] [expr {$x2 + 0.3}] [expr {$key + 0.25}]
            set previous $span
        }
    }
    foreach {net_a x_a} $spines {
        foreach {net_b x_b} $spines {
            if {[string compare $net_a $net_b] >= 0 || abs($x_a - $x_b) >= 1.0} continue
            lassign [dict get $extent $net_a] low_a high_a
            lassign [dict get $extent $net_b] low_b high_b
            if {$low_a < $high_b && $low_b < $high_a} {
                error "$path: routing: spines of $net_a and $net_b meet at x = $x_a"
            }
        }
    }

    # WELLS AND RINGS
    set mirror_well_x2 [expr {$mirror_ring_x2 + $ota_well}]
    ::draw::rect nwell $left_x [expr {$tail_ring_y1 - $ota_well}] [expr {$right_x + $ota_well}] $top_y
    ::draw::rect nwell $left_x [expr {$mirror_ring_y1 - $ota_well}] $mirror_well_x2 [expr {$tail_ring_y1 - $ota_well}]
    ::draw::ring nsubdiff nsubdiffcont 0 $tail_ring_y1 $right_x $tail_ring_y2
    ::draw::ring nsubdiff nsubdiffcont 0 $mirror_ring_y1 $mirror_ring_x2 [expr {$tail_ring_y1 + $ota_ring}]
    ::draw::ring psubdiff psubdiffcont 0 $ota_implant $right_x $sink_ring_y2
    ::draw::ring psubdiff psubdiffcont $replica_ring_x1 [expr {$sink_ring_y2 - $ota_ring}] $right_x $replica_ring_y2

    # SUPPLIES
    set ring_middle [expr {$mirror_ring_y1 + $ota_ring / 2}]
    ::draw::via via1 1.0 $ring_middle 0.4 0.4
    ::draw::rect metal2 0 [expr {$ring_middle - 0.25}] 1.3 [expr {$ring_middle + 0.25}]
    ::draw::via via2 0.3 $ring_middle 0.6 0.5
    ::draw::rect metal3 0 0 0.6 [expr {$ring_middle + 0.25}]
    set vss_x [::draw::ongrid [expr {$right_x / 2.0}]]
    ::draw::via via1 $vss_x [expr {$ota_implant + $ota_ring / 2}] 0.4 0.4
    ::draw::rect metal2 [expr {$vss_x - 0.4}] 0 [expr {$vss_x + 0.4}] [expr {$ota_implant + $ota_ring}]

    # PORTS
    foreach net {ibias tail foldp foldn vout degp degn repdeg ncd pcd vdd vss} {
        if {$net in $top_ports} {
            set x [dict get $spines $net]
            ::draw::pin $net metal3 [expr {$x - 0.3}] [expr {$top_y - 0.6}] [expr {$x + 0.3}] $top_y
        } elseif {$net in $left_ports} {
            set key [lindex [dict keys [dict filter $tracks script {key nets} {dict exists $nets $net}]] 0]
            if {$key eq ""} {
                error "$path: routing: port $net has no track to the left edge"
            }
            ::draw::pin $net metal2 $left_x [expr {$key - 0.25}] [expr {$left_x + 0.6}] [expr {$key + 0.25}]
        } elseif {$net eq "ibias"} {
            ::draw::pin $net metal3 [expr {$column_x - 0.3}] 0 [expr {$column_x + 0.3}] 0.6
        } elseif {$net eq "vdd"} {
            ::draw::pin $net metal3 0 0 0.6 0.6
        } else {
            ::draw::pin $net metal2 [expr {$vss_x - 0.4}] 0 [expr {$vss_x + 0.4}] 0.6
        }
    }

    set width [expr {$right_x + 2 * $ota_well}]
    puts [format "bpamp_ota: sinks D %s D, mirror D %s D, tail in %d units of %d, %.2f x %.2f um" \
        $sink_order [bpamp_ota_mirror_order [dict get $ota mirror fingers]] $tail_units \
        [dict get $ota tail_per_unit] $width $top_y]
}
