namespace eval ::arbuno::spec {}

source [file join [file dirname [info script]] pairs.tcl]

# LAYOUT OF THE FILE
# Every target carries exactly the subkeys listed here. A leaf is "number",
# "positive" (a number above zero), "word", "flag" (0 or 1) or "kits" (a
# list of kit names).
set ::arbuno::spec::schema {
    block word
    topology word
    kits kits
    gain_db {min number max number}
    f_high_hz {min positive}
    noise_uvrms {max positive from_hz positive to_hz positive}
    supply_ua {max positive}
    thd_pct {max positive vout_pp positive f_hz positive}
    area_um2 {max positive}
    f_low_hz {max positive stretch flag}
    psrr_db {min number f_hz positive stretch flag}
    cmrr_db {min number f_hz positive stretch flag}
    recovery_mv {max positive pulse_ms positive after_ms positive}
    fg_offset_mv {max positive}
    ibias_ua positive
}

# Rows that a specification may leave out; the commands that need them ask
set ::arbuno::spec::optional {recovery_mv fg_offset_mv}

proc ::arbuno::spec::fail {path key reason} {
    error "$path: $key: $reason" {} [list ARBUNO SPEC $key]
}

proc ::arbuno::spec::value {text} {
    scan $text %f number
    return $number
}

# READING
proc ::arbuno::spec::read {path {kit ""}} {
    variable schema
    variable optional
    set hooks [dict create fail ::arbuno::spec::fail optional $optional \
        kinds {kits ::arbuno::spec::kits positive ::arbuno::spec::positive} \
        group ::arbuno::spec::relations]
    set spec [::arbuno::pairs::check $path "" [::arbuno::pairs::text $path ::arbuno::spec::fail] $schema $hooks]

    if {$kit ne ""} {
        if {![::arbuno::kit::exists $kit]} {
            fail $path kits "asked for kit '$kit', which does not exist"
        }
        if {$kit ni [dict get $spec kits]} {
            fail $path kits "asked for kit '$kit', which is not listed"
        }
    }
    return $spec
}

proc ::arbuno::spec::positive {path name value} {
    if {![::arbuno::number::finite $value]} {
        fail $path $name "'$value' is not a finite decimal number"
    }
    if {[value $value] <= 0} {
        fail $path $name "$value is not above zero"
    }
    return [::arbuno::number::decimal $value]
}

proc ::arbuno::spec::kits {path name value} {
    if {[catch {llength $value} count]} {
        fail $path $name "'$value' is not a list of kit names"
    }
    if {$count == 0} {
        fail $path $name "no kit given"
    }
    set seen {}
    foreach kit $value {
        if {$kit in $seen} {
            fail $path $name "$kit given twice"
        }
        if {![::arbuno::kit::exists $kit]} {
            fail $path $name "no such kit '$kit'"
        }
        lappend seen $kit
    }
    return $seen
}

proc ::arbuno::spec::relations {path name target} {
    if {[dict exists $target min] && [dict exists $target max]} {
        set min [dict get $target min]
        set max [dict get $target max]
        if {[value $min] > [value $max]} {
            fail $path $name "min $min is above max $max"
        }
    }
    if {[dict exists $target from_hz] && [dict exists $target to_hz]} {
        set from [dict get $target from_hz]
        set to [dict get $target to_hz]
        if {[value $from] >= [value $to]} {
            fail $path $name "from_hz $from is not below to_hz $to"
        }
    }
}

# COMMAND LINE
proc ::arbuno::spec::leaves {spec schema {prefix ""}} {
    set lines {}
    dict for {key value} $spec {
        set name [string trimleft "$prefix.$key" .]
        set kind [dict get $schema $key]
        if {$kind in {number positive word flag kits}} {
            lappend lines "$name = $value"
        } else {
            lappend lines {*}[leaves $value $kind $name]
        }
    }
    return $lines
}

proc ::arbuno::spec::validate_command {argv} {
    lassign $argv path option kit
    set count [llength $argv]
    if {!($count == 1 || ($count == 3 && $option eq "--kit" && $kit ne ""))
            || [string match -* $path]} {
        puts stderr "usage: arbuno validate FILE ?--kit KIT?"
        return 2
    }

    if {[catch {read $path $kit} spec options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {ARBUNO SPEC}} {
            return -options $options $spec
        }
        puts stderr "arbuno: $spec"
        return 1
    }
    variable schema
    foreach line [leaves $spec $schema] {
        puts $line
    }
    return 0
}
