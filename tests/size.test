package require tcltest 2.5
namespace import ::tcltest::*

foreach part {number kit spec sizes tables afga predict ota netlist bench size} {
    source [file join $root arbuno $part.tcl]
}

proc size_run {spec args} {
    set out [file join $::work size [file rootname [file tail $spec]]]
    file delete -force $out
    set code [catch {exec tclsh [file join $::root bin arbuno] size $spec --kit sky130 --out $out {*}$args} message]
    list $code $message [file exists $out]
}

proc size_case {name} {
    file join $::tests_dir cases $name
}

# BAD INPUTS
# Each stops with its reason, and nothing is written.
test size-noise-unmet "a noise limit of 1 uV stops the search and writes nothing" -body {
    lassign [size_run [size_case size_noise_one.spec]] code message written
    list $code [string match "*no size meets the specification*misses: noise*" $message] $written
} -result {1 1 0}

test size-window-empty "0.75 V of swing leaves no vref for either flavour, and both are named" -body {
    lassign [size_run [size_case size_swing_wide.spec]] code message written
    list $code [string match "*no vref remains*pfet_01v8:*pfet_01v8_lvt:*" $message] $written
} -result {1 1 0}

test size-supply-small "0.6 uA of supply leaves no tail current" -body {
    lassign [size_run [size_case size_supply_small.spec]] code message written
    list $code [string match "*supply_ua: 0.6 uA leaves no tail current*" $message] $written
} -result {1 1 0}

test size-kit-unknown "the kit nokit is refused" -body {
    set out [file join $::work size nokit]
    file delete -force $out
    set code [catch {exec tclsh [file join $::root bin arbuno] size [file join $::root specs bpamp.spec] \
        --kit nokit --out $out} message]
    list $code [string match "*no such kit 'nokit'*" $message] [file exists $out]
} -result {1 1 0}

test size-table-missing "a tables folder without the corner's table is refused" -body {
    set empty [file join $::work size empty_tables]
    file mkdir $empty
    lassign [size_run [file join $::root specs bpamp.spec] --tables $empty] code message written
    list $code [string match "*tt.csv: no table for corner tt*" $message] $written
} -result {1 1 0}

test size-garbled-spec "a garbled specification stops before any sizing" -body {
    lassign [size_run [size_case spec_nan.spec]] code message written
    list $code [string match "*spec_nan.spec:*" $message] $written
} -result {1 1 0}

# CURRENT SPLIT
test size-currents-default "5 uA gives a tail of 34 units, sinks of 20 and branches of 3, 4.5 uA in all" -body {
    set spec [dict create ibias_ua 0.1 supply_ua {max 5}]
    set currents [::arbuno::ota::currents $spec]
    list [dict get $currents units] [format %.2f [dict get $currents total]]
} -result {{tail 34 sink 20 branch 3} 4.50}

# 0.9 x 3 uA is 27 units, less 5 for the bias. One branch unit would be 1 of
# 11 sink units, under 15%, so two: a tail of 18 and sinks of 9 + 2.
test size-currents-share "each branch holds at least 15% of its sink at a smaller budget" -body {
    set currents [::arbuno::ota::currents [dict create ibias_ua 0.1 supply_ua {max 3}]]
    set units [dict get $currents units]
    list $units [expr {[dict get $units branch] >= 0.15 * [dict get $units sink]}]
} -result {{tail 18 sink 11 branch 2} 1}

# WORST CORNER
# The same two corners in both orders, for the greatest and the least.
test size-worst-orders "worst picks the greatest and the least whatever the order" -body {
    set a [dict create tt {noise 4.0} ss_hot {noise 5.0}]
    set b [dict create ss_hot {noise 5.0} tt {noise 4.0}]
    list [::arbuno::ota::worst $a noise max] [::arbuno::ota::worst $b noise max] \
        [::arbuno::ota::worst $a noise min] [::arbuno::ota::worst $b noise min]
} -result {{5.0 ss_hot} {5.0 ss_hot} {4.0 tt} {4.0 tt}}

# MARGINS AT THE LIMITS
# A candidate just inside each sizing margin passes, and just past it fails.
proc size_candidate {noise current area gain_low gain_high f_high} {
    set figures [dict create vin_band_uv [expr {$noise * 1e-6}] idd_ua [expr {$current * 1e-6}] \
        gain_db $gain_low f_high_hz $f_high]
    set other [dict replace $figures gain_db $gain_high]
    dict create results [dict create tt $figures ss_hot $other] area [dict create total $area]
}

test size-margins-inside "0.9 times each limit, and the gain at its bounds, pass" -body {
    set spec [::arbuno::spec::read [file join $::root specs bpamp.spec] sky130]
    ::arbuno::ota::misses $spec [size_candidate 5.4 4.5 72000 39.0 41.0 5000]
} -result {}

test size-margins-past "just past each margin or bound, each row is named" -body {
    set spec [::arbuno::spec::read [file join $::root specs bpamp.spec] sky130]
    llength [::arbuno::ota::misses $spec [size_candidate 5.41 4.51 72001 38.99 41.01 4999]]
} -result 6

# AREA ESTIMATE
# Hand count for the committed sizes: 105 active units in 11 x 10 slots with
# a ring, so 13 x 12 slots of 11.0 x 9.54 um a side, and CL unringed.
test size-area-hand "the array part of the estimate matches a hand count of slots" -body {
    set sizes [::arbuno::sizes::read [file join $::root designs bpamp_sky130 sizes.tcl]]
    set kit [::arbuno::kit::load sky130]
    set area [::arbuno::ota::area $sizes $kit]
    set units [expr {[dict get $sizes caparray c1] + [dict get $sizes caparray c2] + [dict get $sizes caparray cw]}]
    set side [expr {int(ceil(sqrt($units)))}]
    set rows [expr {int(ceil(double($units) / $side))}]
    set hand [expr {2 * 13 * 12 * 11.0 * 9.54}]
    list $units $side $rows [expr {abs([dict get $area arrays] - $hand) < 1e-6}] \
        [expr {abs([dict get $area load] - [dict get $sizes load cl] * 104.94) < 1e-6}]
} -result {105 11 10 1 1}

# HEADROOM AGAINST A SECOND SIMULATION
# The sizer's degeneration drop, fold voltage and pair source-gate voltage at
# tt, against an ngspice operating point of the netlist it wrote.
proc size_operating_point {} {
    set folder [file join $::work size op_tt]
    file delete -force $folder
    file mkdir $folder
    set design [file join $::root designs bpamp_sky130]
    set sizes [::arbuno::sizes::read [file join $design sizes.tcl]]
    set vref [dict get $sizes bias vref]
    set channel [open [file join $folder op.sp] w]
    puts $channel "* operating point of the written netlist
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [file join $design bpamp.spice]
.temp 27
vdd vdd 0 1.8
vss vss 0 0
vref vref 0 $vref
vinp vinp 0 $vref
vinn vinn 0 $vref
iref vdd ibias 100n
xdut vinp vinn vout vref ibias vdd vss bpamp
.control
op
print v(xdut.degp)
print v(xdut.foldp)
print v(xdut.tail)
print v(xdut.fgp)
print -i(vdd)
.endc
.end"
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set output [exec sh -c "cd [list $folder] && ngspice -b op.sp 2>/dev/null"]
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line - name value]} {
            dict set values $name $value
        }
    }
    return $values
}

test size-headroom-simulated "drop, fold, pair source-gate voltage and supply current at tt within 10%" -body {
    set kit [::arbuno::kit::load sky130]
    set sizes [::arbuno::sizes::read [file join $::root designs bpamp_sky130 sizes.tcl]]
    set room [::arbuno::ota::headroom $sizes $kit [::arbuno::kit::corner $kit tt]]
    set op [size_operating_point]
    set simulated [dict create drop [dict get $op v(xdut.degp)] fold [dict get $op v(xdut.foldp)] \
        pair_vsg [expr {[dict get $op v(xdut.tail)] - [dict get $op v(xdut.fgp)]}]]
    set off {}
    dict for {name value} $simulated {
        if {abs([dict get $room $name] - $value) > 0.1 * abs($value)} {
            lappend off [format "%s %.3f against %.3f" $name [dict get $room $name] $value]
        }
    }
    set idd [expr {[dict get $op -i(vdd)] * 1e6}]
    set total [dict get [::arbuno::ota::currents [::arbuno::spec::read [file join $::root specs bpamp.spec] sky130]] total]
    if {abs($idd - $total) > 0.1 * $total} {
        lappend off [format "idd %.3f against %.3f" $total $idd]
    }
    return $off
} -result {}

# ORDER OF CORNERS AND FLAVOURS
# The window takes the greatest low end and the least high end, and the
# chains the most units, over the corners. Reversing the corners must give
# the same.
proc size_design_sizes {} {
    set sizes [::arbuno::sizes::read [file join $::root designs bpamp_sky130 sizes.tcl]]
    dict set sizes band [dict create from_hz 10 to_hz 10000]
    dict set sizes amplitude 0.25
    return $sizes
}

test size-window-order "the window and the chains do not depend on the order of the corners" -body {
    set kit [::arbuno::kit::load sky130]
    set reversed $kit
    dict set reversed corners [lreverse [dict get $kit corners]]
    set sizes [size_design_sizes]
    set forward [::arbuno::ota::window $sizes $kit]
    set backward [::arbuno::ota::window $sizes $reversed]
    set picked {}
    foreach window [list $forward $backward] {
        lappend picked [dict get $window low] [dict get $window low_at] [dict get $window high] [dict get $window high_at]
    }
    set chains_forward [::arbuno::ota::chains $sizes $kit]
    set chains_backward [::arbuno::ota::chains $sizes $reversed]
    list [expr {[lrange $picked 0 3] eq [lrange $picked 4 7]}] \
        [expr {[dict get $chains_forward cascode_bias] eq [dict get $chains_backward cascode_bias]}] \
        [expr {[dict get $chains_forward mirror_bias] eq [dict get $chains_backward mirror_bias]}] \
        [expr {[dict get $sizes cascode_bias] eq [dict get $chains_forward cascode_bias]}]
} -result {1 1 1 1}

test size-flavour-order "the wider window wins whichever flavour comes first" -body {
    set narrow [dict create low 0.6 high 0.7]
    set wide [dict create low 0.6 high 0.9]
    list [::arbuno::ota::widest [dict create a $narrow b $wide]] [::arbuno::ota::widest [dict create b $wide a $narrow]]
} -result {{b 0.30000000000000004} {b 0.30000000000000004}}

test size-window-least "a window of 0.2 V is enough, and 1 mV less is not" -body {
    list [::arbuno::ota::enough 0.2] [::arbuno::ota::enough 0.199]
} -result {1 0}

# WHOLE AREA ESTIMATE
# Hand sum for the committed sizes: gates times 4.5, every resistor unit at
# its length plus 2 um on a 1.2 um pitch, and 1.2 for wiring.
test size-area-total "the whole estimate matches a hand sum" -body {
    set sizes [::arbuno::sizes::read [file join $::root designs bpamp_sky130 sizes.tcl]]
    set kit [::arbuno::kit::load sky130]
    set gates 0.0
    foreach {name count} {pair 2 tail 1 sink 2 cascode 2 mirror 2 mirror_cascode 2} {
        set gates [expr {$gates + $count * [dict get $sizes $name w] * [dict get $sizes $name l]}]
    }
    set units [expr {2 + 20 + [dict get $sizes cascode_bias resistors] + [dict get $sizes mirror_bias resistors]}]
    set resistors [expr {$units * ([dict get $sizes degeneration l] + 2) * 1.2}]
    set hand [expr {(2 * 13 * 12 * 11.0 * 9.54 + [dict get $sizes load cl] * 104.94 + 4.5 * $gates + $resistors) * 1.2}]
    expr {abs([dict get [::arbuno::ota::area $sizes $kit] total] - $hand) < 1e-6 * $hand}
} -result 1

# PAIR_QUARTERED AGAINST A SECOND SIMULATION
# The faulted pair's noise at tt from the sizer, against the noise bench on
# the netlist with the pair quartered. At tt the prediction reads 7% low for
# the unfaulted design and 22% low for this one, and the limit of 25% still
# catches a factor of two.
test size-quartered-simulated "the predicted noise of the quartered pair at tt lies within 25% of ngspice" -body {
    set kit [::arbuno::kit::load sky130]
    set sizes [size_design_sizes]
    set faulted $sizes
    foreach key {w l fingers} {
        dict set faulted pair $key [expr {[dict get $sizes pair $key] / 4.0}]
    }
    set figures [::arbuno::predict::corner_figures $faulted $kit [::arbuno::kit::corner $kit tt]]
    set predicted [expr {[dict get $figures vin_band_uv] * 1e6}]

    set folder [file join $::work size quartered]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $folder bpamp.spice]
    set channel [open $netlist w]
    puts -nonewline $channel [::arbuno::netlist::text $faulted $kit "bpamp with the pair quartered"]
    close $channel
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set result [::arbuno::bench::run [file join $::root designs bpamp_sky130 noise.sp] [file join $folder run] \
        $models tt 27 -netlist $netlist]
    set simulated [dict get $result vin_uvrms]
    expr {abs($predicted - $simulated) <= 0.25 * $simulated ? "ok" : "predicted $predicted, simulated $simulated"}
} -result ok

# COMMITTED DECKS
# The benches that arbuno/bench.tcl writes from the committed sizes, the
# specification and the kit must equal the decks in designs/bpamp_sky130/
# byte for byte, so a change to a deck shows here as well as in
# make design-check.
test size-decks-committed "each deck written from the committed sizes equals the committed deck" -body {
    set design [file join $root designs bpamp_sky130]
    set kit [::arbuno::kit::load sky130]
    set sizes [::arbuno::sizes::read [file join $design sizes.tcl]]
    set spec [::arbuno::spec::read [file join $root specs bpamp.spec] sky130]
    set folder [file join $::work size_decks]
    file delete -force $folder
    set differing {}
    foreach path [::arbuno::bench::write $folder [::arbuno::size::bench_settings $sizes $spec $kit]] {
        set committed [file join $design [file tail $path]]
        set texts {}
        foreach file [list $path $committed] {
            if {[catch {open $file rb} channel]} {
                lappend texts "missing"
                continue
            }
            lappend texts [read $channel]
            close $channel
        }
        if {[lindex $texts 0] ne [lindex $texts 1]} {
            lappend differing [file tail $path]
        }
    }
    list [llength [glob -directory $folder *.sp]] $differing
} -result {7 {}}
