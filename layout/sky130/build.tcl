# Magic exits with 0 after an uncaught error, so every failure here ends in
# an explicit exit 1.
if {[catch {
    set here [file dirname [file normalize [info script]]]
    set root [file dirname [file dirname $here]]
    foreach name {CELL SIZES GDS} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set cell $env(CELL)
    set script [file join $here $cell.tcl]
    if {![file exists $script]} {
        error "no layout script for cell $cell"
    }
    source [file join $root arbuno sizes.tcl]
    source [file join $root arbuno kit.tcl]
    source [file join $root arbuno outline.tcl]
    source [file join $here draw.tcl]
    source $script

    set sizes [::arbuno::sizes::read $env(SIZES)]
    if {[dict get $sizes kit] ne "sky130"} {
        error "$env(SIZES): kit: [dict get $sizes kit] is not sky130, which these scripts draw"
    }

    file delete -force $env(GDS)
    load $cell
    ${cell}_draw $env(SIZES) $sizes

    select top cell
    set partial $env(GDS).partial
    gds write $partial
    file rename -force $partial $env(GDS)
} message]} {
    puts stderr "layout $env(CELL): $message"
    exit 1
}
exit 0
