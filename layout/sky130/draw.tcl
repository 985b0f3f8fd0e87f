namespace eval ::draw {}

# Coordinates are in um. Magic's internal grid on sky130A is 5 nm, so every
# coordinate is rounded to it once here and nowhere else. No proc here may
# take the name of a Magic command: Magic finds its commands by the bare
# name only, so ::box fails and a ::draw::box would hide box.
proc ::draw::ongrid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc ::draw::area {x1 y1 x2 y2} {
    foreach name {x1 y1 x2 y2} {
        set $name [ongrid [set $name]]
    }
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc ::draw::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# A contact area centred on (x, y)
proc ::draw::via {type x y width height} {
    rect $type [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# A port label on metal, numbered in the order the ports are made in the
# cell. Each pin's layer and box are kept for the level above.
proc ::draw::pin {name layer x1 y1 x2 y2} {
    variable port_index
    set cell [cellname list self]
    if {![info exists port_index($cell)]} {
        set port_index($cell) 0
    }
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make [incr port_index($cell)]
    mark $name $layer $x1 $y1 $x2 $y2
}

# Keeps a named box of the cell being drawn, such as a spine or a ring,
# for the level above to connect to. Nothing is painted.
proc ::draw::mark {name layer x1 y1 x2 y2} {
    variable marks
    dict set marks([cellname list self]) $name [list $layer $x1 $y1 $x2 $y2]
}

# A kept box of a drawn cell: layer x1 y1 x2 y2
proc ::draw::marked {cell name} {
    variable marks
    if {![info exists marks($cell)] || ![dict exists $marks($cell) $name]} {
        error "cell $cell has no box named $name"
    }
    return [dict get $marks($cell) $name]
}

# Places one instance of a cell with its origin at (x, y). A name given
# becomes the instance's name, which Magic writes into the GDS, so a check
# can find each device's units there. Orientation h mirrors the cell left to
# right about its origin.
proc ::draw::place {cell x y {name ""} {orientation 0}} {
    box position [ongrid $x]um [ongrid $y]um
    set instance [getcell $cell $orientation child 0 0]
    if {$instance eq ""} {
        error "Magic placed no $cell at ($x, $y)"
    }
    if {$name ne ""} {
        select cell $instance
        identify $name
        select clear
        set instance $name
    }
    return $instance
}

# Generates one device with the kit's generator and returns the name of
# its cell. The instance that the generator leaves behind is deleted, so
# ::draw::place decides where every copy goes.
proc ::draw::device {top generator args} {
    box 0um 0um 0um 0um
    set before [cellname list children $top]
    magic::gencell sky130::$generator draw_probe {*}$args
    set cell ""
    foreach child [cellname list children $top] {
        if {$child ni $before} {
            set cell $child
        }
    }
    if {$cell eq ""} {
        error "the kit's generator $generator drew nothing"
    }
    select cell draw_probe
    delete
    select clear
    return $cell
}

# Bounding box of one layer in a cell, in um in the cell's own coordinates
proc ::draw::extent {cell layer} {
    set top [cellname list self]
    load $cell
    select top cell
    select area $layer
    set values [select bbox]
    select clear
    load $top
    # getcell places nothing until the reloaded cell is made the edit cell
    select top cell
    edit
    select clear
    # Magic answers a layer that the cell lacks with a box of one grid unit
    if {[llength $values] != 4 || [lindex $values 2] - [lindex $values 0] <= 1
            || [lindex $values 3] - [lindex $values 1] <= 1} {
        error "cell $cell has no $layer"
    }
    set result {}
    foreach value $values {
        lappend result [expr {$value * 0.005}]
    }
    return $result
}

# A strip of tap diffusion with its local interconnect and metal1 along the
# whole strip, and contacts 0.17 um long on a grid of 2 um along it, kept a
# strip's width plus 0.2 um from each end so that strips which cross or meet
# at a corner keep licon.2 and ct.2 between their contacts. A continuous row
# of contacts would add one extraction node for every cut to a supply or well
# net; a tap carries no current worth a second cut. A strip too short for the
# grid gets one contact in its middle.
proc ::draw::tap {diffusion contact x1 y1 x2 y2} {
    ::draw::rect $diffusion $x1 $y1 $x2 $y2
    ::draw::rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    ::draw::rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    set inset 0.215
    set pitch 2.0
    set size 0.17
    set along_x [expr {$x2 - $x1 >= $y2 - $y1}]
    if {$along_x} {
        lassign [list $x1 $x2 [expr {$y1 + $inset}] [expr {$y2 - $inset}] [expr {$y2 - $y1}]] a1 a2 c1 c2 width
    } else {
        lassign [list $y1 $y2 [expr {$x1 + $inset}] [expr {$x2 - $inset}] [expr {$x2 - $x1}]] a1 a2 c1 c2 width
    }
    set margin [expr {$width + 0.2}]
    set starts {}
    set first [expr {ceil(($a1 + $margin) / $pitch) * $pitch}]
    for {set a $first} {$a + $size <= $a2 - $margin + 1e-9} {set a [expr {$a + $pitch}]} {
        lappend starts $a
    }
    if {[llength $starts] == 0} {
        lappend starts [expr {round(($a1 + $a2 - $size) / 2.0 * 200) / 200.0}]
    }
    foreach a $starts {
        set b [expr {$a + $size}]
        foreach layer [list $contact mcon] {
            if {$along_x} {
                ::draw::rect $layer $a $c1 $b $c2
            } else {
                ::draw::rect $layer $c1 $a $c2 $b
            }
        }
    }
}

# A ring of such strips whose outer edge is the given box
proc ::draw::ring {diffusion contact x1 y1 x2 y2} {
    set width 0.6
    tap $diffusion $contact $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $diffusion $contact $x1 [expr {$y2 - $width}] $x2 $y2
    tap $diffusion $contact $x1 $y1 [expr {$x1 + $width}] $y2
    tap $diffusion $contact [expr {$x2 - $width}] $y1 $x2 $y2
}

# A MIM unit of the sizes' caparray section within the kit's generator range
proc ::draw::mim_unit {path cap} {
    set defaults [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    foreach {key least most} [list \
            unit_w [dict get $defaults wmin] [dict get $defaults wmax] \
            unit_l [dict get $defaults lmin] [dict get $defaults lmax]] {
        set value [dict get $cap $key]
        if {$value < $least || $value > $most} {
            error "$path: caparray.$key: $value um is outside the kit's range of $least to $most um for cap_mim_m3_1"
        }
    }
}
