package require tcltest 2.5
namespace import ::tcltest::*

foreach part {number kit spec sizes tables afga outline predict ota netlist bench size} {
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

# With one unit of CL the highest of the searched sizes reaches 123,343 Hz
# at its lowest corner, against 1.2 times the row. 102.8 kHz (123,360 Hz) is
# refused with each cause counted, and 102.6 kHz (123,120 Hz) is sized.
test size-f-high-past "an upper corner just past every size's reach stops the search and names each cause" -body {
    lassign [size_run [size_case size_f_high_past.spec]] code message written
    list $code [string match "*no size of the pfet_01v8_lvt pair is a candidate. Of the 570 sizes tried:*" $message] \
        [regexp {\n  194 leave less than the least vref window of 200 mV\n} $message] \
        [regexp {\n  266 bias a device outside the tables\n} $message] \
        [regexp {\n  110 keep f_high under its target of 123360 Hz with one unit of CL, at best 123343 Hz$} $message] \
        $written
} -result {1 1 1 1 1 0}

test size-f-high-inside "an upper corner just inside the reach of one size is sized and written" -body {
    lassign [size_run [size_case size_f_high_inside.spec]] code message written
    set out [file join $::work size size_f_high_inside]
    list $code [string match "*Search: 2 candidates met every row*" $message] \
        [file exists [file join $out sizes.tcl]] [file exists [file join $out bpamp.spice]]
} -result {0 1 1 1}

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

test size-switch-table-missing "a tables folder without a corner's switch table is refused before sizing" -body {
    set folder [file join $::work size no_switch_tables]
    file delete -force $folder
    file copy [file join $::root tables sky130] $folder
    file delete [file join $folder ss_cold_switch.csv]
    lassign [size_run [file join $::root specs bpamp.spec] --tables $folder] code message written
    list $code [string match "*ss_cold_switch.csv: no table for corner ss_cold*" $message] $written
} -result {1 1 0}

test size-garbled-spec "a garbled specification stops before any sizing" -body {
    lassign [size_run [size_case spec_nan.spec]] code message written
    list $code [string match "*spec_nan.spec:*" $message] $written
} -result {1 1 0}

# exec fails on the message to stderr whatever the status, so the status is
# read from the error code.
test size-refused-status "a specification that no size meets exits with status 1 and writes nothing" -body {
    set out [file join $::work size refused_status]
    file delete -force $out
    catch {exec tclsh [file join $::root bin arbuno] size [size_case size_supply_small.spec] --kit sky130 --out $out} \
        message options
    list [lreplace [dict get $options -errorcode] 1 1] [string match "arbuno: supply_ua: *" $message] [file exists $out]
} -result {{CHILDSTATUS 1} 1 0}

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
# Hand count for the committed sizes. The 103 active units take 13 rows of
# 8 with a ring, so 15 by 10 slots of 9.54 by 11.0 um with the drawn
# margins give 116.0 by 141.92 um a side (bpamp_caparray is drawn 116.0 by
# 141.96 um). CL's 46 units take 3 rows of 16 (one row of 46 or two of 23
# is wider than 165 um), 15 x 9.85 + 11.36 by 2 x 8.84 + 10.74 um, which
# is 159.11 by 28.42 um as drawn.
test size-area-hand "the arrays and CL in the estimate match a hand count of slots" -body {
    set sizes [::arbuno::sizes::read [file join $::root designs bpamp_sky130 sizes.tcl]]
    set kit [::arbuno::kit::load sky130]
    set area [::arbuno::outline::estimate $sizes $kit 1.0]
    list [dict get $area array_rows] [dict get $area array_columns] \
        [expr {abs([dict get $area cells arrays] - 2 * 116.0 * 141.92) < 0.01}] \
        [expr {abs([dict get $area cells load] - 159.11 * 28.42) < 0.01}]
} -result {13 8 1 1}

# Every transistor and resistor of the netlist counts: the gate areas and
# unit counts of the estimate against the sums over each cell's schematic.
proc size_schematic_sums {cell} {
    set channel [open [file join $::root designs bpamp_sky130 $cell.spice] r]
    set gate 0.0
    set devices 0
    foreach line [split [read $channel] \n] {
        if {![string match X* $line]} continue
        incr devices
        if {[regexp { w=(\S+) l=(\S+) nf=} $line - w l]} {
            set gate [expr {$gate + $w * $l}]
        }
    }
    close $channel
    list [format %.2f $gate] $devices
}

test size-area-every-device "the estimate's gates and units are those of the cells' schematics" -body {
    set sizes [::arbuno::sizes::read [file join $::root designs bpamp_sky130 sizes.tcl]]
    set gates [::arbuno::outline::gates $sizes [::arbuno::kit::load sky130]]
    list [expr {[format %.2f [dict get $gates ota]] eq [lindex [size_schematic_sums bpamp_ota] 0]}] \
        [expr {[format %.2f [dict get $gates pair]] eq [lindex [size_schematic_sums bpamp_pair] 0]}] \
        [expr {[dict get $gates pseudo_devices] == [lindex [size_schematic_sums bpamp_pseudo] 1]}] \
        [expr {[dict get $gates resistors] == [lindex [size_schematic_sums bpamp_resistors] 1]}]
} -result {1 1 1 1}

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
.option gmin=1e-22
vdd vdd 0 1.8
vss vss 0 0
vref vref 0 $vref
vinp vinp 0 $vref
vinn vinn 0 $vref
iref vdd ibias 100n
xdut vinp vinn vout vref ibias 0 vdd vss bpamp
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

# TOP MIRROR AND CASCODE LENGTH
# At ss_cold the pfet_01v8 diode leaves the p-side cascode 0.046 V, under
# its vdsat plus 50 mV, and pfet_01v8_lvt leaves it 0.506 V. With the margin
# moved to 1 mV either side of the lvt diode's room, the lvt mirror is kept
# or refused at that corner.
proc size_room {flavour corner} {
    set kit [::arbuno::kit::load sky130]
    set sizes [size_design_sizes]
    dict set sizes mirror flavour $flavour
    ::arbuno::ota::headroom $sizes $kit [::arbuno::kit::corner $kit $corner]
}

test size-diode-room "the diode of pfet_01v8 closes the window at ss_cold and that of pfet_01v8_lvt does not" -body {
    set plain [size_room pfet_01v8 ss_cold]
    set low [size_room pfet_01v8_lvt ss_cold]
    list [format %.3f [dict get $plain diode_vds]] [dict exists $plain highs diode] \
        [format %.3f [dict get $low diode_vds]] [dict exists $low highs diode] \
        [dict get [::arbuno::ota::top_mirror [size_design_sizes] [::arbuno::kit::load sky130]] mirror flavour]
} -result {0.046 1 0.506 0 pfet_01v8_lvt}

test size-diode-room-limit "the lvt diode's room at ss_cold passes with the margin 1 mV under it and fails 1 mV over it" -body {
    set room [size_room pfet_01v8_lvt ss_cold]
    set kit [::arbuno::kit::load sky130]
    set table [::arbuno::tables::corner sky130 ss_cold]
    set vdsat [dict get [::arbuno::ota::row $table $kit [dict get [size_design_sizes] cascode]] vdsat]
    set saved $::arbuno::ota::saturation
    set result {}
    foreach step {-0.001 0.001} {
        set ::arbuno::ota::saturation [expr {[dict get $room diode_vds] - $vdsat + $step}]
        lappend result [dict exists [size_room pfet_01v8_lvt ss_cold] highs diode]
    }
    set ::arbuno::ota::saturation $saved
    return $result
} -result {0 1}

# The committed candidate sized again from a 1 um cascode predicts 74.747 dB
# at its worst corner, 74.471 dB at 2 um and 78.876 dB at 4 um. Targets
# 0.05 dB either side of the 1 um and the 4 um figures pick 1 um, 4 um,
# 4 um and none, and with the models cut short of 4 um the best of 1 and
# 2 um is kept.
proc size_cascode_choice {target {l_max ""}} {
    set kit [::arbuno::kit::load sky130]
    if {$l_max ne ""} {
        dict set kit devices nfet_01v8 l_max $l_max
    }
    set spec [::arbuno::spec::read [file join $::root specs bpamp.spec] sky130]
    dict set spec psrr_db min $target
    set sizes [size_design_sizes]
    dict set sizes cascode l 1
    set chosen [::arbuno::ota::candidate $spec $kit $sizes]
    set result [::arbuno::ota::cascode_length $spec $kit $chosen]
    list [dict get $result sizes cascode l] [lindex [dict get $result cascode_choice] end]
}

test size-cascode-length "the shortest cascode whose predicted rejection meets the row is kept" -body {
    list [size_cascode_choice 74.70] [size_cascode_choice 74.80] [size_cascode_choice 78.83] [size_cascode_choice 78.93]
} -result {{1 {  1 um: 74.7 dB at ff_hot, kept}} {4 {  4 um: 78.9 dB at ff_hot, kept}} {4 {  4 um: 78.9 dB at ff_hot, kept}} {4 {  kept 4 um, the best worst corner, under the row}}}

test size-cascode-models "a length whose diodes pass the models' longest bin is not tried" -body {
    size_cascode_choice 78.93 11.9
} -result {1 {  kept 1 um, the best worst corner, under the row}}

test size-window-least "a window of 0.2 V is enough, and 1 mV less is not" -body {
    list [::arbuno::ota::enough 0.2] [::arbuno::ota::enough 0.199]
} -result {1 0}

# WHOLE AREA ESTIMATE
# Hand sum for the committed sizes. It takes the arrays as above, the
# pair's 1,600 um2 of gate and the OTA's 2,358 um2 at their outline
# factors, eight small devices, and 94 resistor strips of 89.4 + 4.16 um on
# a 1 um pitch with the ring. CL lies over the resistors and counts at the
# larger of the two. The channels add 25%.
test size-area-total "the whole estimate matches a hand sum" -body {
    set sizes [::arbuno::sizes::read [file join $::root designs bpamp_sky130 sizes.tcl]]
    set kit [::arbuno::kit::load sky130]
    set resistors [expr {94 * 1.0 * (89.4 + 4.16) + 548}]
    set load [expr {159.11 * 28.42}]
    set hand [expr {(2 * 116.0 * 141.92 + 1600 * 4.765 + 2358 * 2.06 + 8 * 34 + max($resistors, $load)) * 1.25}]
    set total [dict get [::arbuno::outline::estimate $sizes $kit $::arbuno::ota::routing] total]
    list [expr {abs($total - $hand) < 1e-6 * $hand}] [format %.0f $hand]
} -result {1 68777}

# A specification whose area leaves every candidate of the search over the
# sizer's margin stops with the area named, and writes nothing. The least
# estimate of any candidate of the search, the cascode lengths of the last
# step included, is 64,377.85 um2, and 71,530 um2 gives a margin of
# 64,377 um2, just under it.
test size-area-unmet "an area limit that every candidate passes stops the search" -body {
    lassign [size_run [size_case size_area_small.spec]] code message written
    list $code [string match "*no size meets the specification*misses: *area *um2*" $message] $written
} -result {1 1 0}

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
        $models tt 27 -netlist $netlist -parameters {vdd 1.8}]
    set simulated [dict get $result vin_uvrms]
    expr {abs($predicted - $simulated) <= 0.25 * $simulated ? "ok" : "predicted $predicted, simulated $simulated"}
} -result ok

# PSEUDO-RESISTOR CHAIN
# Tables of two corners, tt and ff_hot, written here from hand figures at
# lengths 0.3, 0.35 and 0.4 um. With a junction of 1e-30 S one element
# gives y_t = g / 2, so f_low = g / (4 pi C) with the corner's unit
# capacitor. With g_j = r g it gives beta = 1 / (1 + 6 r + 4 r^2).
proc size_pseudo_g {kit corner f_low} {
    expr {$f_low * 4 * acos(-1) * [::arbuno::predict::unit_capacitance $kit [::arbuno::kit::corner $kit $corner]]}
}

proc size_pseudo_r {beta} {
    expr {(-6 + sqrt(36 + 16 * (1 / $beta - 1))) / 8}
}

# rows: corner {l {g_ch g_j} ...}
proc size_pseudo_choice {name rows {most 1}} {
    set kit [::arbuno::kit::load sky130]
    dict set kit corners [lmap corner [dict get $kit corners] {
        expr {[dict get $corner name] in {tt ff_hot} ? $corner : [continue]}
    }]
    dict set kit pseudo lengths {0.3 0.35 0.4}
    set folder [file join $::work size pseudo $name]
    file delete -force $folder
    file mkdir $folder
    dict for {corner points} $rows {
        set channel [open [file join $folder ${corner}_pseudo.csv] w]
        puts $channel "# generated by arbuno/tables.tcl format: a stand-in that size.test writes from hand figures"
        puts $channel [join $::arbuno::tables::pseudo_columns ,]
        dict for {l point} $points {
            puts $channel [join [list pfet_01v8 0.42 $l {*}$point] ,]
        }
        close $channel
    }
    set ::arbuno::tables::folders(sky130) $folder
    try {
        set code [catch {::arbuno::ota::pseudo_choice [dict create f_low_hz {max 20 stretch 1}] $kit $most} result]
    } finally {
        unset ::arbuno::tables::folders(sky130)
    }
    list $code $result
}

# f_low of 20.2 Hz at the worst corner is refused and 19.8 Hz is kept, with
# the worst corner first ff_hot, then tt
foreach {case high low} {ff_hot ff_hot tt tt tt ff_hot} {
    test size-pseudo-f-low-$case "f_low just over the limit at $high is refused, just under is kept" -body {
        set kit [::arbuno::kit::load sky130]
        set rows {}
        foreach l {0.3 0.35 0.4} f {20.2 19.8 5} {
            dict set rows $high $l [list [size_pseudo_g $kit $high $f] 1e-30]
            dict set rows $low $l [list [size_pseudo_g $kit $low 1] 1e-30]
        }
        lassign [size_pseudo_choice f_low_$case $rows] code result
        list $code [dict get $result elements] [dict get $result l] \
            [regexp "0.42/0.3: f_low up to 20.2 Hz \\($high\\), beta down to 1 \\(\\S+\\), f_low over 20 Hz" \
                [lindex [dict get $result lines] 0]] \
            [regexp "0.42/0.35: f_low up to 19.8 Hz \\($high\\).*, kept$" [lindex [dict get $result lines] 1]]
    } -result {0 1 0.35 1 1}
}

# beta of 0.0099 at the worst corner is refused and 0.0101 is kept, in both
# orders of the corners
foreach {case low high} {tt tt ff_hot ff_hot ff_hot tt} {
    test size-pseudo-beta-$case "beta just under 0.01 at $low is refused, just over is kept" -body {
        set kit [::arbuno::kit::load sky130]
        set rows {}
        foreach l {0.3 0.35 0.4} beta {0.0099 0.0101 0.5} {
            set g [size_pseudo_g $kit $low 1]
            dict set rows $low $l [list $g [expr {[size_pseudo_r $beta] * $g}]]
            set g [size_pseudo_g $kit $high 1]
            dict set rows $high $l [list $g [expr {[size_pseudo_r 0.9] * $g}]]
        }
        lassign [size_pseudo_choice beta_$case $rows] code result
        list $code [dict get $result l] \
            [regexp "beta down to 0.0099 \\($low\\), beta under 0.01$" [lindex [dict get $result lines] 0]] \
            [regexp "beta down to 0.0101 \\($low\\), kept$" [lindex [dict get $result lines] 1]]
    } -result {0 0.35 1 1}
}

test size-pseudo-none "no length serves at one or two elements: every pair is named" -body {
    set kit [::arbuno::kit::load sky130]
    set rows {}
    foreach corner {tt ff_hot} {
        foreach l {0.3 0.35 0.4} {
            dict set rows $corner $l [list [size_pseudo_g $kit $corner 100] 1e-30]
        }
    }
    lassign [size_pseudo_choice none $rows 2] code result
    list $code [regexp -all {f_low over 20 Hz} $result] [string match "no pseudo-resistor chain of 1 to 2 elements serves:*" $result]
} -result {1 6 1}

test size-pseudo-garbled "a garbled channel conductance stops the choice and names the table" -body {
    set rows [dict create tt {0.3 {1e-12 1e-14} 0.35 {x 1e-14} 0.4 {1e-14 1e-14}} ff_hot {0.3 {1e-12 1e-14} 0.35 {1e-13 1e-14} 0.4 {1e-14 1e-14}}]
    lassign [size_pseudo_choice garbled $rows] code result
    list $code [string match "*tt_pseudo.csv: channel conductance 'x' is not a positive number" $result]
} -result {1 1}

test size-pseudo-missing "a missing corner table stops the choice" -body {
    lassign [size_pseudo_choice missing [dict create tt {0.3 {1e-12 1e-14} 0.35 {1e-13 1e-14} 0.4 {1e-14 1e-14}}]] code result
    list $code [string match "*ff_hot_pseudo.csv: cannot be read" $result]
} -result {1 1}

# RESET SWITCH LENGTH
# The worst settling time and step of each switch length over the corners,
# from the tool's own figures, so that the limits can be set just past them
proc size_reset_worst {l} {
    set kit [::arbuno::kit::load sky130]
    set sizes [size_design_sizes]
    dict set sizes reset l $l
    set tau 0
    set step 0
    foreach corner [dict get $kit corners] {
        set amplifier [::arbuno::predict::corner_figures $sizes $kit $corner]
        set figures [::arbuno::reset::corner_figures $sizes $kit $corner $amplifier]
        set tau [expr {max($tau, [dict get $figures reset_tau_us])}]
        set step [expr {max($step, [dict get $figures inject_vout_mv])}]
    }
    list $tau $step
}

proc size_reset {max pulse} {
    set kit [::arbuno::kit::load sky130]
    set spec [dict create recovery_mv [dict create max $max pulse_ms $pulse after_ms 1]]
    set code [catch {::arbuno::reset::size [size_design_sizes] $spec $kit} result]
    if {$code} {
        return [list 1 $result]
    }
    list 0 [dict get $result reset l] [dict get $result reset_choice]
}

# 20 settling times of l 0.15 at its worst corner fit a pulse 0.1 % longer
# and not one 0.1 % shorter; the longer switches settle more slowly
test size-reset-pulse "a pulse just long enough keeps l 0.15, one just short refuses every length" -body {
    lassign [size_reset_worst 0.15] tau
    set enough [expr {20 * $tau * 1e3 * 1.001}]
    set short [expr {20 * $tau * 1e3 * 0.999}]
    lassign [size_reset 25 $enough] code l choice
    lassign [size_reset 25 $short] refused message
    list $code $l [llength $choice] [string match "l 0.15: kept" [lindex $choice end]] $refused \
        [regexp -all {over 1/20 of the} $message] [string match "no reset switch length serves:*" $message]
} -result {0 0.15 4 1 1 4 1}

# With a long pulse every length settles, and the step of the longest sets
# the limit: one 0.1 % above five times it keeps l 1, one 0.1 % below
# refuses it and keeps the next
test size-reset-step "a step just inside its share keeps l 1, just past it refuses l 1" -body {
    lassign [size_reset_worst 1] - step
    set inside [expr {5 * $step * 1e3 * 1.001}]
    set past [expr {5 * $step * 1e3 * 0.999}]
    lassign [size_reset $inside 1000] code l
    lassign [size_reset $past 1000] code_past l_past choice
    list $code $l $code_past $l_past [regexp {^l 1: step [0-9.]+ mV at \S+, over 0.2 of the} [lindex $choice 0]]
} -result {0 1 0 0.5 1}

test size-reset-no-switch "a kit without a switch is refused" -body {
    set kit [dict remove [::arbuno::kit::load sky130] switch]
    list [catch {::arbuno::reset::size [size_design_sizes] [dict create recovery_mv {max 25 pulse_ms 1 after_ms 1}] $kit} message] \
        $message
} -result {1 {kit sky130: switch or inverter: missing, so the reset cannot be sized}}

test size-reset-no-row "a specification without recovery_mv is refused" -body {
    list [catch {::arbuno::reset::size [size_design_sizes] {} [::arbuno::kit::load sky130]} message] $message
} -result {1 {recovery_mv: missing from the specification, so the reset cannot be sized}}

# RESET INJECTION
# The recovery bench reads the step of fgp when the first reset falls. The
# prediction at tt must lie within 0.75 to 1.4 times it, so a charge twice
# or half too large, or of the wrong sign, is caught.
test size-injection-simulated "the predicted step of fgp at tt against the recovery bench" -body {
    set kit [::arbuno::kit::load sky130]
    set design [file join $::root designs bpamp_sky130]
    set sizes [size_design_sizes]
    set corner [::arbuno::kit::corner $kit tt]
    set amplifier [::arbuno::predict::corner_figures $sizes $kit $corner]
    set predicted [expr {[dict get [::arbuno::reset::corner_figures $sizes $kit $corner $amplifier] inject_fgp_uv] * 1e6}]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set result [::arbuno::bench::run [file join $design recovery.sp] [file join $::work size recovery] \
        $models tt 27 -netlist [file join $design bpamp.spice] -parameters {vdd 1.8}]
    set simulated [dict get $result inject_fgp_uv]
    set ratio [expr {$predicted / $simulated}]
    expr {$ratio >= 0.75 && $ratio <= 1.4 ? "ok" : "predicted $predicted uV, simulated $simulated uV"}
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
} -result {9 {}}

# USAGE
test size-usage "no kit, an unknown option and an option without its value stop with the usage, and nothing is written" -body {
    set out [file join $::work size_usage]
    file delete -force $out
    set codes [lmap arguments [list [list specs/bpamp.spec --out $out] \
        [list specs/bpamp.spec --kit sky130 --out $out --corner tt] [list specs/bpamp.spec --kit sky130 --out]] {
        set output [open |[list tclsh [file join $::root bin arbuno] size {*}$arguments 2>@1] r]
        set text [read $output]
        list [expr {[catch {close $output}] ? [lindex $::errorCode 2] : 0}] [string match "usage: arbuno size*" $text]
    }]
    list $codes [file exists $out]
} -result {{{2 1} {2 1} {2 1}} 0}
