#!/usr/bin/env tclsh
# tclsh run.tcl forms | netlists | job FORM/JOB
# One job of the study, each bench in its own folder under runs/FORM/JOB
# with one ngspice thread. JOB is a point (PROCESS_TEMP), samples_POINT,
# cold_PROCESS or cost. A job leaves its figures in result.tcl beside its
# runs, and only once every run in it was read.

source [file join [file dirname [info script]] feedback.tcl]
set runs $::feedback::runs
set kit $::feedback::kit

proc netlist_of {form} {
    file join $::feedback::runs $form bpamp.spice
}

proc bench {form deck folder corner {seed ""}} {
    ::arbuno::bench::run $deck $folder "" "" [dict get $corner temp] -netlist [netlist_of $form] \
        -head [::arbuno::kit::corner_lines $::kit $corner $seed] -parameters [list vdd [dict get $corner vdd]]
}

proc save {folder result} {
    file mkdir $folder
    set channel [open [file join $folder result.tcl] w]
    puts $channel $result
    close $channel
}

set usage "usage: tclsh run.tcl forms | netlists | job FORM/JOB"
lassign $argv command job
if {$command eq "forms" && [llength $argv] == 1} {
    puts [join [dict keys [::feedback::forms]]]
    exit 0
}
if {$command eq "job" && [llength $argv] == 2} {
    lassign [split $job /] form name
    ::feedback::form $form
    if {[regexp {^(tt|ss|ff|sf|fs)_(27|85)$} $name]} {
        set argv [list point $form $name]
    } elseif {[regexp {^samples_(tt|sf)_(27|85)$} $name - process temp]} {
        set argv [list samples $form $process $temp]
    } elseif {[regexp {^cold_(tt|ss|ff|sf|fs)$} $name - process]} {
        set argv [list cold $form $process]
    } elseif {$name eq "cost"} {
        set argv [list cost $form]
    } else {
        puts stderr "$usage\nno job named '$job'"
        exit 2
    }
} elseif {!($command eq "netlists" && [llength $argv] == 1)} {
    puts stderr $usage
    exit 2
}
lassign $argv command form
if {$command ne "netlists" && ![file readable [netlist_of $form]]} {
    puts stderr "[netlist_of $form]: missing; run tclsh run.tcl netlists first"
    exit 1
}
set settings [::feedback::settings]
set designs $::feedback::designs

switch -- $command {
    netlists {
        file mkdir $runs
        set channel [open [file join $runs commit] w]
        puts $channel [exec git -C $::feedback::root describe --always --dirty]
        close $channel
        foreach name [dict keys [::feedback::forms]] {
            file mkdir [file join $runs $name]
            ::feedback::netlist $name [file join $designs bpamp.spice] [netlist_of $name]
        }
    }
    point {
        set point [::feedback::point [lindex $argv 2]]
        set folder [file join $runs $form [dict get $point name]]
        file delete -force $folder
        set result [dict create]

        # DC feedback fraction
        set deck [::feedback::fraction_deck $settings [file join $folder fraction.sp]]
        dict set result fraction [::feedback::fraction [bench $form $deck [file join $folder fraction] $point]]

        # lower corner and gain at the low cap corner
        set low [dict replace $point cap low]
        set figures [bench $form [file join $designs ac.sp] [file join $folder ac_low] $low]
        foreach name {gain_db f_low_hz f_high_hz} {
            dict set result $name [dict get $figures $name]
        }

        # THD at the row's swing
        dict set result thd_pct [dict get [bench $form [file join $designs thd.sp] [file join $folder thd] $point] thd_pct]

        # sustained tone on the fgn side alone
        set side [::feedback::side_lines [netlist_of $form]]
        set held [expr {[dict exists [::feedback::form $form] lowpass_l] ? "xn" : ""}]
        # A form that leaves vout no level within the supply is a miss with
        # its reason; any other failure of the search stops the job.
        if {[catch {::feedback::tone_shift $kit $point $side $held [file join $folder tone]} tone]} {
            if {![string match "search: no level within *" $tone]} {
                error $tone $::errorInfo
            }
            set tone [dict create shift_mv none reason $tone]
        }
        dict set result tone $tone
        save $folder $result
    }
    samples {
        lassign [lrange $argv 2 end] process temp
        set point [::feedback::point ${process}_$temp]
        set folder [file join $runs $form samples_${process}_$temp]
        file delete -force $folder
        file mkdir $folder
        set deck [file join $folder op_offset.sp]
        ::crossings::offset_deck [file join $designs op.sp] $deck
        set offsets [dict create]
        set fg [dict create]
        for {set seed 1} {$seed <= $::feedback::samples} {incr seed} {
            set figures [bench $form $deck [file join $folder $seed] $point $seed]
            dict set offsets $seed [dict get $figures vout_offset_mv]
            dict set fg $seed [dict get $figures fg_offset_mv]
        }
        set worst [::crossings::farthest $offsets 0]
        set thd [dict get [bench $form [file join $designs thd.sp] [file join $folder thd_$worst] $point $worst] thd_pct]
        save $folder [dict create offsets $offsets fg_offset $fg farthest $worst thd_pct $thd]
    }
    cold {
        set process [lindex $argv 2]
        set point [::feedback::point ${process}_$::feedback::cold]
        set folder [file join $runs $form cold_$process]
        file delete -force $folder
        set figures [bench $form [file join $designs recovery.sp] [file join $folder recovery] $point]
        save $folder [dict create powerup_mv [dict get $figures powerup_mv] overload_mv [dict get $figures overload_mv]]
    }
    cost {
        set folder [file join $runs $form cost]
        file delete -force $folder
        set result [dict create]
        foreach name {tt_27 fs_85} {
            set point [::feedback::point $name]
            dict set result idd_ua $name [dict get [bench $form [file join $designs op.sp] [file join $folder op_$name] $point] idd_ua]
            dict set result noise_uv $name [dict get [bench $form [file join $designs noise.sp] [file join $folder noise_$name] $point] vin_uvrms]
        }
        save $folder $result
    }
}
