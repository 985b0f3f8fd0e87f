#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
foreach part {kit tables sizes netlist} {
    source [file join $root arbuno $part.tcl]
}

proc header {cell {sources sizes.tcl}} {
    return "* $cell, written by designs/bpamp_sky130/write_cells.tcl from $sources; edit those, not this file\n"
}

# The schematics never come from the layout scripts, so LVS compares two
# descriptions made apart. The core cells are cut from the netlist that
# arbuno writes from the sizes and the kit file, each taking the devices
# whose names match its patterns. A net of the cell that another cell or a
# port of the amplifier also uses must be one of the cell's ports, and a
# port must be used inside the cell.
set cells {
    bpamp_ota {ibias tail foldp foldn vout degp degn repdeg ncd pcd vdd vss}
        {XTAIL XSINK* XCAS* XMIR* XMCAS* XREF XPBN XPCN XPB XREPF XNCF XREPC XREPS* XNCD XPCD}
    bpamp_resistors {degp degn repdeg ncd pcd vdd vss}
        {XRDEG* XRREP* XRNC* XRPC*}
    bpamp_pseudo {fgp fgn vout vref reset vdd vss}
        {XPR* XINV* XSW*}
    bpamp_cload {vout vss}
        {XCL_*}
}

proc split_cells {path amplifier cells} {
    set ports {vinp vinn vout vref ibias reset vdd vss}
    set devices {}
    foreach line [split $amplifier \n] {
        if {[string match X* $line]} {
            lappend devices $line
        }
    }

    # which cell each device goes to, and the nets each cell uses
    set owner [dict create]
    set nets [dict create]
    foreach line $devices {
        set name [lindex $line 0]
        set found ""
        foreach {cell cell_ports patterns} $cells {
            foreach pattern $patterns {
                if {[string match $pattern $name]} {
                    set found $cell
                    break
                }
            }
            if {$found ne ""} break
        }
        if {$found eq ""} {
            set found other
        }
        dict lappend owner $found $line
        foreach word [lrange $line 1 end] {
            if {[string first = $word] >= 0 || [string match sky130_* $word]} break
            dict set nets $found $word 1
        }
    }

    set texts [dict create]
    foreach {cell cell_ports patterns} $cells {
        if {![dict exists $owner $cell]} {
            error "$path: the amplifier has no device of $cell ([join $patterns {, }])"
        }
        set outside $ports
        dict for {other used} $nets {
            if {$other ne $cell} {
                lappend outside {*}[dict keys $used]
            }
        }
        set used [dict keys [dict get $nets $cell]]
        foreach net $used {
            if {$net in $outside && $net ni $cell_ports} {
                error "$path: net $net of $cell is used outside it and is not one of its ports"
            }
        }
        foreach net $cell_ports {
            if {$net ni $used} {
                error "$path: port $net of $cell is not used by any of its devices"
            }
        }
        set text [header $cell "sizes.tcl and the kit file"]
        append text ".subckt $cell [join $cell_ports]\n"
        foreach line [dict get $owner $cell] {
            append text "$line\n"
        }
        append text ".ends $cell\n"
        dict set texts $cell $text
    }
    return $texts
}

proc write_file {name text} {
    set partial $name.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $name
}

# The tests source this file for its procs alone.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # the folder whose sizes.tcl is read and written beside, by default this one
    set folder [expr {$argc > 0 ? [lindex $argv 0] : $here}]
    set path [file join $folder sizes.tcl]
    if {[catch {
        set sizes [::arbuno::sizes::read $path]
        set pair [dict get $sizes pair]
        set cap [dict get $sizes caparray]
        set fingers [::arbuno::sizes::whole $path pair.fingers [dict get $pair fingers] 1]
        foreach key {c1 c2 cw} {
            set count($key) [::arbuno::sizes::whole $path caparray.$key [dict get $cap $key] 1]
        }

        # INPUT PAIR
        # One instance a side. With nf the kit's model gives the same current as
        # the fingers drawn one by one, and its mismatch scales with the whole
        # area, which m= would not do.
        set device sky130_fd_pr__[dict get $pair flavour]
        set size "w=[dict get $pair w] l=[dict get $pair l] nf=$fingers"
        set text [header bpamp_pair]
        append text ".subckt bpamp_pair g1 g2 d1 d2 s sub\n"
        append text "XM1 d1 g1 s s $device $size\n"
        append text "XM2 d2 g2 s s $device $size\n"
        append text ".ends bpamp_pair\n"
        write_file [file join $folder bpamp_pair.spice] $text

        # CAPACITOR ARRAY
        # One instance a unit, so each unit draws its own mismatch.
        set unit "w=[dict get $cap unit_w] l=[dict get $cap unit_l]"
        set text [header bpamp_caparray]
        append text ".subckt bpamp_caparray fg c1 c2 cw gnd\n"
        foreach key {c1 c2 cw} {
            append text "* [string toupper $key]\n"
            for {set index 1} {$index <= $count($key)} {incr index} {
                append text "X[string toupper $key]_$index fg $key sky130_fd_pr__cap_mim_m3_1 $unit\n"
            }
        }
        append text ".ends bpamp_caparray\n"
        write_file [file join $folder bpamp_caparray.spice] $text

        # CELLS OF THE CORE
        set kit [::arbuno::kit::load [dict get $sizes kit]]
        set amplifier [::arbuno::netlist::text $sizes $kit ""]
        dict for {cell text} [split_cells $path $amplifier $cells] {
            write_file [file join $folder $cell.spice] $text
        }
    } message]} {
        puts stderr "write_cells: $message"
        exit 1
    }
}
