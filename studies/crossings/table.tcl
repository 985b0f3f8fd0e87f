#!/usr/bin/env tclsh
# tclsh table.tcl TABLE DATA
# Reads every crossing's and every sample's logs under runs/ and writes the
# Markdown table TABLE and the samples' figures to DATA for the histogram.

source [file join [file dirname [info script]] crossings.tcl]

set runs $::crossings::runs
lassign $argv table_path data_path
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh table.tcl TABLE DATA"
    exit 2
}

set limits [file join $::crossings::root signoff bpamp_sky130.limits.toml]
set rows [::crossings::rows $limits {ac noise op recovery}]
set channel [open [file join $runs commit] r]
set commit [string trim [read $channel]]
close $channel
set kit [::arbuno::kit::load sky130]
set tt [::arbuno::kit::corner $kit tt]

# RUNS
set results [dict create]
foreach crossing [::crossings::grid] {
    set name [dict get $crossing name]
    dict set results $name [list $crossing \
        [::crossings::read_run [file join $runs crossings $name] $::crossings::benches]]
}
set samples [dict create]
for {set seed 1} {$seed <= 200} {incr seed} {
    dict set samples $seed [list $tt [::crossings::read_run [file join $runs mismatch $seed] $::crossings::sample_benches]]
}
set seeds [lmap folder [glob -nocomplain -directory [file join $runs voltages] -type d *] { file tail $folder }]
if {[llength $seeds] != 1 || ![dict exists $samples [lindex $seeds 0]]} {
    error "[file join $runs voltages] must hold exactly one run, of a seed among the samples, not '$seeds'"
}
set seed [lindex $seeds 0]
set voltages [::crossings::read_run [file join $runs voltages $seed] $::crossings::voltages_benches]
set offset [dict get [lindex [dict get $samples $seed] 1] op.vout_offset_mv]
set difference [::crossings::offset_agrees $offset [dict get $voltages op.vout_v] [dict get $voltages op.vref_v]]
set summary [::crossings::worst $rows $results]
set sample_rows [lmap row $rows {
    if {[dict get $row figure] ni $::crossings::sample_figures} continue
    set row
}]
set sample_summary [::crossings::worst $sample_rows $samples]

# TABLE
set columns {
    ac.gain_db "gain (dB)" %.3f
    ac.f_high_hz "f_high (Hz)" %.0f
    ac.f_low_hz "f_low (Hz)" %.3g
    noise.vin_uvrms "noise (uV)" %.3f
    op.idd_ua "current (uA)" %.3f
    op.fg_offset_mv "fg_offset (mV)" %.3f
    op.vout_offset_mv "vout - vref (mV)" %.3f
    recovery.powerup_mv "powerup (mV)" %.4f
    recovery.overload_mv "overload (mV)" %.4f
}
proc value {figure value} {
    foreach {name label form} $::columns {
        if {$name eq $figure} { return [format $form $value] }
    }
    format %.4g $value
}

set out {}
lappend out "# SKY130 amplifier: figures at every crossing" ""
lappend out "Written by studies/crossings/table.tcl (make -C studies/crossings) from the runs of $commit on the\
    merged extraction of bpamp (make merged-netlist). Do not edit." ""
lappend out "## Worst case of each row" ""
lappend out "Over the [dict size $results] crossings of process, supply, temperature, res and cap. A row limited\
    to some corners is judged at the crossings of those corners' temperatures. A stretch row gates nothing." ""
lappend out "| row | figure | limit | worst | at | least | greatest | judged | missed |" "|---|---|---|---|---|---|---|---|---|"
foreach row $rows {
    set entry [dict get $summary [dict get $row name]]
    set figure [dict get $row figure]
    set name [dict get $row name]
    if {[dict get $row stretch]} { append name " (stretch)" }
    lappend out "| $name | $figure | [::crossings::limit $row] [dict get $row unit] | [value $figure [dict get $entry value]]\
        | [dict get $entry worst] | [value $figure [dict get $entry least]] | [value $figure [dict get $entry greatest]]\
        | [dict get $entry judged] | [llength [dict get $entry missed]] |"
}
lappend out ""
lappend out "## Crossings that miss a row" ""
set any 0
foreach row $rows {
    foreach name [dict get $summary [dict get $row name] missed] {
        set values [lindex [dict get $results $name] 1]
        set figure [dict get $row figure]
        set label [dict get $row name]
        if {[dict get $row stretch]} { append label " (stretch)" }
        lappend out "- $name: $label [value $figure [dict get $values $figure]] [dict get $row unit], limit\
            [::crossings::limit $row]"
        set any 1
    }
}
if {!$any} {
    lappend out "None."
}
lappend out ""

lappend out "## Mismatch at tt" ""
lappend out "200 samples at tt (1.80 V, 27 C, nominal passives) with the kit's mismatch on and ngspice seeds 1 to 200.\
    The worst sample of a figure with a row is the one of least margin, and of the offset the one farthest from 0.\
    sigma is taken with n - 1." ""
lappend out "The offset of seed $seed, [format %.4f $offset] mV, differs by [format %.2g $difference] mV from vout - vref\
    of a second op run of the same seed that printed the two voltages alone, so the seed draws the same sample\
    and the deck's sign and scale hold." ""
lappend out "| figure | row | mean | sigma | least | greatest | worst sample | missed |" "|---|---|---|---|---|---|---|---|"
foreach figure $::crossings::sample_figures {
    set values [dict create]
    dict for {seed result} $samples {
        dict set values $seed [dict get [lindex $result 1] $figure]
    }
    lassign [::crossings::spread [dict values $values]] mean sigma
    set rowname -
    set missed -
    foreach candidate $sample_rows {
        if {[dict get $candidate figure] eq $figure} {
            set row $candidate
            set rowname "[dict get $row name], [::crossings::limit $row]"
            set entry [dict get $sample_summary [dict get $row name]]
            set worst [dict get $entry worst]
            set missed [llength [dict get $entry missed]]
        }
    }
    if {$rowname eq "-"} {
        set worst [::crossings::farthest $values 0]
    }
    set sorted [lsort -real [dict values $values]]
    lappend out "| $figure | $rowname | [value $figure $mean] | [format %.3g $sigma] | [value $figure [lindex $sorted 0]]\
        | [value $figure [lindex $sorted end]] | [value $figure [dict get $values $worst]] (seed $worst) | $missed |"
}
lappend out ""

lappend out "## Every crossing" ""
lappend out "Names are PROCESS_VDD_TEMP_RES_CAP. fg_offset in parentheses is not judged there."
lappend out ""
set header "| crossing |"
set rule "|---|"
foreach {figure label form} $columns {
    append header " $label |"
    append rule "---|"
}
lappend out "$header missed |" "$rule---|"
dict for {name result} $results {
    lassign $result crossing values
    set line "| $name |"
    foreach {figure label form} $columns {
        set text [value $figure [dict get $values $figure]]
        foreach row $rows {
            if {[dict get $row figure] eq $figure && ![::crossings::applies $row $crossing]} {
                set text ($text)
            }
        }
        append line " $text |"
    }
    set missed {}
    foreach row $rows {
        if {$name in [dict get $summary [dict get $row name] missed]} {
            lappend missed [dict get $row name]
        }
    }
    lappend out "$line [join $missed {, }] |"
}

set channel [open $table_path w]
puts $channel [join $out \n]
close $channel

# HISTOGRAM DATA
set channel [open $data_path w]
puts $channel "# seed [join $::crossings::sample_figures]"
dict for {seed result} $samples {
    puts $channel "$seed [lmap figure $::crossings::sample_figures { dict get [lindex $result 1] $figure }]"
}
close $channel
