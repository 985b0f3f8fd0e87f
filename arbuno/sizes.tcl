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
