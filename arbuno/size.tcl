namespace eval ::arbuno::size {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # sections of the sizes file, in the order written
    variable sections {kit pair caparray bias input tail sink degeneration cascode_bias mirror_bias
        cascode mirror mirror_cascode pseudo reset load wiring}
}

# SIZES FILE
proc ::arbuno::size::number {value} {
    if {[string is integer -strict $value]} {
        return $value
    }
    set text [format %.6g $value]
    if {[string match *e* $text]} {
        set text [format %.9f $value]
    }
    return $text
}

proc ::arbuno::size::sizes_text {sizes header} {
    variable sections
    set lines [lmap line [split [string trimright $header \n] \n] { string cat "# " $line }]
    foreach section $sections {
        set value [dict get $sizes $section]
        lappend lines ""
        if {$section eq "kit"} {
            lappend lines "kit $value"
            continue
        }
        lappend lines "$section \{"
        dict for {key item} $value {
            lappend lines "    $key [expr {[string is double -strict $item] ? [number $item] : $item}]"
        }
        lappend lines "\}"
    }
    return "[join $lines \n]\n"
}

# REPORT
proc ::arbuno::size::report {spec kit candidate spec_shown} {
    set lines {}
    set sizes [dict get $candidate sizes]
    set currents [dict get $candidate currents]
    lappend lines "arbuno size $spec_shown --kit [dict get $kit name]"
    lappend lines ""
    lappend lines "Currents, in units of ibias ([dict get $currents unit] uA):\
        tail [dict get $currents units tail], each sink [dict get $currents units sink],\
        each output branch [dict get $currents units branch], bias 5 (ibias and four branches from vdd),\
        [format %.2f [dict get $currents total]] uA in all."
    lappend lines ""
    lappend lines "Window for vref over every corner, with the first-cut pair (80 fingers, l = 2 um):"
    dict for {flavour window} [dict get $candidate flavours] {
        lappend lines [format "  %-14s %.3f V (%s) to %.3f V (%s)" $flavour \
            [dict get $window low] [dict get $window low_at] [dict get $window high] [dict get $window high_at]]
    }
    lappend lines "The pair is [dict get $candidate flavour], whose window is the wider."
    set window [dict get $candidate window]
    lappend lines [format "With the chosen sizes the window is %.3f V (%s) to %.3f V (%s), and vref is %.2f V." \
        [dict get $window low] [dict get $window low_at] [dict get $window high] [dict get $window high_at] \
        [dict get $sizes bias vref]]
    lappend lines ""
    lappend lines "Headroom at each corner, V:"
    lappend lines [format "  %-8s %8s %8s %8s %8s %8s %8s %8s" corner pair_vsg drop fold sink_vds mirror_vds diode_vds vref_low]
    dict for {corner room} [dict get $window corners] {
        lappend lines [format "  %-8s %8.3f %8.3f %8.3f %8.3f %8.3f %8.3f %8.3f" $corner [dict get $room pair_vsg] \
            [dict get $room drop] [dict get $room fold] [dict get $room sink_vds] [dict get $room mirror_vds] \
            [dict get $room diode_vds] [dict get $room lows output]]
    }
    lappend lines "diode_vds is the p-side cascode's, under the top mirror's diode, which must keep its vdsat plus\
        [format %.0f [expr {$::arbuno::ota::saturation * 1000}]] mV."
    set mirror [dict get $sizes mirror flavour]
    lappend lines "The top mirror is $mirror, the first p-channel flavour of the kit whose diode leaves the p-side cascode that room at every corner."
    lappend lines ""
    lappend lines "Search: [dict get $candidate searched] candidates met every row with the margins,\
        [dict get $candidate outside] fell outside the tables. The one with the least noise at its worst corner was kept."
    lappend lines ""
    lappend lines "Cascode lengths, shortest first (predicted supply rejection through the p-side cascode at its worst corner,\
        against the row's [dict get $spec psrr_db min] dB):"
    lappend lines {*}[dict get $candidate cascode_choice]
    lappend lines ""
    lappend lines "Pseudo-resistor chains, shortest length first at each element count, one unit of C2\
        (beta at least $::arbuno::ota::beta_least, f_low at most [dict get $spec f_low_hz max] Hz):"
    lappend lines {*}[dict get $sizes pseudo_choice]
    lappend lines ""
    lappend lines "Reset switch lengths, longest first (tau within 1/$::arbuno::reset::settle_count of the pulse,\
        one switch's step within $::arbuno::reset::inject_share of the recovery limit):"
    lappend lines {*}[lmap line [dict get $sizes reset_choice] { string cat "  " $line }]
    set area [dict get $candidate area]
    lappend lines ""
    set cells [dict get $area cells]
    lappend lines [format "Area estimate: %.0f um2, the cells' outlines %.0f um2 times %.2f for the channels.\
Two arrays of %d x %d units in a dummy ring %.0f, pair %.0f, OTA %.0f, reset and pseudo-resistors %.0f,\
resistors %.0f, CL %.0f over the resistors (%.0f counted once)." [dict get $area total] [dict get $area sum] \
        $::arbuno::ota::routing [dict get $area array_rows] [dict get $area array_columns] [dict get $cells arrays] \
        [dict get $cells pair] [dict get $cells ota] [dict get $cells pseudo] [dict get $cells resistors] \
        [dict get $cells load] [dict get $area overlap]]
    return [join $lines \n]
}

# The planted fault pair_quartered: the pair's W and L both divided by four
proc ::arbuno::size::quartered {sizes kit} {
    set pair [dict get $sizes pair]
    set faulted $sizes
    dict set faulted pair w [expr {[dict get $pair w] / 4.0}]
    dict set faulted pair l [expr {[dict get $pair l] / 4.0}]
    dict set faulted pair fingers [expr {[dict get $pair fingers] / 4.0}]
    set line [format "%-16s" "noise, uVrms"]
    set names {}
    foreach corner [dict get $kit corners] {
        lappend names [format %9s [dict get $corner name]]
        try {
            set figures [::arbuno::predict::corner_figures $faulted $kit $corner]
            append line [format %9.2f [expr {[dict get $figures vin_band_uv] * 1e6}]]
        } trap {ARBUNO TABLES OUTSIDE} {} {
            append line [format %9s "outside"]
        }
    }
    set text "Predicted input-referred noise of the fault pair_quartered\
        (pair [format %g [dict get $faulted pair w]] um by [format %g [dict get $faulted pair l]] um):\n"
    append text "[format %-16s corner][join $names ""]\n$line"
}

# COMMAND
proc ::arbuno::size::command {arguments} {
    variable root
    set usage "usage: arbuno size SPEC --kit KIT ?--out FOLDER? ?--tables FOLDER?"
    set parsed [::arbuno::pairs::arguments $arguments [dict create --kit "" --out "" --tables ""]]
    if {$parsed eq "" || [dict get [lindex $parsed 1] --kit] eq ""} {
        puts stderr $usage
        return 2
    }
    lassign $parsed spec_path options
    set kit_name [dict get $options --kit]
    set out [dict get $options --out]
    set tables [dict get $options --tables]
    if {$out eq ""} {
        set out [file join $root designs bpamp_$kit_name]
    }
    if {[catch {run $spec_path $kit_name $out $tables} message]} {
        puts stderr "arbuno: $message"
        return 1
    }
    puts $message
    return 0
}

# The benches' settings: the kit's supply, the sized bias, the
# specification's band and test frequencies, and the two branch currents
# probed at the cascodes.
proc ::arbuno::size::bench_settings {sizes spec kit} {
    set cascode_model [dict get [::arbuno::kit::device $kit [dict get $sizes cascode flavour]] model]
    dict create vdd [dict get $kit vdd] vref [dict get $sizes bias vref] \
        ibias_ua [dict get $sizes bias ibias_ua] cell bpamp netlist bpamp.spice \
        noise_from_hz [dict get $spec noise_uvrms from_hz] noise_to_hz [dict get $spec noise_uvrms to_hz] \
        thd_vout_pp [dict get $spec thd_pct vout_pp] thd_f_hz [dict get $spec thd_pct f_hz] \
        psrr_f_hz [dict get $spec psrr_db f_hz] cmrr_f_hz [dict get $spec cmrr_db f_hz] \
        reset_pulse_ms [dict get $spec recovery_mv pulse_ms] reset_after_ms [dict get $spec recovery_mv after_ms] \
        probes [list branch_p_ua "@[::arbuno::tables::internal $kit dut.xcasp $cascode_model]\[[dict get $kit op id]\]" \
            branch_n_ua "@[::arbuno::tables::internal $kit dut.xcasn $cascode_model]\[[dict get $kit op id]\]"]
}

proc ::arbuno::size::run {spec_path kit_name out {tables ""}} {
    variable root
    set kit [::arbuno::kit::load $kit_name]
    set spec [::arbuno::spec::read $spec_path $kit_name]
    if {$tables ne ""} {
        set ::arbuno::tables::folders($kit_name) $tables
    }
    set suffixes [expr {[dict exists $kit switch] ? {"" _pseudo _switch} : {"" _pseudo}}]
    foreach corner [dict get $kit corners] {
        foreach suffix $suffixes {
            set path [file join [::arbuno::tables::folder $kit_name ""] [dict get $corner name]$suffix.csv]
            if {![file isfile $path]} {
                error "$path: no table for corner [dict get $corner name]; run arbuno tables --kit $kit_name"
            }
        }
    }
    foreach key {resistor bias} {
        if {![dict exists $kit $key]} {
            error "kit $kit_name: $key: missing, so the amplifier cannot be sized on it yet"
        }
    }
    set candidate [::arbuno::ota::size $spec $kit]
    dict set candidate sizes [::arbuno::reset::size [dict get $candidate sizes] $spec $kit]
    set shown [::arbuno::predict::shown $spec_path]
    set header "written by arbuno size $shown --kit $kit_name (arbuno/size.tcl); do not edit"
    set sizes [dict get $candidate sizes]
    set scratch [file join $root build size [pid]]
    file delete -force $scratch
    file mkdir $scratch
    set sizes_file [sizes_text $sizes "Sizes of the bandpass amplifier on $kit_name, in um,\n$header"]
    set channel [open [file join $scratch sizes.tcl] w]
    puts -nonewline $channel $sizes_file
    close $channel
    set predicted [lindex [::arbuno::predict::report [file join $scratch sizes.tcl] $spec_path] 0]
    set predicted [string map [list [file join $scratch sizes.tcl] sizes.tcl] $predicted]
    set texts [dict create \
        sizes.tcl $sizes_file \
        bpamp.spice [::arbuno::netlist::text $sizes $kit "bpamp, the bandpass amplifier on $kit_name\n$header"] \
        sizing.txt "$header\n\n[report $spec $kit $candidate $shown]\n\n[quartered $sizes $kit]\n\n$predicted\n"]

    set benches [lmap path [::arbuno::bench::write $scratch [bench_settings $sizes $spec $kit]] { file tail $path }]

    # all in a scratch folder first, then each file moved in, so a failure
    # leaves nothing half-written in designs/
    foreach name $benches {
        dict set texts $name ""
    }
    dict for {name text} $texts {
        if {$name in $benches} continue
        set channel [open [file join $scratch $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    file mkdir $out
    dict for {name text} $texts {
        file rename -force [file join $scratch $name] [file join $out $name]
    }
    file delete -force $scratch
    return [dict get $texts sizing.txt]
}
