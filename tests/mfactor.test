package require tcltest 2.5
namespace import ::tcltest::*

# What ngspice does with m= on a kit device, against the same device
# repeated, and against one instance with nf fingers. The kit wraps each
# device in a subcircuit whose mismatch term divides by sqrt(l w mult), and
# m= leaves mult at 1.

set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set count 8
set groups 40

proc mfactor_deck {name section} {
    global library count groups
    set fet "sky130_fd_pr__pfet_01v8_lvt"
    set mim "sky130_fd_pr__cap_mim_m3_1"
    set lines [list "* m= against repeated instances ($section)" \
        ".lib $library $section" ".option seed=11" \
        "vs s 0 1.8" "vg g 0 0.9" "vd d 0 0.9" "vc c 0 dc 0 ac 1"]
    for {set group 0} {$group < $groups} {incr group} {
        lappend lines "vm$group s sm$group 0" \
            "xm$group d g sm$group sm$group $fet w=10 l=2 m=$count" \
            "vn$group s sn$group 0" \
            "xn$group d g sn$group sn$group $fet w=[expr {10 * $count}] l=2 nf=$count" \
            "vr$group s sr$group 0" \
            "vcm$group c cm$group 0" \
            "xcm$group cm$group 0 $mim w=8 l=8 m=$count" \
            "vcr$group c cr$group 0"
        for {set index 0} {$index < $count} {incr index} {
            lappend lines "xr${group}_$index d g sr$group sr$group $fet w=10 l=2" \
                "xcr${group}_$index cr$group 0 $mim w=8 l=8"
        }
    }
    lappend lines ".control" "op"
    for {set group 0} {$group < $groups} {incr group} {
        lappend lines "echo fet $group m \$&i(vm$group) nf \$&i(vn$group) repeated \$&i(vr$group)"
    }
    lappend lines "ac lin 1 1k 1k"
    for {set group 0} {$group < $groups} {incr group} {
        lappend lines "let cm = mag(i(vcm$group))" "let cr = mag(i(vcr$group))" \
            "echo mim $group m \$&cm repeated \$&cr"
    }
    lappend lines ".endc" ".end"
    set deck [file join $::work $name.spice]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    return $deck
}

proc mfactor_run {deck} {
    set log [file rootname $deck].out
    exec ngspice -b $deck >$log 2>@1
    return [mfactor_read $log]
}

# Reads the echoed lines into a dict from kind,way to a list of values
proc mfactor_read {log} {
    global groups
    set channel [open $log r]
    set values [dict create]
    set lines 0
    foreach line [split [read $channel] \n] {
        if {![regexp {^(fet|mim) (\d+) (.*)$} $line - kind - pairs]} continue
        foreach {way value} $pairs {
            if {![string is double -strict $value] || [string match -nocase "*nan*" $value]} {
                error "$log: cannot read '$line'"
            }
            dict lappend values $kind,$way [expr {abs($value)}]
        }
        incr lines
    }
    close $channel
    if {$lines != 2 * $groups} {
        error "$log: $lines result lines, not [expr {2 * $groups}]"
    }
    return $values
}

proc spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1)) / $mean}]]
}

set nominal [mfactor_run [mfactor_deck mfactor_nominal tt]]
set mismatch [mfactor_run [mfactor_deck mfactor_mismatch tt_mm]]

test mfactor-nominal-fet "without mismatch, m=, nf and repeated fingers carry the same current" -body {
    set m [lindex [dict get $nominal fet,m] 0]
    set result {}
    foreach way {nf repeated} {
        lappend result [expr {abs([lindex [dict get $nominal fet,$way] 0] / $m - 1) < 1e-6}]
    }
    set result
} -result {1 1}

test mfactor-nominal-mim "without mismatch, m= and repeated units give the same capacitance" -body {
    set m [lindex [dict get $nominal mim,m] 0]
    set repeated [lindex [dict get $nominal mim,repeated] 0]
    expr {abs($repeated / $m - 1) < 1e-6}
} -result 1

# By hand: the kit's 2 fF/um2 over (8 + 0.15) um squared is 132.8 fF a
# unit, so 8 units at 1 kHz and 1 V carry 2 pi 1e3 8 132.8e-15 = 6.68 nA.
test mfactor-nominal-mim-by-hand "the simulated unit capacitance agrees with the hand figure" -body {
    set current [lindex [dict get $nominal mim,repeated] 0]
    set unit [expr {$current / (2 * acos(-1) * 1e3 * $count)}]
    expr {abs($unit / 132.845e-15 - 1) < 0.01}
} -result 1

# The spread of a device under m= should be sqrt(count) times that of the
# repeated devices, which is 2.83 for 8. A ratio of 1 would mean that m=
# draws each copy apart.
foreach {kind way low high} {
    fet m 2.0 4.0
    fet nf 0.7 1.4
    mim m 2.0 4.0
} {
    test mfactor-spread-$kind-$way "mismatch spread of $kind with $way against repeated instances" -body {
        lassign [spread [dict get $mismatch $kind,$way]] - sigma_way
        lassign [spread [dict get $mismatch $kind,repeated]] - sigma_repeated
        set ratio [expr {$sigma_way / $sigma_repeated}]
        puts "    $kind $way: spread [format %.3g $sigma_way] against [format %.3g $sigma_repeated] repeated, ratio [format %.2f $ratio]"
        expr {$ratio > $low && $ratio < $high}
    } -result 1
}

proc write_log {name text} {
    set log [file join $::work $name]
    set channel [open $log w]
    puts $channel $text
    close $channel
    return $log
}

test mfactor-reader-garbled "a garbled result line fails the reader" -body {
    set log [write_log mfactor_garbled.out "fet 0 m 1.0 nf x1.0e-3 repeated 1.0"]
    catch {mfactor_read $log} message
    set message
} -match glob -result "*cannot read 'fet 0 m 1.0 nf x1.0e-3 repeated 1.0'"

test mfactor-reader-nan "a result of nan fails the reader" -body {
    set log [write_log mfactor_nan.out "mim 0 m nan repeated 1.0"]
    catch {mfactor_read $log} message
    set message
} -match glob -result "*cannot read 'mim 0 m nan repeated 1.0'"

test mfactor-reader-missing "missing result lines fail the reader" -body {
    set log [write_log mfactor_missing.out "fet 0 m 1.0 nf 1.0 repeated 1.0"]
    catch {mfactor_read $log} message
    set message
} -match glob -result "*: 1 result lines, not 80"
