namespace eval ::arbuno::netlist {
    variable lines {}
}

proc ::arbuno::netlist::fail {message} {
    error $message {} [list ARBUNO NETLIST]
}

proc ::arbuno::netlist::add {text} {
    variable lines
    lappend lines $text
}

proc ::arbuno::netlist::model {kit name} {
    dict get [::arbuno::kit::device $kit $name] model
}

# One transistor instance, in the kit's own units and with the diffusion
# that the layout draws.
proc ::arbuno::netlist::mos {kit name nodes flavour w l fingers} {
    add [mos_line $kit $name $nodes $flavour $w $l $fingers]
}

proc ::arbuno::netlist::mos_line {kit name nodes flavour w l fingers} {
    set device [::arbuno::kit::device $kit $flavour]
    return "$name [join $nodes] [dict get $device model] [::arbuno::tables::geometry $kit $device $w $l $fingers]"
}

proc ::arbuno::netlist::section_mos {kit sizes section name nodes} {
    set part [dict get $sizes $section]
    mos $kit $name $nodes [dict get $part flavour] [dict get $part w] [dict get $part l] \
        [::arbuno::sizes::whole sizes $section.fingers [dict get $part fingers] 1]
}

proc ::arbuno::netlist::capacitors {kit name top bottom count} {
    set unit [dict get $kit capacitor]
    set scale [dict get $kit scale]
    set size "w=[format %.6g [expr {[dict get $unit unit_w] * $scale}]] l=[format %.6g [expr {[dict get $unit unit_l] * $scale}]]"
    for {set index 1} {$index <= $count} {incr index} {
        add "${name}_$index $top $bottom [dict get $unit model] $size"
    }
}

proc ::arbuno::netlist::resistor {kit name a b l} {
    set resistor [dict get $kit resistor]
    add "$name $a $b vss [dict get $resistor model] l=[format %.6g [expr {$l * [dict get $kit scale]}]]"
}

# A chain of elements between two nets. Each element is two diode-connected
# devices back to back. Every body is on vref, so that no well sits on a
# floating node or an inner node of the chain: at DC every junction of the
# chain is then at zero bias and leaks nothing.
proc ::arbuno::netlist::pseudo {kit sizes side from to} {
    set part [dict get $sizes pseudo]
    set count [::arbuno::sizes::whole sizes pseudo.elements [dict get $part elements] 1]
    set flavour [dict get $part flavour]
    set left $from
    for {set index 1} {$index <= $count} {incr index} {
        set middle pr${side}${index}m
        set right [expr {$index == $count ? $to : "pr${side}$index"}]
        mos $kit XPR[string toupper $side]${index}A [list $middle $middle $left vref] $flavour \
            [dict get $part w] [dict get $part l] 1
        mos $kit XPR[string toupper $side]${index}B [list $middle $middle $right vref] $flavour \
            [dict get $part w] [dict get $part l] 1
        set left $right
    }
}

# A stack of devices with one gate, drawn as one long device.
proc ::arbuno::netlist::stack {kit name top gate bottom body flavour w l fingers count prefix} {
    set upper $top
    for {set index 1} {$index <= $count} {incr index} {
        set lower [expr {$index == $count ? $bottom : "$prefix$index"}]
        mos $kit $name$index [list $upper $gate $lower $body] $flavour $w $l $fingers
        set upper $lower
    }
}

proc ::arbuno::netlist::chain {kit name top bottom count l prefix} {
    set count [::arbuno::sizes::whole sizes "$name count" $count 1]
    set upper $top
    for {set index 1} {$index <= $count} {incr index} {
        set lower [expr {$index == $count ? $bottom : "$prefix$index"}]
        resistor $kit $name$index $upper $lower $l
        set upper $lower
    }
}

# TEXT OF bpamp.spice
proc ::arbuno::netlist::text {sizes kit header} {
    variable lines
    set lines {}
    set bias [dict get $kit bias]
    set i_ref [dict get $sizes bias ibias_ua]
    set counts [::arbuno::sizes::counts sizes $sizes]
    dict with counts {}

    foreach line [split [string trimright $header \n] \n] {
        add "* $line"
    }
    add ".subckt bpamp vinp vinn vout vref ibias reset vdd vss"
    add ""

    add "* CAPACITORS"
    set caparray [dict get $sizes caparray]
    set units {}
    foreach key {c1 c2 cw} {
        dict set units $key [::arbuno::sizes::whole sizes caparray.$key [dict get $caparray $key] 1]
    }
    set cl [::arbuno::sizes::whole sizes load.cl [dict get $sizes load cl] 0]
    capacitors $kit XC1P fgp vinp [dict get $units c1]
    capacitors $kit XC2P fgp vref [dict get $units c2]
    capacitors $kit XCWP fgp vss [dict get $units cw]
    capacitors $kit XC1N fgn vinn [dict get $units c1]
    capacitors $kit XC2N fgn vout [dict get $units c2]
    capacitors $kit XCWN fgn vss [dict get $units cw]
    capacitors $kit XCL vout vss $cl
    add ""

    add "* PSEUDO-RESISTORS"
    pseudo $kit $sizes p fgp vref
    pseudo $kit $sizes n fgn vout
    add ""

    # While reset is high, resetb is low and the two switches join fgp to
    # vref and fgn to vout, so the OTA follows vref. Their bodies are on
    # vref like the chains'.
    add "* RESET"
    set reset [dict get $sizes reset]
    mos $kit XINVP {resetb reset vdd vdd} [dict get $reset inverter_p] [dict get $reset inverter_p_w] \
        [dict get $reset inverter_l] 1
    mos $kit XINVN {resetb reset vss vss} [dict get $reset inverter_n] [dict get $reset inverter_n_w] \
        [dict get $reset inverter_l] 1
    mos $kit XSWP {fgp resetb vref vref} [dict get $reset flavour] [dict get $reset w] [dict get $reset l] 1
    mos $kit XSWN {fgn resetb vout vref} [dict get $reset flavour] [dict get $reset w] [dict get $reset l] 1
    add ""

    add "* INPUT PAIR AND TAIL"
    section_mos $kit $sizes pair XINP {foldp fgp tail tail}
    section_mos $kit $sizes pair XINN {foldn fgn tail tail}
    section_mos $kit $sizes tail XTAIL {tail pbias vdd vdd}
    add ""

    add "* FOLDING SINKS"
    section_mos $kit $sizes sink XSINKP {foldp nsink degp vss}
    section_mos $kit $sizes sink XSINKN {foldn nsink degn vss}
    set degeneration_l [dict get $sizes degeneration l]
    resistor $kit XRDEGP degp vss $degeneration_l
    resistor $kit XRDEGN degn vss $degeneration_l
    add ""

    add "* CASCODES AND OUTPUT MIRROR"
    section_mos $kit $sizes cascode XCASP {mirror ncas foldp vss}
    section_mos $kit $sizes cascode XCASN {vout ncas foldn vss}
    section_mos $kit $sizes mirror XMIRP {topp mirror vdd vdd}
    section_mos $kit $sizes mirror_cascode XMCASP {mirror pcas topp vdd}
    section_mos $kit $sizes mirror XMIRN {topn mirror vdd vdd}
    section_mos $kit $sizes mirror_cascode XMCASN {vout pcas topn vdd}
    add ""

    add "* BIAS FROM IBIAS"
    set reference [dict get $bias reference]
    set tail [dict get $sizes tail]
    set tail_unit_w [expr {[dict get $tail w] / double($tail_fingers)}]
    foreach {name nodes} {XREF {ibias ibias vss vss} XPBN {pbias ibias vss vss} XPCN {pcas ibias vss vss}} {
        mos $kit $name $nodes [dict get $reference device] [dict get $reference w] [dict get $reference l] 1
    }
    foreach {name nodes} {XPB {pbias pbias vdd vdd} XREPF {nsink pbias vdd vdd} XNCF {ncas pbias vdd vdd}} {
        mos $kit $name $nodes [dict get $tail flavour] $tail_unit_w [dict get $tail l] 1
    }
    add ""

    # The replica carries ibias at the sinks' current density and through
    # the same resistor, so the sinks' current holds at their own VDS.
    add "* SINK REPLICA"
    set cascode [dict get $sizes cascode]
    mos $kit XREPC {nsink ncas rep0 vss} [dict get $cascode flavour] \
        [expr {[dict get $cascode w] / double($cascode_fingers)}] [expr {[dict get $cascode l] * $cascode_scale}] 1
    set sink [dict get $sizes sink]
    stack $kit XREPS rep0 nsink repdeg vss [dict get $sink flavour] \
        [expr {[dict get $sink w] / double($sink_fingers)}] [dict get $sink l] 1 $replica_stack reps
    chain $kit XRREP repdeg vss $replica_resistors $degeneration_l repr
    add ""

    # Each cascode gate sits one device's gate-source voltage above a chain
    # of degeneration units that carries ibias. The diode has the cascode's
    # current density, so the chain's drop is what the cascode leaves below
    # it, and it tracks the sinks' own drop over corners.
    add "* CASCODE GATES"
    mos $kit XNCD {ncas ncas ncd vss} [dict get $cascode flavour] \
        [expr {[dict get $cascode w] / double($cascode_fingers)}] [expr {[dict get $cascode l] * $cascode_scale}] 1
    chain $kit XRNC ncd vss $cascode_bias $degeneration_l rnc
    set mirror_cascode [dict get $sizes mirror_cascode]
    chain $kit XRPC vdd pcd $mirror_bias $degeneration_l rpc
    mos $kit XPCD {pcas pcas pcd vdd} [dict get $mirror_cascode flavour] \
        [expr {[dict get $mirror_cascode w] / double($mirror_cascode_fingers)}] \
        [expr {[dict get $mirror_cascode l] * $cascode_scale}] 1
    add ".ends bpamp"
    return "[join $lines \n]\n"
}

# COMMAND
# arbuno netlist writes bpamp.spice again from a sizes file, on the kit that
# the file names, without sizing anything. The planted faults patch a copy
# of the sizes and build the netlist and the layout from it.
proc ::arbuno::netlist::command {arguments} {
    set usage "usage: arbuno netlist SIZES ?--out FILE?"
    lassign $arguments path option out
    if {!([llength $arguments] == 1 || [llength $arguments] == 3 && $option eq "--out")
            || [string match -* $path]} {
        puts stderr $usage
        return 2
    }
    set path [::arbuno::predict::sizes_path $path]
    if {$out eq ""} {
        set out [file join [file dirname $path] bpamp.spice]
    }
    if {[catch {
        set sizes [::arbuno::sizes::read $path]
        ::arbuno::sizes::require $path $sizes {bias tail sink cascode mirror mirror_cascode pseudo reset
            degeneration cascode_bias mirror_bias load}
        set kit [::arbuno::kit::load [dict get $sizes kit]]
        set shown [::arbuno::predict::shown $path]
        set text [text $sizes $kit "bpamp, the bandpass amplifier on [dict get $kit name]\nwritten by arbuno netlist\
            $shown (arbuno/netlist.tcl) from the sizes alone; do not edit"]
        set channel [open $out.part w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $out.part $out
    } message]} {
        file delete $out.part
        puts stderr "arbuno: $message"
        return 1
    }
    puts "arbuno netlist: [::arbuno::predict::shown $out] from $shown"
    return 0
}
