#!/usr/bin/env tclsh

set here [file normalize [file dirname [info script]]]
set runs [file join $here runs]
set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set c2 0.134e-12
set temperatures {-40 0 27 50 85}
set parallel 2

# RUN LIST
# name corner temperature gmin body
set jobs {}
foreach gmin {1e-12 1e-18 1e-24} {
    foreach temp $temperatures {
        lappend jobs [list zero_tt_${gmin}_$temp tt $temp $gmin zero_bias.cir]
    }
}
foreach corner {ss ff} {
    foreach temp $temperatures {
        lappend jobs [list zero_${corner}_1e-24_$temp $corner $temp 1e-24 zero_bias.cir]
    }
}
foreach gmin {1e-12 1e-18} {
    foreach temp {-40 27 85} {
        lappend jobs [list step_tt_${gmin}_$temp tt $temp $gmin step.cir]
    }
}
lappend jobs [list temp_check tt -40 1e-12 temp_check.cir]

# The wells deck runs in two frames with the same branch voltages: vref at
# 0.83 V over a grounded substrate, and everything shifted down by 0.83 V.
# The solver's tolerance on a node grows with its voltage, so only the
# shifted frame resolves the floating node, and it alone takes the tight
# tolerances. One tight run in the first frame shows that it fails there.
set tight ".option reltol=1e-6 vntol=1e-12 abstol=1e-22"
set well_cases {tt_27 tt 27 1.80 tt_85 tt 85 1.80 ss_hot ss 85 1.62 ff_hot ff 85 1.98}
set well_temperatures {tt_-40 tt -40 1.80 tt_0 tt 0 1.80 tt_50 tt 50 1.80}
foreach {case corner temp supply} $well_cases {
    foreach gmin {1e-22 1e-24} {
        lappend jobs [list wells_vref083_${case}_$gmin $corner $temp $gmin wells.cir \
            [list ".param supply=$supply shift=0"]]
    }
}
foreach {case corner temp supply} [concat $well_cases $well_temperatures] {
    foreach gmin {1e-22 1e-24} {
        lappend jobs [list wells_vref0_${case}_$gmin $corner $temp $gmin wells.cir \
            [list ".param supply=$supply shift=0.83" $tight]]
    }
}
lappend jobs [list wells_vref083tight_tt_27_1e-22 tt 27 1e-22 wells.cir \
    [list ".param supply=1.80 shift=0" $tight]]

# DECKS
file mkdir $runs
foreach job $jobs {
    lassign $job name corner temp gmin body extra
    set deck [open [file join $runs $name.sp] w]
    puts $deck "pseudo-resistor $name"
    puts $deck ".lib $library $corner"
    puts $deck ".temp $temp"
    puts $deck ".option gmin=$gmin"
    foreach line $extra {
        puts $deck $line
    }
    puts $deck ".include [file join $here $body]"
    puts $deck ".end"
    close $deck
}

# RUNS
# ngspice reads .spiceinit from the working folder, so the runs start here.
cd $here
set queue $jobs
set active 0

set failures 0

proc finish {channel name} {
    global active done output runs failures
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        puts stderr "$name: ngspice ended with an error"
        incr failures
    }
    set log [open [file join $runs $name.log] w]
    puts -nonewline $log $output($name)
    close $log
    incr active -1
    set done $name
}

proc launch {} {
    global queue active runs parallel output
    while {$active < $parallel && [llength $queue] > 0} {
        set name [lindex $queue 0 0]
        set queue [lrange $queue 1 end]
        set output($name) ""
        set channel [open "|ngspice -b [file join $runs $name.sp] 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $channel $name]
        incr active
    }
}

set start [clock milliseconds]
launch
while {$active > 0} {
    vwait done
    launch
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
if {$failures > 0} {
    puts stderr "$failures ngspice runs failed, so no table is written"
    exit 1
}

# PARSING
proc values {name} {
    global runs
    set result {}
    set log [open [file join $runs $name.log]]
    foreach line [split [read $log] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {
            dict set result $key $value
        }
        if {[regexp -nocase {failed|error} $line]} {
            dict lappend result problems [string trim $line]
        }
    }
    close $log
    return $result
}

proc flow {conductance} {
    global c2
    return [expr {$conductance / (2 * acos(-1) * $c2)}]
}

set sizes {1 {0.42 1} 2 {0.42 4} 3 {1 10}}

# ZERO-BIAS TABLE
puts "Written by studies/pseudo_resistor/run.tcl (make -C studies/pseudo_resistor)."
puts ""
puts "Zero-bias resistance of the pair, tt, R in ohm, f_low in Hz with C2 = 0.134 pF"
puts [format "%-6s %-6s %4s %6s | %9s %9s %9s | %8s %8s | %9s %9s | %5s" \
    size diff T vth R_1e-12 R_1e-18 R_1e-24 fl_1e-12 fl_1e-24 gch gj ac/op]
foreach {index size} $sizes {
    foreach geometry {bare drawn} {
        foreach temp $temperatures {
            set c $geometry$index
            set row {}
            foreach gmin {1e-12 1e-18 1e-24} {
                set v [values zero_tt_${gmin}_$temp]
                dict set row $gmin [expr {1.0 / [dict get $v gop_$c]}]
                if {[dict exists $v problems]} {
                    error "zero_tt_${gmin}_$temp: [dict get $v problems]"
                }
            }
            set v [values zero_tt_1e-24_$temp]
            set g12 [expr {1.0 / [dict get $row 1e-12]}]
            set g24 [expr {1.0 / [dict get $row 1e-24]}]
            puts [format "%-6s %-6s %4d %6.3f | %9.2e %9.2e %9.2e | %8.2e %8.2e | %9.2e %9.2e | %5.2f" \
                [join $size /] $geometry $temp [dict get $v vth_$c] \
                [dict get $row 1e-12] [dict get $row 1e-18] [dict get $row 1e-24] \
                [flow $g12] [flow $g24] \
                [dict get $v gch_$c] [dict get $v gj_$c] \
                [expr {[dict get $v gac_$c] / [dict get $v gop_$c]}]]
        }
    }
}

# SINGLE DEVICE
puts ""
puts "One diode-connected w=0.42 l=1, tt, gmin=1e-24, conductance in S"
puts [format "%-6s %4s | %9s %9s %9s %9s" diff T gch gj op ac]
foreach c {single1 single2} geometry {bare drawn} {
    foreach temp $temperatures {
        set v [values zero_tt_1e-24_$temp]
        puts [format "%-6s %4d | %9.2e %9.2e %9.2e %9.2e" $geometry $temp \
            [dict get $v gch_$c] [dict get $v gj_$c] [dict get $v gop_$c] [dict get $v gac_$c]]
    }
}

# CORNERS
puts ""
puts "Corners at gmin=1e-24, R in ohm"
puts [format "%-6s %-6s %4s | %9s %9s %9s" size diff T ss tt ff]
foreach {index size} $sizes {
    foreach geometry {bare drawn} {
        foreach temp $temperatures {
            set c $geometry$index
            set line [format "%-6s %-6s %4d |" [join $size /] $geometry $temp]
            foreach corner {ss tt ff} {
                set v [values zero_${corner}_1e-24_$temp]
                append line [format " %9.2e" [expr {1.0 / [dict get $v gop_$c]}]]
            }
            puts $line
        }
    }
}

# TEMPERATURE RATIO
# The halving interval is the 10 C figure of the review, taken over -40 to 85 C.
puts ""
puts "R(-40)/R(85) and the equivalent halving interval in C"
puts [format "%-6s %-6s %-6s %-6s | %9s %6s" size diff corner gmin ratio halving]
foreach {index size} $sizes {
    foreach geometry {bare drawn} {
        set c $geometry$index
        set cases {}
        foreach gmin {1e-12 1e-18 1e-24} {
            lappend cases tt $gmin
        }
        lappend cases ss 1e-24 ff 1e-24
        foreach {corner gmin} $cases {
            set cold [values zero_${corner}_${gmin}_-40]
            set hot [values zero_${corner}_${gmin}_85]
            set ratio [expr {[dict get $hot gop_$c] / [dict get $cold gop_$c]}]
            set halving [expr {$ratio > 1 ? 125 * log(2) / log($ratio) : "inf"}]
            if {$halving ne "inf"} {
                set halving [format %.1f $halving]
            }
            puts [format "%-6s %-6s %-6s %-6s | %9.2e %6s" [join $size /] $geometry $corner $gmin $ratio $halving]
        }
    }
}

puts ""
puts "Channel of one device (gm + gds), tt, g(85)/g(-40) and halving interval in C"
puts [format "%-6s | %9s %9s %9s %6s" size g_-40 g_85 ratio halving]
foreach {index size} $sizes {
    set cold [dict get [values zero_tt_1e-24_-40] gch_bare$index]
    set hot [dict get [values zero_tt_1e-24_85] gch_bare$index]
    set ratio [expr {$hot / $cold}]
    puts [format "%-6s | %9.2e %9.2e %9.2e %6.1f" [join $size /] $cold $hot $ratio \
        [expr {125 * log(2) / log($ratio)}]]
}

# STEP CHECK
puts ""
puts "1 mV step at 0.5 V, w=0.42 l=1, default tolerances"
puts [format "%-6s %-6s %4s | %9s %9s %9s %9s" diff gmin T R_a R_b "mid-0.5005" problems]
foreach geometry {bare drawn} {
    foreach gmin {1e-12 1e-18} {
        foreach temp {-40 27 85} {
            set v [values step_tt_${gmin}_$temp]
            set problems [expr {[dict exists $v problems] ? [llength [dict get $v problems]] : 0}]
            puts [format "%-6s %-6s %4d | %9.2e %9.2e %9.2e %9d" $geometry $gmin $temp \
                [expr {1e-3 / [dict get $v ia_$geometry]}] [expr {1e-3 / [dict get $v ib_$geometry]}] \
                [dict get $v mid_$geometry] $problems]
        }
    }
}

# TEMPERATURE CHECK
puts ""
set v [values temp_check]
puts "Deck at .temp -40, then option temp=85, then reset"
foreach stage {deck option reset} {
    puts [format "%-6s temper %6.1f  vth %.4f" $stage [dict get $v ${stage}_temp] [dict get $v ${stage}_vth]]
}

# WELLS
# A run whose log shows failed stepping never gives a figure. A run whose
# operating-point sum and AC conductance disagree by more than 5% in any
# variant is marked as not resolved and gives none either.
set variants {own ownsw vref vrefsw}

proc well_status {v} {
    global variants
    if {[dict exists $v problems]} {
        return "no convergence"
    }
    foreach c $variants {
        set ratio [expr {[dict get $v gac_$c] / [dict get $v gop_$c]}]
        if {abs($ratio - 1) > 0.05} {
            return "not resolved"
        }
    }
    return ok
}

puts ""
puts "Wells: floating-node offset from vref in V, element 0.42/0.35, switch off"
puts "vref0: vref at 0 V, substrate at -0.83 V, tight tolerances"
puts "vref083: vref at 0.83 V, substrate at 0 V, default tolerances (vref083tight: tight)"
puts [format "%-8s %-10s %-6s | %10s %10s %10s %10s | %s" \
    case frame gmin own own+sw vref vref+sw status]
set rows {}
foreach {case corner temp supply} $well_cases {
    foreach frame {vref0 vref083} {
        foreach gmin {1e-22 1e-24} {
            lappend rows $case $frame $gmin
        }
    }
}
lappend rows tt_27 vref083tight 1e-22
foreach {case frame gmin} $rows {
    set v [values wells_${frame}_${case}_$gmin]
    set status [well_status $v]
    set line [format "%-8s %-10s %-6s |" $case $frame $gmin]
    foreach c $variants {
        if {$status eq "ok"} {
            append line [format " %10.3e" [dict get $v offset_$c]]
        } else {
            append line [format " %10s" -]
        }
    }
    puts "$line | $status"
}

puts ""
puts "Wells: conductance seen from the floating node (AC at 1e-12 Hz), vref at 0 V, gmin 1e-22"
puts "R in ohm, f_low in Hz with C2 = 0.134 pF"
puts [format "%-8s %4s | %9s %9s %9s %9s | %9s %9s %9s %9s | %7s %7s | %s" \
    case T G_own G_own+sw G_vref G_vref+sw R_vref R_vref+sw fl_vref fl_vref+sw ac/op g24/g22 status]
foreach {case corner temp supply} [concat $well_cases $well_temperatures] {
    set v [values wells_vref0_${case}_1e-22]
    set v24 [values wells_vref0_${case}_1e-24]
    set status [well_status $v]
    set status24 [well_status $v24]
    set line [format "%-8s %4d |" $case $temp]
    if {$status ne "ok"} {
        puts "$line gmin 1e-22: $status, gmin 1e-24: $status24"
        continue
    }
    foreach c $variants {
        append line [format " %9.2e" [dict get $v gac_$c]]
    }
    append line " |"
    foreach c {vref vrefsw} {
        append line [format " %9.2e" [expr {1.0 / [dict get $v gac_$c]}]]
    }
    foreach c {vref vrefsw} {
        append line [format " %9.2e" [flow [dict get $v gac_$c]]]
    }
    set worst 1.0
    foreach c $variants {
        set ratio [expr {[dict get $v gac_$c] / [dict get $v gop_$c]}]
        if {abs($ratio - 1) > abs($worst - 1)} {
            set worst $ratio
        }
    }
    if {$status24 eq "ok"} {
        set ratio24 [format %7.4f [expr {[dict get $v24 gac_vref] / [dict get $v gac_vref]}]]
    } else {
        set ratio24 [format %7s -]
    }
    puts "$line [format {| %7.4f %s | %s} $worst $ratio24 $status]"
}

puts ""
puts "Wells on vref, operating point per device, vref at 0 V, gmin 1e-22, conductance in S"
puts "left: source on the floating node, right: source on vref, both drains on the middle node"
puts [format "%-8s %4s | %9s %9s | %9s %9s %9s | %9s %9s | %9s %9s" \
    case T gch_left gch_right gbs_left gbd_left gbd_right gsw_j gsw_ch i_well g_well]
foreach {case corner temp supply} [concat $well_cases $well_temperatures] {
    set v [values wells_vref0_${case}_1e-22]
    set line [format "%-8s %4d |" $case $temp]
    if {[well_status $v] ne "ok"} {
        puts "$line [well_status $v]"
        continue
    }
    foreach key {gch_left_vref gch_right_vref} {
        append line [format " %9.2e" [dict get $v $key]]
    }
    append line " |"
    foreach key {gbs_left_vref gbd_left_vref gbd_right_vref} {
        append line [format " %9.2e" [dict get $v $key]]
    }
    append line " |"
    foreach key {gsw_j_vrefsw gsw_ch_vrefsw} {
        append line [format " %9.2e" [dict get $v $key]]
    }
    append line " |"
    foreach key {iwell_own gwell_own} {
        append line [format " %9.2e" [dict get $v $key]]
    }
    puts $line
}

puts ""
puts "[llength $jobs] ngspice runs, $parallel at a time, [format %.0f $seconds] s"
