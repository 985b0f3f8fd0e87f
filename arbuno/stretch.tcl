package require json

namespace eval ::arbuno::stretch {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join [file dirname [info script]] check.tcl]

proc ::arbuno::stretch::fail {message} {
    error $message {} [list ARBUNO STRETCH]
}

# STRETCH ROWS OF A SIGNOFF REPORT
# signoff gates nothing on a stretch row and names each in a note of its
# spec check: "stretch row NAME, STATE: TEXT". Returns NAME -> {STATE TEXT}.
proc ::arbuno::stretch::rows {path} {
    if {[catch {open $path r} channel]} {
        fail "$path: cannot be read"
    }
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} report] || [catch {dict size $report}]} {
        fail "$path: not a JSON report"
    }
    if {![dict exists $report checks spec notes]} {
        fail "$path: the report holds no notes of a spec check"
    }
    set rows [dict create]
    foreach note [dict get $report checks spec notes] {
        if {![string match "stretch row*" $note]} continue
        if {![regexp {^stretch row (\S+), (met|missed|measured): (\S.*)$} $note - name state figure]} {
            fail "$path: stretch note not understood: $note"
        }
        if {[dict exists $rows $name]} {
            fail "$path: stretch row $name is noted twice"
        }
        dict set rows $name [list $state $figure]
    }
    return $rows
}

# VERDICT
# A missed row stands on the pending list as arbuno:stretch:NAME, as a row
# of arbuno check does, and a met or measured one does not. A key that names
# no stretch row of the report fails too.
proc ::arbuno::stretch::judge {rows pending} {
    set lines {}
    set failed 0
    dict for {name entry} $rows {
        lassign $entry state figure
        set key arbuno:stretch:$name
        set status [::arbuno::check::listing [expr {$state eq "missed"}] $pending $key]
        switch -- $status {
            met { lappend lines "$name: $state, $figure" }
            listed { lappend lines "$name: missed, $figure, listed as $key" }
            stale { lappend lines "$name: $state, $figure, but $key is still on the pending list; remove the row" }
            missed { lappend lines "$name: missed, $figure, and $key is not on the pending list" }
            unsupported { lappend lines "$name: missed, $figure, and the reason of $key gives no figure" }
        }
        if {$status ni {met listed}} {
            set failed 1
        }
    }
    foreach key [lsort [dict keys $pending arbuno:stretch:*]] {
        if {![dict exists $rows [string range $key 15 end]]} {
            lappend lines "$key names no stretch row of the report"
            set failed 1
        }
    }
    lappend lines [expr {$failed ? "STRETCH FAIL" : "STRETCH PASS"}]
    list [join $lines \n] $failed
}

# COMMAND
proc ::arbuno::stretch::command {arguments} {
    variable root
    set parsed [::arbuno::pairs::arguments $arguments [dict create --pending [file join $root signoff pending]]]
    if {$parsed eq ""} {
        puts stderr "usage: arbuno stretch REPORT ?--pending FILE?"
        return 2
    }
    lassign $parsed report options
    set pending_path [dict get $options --pending]
    if {[catch {judge [rows $report] [::arbuno::check::pending $pending_path]} result]} {
        puts stderr "arbuno stretch: $result"
        puts stderr "STRETCH FAIL"
        return 1
    }
    lassign $result text failed
    puts $text
    return $failed
}
