source [file join [file dirname [info script]] number.tcl]

namespace eval ::arbuno::tables {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable columns {device l vds vgs id_w gm_id gds_id cgg_w vdsat vth sth_w sfl_w}
    variable pseudo_columns {device w l g_ch_s g_j_s}
    variable switch_columns {device w l vsg g_s vth qd_c cov_f}
    variable switch_quantities {gds vth qd cgdo}
}

# Grid values from first, last and step, counted in whole steps so that the
# list is the same on every machine.
proc ::arbuno::tables::grid {first last step} {
    set count [expr {int(round((double($last) - $first) / $step))}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.4g [expr {$first + $index * $step}]]
    }
    return $values
}

proc ::arbuno::tables::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set to a folder"
    }
    return $::env(PDK_ROOT)
}

# Instance parameters of one device, lengths in um
proc ::arbuno::tables::geometry {kit device w l fingers} {
    set scale [dict get $kit scale]
    set text "w=[format %.6g [expr {$w * $scale}]] l=[format %.6g [expr {$l * $scale}]]"
    append text " [dict get $kit fingers_parameter]=$fingers"
    if {[dict exists $device diffusion_l]} {
        set side [dict get $device diffusion_l]
        set finger_w [expr {double($w) / $fingers}]
        set drains [expr {($fingers + 1) / 2}]
        set sources [expr {($fingers + 2) / 2}]
        append text [format " ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            [expr {$drains * $finger_w * $side}] [expr {$sources * $finger_w * $side}] \
            [expr {2 * $drains * ($finger_w + $side)}] [expr {2 * $sources * ($finger_w + $side)}]]
    }
    return $text
}

proc ::arbuno::tables::internal {kit index model} {
    set prefix [dict get $kit internal]
    return "$prefix.x$index.$prefix$model"
}

# One row of the instance list: index, device name, L and VDS
proc ::arbuno::tables::instances {kit} {
    set list {}
    set index 0
    dict for {name device} [dict get $kit devices] {
        foreach l [dict get $device lengths] {
            foreach vds [dict get $kit vds] {
                lappend list [list [incr index] $name $l $vds]
            }
        }
    }
    return $list
}

# DECK OF ONE CORNER
# Every device of the grid hangs on its own drain source. A chain of
# current-controlled sources adds their drain currents, so one noise
# analysis at 1 Hz gives every generator of every device at once.
proc ::arbuno::tables::deck {kit corner} {
    set pdk [pdk_root]
    set section [dict get [dict get $kit sections] [dict get $corner process]]
    set lines {}
    lappend lines "* arbuno tables, kit [dict get $kit name], corner [dict get $corner name]"
    lappend lines ".lib \"[file join $pdk [dict get $kit models]]\" $section"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option gmin=1e-24"
    lappend lines "vgn gn 0 [lindex [dict get $kit vgs] 0] ac 1"
    lappend lines "egp gp 0 gn 0 -1"

    set previous 0
    foreach instance [instances $kit] {
        lassign $instance index name l vds
        set device [dict get $kit devices $name]
        set fingers [dict get $device fingers]
        set w [expr {[dict get $device finger_w] * $fingers}]
        if {[dict get $device type] eq "n"} {
            set gate gn
            set drain $vds
        } else {
            set gate gp
            set drain -$vds
        }
        lappend lines "vd$index d$index 0 $drain"
        lappend lines "x$index d$index $gate 0 0 [dict get $device model] [geometry $kit $device $w $l $fingers]"
        lappend lines "h$index o$index [expr {$previous == 0 ? 0 : "o$previous"}] vd$index 1"
        set previous $index
    }
    set output o$previous

    set pseudo [dict get $kit pseudo]
    set device [dict get $kit devices [dict get $pseudo device]]
    set index 0
    foreach l [dict get $pseudo lengths] {
        incr index
        set shape [geometry $kit $device [dict get $pseudo w] $l 1]
        lappend lines "xpa$index m$index m$index 0 0 [dict get $device model] $shape"
        lappend lines "xpb$index m$index m$index 0 0 [dict get $device model] $shape"
    }

    # Each reset-switch length with drain, source and body at 0 V, so that
    # it sits at zero drain-source voltage with the grid's gate voltage
    set switch_vectors {}
    if {[dict exists $kit switch]} {
        variable switch_quantities
        set switch [dict get $kit switch]
        set device [dict get $kit devices [dict get $switch device]]
        set gate [expr {[dict get $device type] eq "n" ? "gn" : "gp"}]
        set index 0
        foreach l [dict get $switch lengths] {
            incr index
            lappend lines "xs$index 0 $gate 0 0 [dict get $device model] [geometry $kit $device [dict get $switch w] $l 1]"
            foreach quantity $switch_quantities {
                lappend switch_vectors "@[internal $kit s$index [dict get $device model]]\[[dict get $kit op $quantity]\]"
            }
        }
    }

    lappend lines ".control"
    lappend lines "set noaskquit"
    set pseudo_vectors {}
    set index 0
    foreach l [dict get $pseudo lengths] {
        incr index
        foreach half {a b} {
            set name [internal $kit p$half$index [dict get $device model]]
            foreach quantity {gm gds gbd} {
                lappend pseudo_vectors "@$name\[[dict get $kit op $quantity]\]"
            }
        }
    }
    lappend lines "op"
    lappend lines "echo arbuno pseudo"
    lappend lines "print [join $pseudo_vectors]"

    set op_vectors {}
    foreach instance [instances $kit] {
        lassign $instance index name
        set model [dict get $kit devices $name model]
        foreach quantity {id gm gds vth vdsat cgg} {
            lappend op_vectors "@[internal $kit $index $model]\[[dict get $kit op $quantity]\]"
        }
    }
    lappend lines "foreach vgs [join [grid {*}[dict get $kit vgs]]]"
    lappend lines "  alter vgn dc = \$vgs"
    lappend lines "  op"
    lappend lines "  echo arbuno point \$vgs"
    lappend lines "  print [join $op_vectors]"
    if {[llength $switch_vectors] > 0} {
        lappend lines "  print [join $switch_vectors]"
    }
    lappend lines "  noise v($output) vgn lin 1 1 1 1"
    lappend lines "  print all"
    lappend lines "  destroy all"
    lappend lines "end"
    lappend lines "echo arbuno end"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

proc ::arbuno::tables::spiceinit {kit} {
    set lines {"set num_threads=1" "set ngbehavior=hsa"}
    if {[dict exists $kit osdi]} {
        foreach file [dict get $kit osdi] {
            lappend lines "osdi '[file join [pdk_root] $file]'"
        }
    }
    return [join $lines \n]\n
}

# READING NGSPICE'S OUTPUT
# Every value printed as "name = number". A line that looks like a value
# but does not parse stops the table, as does a missing point or device.
proc ::arbuno::tables::values {text} {
    set points {}
    set pseudo {}
    set current ""
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^arbuno point (\S+)$} $line - vgs]} {
            set current $vgs
            dict set points $vgs {}
        } elseif {$line eq "arbuno pseudo"} {
            set current pseudo
        } elseif {$line eq "arbuno end"} {
            set ended 1
            set current ""
        } elseif {$current ne "" && [regexp {^(\S+) =(.*)$} $line - name value]} {
            set value [string trim $value]
            if {[string tolower $value] in {nan -nan inf -inf}} {
                set value na
            } elseif {![::arbuno::number::finite $value]} {
                error "ngspice printed '$line'"
            }
            if {$current eq "pseudo"} {
                dict set pseudo $name $value
            } else {
                dict set points $current $name $value
            }
        }
    }
    if {!$ended} {
        error "ngspice stopped before the end of the sweep"
    }
    return [list $points $pseudo]
}

proc ::arbuno::tables::number {value} {
    if {$value eq "na"} { return na }
    format %.5g $value
}

proc ::arbuno::tables::per {value w} {
    expr {$value eq "na" ? "na" : $value / $w}
}

proc ::arbuno::tables::rows {kit corner text} {
    lassign [values $text] points pseudo
    set thermal [dict get $kit thermal]
    set flicker [dict get $kit flicker]
    set rows {}
    set expected [grid {*}[dict get $kit vgs]]
    if {[dict keys $points] ne $expected} {
        error "ngspice gave the points [dict keys $points], not the grid"
    }

    # Squared densities of each device: total, channel thermal, and all
    # but flicker. A kit may print two flicker generators under one name.
    set separator [dict get $kit noise_separator]
    set nodes {}
    foreach instance [instances $kit] {
        lassign $instance index name
        dict set nodes $index [internal $kit $index [dict get $kit devices $name model]]
    }
    set pattern [format {^onoise\%s\w\.x(\d+)\.} $separator]
    set noise {}
    dict for {vgs point} $points {
        dict for {key value} $point {
            if {![regexp $pattern $key - index] || ![dict exists $nodes $index]} continue
            set total_key "onoise$separator[dict get $nodes $index]"
            if {[dict exists $noise $vgs $total_key]} {
                lassign [dict get $noise $vgs $total_key] total sum_thermal sum_other
            } else {
                lassign {0.0 0.0 0.0} total sum_thermal sum_other
            }
            if {$value eq "na"} {
                dict set noise $vgs $total_key {na na na}
                continue
            }
            if {$total eq "na"} continue
            set square [expr {$value * $value}]
            if {$key eq $total_key} {
                set total $square
            } elseif {[string first $total_key$separator $key] == 0} {
                set generator [string range $key [string length $total_key$separator] end]
                if {$generator in $thermal} {
                    set sum_thermal [expr {$sum_thermal + $square}]
                }
                if {$generator ni $flicker} {
                    set sum_other [expr {$sum_other + $square}]
                }
            } else {
                continue
            }
            dict set noise $vgs $total_key [list $total $sum_thermal $sum_other]
        }
    }

    foreach instance [instances $kit] {
        lassign $instance index name l vds
        set device [dict get $kit devices $name]
        set model [dict get $device model]
        set node [internal $kit $index $model]
        set w [expr {[dict get $device finger_w] * [dict get $device fingers]}]
        foreach vgs $expected {
            set point [dict get $points $vgs]
            foreach quantity {id gm gds vth vdsat cgg} {
                set key "@$node\[[dict get $kit op $quantity]\]"
                if {![dict exists $point $key]} {
                    error "ngspice gave no $key at vgs $vgs"
                }
                set value [dict get $point $key]
                set $quantity [expr {$value eq "na" ? "na" : abs($value)}]
            }

            set key "onoise$separator$node"
            if {![dict exists $noise $vgs $key]} {
                error "ngspice gave no noise of $node at vgs $vgs"
            }
            lassign [dict get $noise $vgs $key] total sum_thermal sum_other

            # Below a few picoamperes the ratios are leakage, not the channel
            if {"na" in [list $id $gm $gds] || $id < 1e-12 || $gm <= 0} {
                set gm_id na
                set gds_id na
            } else {
                set gm_id [expr {$gm / $id}]
                set gds_id [expr {$gds / $id}]
            }
            if {$total eq "na"} {
                set sth_w na
                set sfl_w na
            } else {
                set sth_w [expr {$sum_thermal > 0 ? $sum_thermal / $w : "na"}]
                set flicker_part [expr {$total - $sum_other}]
                set sfl_w [expr {$flicker_part > 1e-6 * $total ? $flicker_part / $w : "na"}]
            }

            lappend rows [list $name $l $vds $vgs [number [per $id $w]] [number $gm_id] \
                [number $gds_id] [number [per $cgg $w]] [number $vdsat] [number $vth] \
                [number $sth_w] [number $sfl_w]]
        }
    }

    # Device a of each pair: its channel (gm + gds, drain and gate together
    # against the source, body on the source) and the junction of one of its
    # diffusions to the body (gbd), both at zero bias
    set pseudo_rows {}
    set table [dict get $kit pseudo]
    set model [dict get $kit devices [dict get $table device] model]
    set index 0
    foreach l [dict get $table lengths] {
        incr index
        set node [internal $kit pa$index $model]
        set measured {}
        foreach quantity {gm gds gbd} {
            set key "@$node\[[dict get $kit op $quantity]\]"
            if {![dict exists $pseudo $key]} {
                error "ngspice gave no $key"
            }
            dict set measured $quantity [expr {abs([dict get $pseudo $key])}]
        }
        set channel [expr {[dict get $measured gm] + [dict get $measured gds]}]
        if {$channel <= 0 || [dict get $measured gbd] <= 0} {
            error "the pseudo-resistor $node has no channel or no junction conductance"
        }
        lappend pseudo_rows [list [dict get $table device] [dict get $table w] $l [number $channel] \
            [number [dict get $measured gbd]]]
    }
    return [list $rows $pseudo_rows [switch_rows $kit $points]]
}

# Rows of the reset switch: its conductance at zero drain-source voltage,
# threshold, gate charge and overlap capacitance at each gate voltage, all
# as magnitudes. A kit without a switch gives none.
proc ::arbuno::tables::switch_rows {kit points} {
    variable switch_quantities
    if {![dict exists $kit switch]} {
        return {}
    }
    set switch [dict get $kit switch]
    set model [dict get $kit devices [dict get $switch device] model]
    set rows {}
    set index 0
    foreach l [dict get $switch lengths] {
        incr index
        set node [internal $kit s$index $model]
        dict for {vgs point} $points {
            set row [list [dict get $switch device] [dict get $switch w] $l $vgs]
            foreach quantity $switch_quantities {
                set key "@$node\[[dict get $kit op $quantity]\]"
                if {![dict exists $point $key] || [dict get $point $key] eq "na"} {
                    error "ngspice gave no $key at vgs $vgs"
                }
                lappend row [number [expr {abs([dict get $point $key])}]]
            }
            lappend rows $row
        }
    }
    return $rows
}

# WRITING AND RUNNING
proc ::arbuno::tables::header {kit corner} {
    set name [dict get $kit name]
    return "# generated by arbuno/tables.tcl (arbuno tables --kit $name), do not edit:\
ngspice, corner [dict get $corner name], process [dict get $corner process],\
[dict get $corner temp] C, supply [dict get $corner vdd] V, which the grid does not\
depend on, vds and vgs in V as magnitudes"
}

proc ::arbuno::tables::write_csv {path header columns rows} {
    set channel [open $path w]
    puts $channel $header
    puts $channel [join $columns ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

# Runs one ngspice job per corner in its own folder, at most jobs at once,
# and writes CORNER.csv, CORNER_pseudo.csv and, where the kit has a reset
# switch, CORNER_switch.csv into out.
proc ::arbuno::tables::build {kit out work jobs} {
    variable columns
    variable pseudo_columns
    file mkdir $out
    set pending [dict get $kit corners]
    set running {}
    set failures {}
    while {[llength $pending] > 0 || [dict size $running] > 0} {
        while {[llength $pending] > 0 && [dict size $running] < $jobs} {
            set corner [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set folder [file join $work [dict get $corner name]]
            file delete -force $folder
            file mkdir $folder
            set channel [open [file join $folder table.cir] w]
            puts -nonewline $channel [deck $kit $corner]
            close $channel
            set channel [open [file join $folder .spiceinit] w]
            puts -nonewline $channel [spiceinit $kit]
            close $channel
            set pipe [open "|[list sh -c "cd '$folder' && exec env PDK=[dict get $kit pdk] ngspice -b table.cir >table.log 2>table.err"]" r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::arbuno::tables::finished $pipe]
            dict set running $pipe [list $corner $folder]
        }
        vwait ::arbuno::tables::done
        set pipe $::arbuno::tables::done
        lassign [dict get $running $pipe] corner folder
        dict unset running $pipe
        fconfigure $pipe -blocking 1
        set status [catch {close $pipe} message]
        set name [dict get $corner name]
        if {$status} {
            lappend failures "$name: ngspice failed ($message), see [file join $folder table.log]"
            continue
        }
        set channel [open [file join $folder table.err] r]
        set errors [regexp -all -inline -line {^.*\y[Ee]rror\y.*$} [read $channel]]
        close $channel
        if {[llength $errors] > 0} {
            lappend failures "$name: ngspice reported [lindex $errors 0], see [file join $folder table.err]"
            continue
        }
        set channel [open [file join $folder table.log] r]
        set text [read $channel]
        close $channel
        if {[catch {rows $kit $corner $text} result]} {
            lappend failures "$name: $result, see [file join $folder table.log]"
            continue
        }
        lassign $result rows pseudo_rows switch_rows
        set header [header $kit $corner]
        write_csv [file join $out $name.csv] $header $columns $rows
        write_csv [file join $out ${name}_pseudo.csv] $header $pseudo_columns $pseudo_rows
        if {[dict exists $kit switch]} {
            variable switch_columns
            write_csv [file join $out ${name}_switch.csv] $header $switch_columns $switch_rows
        }
        puts "tables: [dict get $kit name] $name, [llength $rows] rows"
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

# ngspice writes to its log files, so the pipe only ever reaches its end
proc ::arbuno::tables::finished {pipe} {
    read $pipe
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set ::arbuno::tables::done $pipe
    }
}

proc ::arbuno::tables::command {arguments} {
    variable root
    set kit_name ""
    set out ""
    set jobs 0
    foreach {option value} $arguments {
        switch -- $option {
            --kit { set kit_name $value }
            --out { set out $value }
            --jobs { set jobs $value }
            default {
                puts stderr "usage: arbuno tables --kit KIT ?--out FOLDER? ?--jobs N?"
                return 2
            }
        }
    }
    if {$kit_name eq "" || [llength $arguments] % 2 != 0 || ![string is integer -strict $jobs]} {
        puts stderr "usage: arbuno tables --kit KIT ?--out FOLDER? ?--jobs N?"
        return 2
    }
    if {[catch {
        set kit [::arbuno::kit::load $kit_name]
        if {$out eq ""} { set out [file join $root tables $kit_name] }
        if {$jobs <= 0} { set jobs [processors] }
        build $kit $out [file join $root build runs tables $kit_name] $jobs
    } message]} {
        puts stderr "arbuno: $message"
        return 1
    }
    return 0
}

proc ::arbuno::tables::processors {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# READING A TABLE
# The lines below a written table's generator line and column list, which
# must be the generator's and the given columns.
proc ::arbuno::tables::data_lines {path columns} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot be read"
    }
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {![string match "# generated by arbuno/tables.tcl *" [lindex $lines 0]]} {
        error "$path: the first line does not name the generator"
    }
    if {[lindex $lines 1] ne [join $columns ,]} {
        error "$path: the second line is not the column list"
    }
    lrange $lines 2 end
}

# A table is kept as device -> l -> vds -> rows in order of vgs, each row a
# dict of the columns. "na" is kept as it stands, and a lookup that would
# use it stops.
# The data rows of a table as line number and row pairs, each row a dict
# of the columns. Every column but device must hold a number, or na where
# na is allowed.
proc ::arbuno::tables::rows_of {path columns {na 0}} {
    set rows {}
    set number 2
    foreach line [data_lines $path $columns] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] fields, not [llength $columns]"
        }
        set row {}
        foreach column $columns field $fields {
            if {$column ne "device" && !($na && $field eq "na") && ![::arbuno::number::finite $field]} {
                error "$path:$number: $column '$field' is not a number"
            }
            dict set row $column $field
        }
        lappend rows $number $row
    }
    return $rows
}

proc ::arbuno::tables::load {path} {
    variable columns
    foreach {number row} [rows_of $path $columns 1] {
        foreach key {l vds vgs id_w} {
            if {[dict get $row $key] eq "na"} {
                error "$path:$number: $key is not given"
            }
        }
        lappend slices([list [dict get $row device] [dict get $row l] [dict get $row vds]]) $row
    }
    if {[array size slices] == 0} {
        error "$path: no rows"
    }
    set table {}
    foreach key [lsort [array names slices]] {
        lassign $key device l vds
        set previous -Inf
        foreach row $slices($key) {
            if {[dict get $row vgs] <= $previous} {
                error "$path: $device l $l vds $vds: vgs does not rise"
            }
            set previous [dict get $row vgs]
        }
        dict set table $device $l $vds $slices($key)
    }
    return $table
}

# The table of a kit and corner, read once
# Folder of a kit's tables, where a command has named its own
proc ::arbuno::tables::folder {kit_name folder} {
    variable root
    variable folders
    if {$folder ne ""} {
        return $folder
    }
    if {[info exists folders($kit_name)]} {
        return $folders($kit_name)
    }
    return [file join $root tables $kit_name]
}

proc ::arbuno::tables::corner {kit_name corner {folder ""}} {
    variable cache
    set folder [folder $kit_name $folder]
    set path [file join $folder $corner.csv]
    if {![info exists cache($path)]} {
        set cache($path) [load $path]
    }
    return $cache($path)
}

# LOOKUP
# Interpolates every column of one device at one L and VDS, by vgs, by
# id_w (in its logarithm) or by gm_id. By gm_id the search runs over the
# rows above the peak of gm/ID, where it falls as vgs rises. L must be a
# table length. VDS between two table values is interpolated linearly.
proc ::arbuno::tables::lookup {table device l vds by value} {
    foreach name {l vds value} {
        if {![::arbuno::number::finite [set $name]]} {
            error "$device: $name '[set $name]' is not a finite decimal number"
        }
    }
    if {![dict exists $table $device]} {
        error "no device $device in the table"
    }
    set lengths [lsort -real [dict keys [dict get $table $device]]]
    set found ""
    foreach length $lengths {
        if {abs($length - $l) <= 1e-9 * $length} { set found $length }
    }
    if {$found eq ""} {
        error "$device: l $l is not a table length ([join $lengths {, }])"
    }
    set slices [dict get $table $device $found]
    set voltages [lsort -real [dict keys $slices]]
    if {$vds < [lindex $voltages 0] - 1e-12 || $vds > [lindex $voltages end] + 1e-12} {
        error "$device: vds $vds lies outside the table ([lindex $voltages 0] to [lindex $voltages end])" {} \
            [list ARBUNO TABLES OUTSIDE]
    }
    set lower [lindex $voltages 0]
    set upper $lower
    foreach voltage $voltages {
        if {$voltage <= $vds + 1e-12} { set lower $voltage }
    }
    foreach voltage [lreverse $voltages] {
        if {$voltage >= $vds - 1e-12} { set upper $voltage }
    }
    set low [slice_lookup [dict get $slices $lower] $device $found $lower $by $value]
    if {$upper == $lower} {
        return $low
    }
    set high [slice_lookup [dict get $slices $upper] $device $found $upper $by $value]
    return [blend $low $high [expr {($vds - $lower) / double($upper - $lower)}]]
}

# Currents and noise densities move by decades, so they are blended in
# their logarithm, and everything else linearly.
proc ::arbuno::tables::blend {low high fraction} {
    set row {}
    dict for {column first} $low {
        set second [dict get $high $column]
        if {$column eq "device"} {
            dict set row $column $first
        } elseif {$column in {id_w sth_w sfl_w} && $first > 0 && $second > 0} {
            dict set row $column [expr {$first * ($second / $first) ** $fraction}]
        } else {
            dict set row $column [expr {$first + $fraction * ($second - $first)}]
        }
    }
    return $row
}

proc ::arbuno::tables::slice_lookup {rows device l vds by value} {
    set where "$device l $l vds $vds"
    if {$by ni {vgs id_w gm_id}} {
        error "cannot look up by $by"
    }
    if {$by eq "gm_id"} {
        set peak 0
        set best -Inf
        set index 0
        foreach row $rows {
            set ratio [dict get $row gm_id]
            if {$ratio ne "na" && $ratio > $best} {
                set best $ratio
                set peak $index
            }
            incr index
        }
        set rows [lrange $rows $peak end]
    }
    set count [llength $rows]
    for {set index 0} {$index < $count - 1} {incr index} {
        set first [lindex $rows $index]
        set second [lindex $rows $index+1]
        set a [dict get $first $by]
        set b [dict get $second $by]
        if {$a eq "na" || $b eq "na"} continue
        if {($value - $a) * ($value - $b) <= 0 && $a != $b} {
            if {$by eq "id_w"} {
                set fraction [expr {log($value / $a) / log($b / $a)}]
            } else {
                set fraction [expr {($value - $a) / double($b - $a)}]
            }
            foreach row [list $first $second] {
                dict for {column field} $row {
                    if {$field eq "na"} {
                        error "$where: the table gives no $column near $by $value"
                    }
                }
            }
            return [blend $first $second $fraction]
        }
    }
    error "$where: $by $value lies outside the table" {} [list ARBUNO TABLES OUTSIDE]
}

# One pseudo-resistor device at zero bias, from CORNER_pseudo.csv, whose
# every row must hold positive numbers: a dict of
# its channel conductance g_ch and one diffusion's junction conductance g_j
proc ::arbuno::tables::pseudo_point {kit_name corner device w l {folder ""}} {
    variable pseudo_columns
    set folder [folder $kit_name $folder]
    set path [file join $folder ${corner}_pseudo.csv]
    set sizes {}
    set found {}
    foreach line [data_lines $path $pseudo_columns] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $pseudo_columns]} {
            error "$path: '$line' has [llength $fields] fields, not [llength $pseudo_columns]"
        }
        lassign $fields name width length channel junction
        foreach {what value} [list width $width length $length channel $channel junction $junction] {
            if {![::arbuno::number::finite $value] || $value <= 0} {
                error "$path: $what[expr {$what in {channel junction} ? " conductance" : ""}] '$value' is not a positive number"
            }
        }
        if {$name eq $device && abs($width - $w) < 1e-9 && abs($length - $l) < 1e-9} {
            set found [dict create g_ch $channel g_j $junction]
        }
        lappend sizes $name/$width/$length
    }
    if {$found ne ""} {
        return $found
    }
    error "$path: no pseudo-resistor $device w $w l $l (table: [join $sizes {, }])"
}

# The rows of one reset switch from CORNER_switch.csv, each a dict by
# column, in the table's order of vsg
proc ::arbuno::tables::switch_table {kit_name corner device w l {folder ""}} {
    variable switch_columns
    set folder [folder $kit_name $folder]
    set path [file join $folder ${corner}_switch.csv]
    set rows {}
    foreach {number row} [rows_of $path $switch_columns] {
        if {[dict get $row device] eq $device && abs([dict get $row w] - $w) < 1e-9
                && abs([dict get $row l] - $l) < 1e-9} {
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        error "$path: no switch $device w $w l $l"
    }
    return $rows
}

# The reset switch at one gate-source voltage: a dict of g_s, vth, qd_c and
# cov_f, with g_s blended in its logarithm and the rest linearly. The
# voltage must lie within the table's grid; "lowest" takes its first point.
proc ::arbuno::tables::switch_point {kit_name corner device w l vsg {folder ""}} {
    set rows [switch_table $kit_name $corner $device $w $l $folder]
    set path [file join [folder $kit_name $folder] ${corner}_switch.csv]
    if {$vsg eq "lowest"} {
        set vsg [dict get [lindex $rows 0] vsg]
    }
    if {![::arbuno::number::finite $vsg]} {
        error "$path: vsg '$vsg' is not a number"
    }
    for {set index 0} {$index < [llength $rows] - 1} {incr index} {
        set low [lindex $rows $index]
        set high [lindex $rows $index+1]
        set a [dict get $low vsg]
        set b [dict get $high vsg]
        if {$vsg >= $a - 1e-12 && $vsg <= $b + 1e-12 && $b > $a} {
            set fraction [expr {($vsg - $a) / ($b - $a)}]
            set point [dict create vsg $vsg]
            foreach column {g_s vth qd_c cov_f} {
                set first [dict get $low $column]
                set second [dict get $high $column]
                if {$column eq "g_s" && $first > 0 && $second > 0} {
                    dict set point $column [expr {$first * ($second / $first) ** $fraction}]
                } else {
                    dict set point $column [expr {$first + $fraction * ($second - $first)}]
                }
            }
            return $point
        }
    }
    error "$path: vsg $vsg lies outside the table" {} [list ARBUNO TABLES OUTSIDE]
}
