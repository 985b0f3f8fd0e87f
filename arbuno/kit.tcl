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

# CORNERS OF THE LOCKED LIMITS
# Reads the [[corner]] tables of a limits file: name, process, vdd, temp and
# the optional res and cap. Any other line inside a corner table stops.
proc ::arbuno::kit::corners {path} {
    if {![file readable $path]} {
        error "$path: cannot be read"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set corners {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {$current ne ""} { lappend corners [finish $path $current] }
            set current [expr {$line eq {[[corner]]} ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line - key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {$key ni {name process vdd temp res cap}} {
            error "$path:$number: unknown corner key '$key'"
        }
        if {[regexp {^"([^"]*)"$} $value - word]} {
            set value $word
        } elseif {![regexp {^[-+]?[0-9]+(\.[0-9]+)?$} $value]} {
            error "$path:$number: '$value' is neither a string nor a number"
        }
        dict set current $key $value
    }
    if {$current ne ""} { lappend corners [finish $path $current] }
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
# process, res and cap put in
proc ::arbuno::kit::corner_lines {kit corner} {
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
            dict set names ${key}_set [dict get $corner $key]
        }
    }
    set map {}
    dict for {key value} $names {
        lappend map %$key% $value
    }
    set lines [lmap {parameter value} [dict get $files switches] { string cat .param " " $parameter = $value }]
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
