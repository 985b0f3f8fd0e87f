namespace eval ::arbuno::pairs {}

source [file join [file dirname [info script]] number.tcl]

# Text of a key and value file without its comment lines. The file is
# never evaluated.
proc ::arbuno::pairs::text {path fail} {
    if {[catch {open $path r} channel]} {
        {*}$fail $path - "cannot be read"
    }
    set text [read $channel]
    close $channel
    join [lmap line [split $text \n] {
        expr {[string match "#*" [string trimleft $line]] ? "" : $line}
    }] \n
}

# CHECKING AGAINST A SCHEMA
# A schema maps each key to a leaf kind (number, word, flag or one of the
# caller's kinds) or to the schema of a group below it. Keys are checked one
# pair at a time, before insertion, because a dict would keep the last of two
# repeated keys without a word. The hooks are command prefixes: fail (path
# key reason), each extra kind (path key value, returning the value), group
# (path key value, for checks across a group), and optional, the top-level
# keys that may be left out.
proc ::arbuno::pairs::check {path prefix body schema hooks} {
    set fail [dict get $hooks fail]
    if {[catch {llength $body} count] || $count % 2 != 0} {
        {*}$fail $path [expr {$prefix eq "" ? "-" : $prefix}] "not a list of key and value pairs"
    }
    set result [dict create]
    foreach {key value} $body {
        set name [string trimleft "$prefix.$key" .]
        if {![dict exists $schema $key]} {
            {*}$fail $path $name "unknown key"
        }
        if {[dict exists $result $key]} {
            {*}$fail $path $name "given twice"
        }
        set kind [dict get $schema $key]
        if {$kind eq "number"} {
            if {![::arbuno::number::finite $value]} {
                {*}$fail $path $name "'$value' is not a finite decimal number"
            }
            set value [::arbuno::number::decimal $value]
        } elseif {$kind eq "word"} {
            if {![regexp {^[A-Za-z0-9_]+$} $value]} {
                {*}$fail $path $name "'$value' is not a single word"
            }
        } elseif {$kind eq "flag"} {
            if {$value ni {0 1}} {
                {*}$fail $path $name "'$value' is not 0 or 1"
            }
        } elseif {[dict exists $hooks kinds $kind]} {
            set value [{*}[dict get $hooks kinds $kind] $path $name $value]
        } else {
            set value [check $path $name $value $kind $hooks]
            if {[dict exists $hooks group]} {
                {*}[dict get $hooks group] $path $name $value
            }
        }
        dict set result $key $value
    }
    set optional [expr {$prefix eq "" && [dict exists $hooks optional] ? [dict get $hooks optional] : {}}]
    foreach key [dict keys $schema] {
        if {$key ni $optional && ![dict exists $result $key]} {
            {*}$fail $path [string trimleft "$prefix.$key" .] "missing"
        }
    }
    return $result
}

# COMMAND LINES
# One leading argument, then options from defaults (option -> value); an
# empty result for a usage error
proc ::arbuno::pairs::arguments {arguments defaults} {
    set first [lindex $arguments 0]
    set options [lrange $arguments 1 end]
    if {$first eq "" || [string match -* $first] || [llength $options] % 2 != 0} {
        return ""
    }
    foreach {option value} $options {
        if {![dict exists $defaults $option]} {
            return ""
        }
        dict set defaults $option $value
    }
    list $first $defaults
}
