namespace eval ::arbuno::kit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join [file dirname [info script]] pairs.tcl]

proc ::arbuno::kit::path {name} {
    variable root
    return [file join $root kits $name.tcl]
}

proc ::arbuno::kit::exists {name} {
    expr {[regexp {^[a-z0-9_]+$} $name] && [file isfile [path $name]]}
}

proc ::arbuno::kit::names {} {
    variable root
    lsort [lmap file [glob -nocomplain -directory [file join $root kits] *.tcl] {
        file rootname [file tail $file]
    }]
}

# A kit file is key and value pairs, read like a sizes file and never
# evaluated. Its corners come from the locked limits that it names.
proc ::arbuno::kit::load {name} {
    variable root
    if {![exists $name]} {
        error "no such kit '$name' (kits: [join [names] {, }])" {} [list ARBUNO KIT $name]
    }
    parse [path $name] $name
}

proc ::arbuno::kit::parse {path name} {
    variable root
    set body [::arbuno::pairs::text $path ::arbuno::kit::fail]
    if {[catch {llength $body} count] || $count % 2 != 0} {
        fail $path - "not a list of key and value pairs"
    }
    set kit [dict create]
    foreach {key value} $body {
        if {[dict exists $kit $key]} {
            fail $path $key "given twice"
        }
        dict set kit $key $value
    }
    if {![dict exists $kit limits]} {
        fail $path limits "missing"
    }
    dict set kit name $name
    dict set kit corners [corners [file join $root [dict get $kit limits]]]
    return $kit
}

proc ::arbuno::kit::fail {path key reason} {
    error "$path: $key: $reason" {} [list ARBUNO KIT $key]
}

# TABLES OF THE LOCKED LIMITS
# Every [[TABLE]] of a limits file, in the file's order, as a dictionary
# with the line where it starts. types gives each key that the table may
# hold and its type: string, number, boolean or strings (an array of
# strings on one line). Any other key or value inside such a table stops.
proc ::arbuno::kit::tables {path table types} {
    if {![file readable $path]} {
        error "$path: cannot be read"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set records {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        regexp {^((?:[^"#]|"[^"]*")*)} $line - line
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {$current ne ""} { lappend records $current }
            set current [expr {$line eq "\[\[$table\]\]" ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line - key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {![dict exists $types $key]} {
            error "$path:$number: unknown $table key '$key'"
        }
        if {[dict exists $current $key]} {
            error "$path:$number: $key given twice"
        }
        dict set current $key [value $path $number $key [dict get $types $key] $value]
    }
    if {$current ne ""} { lappend records $current }
    return $records
}

proc ::arbuno::kit::value {path number key type value} {
    set word {"([^"]*)"}
    switch -- $type {
        string {
            if {[regexp "^$word\$" $value - text]} { return $text }
        }
        number {
            if {[regexp {^[-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value] && [::arbuno::number::finite $value]} {
                return $value
            }
        }
        boolean {
            if {$value in {true false}} { return [expr {$value eq "true"}] }
        }
        strings {
            if {[regexp {^\[\s*(.*?)\s*,?\s*\]$} $value - inside]} {
                set items {}
                set rest $inside
                while {$rest ne ""} {
                    if {![regexp "^$word\\s*(,\\s*(.*))?\$" $rest - item - rest]} break
                    lappend items $item
                }
                if {$rest eq "" && [llength $items] > 0} { return $items }
            }
        }
        default {
            error "$path:$number: $key has no known type '$type'"
        }
    }
    set names {string "a string" number "a number" boolean "true or false" strings "an array of strings"}
    error "$path:$number: $key is '$value', not [dict get $names $type]"
}

# CORNERS OF THE LOCKED LIMITS
# name, process, vdd, temp and the optional res and cap
proc ::arbuno::kit::corners {path} {
    set corners [lmap corner [tables $path corner {name string process string vdd number temp number
            res string cap string}] {
        finish $path $corner
    }]
    if {[llength $corners] == 0} {
        error "$path: no corners"
    }
    return $corners
}

proc ::arbuno::kit::finish {path corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$path:[dict get $corner line]: corner without $key"
        }
    }
    dict unset corner line
    return $corner
}

proc ::arbuno::kit::corner {kit name} {
    foreach corner [dict get $kit corners] {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "kit [dict get $kit name] has no corner '$name'"
}

# MODELS OF ONE CORNER
# The switches, then each of the kit's corner files with the corner's
# process, res and cap put in. The paired files take res and cap only
# where both are among the kit's paired values, and their nominal names
# otherwise. A seed turns the kit's mismatch switch on and seeds ngspice's
# draws, so that each seed is one sample.
proc ::arbuno::kit::corner_lines {kit corner {seed ""}} {
    set name [dict get $corner name]
    if {![dict exists $kit corner_files]} {
        error "kit [dict get $kit name] gives no corner files"
    }
    set files [dict get $kit corner_files]
    set names [dict get $files nominal]
    dict set names process [dict get $corner process]
    foreach key {res cap} {
        if {[dict exists $corner $key]} {
            dict set names $key [dict get $corner $key]
        }
    }
    if {[dict get $names res] in [dict get $files paired] && [dict get $names cap] in [dict get $files paired]} {
        dict set names res_set [dict get $names res]
        dict set names cap_set [dict get $names cap]
    }
    set map {}
    dict for {key value} $names {
        lappend map %$key% $value
    }
    set switches [dict get $files switches]
    if {$seed ne ""} {
        if {![string is digit -strict $seed] || $seed == 0} {
            error "corner $name: seed '$seed' is not a whole number above 0"
        }
        dict set switches [dict get $files mismatch_switch] 1
    }
    set lines [lmap {parameter value} $switches { string cat .param " " $parameter = $value }]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    set folder [file join [::arbuno::tables::pdk_root] [dict get $files folder]]
    foreach file [dict get $files files] {
        set path [file join $folder [string map $map $file]]
        if {[string first % $path] >= 0 || ![file readable $path]} {
            error "corner $name: $path cannot be read"
        }
        lappend lines ".include \"$path\""
    }
    return $lines
}

proc ::arbuno::kit::device {kit name} {
    if {![dict exists $kit devices $name]} {
        error "kit [dict get $kit name] has no device '$name'"
    }
    return [dict get $kit devices $name]
}
