package require tcltest 2.5
namespace import ::tcltest::*

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The committed schematics are the ones that the writer makes now
set fresh [file join $::work schematics]
file delete -force $fresh
file mkdir $fresh
file copy [file join $root designs bpamp_sky130 sizes.tcl] $fresh
exec tclsh [file join $root designs bpamp_sky130 write_cells.tcl] $fresh

foreach cell {bpamp_pair bpamp_caparray} {
    test schematics-rebuilt-$cell "$cell.spice equals the one written from sizes.tcl" -body {
        expr {[read_text [file join $fresh $cell.spice]] eq
              [read_text [file join $root designs bpamp_sky130 $cell.spice]]}
    } -result 1
}

source [file join $root arbuno sizes.tcl]
set sizes [::arbuno::sizes::read [file join $fresh sizes.tcl]]

test schematics-counts "the array holds C1, C2 and Cw as the sizes give them, one instance a unit" -body {
    set text [read_text [file join $fresh bpamp_caparray.spice]]
    list [expr {[regexp -all -line {^XC1_\d+ fg c1 } $text] == [dict get $sizes caparray c1]}] \
        [regexp -all -line {^XC2_\d+ fg c2 } $text] [regexp -all -line {^XCW_\d+ fg cw } $text] \
        [regexp -all -line { m=} $text]
} -result {1 1 1 0}

test schematics-pair-total "each side of the pair is the whole W in its finger count" -body {
    set pair [dict get $sizes pair]
    set line "sky130_fd_pr__[dict get $pair flavour] w=[dict get $pair w] l=[dict get $pair l] nf=[dict get $pair fingers]"
    regexp -all -line "^XM\[12\] d\[12\] g\[12\] s s $line\$" [read_text [file join $fresh bpamp_pair.spice]]
} -result 2
