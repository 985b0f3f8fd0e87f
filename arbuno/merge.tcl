namespace eval ::arbuno::merge {}

proc ::arbuno::merge::fail {message} {
    error $message {} [list ARBUNO MERGE]
}

# Magic names the pieces of a net cut by resistance extraction NET__SUFFIX
proc ::arbuno::merge::base {node} {
    set cut [string first __ $node]
    expr {$cut < 0 ? $node : [string range $node 0 [expr {$cut - 1}]]}
}

# The nodes of one element line, or an error for a line too short to hold them
proc ::arbuno::merge::nodes {name tokens number} {
    set kind [string toupper [string index [lindex $tokens 0] 0]]
    switch -- $kind {
        R - C {
            if {[llength $tokens] < 4} {
                fail "$name line $number: $kind element with fewer than two nodes and a value"
            }
            return {1 2}
        }
        X {
            set last [llength $tokens]
            set index [lsearch -glob $tokens *=*]
            if {$index >= 0} {
                set last $index
            }
            if {$last < 3} {
                fail "$name line $number: subcircuit instance with no node before its model"
            }
            set result {}
            for {set position 1} {$position < $last - 1} {incr position} {
                lappend result $position
            }
            return $result
        }
    }
    return {}
}

# Every piece of each net that matches one of the patterns becomes the one
# node NET, and the resistors and capacitors between pieces of one net go.
# Returns the netlist and the count of pieces and of dropped elements per net.
proc ::arbuno::merge::netlist {name text patterns} {
    if {[llength $patterns] == 0} {
        fail "$name: no net to merge"
    }
    if {[regexp -line {^\+} $text]} {
        fail "$name: continuation lines are not read; Magic's ext2spice writes none"
    }
    set pieces [dict create]
    set dropped [dict create]
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0 || [string index [lindex $tokens 0] 0] in {* .}} {
            lappend result $line
            continue
        }
        set positions [nodes $name $tokens $number]
        if {[llength $positions] == 0} {
            fail "$name line $number: element [lindex $tokens 0] is of a kind that is not read"
        }
        foreach position $positions {
            set node [lindex $tokens $position]
            set net [base $node]
            if {[matches $net $patterns]} {
                dict set pieces $net $node 1
                lset tokens $position $net
            }
        }
        set kind [string toupper [string index [lindex $tokens 0] 0]]
        if {$kind in {R C} && [lindex $tokens 1] eq [lindex $tokens 2]
                && [matches [lindex $tokens 1] $patterns]} {
            dict incr dropped [lindex $tokens 1]
            continue
        }
        lappend result [join $tokens " "]
    }
    foreach pattern $patterns {
        set found 0
        foreach net [dict keys $pieces] {
            if {[string match $pattern $net]} {
                set found 1
            }
        }
        if {!$found} {
            fail "$name: no net matches $pattern"
        }
    }
    set counts {}
    foreach net [lsort [dict keys $pieces]] {
        set count 0
        if {[dict exists $dropped $net]} {
            set count [dict get $dropped $net]
        }
        lappend counts $net [dict size [dict get $pieces $net]] $count
    }
    list [join $result \n] $counts
}

proc ::arbuno::merge::matches {net patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $net]} {
            return 1
        }
    }
    return 0
}

proc ::arbuno::merge::read_file {path} {
    if {![file readable $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# arbuno merge NETLIST --nets PATTERNS --out FILE
proc ::arbuno::merge::command {arguments} {
    set usage "usage: arbuno merge NETLIST --nets NET,NET... --out FILE"
    if {[llength $arguments] != 5 || [lindex $arguments 1] ne "--nets" || [lindex $arguments 3] ne "--out"} {
        puts stderr $usage
        return 2
    }
    lassign $arguments path - nets - out
    if {[catch {
        lassign [netlist $path [read_file $path] [split $nets ,]] text counts
        set channel [open $out w]
        puts $channel $text
        close $channel
    } message]} {
        puts stderr "arbuno merge: $message"
        return 1
    }
    foreach {net pieces dropped} $counts {
        puts "$net: $pieces pieces made one node, $dropped resistors and capacitors between them dropped"
    }
    puts "wrote $out"
    return 0
}
