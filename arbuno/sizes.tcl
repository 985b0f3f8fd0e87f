namespace eval ::arbuno::sizes {}

source [file join [file dirname [info script]] pairs.tcl]

# LAYOUT OF THE FILE
# Every key that a sizes file may hold, with the keys below it. A leaf is
# either "number" or "word".
set ::arbuno::sizes::schema {
    kit word
    pair {
        flavour word
        w number
        l number
        finger_w number
        fingers number
    }
    caparray {
        unit_w number
        unit_l number
        c1 number
        c2 number
        cw number
    }
    bias {
        ibias_ua number
        branches_ua number
        vref number
        swing number
    }
    tail {flavour word w number l number finger_w number fingers number current_ua number vds number}
    sink {flavour word w number l number finger_w number fingers number current_ua number vds number}
    cascode {flavour word w number l number finger_w number fingers number current_ua number vds number}
    mirror {flavour word w number l number finger_w number fingers number current_ua number vds number}
    mirror_cascode {flavour word w number l number finger_w number fingers number current_ua number vds number}
    input {current_ua number vds number}
    pseudo {flavour word w number l number elements number}
    reset {flavour word w number l number inverter_n word inverter_n_w number inverter_p word inverter_p_w number
        inverter_l number}
    degeneration {l number}
    cascode_bias {resistors number}
    mirror_bias {resistors number}
    load {cl number}
    wiring {fg_ff number out_ff number}
}

# The cells need only the first sections. The amplifier's bias, devices,
# load and wiring are asked for by the commands that use them.
set ::arbuno::sizes::optional {bias tail sink cascode mirror mirror_cascode input pseudo reset degeneration cascode_bias mirror_bias load wiring}

proc ::arbuno::sizes::fail {path key reason} {
    error "$path: $key: $reason" {} [list ARBUNO SIZES $key]
}

proc ::arbuno::sizes::read {path} {
    variable schema
    variable optional
    set hooks [dict create fail ::arbuno::sizes::fail optional $optional]
    ::arbuno::pairs::check $path "" [::arbuno::pairs::text $path ::arbuno::sizes::fail] $schema $hooks
}

# A number that must be a whole count of at least the given least value.
proc ::arbuno::sizes::whole {path key value least} {
    if {$value != round($value) || $value < $least} {
        fail $path $key "$value is not a whole number of at least $least"
    }
    return [expr {int(round($value))}]
}

proc ::arbuno::sizes::require {path sizes sections} {
    foreach section $sections {
        if {![dict exists $sizes $section]} {
            fail $path $section "missing"
        }
    }
}

# COUNTS OF THE CORE
# Whole numbers that the netlist and the layout both take from the sizes:
# fingers, the replica's stack and resistor count, and the scale of the
# cascode-gate diodes. A current that is no whole number of units stops.
proc ::arbuno::sizes::ratio {path key numerator denominator what} {
    set value [expr {double($numerator) / $denominator}]
    if {abs($value - round($value)) > 1e-6 || round($value) < 1} {
        error "$path: $key: $what is [format %.4g $value], not a whole number" {} [list ARBUNO SIZES $key]
    }
    return [expr {int(round($value))}]
}

proc ::arbuno::sizes::counts {path sizes} {
    require $path $sizes {bias tail sink cascode mirror_cascode cascode_bias mirror_bias degeneration}
    set i_ref [dict get $sizes bias ibias_ua]
    set i_sink [dict get $sizes sink current_ua]
    set counts [dict create]
    foreach section {tail sink cascode mirror_cascode} {
        dict set counts ${section}_fingers [whole $path $section.fingers [dict get $sizes $section fingers] 1]
    }
    ratio $path tail.current_ua [dict get $sizes tail current_ua] [expr {$i_ref * [dict get $counts tail_fingers]}] \
        "the tail current per finger over ibias"
    dict set counts replica_stack [ratio $path sink.current_ua $i_sink [expr {$i_ref * [dict get $counts sink_fingers]}] \
        "the sink current per finger over ibias"]
    dict set counts replica_resistors [ratio $path sink.current_ua $i_sink $i_ref "the sink current over ibias"]
    dict set counts cascode_scale [ratio $path cascode.current_ua [dict get $sizes cascode current_ua] $i_ref \
        "the branch current over ibias"]
    dict set counts cascode_bias [whole $path cascode_bias.resistors [dict get $sizes cascode_bias resistors] 1]
    dict set counts mirror_bias [whole $path mirror_bias.resistors [dict get $sizes mirror_bias resistors] 1]
    return $counts
}
