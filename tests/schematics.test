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
exec tclsh [file join $root designs bpamp_sky130 write_cells.tcl] $fresh

foreach cell {bpamp_pair bpamp_caparray} {
    test schematics-rebuilt-$cell "$cell.spice equals the one written from sizes.tcl" -body {
        expr {[read_text [file join $fresh $cell.spice]] eq
              [read_text [file join $root designs bpamp_sky130 $cell.spice]]}
    } -result 1
}

test schematics-counts "the array holds C1, C2 and Cw as the sizes give them, one instance a unit" -body {
    set text [read_text [file join $fresh bpamp_caparray.spice]]
    list [regexp -all -line {^XC1_\d+ fg c1 } $text] [regexp -all -line {^XC2_\d+ fg c2 } $text] \
        [regexp -all -line {^XCW_\d+ fg cw } $text] [regexp -all -line { m=} $text]
} -result {100 1 1 0}

test schematics-pair-total "each side of the pair is the whole W in its finger count" -body {
    regexp -all -line {^XM[12] d[12] g[12] s s sky130_fd_pr__pfet_01v8_lvt w=800 l=2 nf=80$} \
        [read_text [file join $fresh bpamp_pair.spice]]
} -result 2
