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

foreach cell {bpamp_pair bpamp_caparray bpamp_ota bpamp_resistors bpamp_pseudo bpamp_cload} {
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

# CELLS OF THE CORE
source [file join $root designs bpamp_sky130 write_cells.tcl]

proc device_lines {text} {
    lsort [regexp -all -line -inline {^X\S+ .*$} $text]
}

# 46 units of CL, 82 resistors, 23 transistors of the OTA and 8 of the
# reset and pseudo-resistor cell
test schematics-core-cover "the four core cells hold every device of the amplifier but the arrays and the pair, once each" -body {
    set amplifier [device_lines [read_text [file join $root designs bpamp_sky130 bpamp.spice]]]
    set expected [lsearch -all -inline -not -regexp $amplifier {^X(C1|C2|CW)[PN]_|^XIN[PN] }]
    set found {}
    foreach cell {bpamp_ota bpamp_resistors bpamp_pseudo bpamp_cload} {
        lappend found {*}[device_lines [read_text [file join $fresh $cell.spice]]]
    }
    list [llength $expected] [expr {[lsort $found] eq $expected}]
} -result {159 1}

# a made-up amplifier of three devices, split two ways
set small "XA n1 vinp vss sky130_fd_pr__nfet_01v8 w=1 l=1\nXB vout n1 vss sky130_fd_pr__nfet_01v8 w=1 l=1\nXR n1 vss vss sky130_fd_pr__res_high_po_0p35 l=10\n"

test schematics-split-ports "a cell's ports are the nets that it shares, in the order given" -body {
    set texts [split_cells small.sp $small {cella {n1 vinp vout vss} {XA XB} cellb {n1 vss} {XR}}]
    regexp -all -line -inline {^\.subckt .*$} "[dict get $texts cella][dict get $texts cellb]"
} -result {{.subckt cella n1 vinp vout vss} {.subckt cellb n1 vss}}

test schematics-split-unlisted-net "a net shared with another cell that is no port stops the writer" -body {
    split_cells small.sp $small {cella {vinp vout vss} {XA XB} cellb {n1 vss} {XR}}
} -returnCodes error -result "small.sp: net n1 of cella is used outside it and is not one of its ports"

test schematics-split-unused-port "a port that no device of the cell uses stops the writer" -body {
    split_cells small.sp $small {cella {n1 vinp vout vss} {XA XB} cellb {n1 vout vss} {XR}}
} -returnCodes error -result "small.sp: port vout of cellb is not used by any of its devices"

test schematics-split-empty-cell "a cell that takes no device stops the writer" -body {
    split_cells small.sp $small {cella {n1 vinp vout vss} {XA XB} cellb {n1 vss} {XR} cellc {vss} {XQ*}}
} -returnCodes error -result "small.sp: the amplifier has no device of cellc (XQ*)"
