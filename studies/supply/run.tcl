#!/usr/bin/env tclsh
# Which devices carry vdd to vout at the supply rejection's frequency, on the
# amplifier's schematic before and after the change of its top mirror and
# cascodes. Writes the table on stdout; each run's deck and log stay in runs/.

set here [file normalize [file dirname [info script]]]
set root [file dirname [file dirname $here]]
foreach part {kit spec tables afga sizes outline predict merge bench} {
    source [file join $root arbuno $part.tcl]
}
source [file join $here supply.tcl]
set runs [file join $here runs]
set before 97e587b

# DESIGNS
# The design before the change comes from its commit, the one after from
# the working tree.
file delete -force $runs
file mkdir $runs
set designs {}
foreach {design commit} [list before $before after ""] {
    set folder [file join $runs $design]
    file mkdir $folder
    foreach file {bpamp.spice sizes.tcl} {
        set path [file join $folder $file]
        if {$commit eq ""} {
            file copy [file join $root designs bpamp_sky130 $file] $path
        } else {
            exec git -C $root show $commit:designs/bpamp_sky130/$file > $path
        }
    }
    set channel [open [file join $folder bpamp.spice]]
    set text [read $channel]
    close $channel
    dict set designs $design [dict create text $text sizes [::arbuno::sizes::read [file join $folder sizes.tcl]]]
}

set kit [::arbuno::kit::load sky130]
set spec [::arbuno::spec::read [file join $root specs bpamp.spec] sky130]
set frequency [dict get $spec psrr_db f_hz]
set corners [dict get $kit corners]

# DECKS
# The amplifier as the benches drive it (the benches' head, with its gmin
# and the floating nodes' stand-ins), with the three groups' supplies
# apart. Each source in turn carries the AC volt, then all three together.
# The held deck has the p-side cascode's drain on a source at vhold.
proc deck {kit sizes held} {
    global frequency
    set steps [expr {$held ? {held {vtop}} : {diff {vinp} top {vtop} bias {vbias} reset {vrst} all {vtop vbias vrst}}}]
    set figures {mirror_v cas_gm cas_gds cas_vds pair_gm pair_gds pair_cgg sink_gm sink_gds r_deg}
    foreach {name sources} $steps {
        lappend figures ${name}_re ${name}_im
    }
    set settings [dict create cell bpamp netlist bpamp.spice vref [dict get $sizes bias vref]]
    set lines [::arbuno::bench::header $settings "supply paths" $figures]
    lappend lines "vdd vdd 0 dc {vdd}" "vtop vdd_top 0 dc {vdd} ac 0" "vbias vdd_bias 0 dc {vdd} ac 0" \
        "vrst vdd_reset 0 dc {vdd} ac 0" "vss vss 0 0" "vref vref 0 dc {vref}" \
        "ibias vdd ibias [::arbuno::bench::number [expr {[dict get $sizes bias ibias_ua] * 1e-6}]]" \
        "vreset reset 0 0" "xdut vinp vinn vout vref ibias reset vdd vss vdd_top vdd_bias vdd_reset bpamp" \
        "vinp vinp 0 dc {vref} ac 0" "vinn vinn 0 dc {vref}" ".control" {*}[::arbuno::bench::gmin_lines] "op"
    set n [::arbuno::tables::internal $kit dut.xcasp sky130_fd_pr__nfet_01v8]
    set p [::arbuno::tables::internal $kit dut.xinp sky130_fd_pr__pfet_01v8_lvt]
    set s [::arbuno::tables::internal $kit dut.xsinkp sky130_fd_pr__nfet_01v8]
    lappend lines "let mirror_v = v(xdut.mirror)" "let cas_gm = @$n\[gm\]" "let cas_gds = @$n\[gds\]" \
        "let cas_vds = @$n\[vds\]" "let pair_gm = @$p\[gm\]" "let pair_gds = @$p\[gds\]" "let pair_cgg = @$p\[cgg\]" \
        "let sink_gm = @$s\[gm\]" "let sink_gds = @$s\[gds\]" "let r_deg = v(xdut.degp) / @$s\[id\]" \
        "print mirror_v cas_gm cas_gds cas_vds pair_gm pair_gds pair_cgg sink_gm sink_gds r_deg"
    foreach {name sources} $steps {
        foreach source $sources {
            lappend lines "alter $source acmag=1"
        }
        lappend lines "ac lin 1 $frequency $frequency" "let ${name}_re = real(v(vout))" "let ${name}_im = imag(v(vout))" \
            "print ${name}_re ${name}_im"
        foreach source $sources {
            lappend lines "alter $source acmag=0"
        }
    }
    concat $lines [::arbuno::bench::footer]
}

# RUNS
# ::arbuno::bench::run gives each run its own folder and one ngspice thread
# and refuses a log with an error or a missing figure. The held run takes
# the mirror node's DC level from the first run at its corner.
set results [dict create]
dict for {design entry} $designs {
    foreach held {0 1} file {split held} {
        set netlist [file join $runs $design $file.spice]
        set channel [open $netlist w]
        puts $channel [::supply::split [dict get $entry text] $held]
        close $channel
        set path [file join $runs $design $file.sp]
        set channel [open $path w]
        puts -nonewline $channel [join [deck $kit [dict get $entry sizes] $held] \n]\n
        close $channel
        dict set entry $file [list $path $netlist]
    }
    foreach corner $corners {
        set name $design/[dict get $corner name]
        set head [::arbuno::kit::corner_lines $kit $corner]
        lassign [dict get $entry split] deck netlist
        set values [::arbuno::bench::run $deck [file join $runs $name] "" "" [dict get $corner temp] \
            -netlist $netlist -head $head -parameters [list vdd [dict get $corner vdd]]]
        dict set results $name $values
        lassign [dict get $entry held] deck netlist
        dict set results $name/held [::arbuno::bench::run $deck [file join $runs $name held] "" "" \
            [dict get $corner temp] -netlist $netlist -head $head \
            -parameters [list vdd [dict get $corner vdd] vhold [dict get $values mirror_v]]]
    }
}

# TABLE
proc pair {values name} {
    list [dict get $values ${name}_re] [dict get $values ${name}_im]
}

puts "Written by studies/supply/run.tcl (make -C studies/supply), on the schematic of designs/bpamp_sky130"
puts "before ($before) and after (the working tree). vout per volt of each group's vdd at $frequency Hz,"
puts "as a magnitude, and the rejection of each against the differential gain."
puts ""
puts "Groups: top is the top mirror, its cascodes and the chain of their gate (XMIRP XMIRN XMCASP XMCASN XPCD XRPC1),"
puts "bias the tail and the pbias sources (XTAIL XPB XREPF XNCF), reset the reset inverter (XINVP)."
puts "held is top with the p-side cascode's drain held at its DC level; path_a = top - held, the mirror node's"
puts "swing through the p-side cascode; hand is the estimate of path_a, (C_T/C_2) / (gm r_down)."
puts ""
puts [format "%-7s %-8s %8s %9s %9s %9s %9s %8s | %9s %9s %9s %6s | %8s %8s %8s" \
    design corner gain_dB top bias reset all psrr_dB held path_a hand ratio \
    top_dB bias_dB cas_vds]
dict for {design entry} $designs {
    set sizes [dict get $entry sizes]
    foreach corner $corners {
        set name $design/[dict get $corner name]
        set values [dict get $results $name]
        set held [pair [dict get $results $name/held] held]
        set gain [pair $values diff]
        set groups [lmap group {top bias reset} { pair $values $group }]
        set sum [::supply::add {*}$groups]
        set all [pair $values all]
        if {[::supply::magnitude [::supply::minus $sum $all]] > 1e-3 * [::supply::magnitude $all]} {
            error "$name: the groups add up to [::supply::magnitude $sum] V/V, the whole supply gives [::supply::magnitude $all]"
        }
        set path_a [::supply::minus [lindex $groups 0] $held]
        set unit [::arbuno::predict::unit_capacitance $kit $corner]
        set c2 [expr {[dict get $sizes caparray c2] * $unit}]
        set ct [expr {([dict get $sizes caparray c1] + [dict get $sizes caparray c2] + [dict get $sizes caparray cw]) * $unit
            + [dict get $values pair_cgg]}]
        dict set values ct $ct
        dict set values c2 $c2
        set hand [dict get [::supply::hand $values] vout]
        puts [format "%-7s %-8s %8.2f %9.3g %9.3g %9.3g %9.3g %8.2f | %9.3g %9.3g %9.3g %6.2f | %8.2f %8.2f %8.3f" \
            $design [dict get $corner name] [expr {20 * log10([::supply::magnitude $gain])}] \
            {*}[lmap group $groups { ::supply::magnitude $group }] [::supply::magnitude $all] \
            [::supply::rejection $gain $all] [::supply::magnitude $held] [::supply::magnitude $path_a] $hand \
            [expr {$hand / [::supply::magnitude $path_a]}] \
            [::supply::rejection $gain [lindex $groups 0]] [::supply::rejection $gain [lindex $groups 1]] \
            [dict get $values cas_vds]]
    }
}
