set pair_flavours {pfet_01v8 pfet_01v8_lvt}

proc bpamp_pair_check {path sizes} {
    global pair_flavours
    set pair [dict get $sizes pair]
    set flavour [dict get $pair flavour]
    if {$flavour ni $pair_flavours} {
        error "$path: pair.flavour: $flavour is not a p-channel device of the kit ([join $pair_flavours {, }])"
    }
    set defaults [sky130::sky130_fd_pr__${flavour}_defaults]
    set wmin [dict get $defaults wmin]
    set lmin [dict get $defaults lmin]

    set fingers [::arbuno::sizes::whole $path pair.fingers [dict get $pair fingers] 1]
    set w [dict get $pair w]
    set finger_w [dict get $pair finger_w]
    set l [dict get $pair l]
    if {$w < $wmin} {
        error "$path: pair.w: $w um is under the kit's minimum width of $wmin um for $flavour"
    }
    if {$finger_w < $wmin} {
        error "$path: pair.finger_w: $finger_w um is under the kit's minimum width of $wmin um for $flavour"
    }
    if {$l < $lmin} {
        error "$path: pair.l: $l um is under the kit's minimum length of $lmin um for $flavour"
    }
    set ratio [expr {double($w) / $finger_w}]
    if {abs($ratio - round($ratio)) > 1e-6} {
        error "$path: pair.w: $w um is no multiple of the finger width $finger_w um"
    }
    if {round($ratio) != $fingers} {
        error "$path: pair.fingers: $fingers fingers of $finger_w um do not make the $w um of pair.w"
    }

    # Units of a few fingers each, in an even number of rows and of columns,
    # so a checkerboard gives both devices the same centroid.
    set per_unit 0
    foreach candidate {4 2 1} {
        if {$fingers % $candidate == 0 && ($fingers / $candidate) % 2 == 0} {
            set per_unit $candidate
            break
        }
    }
    if {$per_unit == 0} {
        error "$path: pair.fingers: $fingers fingers cannot be split into an even number of units, which the common centroid needs"
    }
    dict set pair fingers $fingers
    dict set pair per_unit $per_unit
    return $pair
}

# Rows and columns of the checkerboard, both even. The squarest outline wins.
proc bpamp_pair_shape {units pitch_x pitch_y} {
    set best {}
    for {set rows 2} {$rows <= $units} {incr rows 2} {
        if {$units % $rows != 0} continue
        set columns [expr {$units / $rows}]
        if {$columns % 2 != 0} continue
        set width [expr {($columns + 2) * $pitch_x}]
        set height [expr {$rows * $pitch_y}]
        set skew [expr {max($width, $height) / min($width, $height)}]
        if {$best eq "" || $skew < [lindex $best 0]} {
            set best [list $skew $rows $columns]
        }
    }
    return [lrange $best 1 2]
}

# Height of a net's track in a row. Odd rows swap the tracks of the two
# devices, so over each pair of rows every net of one side has the same
# neighbours as its twin on the other: the drain track beside the gate
# tracks, and the gate track beside the n-tap strip.
proc bpamp_pair_track {track_y net row} {
    if {$row % 2 == 1} {
        set net [string map {1 2 2 1} $net]
    }
    return [dict get $track_y $net]
}

# Dummies at both ends of each row, and a checkerboard between them
proc bpamp_pair_role {row column last_column} {
    if {$column == 0 || $column == $last_column} {
        return dummy
    }
    return [expr {($row + $column) % 2 == 0 ? 1 : 2}]
}

proc bpamp_pair_draw {path sizes} {
    set pair [bpamp_pair_check $path $sizes]
    dict with pair {}

    # diffcov 20: each source and drain column gets contacts over a fifth
    # of the finger's width and metal1 over all of it. The pair's currents
    # are microamperes, and a full column of cuts would add an extraction
    # node for every cut to the source net.
    set unit [::draw::device bpamp_pair sky130_fd_pr__$flavour \
        w $finger_w l $l nf $per_unit guard 0 full_metal 1 diffcov 20 topc 1 botc 0]
    lassign [::draw::extent $unit pdiff] diff_x1 diff_y1 diff_x2 diff_y2
    lassign [::draw::extent $unit pdiffc] contact_x1 - contact_x2 -
    lassign [::draw::extent $unit polycont] pad_x1 pad_y1 pad_x2 pad_y2
    lassign [::draw::extent $unit metal1] - - - metal_y2
    lassign [::draw::extent $unit poly] - poly_y1 - -
    set strips {}
    set strip_pitch [expr {($contact_x2 - $contact_x1 - 0.17) / $per_unit}]
    for {set index 0} {$index <= $per_unit} {incr index} {
        lappend strips [expr {$contact_x1 + 0.085 + $index * $strip_pitch}]
    }

    # ROWS OF ONE UNIT
    set height [expr {$diff_y2 - $diff_y1}]
    set track_w 0.6
    set track_y [dict create \
        s [expr {$diff_y1 + 0.2 * $height}] \
        d1 [expr {$diff_y1 + 0.5 * $height}] \
        d2 [expr {$diff_y1 + 0.8 * $height}] \
        g1 [expr {$metal_y2 + 0.6}] \
        g2 [expr {$metal_y2 + 1.6}]]
    set row_top [expr {[dict get $track_y g2] + $track_w / 2}]

    # LU.3 wants an n-tap within 15 um of every p-diffusion, so each row
    # carries a tap strip above its gate tracks.
    set tap_y1 [expr {$row_top + 0.4}]
    set tap_y2 [expr {$tap_y1 + 0.6}]
    set pitch_x [expr {ceil(($diff_x2 - $diff_x1 + 0.6) * 100) / 100.0}]
    set pitch_y [expr {ceil(($tap_y2 - $poly_y1 + 0.5) * 100) / 100.0}]

    set units [expr {2 * $fingers / $per_unit}]
    lassign [bpamp_pair_shape $units $pitch_x $pitch_y] rows columns
    set last_column [expr {$columns + 1}]

    # UNITS
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        for {set column 0} {$column <= $last_column} {incr column} {
            set x [expr {$column * $pitch_x}]
            set device [bpamp_pair_role $row $column $last_column]
            ::draw::place $unit $x $y

            # source and drain strips
            set index 0
            foreach strip $strips {
                if {$device eq "dummy" || [incr index] % 2 == 1} {
                    set net s
                } else {
                    set net d$device
                }
                ::draw::via via1 [expr {$x + $strip}] [expr {$y + [bpamp_pair_track $track_y $net $row]}] 0.26 0.5
            }

            # gate pads
            if {$device eq "dummy"} {
                ::draw::rect metal1 [expr {$x + [lindex $strips 0] - 0.115}] [expr {$y + $metal_y2 - 0.23}] \
                    [expr {$x + [lindex $strips end] + 0.115}] [expr {$y + $metal_y2}]
                foreach strip $strips {
                    ::draw::rect metal1 [expr {$x + $strip - 0.115}] [expr {$y + $diff_y2 - 0.1}] \
                        [expr {$x + $strip + 0.115}] [expr {$y + $metal_y2 - 0.1}]
                }
            } else {
                ::draw::rect metal1 [expr {$x + $pad_x1 - 0.012}] [expr {$y + $metal_y2 - 0.23}] \
                    [expr {$x + $pad_x2 + 0.012}] [expr {$y + $metal_y2}]
                set stub_x [expr {$x + ($pad_x1 + $pad_x2) / 2.0}]
                set gy [expr {$y + [bpamp_pair_track $track_y g$device $row]}]
                ::draw::rect metal1 [expr {$stub_x - 0.2}] [expr {$y + $metal_y2 - 0.2}] \
                    [expr {$stub_x + 0.2}] [expr {$gy + 0.25}]
                ::draw::via via1 $stub_x $gy 0.4 0.5
            }
        }
    }

    # SPINES
    set left_x [expr {$diff_x1 - 0.6}]
    set right_x [expr {$last_column * $pitch_x + $diff_x2 + 0.6}]
    set spine_x [dict create \
        d1 [list [expr {$left_x - 1.0}] $left_x] \
        g1 [list [expr {$left_x - 2.0}] [expr {$left_x - 1.5}]] \
        d2 [list $right_x [expr {$right_x + 1.0}]] \
        g2 [list [expr {$right_x + 1.5}] [expr {$right_x + 2.0}]]]
    set well_x1 [expr {$left_x - 3.6}]
    set well_x2 [expr {$right_x + 3.6}]
    set well_y1 [expr {$poly_y1 - 2.0}]
    # A source track where a next row's would lie shields the top row's
    # upper gate track from the substrate beyond the well, as the next row
    # does for every other row.
    set shield_y [expr {$rows * $pitch_y + [dict get $track_y s]}]
    set well_y2 [expr {$shield_y + 1.6}]
    set ring_x1 [expr {$well_x1 + 0.3}]
    set ring_x2 [expr {$well_x2 - 0.3}]
    set ring_y1 [expr {$well_y1 + 0.3}]
    set ring_y2 [expr {$well_y2 - 0.3}]

    # Source tracks, the shield above the top row among them, each tied to
    # the ring at both ends
    set sources [list $shield_y]
    for {set row 0} {$row < $rows} {incr row} {
        lappend sources [expr {$row * $pitch_y + [dict get $track_y s]}]
    }
    foreach ty $sources {
        set y1 [expr {$ty - $track_w / 2}]
        set y2 [expr {$ty + $track_w / 2}]
        ::draw::rect metal2 [expr {$ring_x1 + 0.1}] $y1 [expr {$ring_x2 - 0.1}] $y2
        ::draw::rect via1 [expr {$ring_x1 + 0.15}] $y1 [expr {$ring_x1 + 0.45}] $y2
        ::draw::rect via1 [expr {$ring_x2 - 0.45}] $y1 [expr {$ring_x2 - 0.15}] $y2
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        foreach net {d1 d2 g1 g2} {
            set ty [expr {$y + [bpamp_pair_track $track_y $net $row]}]
            set y1 [expr {$ty - $track_w / 2}]
            set y2 [expr {$ty + $track_w / 2}]
            lassign [dict get $spine_x $net] sx1 sx2
            ::draw::rect metal2 [expr {min($sx1, $left_x)}] $y1 [expr {max($sx2, $right_x)}] $y2
            ::draw::rect via2 $sx1 $y1 $sx2 $y2
        }
    }
    set spine_y1 [dict get $track_y s]
    set spine_y2 [expr {($rows - 1) * $pitch_y + $row_top}]
    foreach net {d1 g1 d2 g2} {
        lassign [dict get $spine_x $net] sx1 sx2
        ::draw::rect metal3 $sx1 $spine_y1 $sx2 $spine_y2
        ::draw::mark ${net}_spine metal3 $sx1 $spine_y1 $sx2 $spine_y2
    }

    # WELL AND RINGS
    # The pair's own n-well, tied to the common source by an n-tap ring,
    # and a p-tap ring outside it for the substrate
    ::draw::rect nwell $well_x1 $well_y1 $well_x2 $well_y2
    ::draw::ring nsubdiff nsubdiffcont $ring_x1 $ring_y1 $ring_x2 $ring_y2
    # The top row gets its own strip too, so that its upper gate track sees
    # what every other row's does.
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        ::draw::tap nsubdiff nsubdiffcont $ring_x1 [expr {$y + $tap_y1}] $ring_x2 [expr {$y + $tap_y2}]
    }
    set sub_x1 [expr {$well_x1 - 1.5}]
    set sub_y1 [expr {$well_y1 - 1.5}]
    set sub_x2 [expr {$well_x2 + 1.5}]
    set sub_y2 [expr {$well_y2 + 1.5}]
    ::draw::ring psubdiff psubdiffcont $sub_x1 $sub_y1 $sub_x2 $sub_y2
    ::draw::mark s_ring metal1 $ring_x1 $ring_y1 $ring_x2 $ring_y2
    ::draw::mark sub_ring metal1 $sub_x1 $sub_y1 $sub_x2 $sub_y2

    # PORTS
    set mid_y [expr {($spine_y1 + $spine_y2) / 2.0}]
    foreach net {g1 g2 d1 d2} {
        lassign [dict get $spine_x $net] sx1 sx2
        ::draw::pin $net metal3 $sx1 [expr {$mid_y - 0.5}] $sx2 [expr {$mid_y + 0.5}]
    }
    ::draw::pin s metal1 [expr {$ring_x1 + 0.1}] $mid_y [expr {$ring_x1 + 0.5}] [expr {$mid_y + 0.4}]
    ::draw::pin sub metal1 [expr {$sub_x1 + 0.1}] $mid_y [expr {$sub_x1 + 0.5}] [expr {$mid_y + 0.4}]

    puts "bpamp_pair: $rows rows of $columns units of $per_unit fingers, dummies at both ends of each row"
}
