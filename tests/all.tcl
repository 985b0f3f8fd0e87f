package require tcltest 2.5

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set ::work [file join $root build tests]
file mkdir $::work

# tclsh tests/all.tcl ?-file NAME.test? ?PATTERN ...?
# -file runs one file of tests/ alone; the patterns pick cases by name.
tcltest::configure -testdir $tests_dir -tmpdir $::work -verbose {body error}
set only ""
if {[lindex $argv 0] eq "-file"} {
    set only [lindex $argv 1]
    set argv [lrange $argv 2 end]
    if {$only eq "" || ![file isfile [file join $tests_dir $only]] || [file extension $only] ne ".test"} {
        puts "tests/all.tcl: -file needs the name of a .test file in tests/, not '$only'"
        puts "0 passed, 1 failed"
        exit 1
    }
}
if {[llength $argv] > 0} {
    tcltest::configure -match $argv
}

# LISTED MISSES
# tests/misses names the cases that fail for a known reason, one a line,
# name then reason. Such a failure is printed but does not fail the run,
# and a listed case that passes fails it, so the list stays true.
set misses [dict create]
set misses_file [file join $tests_dir misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line - name reason]} {
            puts "tests/misses: cannot read the line '$line'"
            exit 1
        }
        dict set misses $name $reason
    }
    close $channel
}

# OUTCOME OF EACH CASE
# Each case is sorted here as it runs, so a file that resets tcltest's
# counters (cleanupTests does) cannot hide a failed or skipped case.
set passed {}
set failed {}
set skipped {}
rename ::tcltest::test ::tcltest::test_case
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    set skips $::tcltest::numTests(Skipped)
    uplevel 1 [list ::tcltest::test_case $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    } elseif {$::tcltest::numTests(Skipped) > $skips} {
        lappend ::skipped $name
    } else {
        lappend ::passed $name
    }
}

# A test file may set a global of any name, so each file's name is kept
# in a variable of its own before the file is sourced.
if {$only ne ""} {
    set files [list [file join $tests_dir $only]]
} else {
    set files [lsort [glob -directory $tests_dir *.test]]
}
foreach ::all_test_file $files {
    puts "== [file tail $::all_test_file]"
    set ::all_test_name [file tail $::all_test_file]
    if {[catch {source $::all_test_file} message]} {
        puts "$::all_test_name stopped: $message"
        lappend failed $::all_test_name
    }
}

# SUMMARY
set hard 0
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "failed: $name"
        incr hard
    }
}
foreach name [dict keys $misses] {
    if {$name in $passed} {
        puts "listed miss now passes, remove it from tests/misses: $name"
        incr hard
    } elseif {$name ni $failed && $only ne ""} {
        puts "listed miss not in $only, so not run here: $name"
    } elseif {$name ni $failed} {
        puts "listed miss was not run: $name"
        incr hard
    }
}
if {[llength $skipped] > 0} {
    puts "skipped: [llength $skipped], which counts as failed"
    incr hard
}
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {$hard > 0}]
