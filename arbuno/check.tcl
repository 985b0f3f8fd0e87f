namespace eval ::arbuno::check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # row, limit, unit of the error, pending key
    variable rows {
        gain   0.5   dB  arbuno:predict:gain
        tau_h  0.25  %   arbuno:predict:tau_h
        noise  0.30  %   arbuno:predict:noise
    }
}

source [file join [file dirname [info script]] pairs.tcl]

proc ::arbuno::check::fail {message} {
    error $message {} [list ARBUNO CHECK]
}

proc ::arbuno::check::number {figures name where} {
    if {![dict exists $figures $name]} {
        fail "$where: $name is missing"
    }
    set value [dict get $figures $name]
    if {![::arbuno::number::finite $value]} {
        fail "$where: $name is '$value', not a finite number"
    }
    return $value
}

# ERRORS OF ONE CORNER
# Predicted figures in SI units, as predict keeps them, and simulated ones
# as the check deck prints them. The gain error is in dB, the others are
# fractions of the simulated figure. tau_h is simulated as 1 / (2 pi f_high).
proc ::arbuno::check::compare {predicted simulated} {
    set pi [expr {acos(-1)}]
    foreach name {gain_db tau_h_us vout_band_uv} {
        set $name [number $predicted $name prediction]
    }
    foreach name {gain_db f_high_hz vout_band_uv} {
        set simulated_$name [number $simulated $name simulation]
    }
    foreach name {f_high_hz vout_band_uv} {
        if {[set simulated_$name] <= 0} {
            fail "simulation: $name is [set simulated_$name], not positive"
        }
    }
    set tau_us [expr {1e6 * $tau_h_us}]
    set simulated_tau_us [expr {1e6 / (2 * $pi * $simulated_f_high_hz)}]
    set noise_uv [expr {1e6 * $vout_band_uv}]
    dict create \
        gain [list $gain_db $simulated_gain_db [expr {$gain_db - $simulated_gain_db}]] \
        tau_h [list $tau_us $simulated_tau_us [expr {$tau_us / $simulated_tau_us - 1}]] \
        noise [list $noise_uv $simulated_vout_band_uv [expr {$noise_uv / $simulated_vout_band_uv - 1}]]
}

# PENDING LIST
# Key and reason a line. A key without a reason or given twice stops.
proc ::arbuno::check::pending {path} {
    set unreadable [list apply {{path key reason} { ::arbuno::check::fail "$path: $reason" }}]
    set rows [dict create]
    set number 0
    foreach line [split [::arbuno::pairs::text $path $unreadable] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line - key reason]} {
            fail "$path:$number: '$line' has no reason"
        }
        if {[dict exists $rows $key]} {
            fail "$path:$number: $key is listed twice"
        }
        dict set rows $key $reason
    }
    return $rows
}

# A row against its pending key: met, stale (met, yet still listed),
# missed (not listed), unsupported (listed with no figure in its reason) or
# listed. Missed, stale and unsupported fail.
proc ::arbuno::check::listing {missed pending key} {
    set listed [dict exists $pending $key]
    if {!$missed} {
        return [expr {$listed ? "stale" : "met"}]
    }
    if {!$listed} {
        return missed
    }
    expr {[regexp {[0-9]} [dict get $pending $key]] ? "listed" : "unsupported"}
}

# VERDICT
# comparisons holds corner -> row -> {predicted simulated error}, and a row
# misses where an error passes its limit at some corner. The worst corner
# is the one with the largest error, the first on a tie.
proc ::arbuno::check::judge {comparisons pending} {
    variable rows
    set verdicts {}
    foreach {row limit unit key} $rows {
        set worst ""
        set worst_error 0.0
        set misses {}
        dict for {corner figures} $comparisons {
            set error [lindex [dict get $figures $row] 2]
            if {$worst eq "" || abs($error) > abs($worst_error)} {
                set worst $corner
                set worst_error $error
            }
            if {abs($error) > $limit} {
                lappend misses $corner
            }
        }
        if {$worst eq ""} {
            fail "no corner was compared"
        }
        set status [listing [expr {[llength $misses] > 0}] $pending $key]
        lappend verdicts [dict create row $row status $status worst $worst error $worst_error \
            limit $limit unit $unit key $key misses $misses]
    }
    return $verdicts
}

proc ::arbuno::check::shown_error {error unit} {
    if {$unit eq "dB"} {
        return [format "%+.3f dB" $error]
    }
    format "%+.1f%%" [expr {100 * $error}]
}

proc ::arbuno::check::shown_limit {limit unit} {
    if {$unit eq "dB"} {
        return "$limit dB"
    }
    format "%g%%" [expr {100 * $limit}]
}

proc ::arbuno::check::sentence {verdict} {
    dict with verdict {}
    set where "worst [shown_error $error $unit] at $worst, limit [shown_limit $limit $unit]"
    set count [llength $misses]
    switch -- $status {
        met { return "$row: met at every corner, $where" }
        stale { return "$row: met at every corner, $where, but $key is still on the pending list; remove the row" }
        missed { return "$row missed at $count corners ([join $misses {, }]), $where, and $key is not on the pending list" }
        unsupported { return "$row missed at $count corners ([join $misses {, }]), $where, and the reason of $key gives no best figure" }
        listed { return "$row missed at $count corners ([join $misses {, }]), $where, listed as $key" }
    }
}

# DECK BANDS
# The band and whole-band runs as the check deck sets them, so that the
# predictions integrate over the same frequencies
proc ::arbuno::check::bands {deck} {
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set bands [regexp -all -inline -line {^noise v\(vout\) vinp dec \d+ (\S+) (\S+)$} $text]
    if {[llength $bands] != 6} {
        fail "$deck: needs exactly two noise runs, the band and the whole band"
    }
    lassign $bands - band_from band_to - whole_from whole_to
    foreach value [list $band_from $band_to $whole_from $whole_to] {
        if {![::arbuno::number::finite $value] || $value <= 0} {
            fail "$deck: noise run from '$value' is not a positive number"
        }
    }
    list $band_from $band_to $whole_from $whole_to
}

# ONE CORNER IN NGSPICE
proc ::arbuno::check::simulate {deck kit corner work} {
    set name [dict get $corner name]
    try {
        ::arbuno::bench::run $deck [file join $work $name] "" "" [dict get $corner temp] \
            -head [::arbuno::kit::corner_lines $kit $corner] -parameters [list vdd [dict get $corner vdd]]
    } on error message {
        fail "$name: $message"
    }
}

# REPORT
proc ::arbuno::check::report {design spec_path pending_path work} {
    variable rows
    set sizes_path [file join $design sizes.tcl]
    set deck [file join $design check.sp]
    foreach path [list $sizes_path $deck] {
        if {![file readable $path]} {
            fail "$path: cannot be read"
        }
    }
    set pending [pending $pending_path]
    lassign [::arbuno::predict::report $sizes_path $spec_path] - predictions
    set sizes [::arbuno::sizes::read $sizes_path]
    set kit [::arbuno::kit::load [dict get $sizes kit]]
    set spec [::arbuno::spec::read $spec_path [dict get $sizes kit]]
    lassign [bands $deck] band_from band_to whole_from whole_to
    set spec_band [list [dict get $spec noise_uvrms from_hz] [dict get $spec noise_uvrms to_hz]]
    if {$band_from != [lindex $spec_band 0] || $band_to != [lindex $spec_band 1]} {
        fail "$deck: the band run is $band_from Hz to $band_to Hz, the specification's band is\
            [join $spec_band { Hz to }] Hz"
    }

    set comparisons [dict create]
    set wholes [dict create]
    foreach corner [dict get $kit corners] {
        set name [dict get $corner name]
        set predicted [dict get $predictions $name]
        set simulated [simulate $deck $kit $corner $work]
        dict set comparisons $name [compare $predicted $simulated]
        set whole [::arbuno::predict::whole_run $predicted $whole_from $whole_to]
        dict set whole simulated [number $simulated vout_whole_uv "$name simulation"]
        dict set whole printed [expr {1e6 * [dict get $predicted vout_whole_uv]}]
        dict set whole excess [dict get $predicted excess]
        dict set whole pair [dict get $predicted pair_th_2qi]
        dict set whole sink [dict get $predicted sink_th_2qi]
        dict set wholes $name $whole
    }
    set verdicts [judge $comparisons $pending]

    set lines {}
    lappend lines "arbuno check [::arbuno::predict::shown $design], kit [dict get $kit name],\
        [dict size $comparisons] corners of [dict get $kit limits], band $band_from Hz to $band_to Hz"
    lappend lines ""
    lappend lines [format "%-7s %-9s %11s %11s %11s %9s  %s" row corner predicted simulated error limit ""]
    foreach {row limit unit key} $rows {
        set shown_unit [dict get {gain dB tau_h us noise uVrms} $row]
        dict for {corner figures} $comparisons {
            lassign [dict get $figures $row] value simulated error
            set state [expr {abs($error) > $limit ? "missed" : "met"}]
            lappend lines [format "%-7s %-9s %11.3f %11.3f %11s %9s  %s" $row $corner $value $simulated \
                [shown_error $error $unit] [shown_limit $limit $unit] $state]
        }
        lappend lines "        ($shown_unit)"
    }
    lappend lines ""
    lappend lines "whole-band output noise, [format %g $whole_from] Hz to [format %g $whole_to] Hz, uVrms (printed, no limit)"
    lappend lines [format "%-9s %8s %8s %8s %8s %8s %8s %8s %8s %7s %7s" corner eq12 excess eq12_exc \
        flicker pseudo total simulated ratio pair sink]
    dict for {corner whole} $wholes {
        dict with whole {}
        set predicted_uv [expr {1e6 * sqrt($total)}]
        lappend lines [format "%-9s %8.1f %8.3f %8.1f %8.1f %8.1f %8.1f %8.1f %8.3f %7.3f %7.3f" $corner \
            $printed $excess [expr {1e6 * sqrt($thermal)}] [expr {1e6 * sqrt($flicker)}] \
            [expr {1e6 * sqrt($pseudo)}] $predicted_uv $simulated [expr {$predicted_uv / $simulated}] $pair $sink]
    }
    lappend lines "eq12 is eq. 12 with two devices at 2qI, excess is the OTA's thermal density from the tables\
        over that, pair and sink give each device's thermal density over 2qI, and ratio is total over simulated."
    lappend lines ""
    set failed 0
    foreach verdict $verdicts {
        if {[dict get $verdict status] ni {met listed}} {
            set failed 1
        }
        lappend lines [sentence $verdict]
    }
    lappend lines [expr {$failed ? "CHECK FAIL" : "CHECK PASS"}]
    list [join $lines \n] $failed $verdicts
}

# COMMAND
proc ::arbuno::check::command {arguments} {
    variable root
    set parsed [::arbuno::pairs::arguments $arguments [dict create --spec [file join $root specs bpamp.spec] \
        --pending [file join $root signoff pending]]]
    if {$parsed eq ""} {
        puts stderr "usage: arbuno check DESIGN ?--spec FILE? ?--pending FILE?"
        return 2
    }
    lassign $parsed design options
    set spec_path [dict get $options --spec]
    set pending_path [dict get $options --pending]
    set work [file join $root build check [file tail [file normalize $design]]]
    if {[catch {report $design $spec_path $pending_path $work} result]} {
        puts stderr "arbuno check: $result"
        puts stderr "CHECK FAIL"
        return 1
    }
    lassign $result text failed
    puts $text
    return $failed
}
