package require tcltest 2.5

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set ::work [file join $root build tests]
file mkdir $::work

tcltest::configure -testdir $tests_dir -tmpdir $::work -verbose {body error}
if {$argc > 0} {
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
set passed {}
set failed {}
rename ::tcltest::test ::tcltest::test_case
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    set skipped $::tcltest::numTests(Skipped)
    uplevel 1 [list ::tcltest::test_case $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    } elseif {$::tcltest::numTests(Skipped) == $skipped} {
        lappend ::passed $name
    }
}

set files [lsort [glob -directory $tests_dir *.test]]
foreach file $files {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        puts "[file tail $file] stopped: $message"
        lappend failed [file tail $file]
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
    } elseif {$name ni $failed} {
        puts "listed miss was not run: $name"
        incr hard
    }
}
if {$::tcltest::numTests(Skipped) > 0} {
    puts "skipped: $::tcltest::numTests(Skipped), which counts as failed"
    incr hard
}
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {$hard > 0}]
