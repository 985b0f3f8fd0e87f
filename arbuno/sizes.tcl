namespace eval ::arbuno::sizes {}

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
}

proc ::arbuno::sizes::fail {path key reason} {
    error "$path: $key: $reason" {} [list ARBUNO SIZES $key]
}

# A finite decimal number. Tcl's own check takes NaN, Inf and hexadecimal.
proc ::arbuno::sizes::is_decimal {text} {
    regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc ::arbuno::sizes::read {path} {
    if {![file readable $path]} {
        fail $path - "cannot be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set body ""
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        append body $line \n
    }
    variable schema
    return [check $path "" $body $schema]
}

proc ::arbuno::sizes::check {path prefix body schema} {
    if {[catch {llength $body} count] || $count % 2 != 0} {
        fail $path [expr {$prefix eq "" ? "-" : $prefix}] "not a list of key and value pairs"
    }
    set result [dict create]
    foreach {key value} $body {
        set name [string trimleft "$prefix.$key" .]
        if {![dict exists $schema $key]} {
            fail $path $name "unknown key"
        }
        if {[dict exists $result $key]} {
            fail $path $name "given twice"
        }
        set kind [dict get $schema $key]
        if {$kind eq "number"} {
            if {![is_decimal $value]} {
                fail $path $name "'$value' is not a finite decimal number"
            }
        } elseif {$kind eq "word"} {
            if {![regexp {^[A-Za-z0-9_]+$} $value]} {
                fail $path $name "'$value' is not a single word"
            }
        } else {
            set value [check $path $name $value $kind]
        }
        dict set result $key $value
    }
    foreach key [dict keys $schema] {
        if {![dict exists $result $key]} {
            fail $path [string trimleft "$prefix.$key" .] "missing"
        }
    }
    return $result
}

# A number that must be a whole count of at least the given least value.
proc ::arbuno::sizes::whole {path key value least} {
    if {$value != round($value) || $value < $least} {
        fail $path $key "$value is not a whole number of at least $least"
    }
    return [expr {int(round($value))}]
}
