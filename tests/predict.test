package require tcltest 2.5
namespace import ::tcltest::*

foreach part {number kit spec sizes tables afga predict} {
    source [file join $root arbuno $part.tcl]
}

set case [file join $::tests_dir cases bpamp_sky130_sizes.tcl]
set spec [file join $root specs bpamp.spec]
lassign [::arbuno::predict::report $case $spec] text results
set tt [dict get $results tt]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test predict-every-corner "every figure is a finite number at each of the seven corners" -body {
    set bad {}
    dict for {corner figures} $results {
        foreach {name unit scale form about} $::arbuno::predict::figures {
            set value [dict get $figures $name]
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                lappend bad $corner/$name
            }
        }
    }
    list [dict keys $results] $bad
} -result {{tt ss_hot ss_cold ff_cold ff_hot sf fs} {}}

# PRINTED TABLE
# Every printed number must be its figure in the unit that its row names,
# to the last digit printed. The scale of each unit is the test's own, so a
# wrong scale in the figures list shows as a wrong number.
proc predict_scale {unit} {
    set scales {1/V 1 - 1 uS 1e6 pF 1e12 dB 1 us 1e6 Hz 1 mV 1e3 V 1 uVrms 1e6 Gohm 1e-9 uA 1e6}
    if {![dict exists $scales $unit]} {
        error "unit '$unit' has no scale in the test"
    }
    dict get $scales $unit
}

# Half a step of the last digit printed, with room for rounding in binary
proc predict_step {text} {
    if {![regexp {^-?\d*(?:\.(\d*))?(?:e([+-]?\d+))?$} $text - fraction exponent]} {
        error "'$text' is not a printed number"
    }
    # the exponent read as decimal, since Tcl reads "-08" as bad octal
    set exponent [expr {$exponent eq "" ? 0 : [scan $exponent %d]}]
    expr {0.5 * 10.0 ** ($exponent - [string length $fraction]) * (1 + 1e-9)}
}

proc predict_printed {text results} {
    set names [dict keys $results]
    set lines [split $text \n]
    set header [lsearch -regexp $lines {^figure\s+unit\s}]
    set bad {}
    set seen {}
    foreach line [lrange $lines $header+1 end] {
        if {$line eq ""} break
        set values [lassign $line name unit]
        lappend seen $name
        if {[llength $values] != [llength $names]} {
            lappend bad "$name: [llength $values] values"
            continue
        }
        foreach corner $names printed $values {
            set expected [expr {[dict get $results $corner $name] * [predict_scale $unit]}]
            if {abs($printed - $expected) > [predict_step $printed]} {
                lappend bad "$name $corner: $printed $unit, not [format %.6g $expected]"
            }
        }
    }
    set missing {}
    foreach {name unit scale form about} $::arbuno::predict::figures {
        if {$name ni $seen} {
            lappend missing $name
        }
    }
    set start [lsearch -glob $lines "input-referred noise in the band, uVrms*"]
    set devices {}
    foreach line [lrange $lines $start+1 end] {
        if {$line eq ""} break
        set values [lassign $line device]
        lappend devices $device
        foreach corner $names printed $values {
            set expected [expr {sqrt([dict get $results $corner contributions $device]) * 1e6}]
            if {abs($printed - $expected) > [predict_step $printed]} {
                lappend bad "$device $corner: $printed uVrms, not [format %.6g $expected]"
            }
        }
    }
    list [llength $seen] $missing $devices $bad
}

# The case has no degeneration resistors; the design has them.
test predict-printed-table "every printed figure and contribution equals its value in its row's unit" -body {
    lassign [::arbuno::predict::report [file join $root designs bpamp_sky130 sizes.tcl] $spec] design_text design
    list [predict_printed $text $results] [predict_printed $design_text $design]
} -result [list [list [expr {[llength $::arbuno::predict::figures] / 5}] {} {pair sink mirror pseudo} {}] \
    [list [expr {[llength $::arbuno::predict::figures] / 5}] {} {pair sink degeneration mirror pseudo} {}]]

test predict-printed-table-wrong "a supply current printed twice too large is found" -body {
    lassign [predict_printed [regsub -line {^(idd_ua\s+uA\s+)4\.50} $text {\19.00}] $results] - - - bad
    set bad
} -result {{idd_ua tt: 9.00 uA, not 4.5}}

# HAND NUMBERS AT TT
# 102 units of 132.8 fF on the floating node besides the gate and 100 fF
# of wiring, 39 units and 50 fF on the output.
test predict-capacitances "C_T less Cin is 102 units, C_o is 39 units and 50 fF" -body {
    list [near [expr {[dict get $tt ct_pf] - [dict get $tt cin_pf]}] 13.5456e-12 1e-9] \
        [near [dict get $tt co_pf] 5.2292e-12 1e-9]
} -result {1 1}

test predict-current "supply current is 3.6 + 2 x 0.25 + 0.3 + 0.1 uA" -body {
    near [dict get $tt idd_ua] 4.5e-6 1e-9
} -result 1

test predict-slew "f_max = 2.05 uA / (2 pi 5.2292 pF 0.25 V) = 249,574 Hz, half of the THD row's 0.5 Vpp" -body {
    near [dict get $tt f_max_hz] 249574 1e-5
} -result 1

# One element of two 0.42/0.35 devices at tt, from tt_pseudo.csv: g = 6.0347e-14 S
# each, g_j = 1.5747e-14 S at each diffusion, two at the middle node and two
# at fgn. By hand, the middle node held by both devices and its junctions:
# y_t = g^2 / (2 g + 2 g_j) = 2.39294e-14 S (41,790 Gohm), f_low = y_t / (2 pi
# 132.8 fF) = 0.028678 Hz; y_in = g (g + 2 g_j) / (2 g + 2 g_j) and
# beta = y_t / (y_in + 2 g_j) = 0.35236.
test predict-lower-corner "f_low and beta of one 0.42/0.35 element at tt against a hand calculation" -body {
    list [near [dict get $tt r_pr_gohm] 4.17897e13 1e-5] [near [dict get $tt f_low_hz] 0.0286783 1e-5] \
        [near [dict get $tt beta_fgn] 0.352360 1e-5]
} -result {1 1 1}

test predict-gm "gm is gm/ID times the 1.8 uA of one input device, not the tail" -body {
    near [dict get $tt gm_us] [expr {[dict get $tt pair_gm_id] * 1.8e-6}] 1e-9
} -result 1

test predict-tau "tau_h from its parts, with the input device's current and C2 of one unit" -body {
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set tau [expr {$ut * [dict get $tt ct_pf] * [dict get $tt co_pf] * [dict get $tt b]
        / ([dict get $tt kappa] * 1.8e-6 * 132.8e-15)}]
    list [near [dict get $tt tau_h_us] $tau 1e-9] [near [dict get $tt f_high_hz] [expr {1 / (2 * acos(-1) * $tau)}] 1e-9]
} -result {1 1}

proc predict_dc_gain {} {
    set table [::arbuno::tables::corner sky130 tt]
    foreach {name device l vds current w} {
        pair pfet_01v8_lvt 2 0.7 1.8e-6 800 sink nfet_01v8 8 0.2 2.05e-6 40
        cascode nfet_01v8 1 0.4 0.25e-6 10 mirror pfet_01v8 4 0.2 0.25e-6 10
        top pfet_01v8 1 0.9 0.25e-6 10
    } {
        set row [::arbuno::tables::lookup $table $device $l $vds id_w [expr {$current / $w}]]
        set gm($name) [expr {[dict get $row gm_id] * $current}]
        set gds($name) [expr {[dict get $row gds_id] * $current}]
    }
    set down [expr {$gm(cascode) / $gds(cascode) / ($gds(sink) + $gds(pair))}]
    set up [expr {$gm(top) / $gds(top) / $gds(mirror)}]
    expr {20 * log10($gm(pair) * $down * $up / ($down + $up))}
}

test predict-dc-gain "A0 is the pair's gm times the two cascoded resistances in parallel" -body {
    near [dict get $tt a0_db] [predict_dc_gain] 1e-9
} -result 1

test predict-pair-noise "the pair's band noise from its own table row, both devices" -body {
    set table [::arbuno::tables::corner sky130 tt]
    set row [::arbuno::tables::lookup $table pfet_01v8_lvt 2 0.7 id_w [expr {1.8e-6 / 800}]]
    set gm [expr {[dict get $row gm_id] * 1.8e-6}]
    set density [expr {2 * 800 * ([dict get $row sth_w] * 9990 + [dict get $row sfl_w] * log(1000))}]
    set expected [expr {$density / $gm ** 2 * ([dict get $tt ct_pf] / 13.28e-12) ** 2}]
    near [dict get $tt contributions pair] $expected 1e-9
} -result 1

test predict-band-total "the band figure is the sum of the listed contributions" -body {
    set total 0.0
    dict for {name power} [dict get $tt contributions] { set total [expr {$total + $power}] }
    near [dict get $tt vin_band_uv] [expr {sqrt($total)}] 1e-12
} -result 1

test predict-printed-forms "eq. 13 as printed sits kappa below the derived DR, A_h printed below derived" -body {
    set ratio [expr {10 ** (([dict get $tt dr13_printed_db] - [dict get $tt dr13_derived_db]) / 10)}]
    puts "    tt: DR printed [format %.2f [dict get $tt dr13_printed_db]] dB, derived\
        [format %.2f [dict get $tt dr13_derived_db]] dB, ratio [format %.4f $ratio], kappa\
        [format %.4f [dict get $tt kappa]]; A_h printed [format %.6f [dict get $tt a_h_printed]],\
        derived [format %.6f [dict get $tt a_h]]"
    list [near $ratio [dict get $tt kappa] 1e-9] [expr {[dict get $tt a_h_printed] < [dict get $tt a_h]}]
} -result {1 1}

test predict-sg13g2 "the SG13G2 case gives figures at its seven corners" -body {
    lassign [::arbuno::predict::report [file join $::tests_dir cases bpamp_sg13g2_sizes.tcl] $spec] - other
    dict keys $other
} -result {tt ss_hot ss_cold ff_cold ff_hot sf fs}

# PSEUDO-RESISTOR LADDER
foreach {kind arguments reason} {
    zero      {0 1e-14 1}        "g_ch '0' is not a positive conductance"
    negative  {1e-13 -1e-14 1}   "g_j '-1e-14' is not a positive conductance"
    garbled   {1e-1x 1e-14 1}    "g_ch '1e-1x' is not a positive conductance"
    infinite  {Inf 1e-14 1}      "g_ch 'Inf' is not a positive conductance"
    none      {1e-13 1e-14 0}    "elements '0' is not a whole number of at least 1"
    fraction  {1e-13 1e-14 1.5}  "elements '1.5' is not a whole number of at least 1"
} {
    test predict-ladder-$kind "the ladder refuses $kind input" -body {
        list [catch {::arbuno::predict::ladder {*}$arguments} message] $message
    } -result [list 1 "ladder: $reason"]
}

# Without junctions a chain of 2 n devices conducts g / 2 n and fgn follows
# vout whole
test predict-ladder-bare "three elements without junctions: y_t = g / 6 and beta = 1" -body {
    set chain [::arbuno::predict::ladder 6e-12 1e-40 3]
    list [near [dict get $chain y_t] 1e-12 1e-9] [near [dict get $chain y_in] 1e-12 1e-9] [near [dict get $chain beta] 1 1e-9]
} -result {1 1 1}

# Two elements, g = 1 and g_j = 0.5 (shunts of 1 at the three inner nodes
# and at fgn), by nodal analysis with fgn held: the inner nodes a, b, c
# from fgn give 3a - b = 0, 3b - a - c = 0, 3c - b = 1, so a = 1/21 and
# y_t = 1/21; with vout held and fgn at 1, a = 8/21 and y_in = 13/21, so
# beta = (1/21) / (13/21 + 1) = 1/34.
test predict-ladder-two "two elements against nodal analysis by hand" -body {
    set chain [::arbuno::predict::ladder 1 0.5 2]
    list [near [dict get $chain y_t] [expr {1 / 21.0}] 1e-12] [near [dict get $chain y_in] [expr {13 / 21.0}] 1e-12] \
        [near [dict get $chain beta] [expr {1 / 34.0}] 1e-12]
} -result {1 1 1}

# The sized element at tt in ngspice: fgn held at vref (the current per
# volt at vout is y_t) and fgn left floating (its move per volt at vout is
# beta), from steps of +1 and -1 mV side by side, with the reset switch off
# on fgn as in the amplifier. The ladder from the tables must agree within
# 10 %.
test predict-ladder-simulated "y_t and beta of one 0.42/0.35 element at tt against ngspice" -body {
    set folder [file join $::work predict ladder]
    file delete -force $folder
    file mkdir $folder
    set device "sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    set switch "sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    set channel [open [file join $folder ladder.sp] w]
    set lines [list "* one pseudo-resistor element with its wells on vref" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp 27" ".option gmin=1e-22" \
        "vref vref 0 0.83" "vgate gate 0 1.8"]
    foreach side {up down} level {0.831 0.829} {
        lappend lines "vout_$side out_$side 0 $level" "vhold_$side held_$side vref 0" \
            "xa_held_$side m_held_$side m_held_$side held_$side vref $device" \
            "xb_held_$side m_held_$side m_held_$side out_$side vref $device" \
            "xs_held_$side held_$side gate out_$side vref $switch" \
            "xa_free_$side m_free_$side m_free_$side free_$side vref $device" \
            "xb_free_$side m_free_$side m_free_$side out_$side vref $device" \
            "xs_free_$side free_$side gate out_$side vref $switch"
    }
    lappend lines ".control" "op" "let y_t = (i(vhold_up) - i(vhold_down)) / 2m" \
        "let beta = (v(free_up) - v(free_down)) / 2m" "print y_t beta" ".endc" ".end"
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set output [exec sh -c "cd [list $folder] && ngspice -b ladder.sp 2>&1"]
    set simulated {}
    foreach name {y_t beta} {
        if {![regexp -line "^$name = (\\S+)\$" $output - value] || ![string is double -strict $value]} {
            error "ngspice printed no $name"
        }
        dict set simulated $name $value
    }
    set point [::arbuno::tables::pseudo_point sky130 tt pfet_01v8 0.42 0.35]
    set chain [::arbuno::predict::ladder [dict get $point g_ch] [dict get $point g_j] 1]
    set off {}
    foreach name {y_t beta} {
        if {![near [dict get $chain $name] [dict get $simulated $name] 0.1]} {
            lappend off "$name [dict get $chain $name] against [dict get $simulated $name]"
        }
    }
    set off
} -result {}

# RESET SWITCH
# At tt from tt_switch.csv at l 0.15: at vsg = vref = 0.85 V, between the
# rows at 0.84 and 0.86 V, g_s is sqrt(1.6122e-5 x 1.8279e-5) = 1.716665e-5 S
# (58.2525 kohm) and qd_c 6.41025e-17 C; at the lowest point qd_c is
# 1.1827e-18 C, and cov_f is 3.1089e-17 F. The charge is 6.29198e-17 +
# 3.1089e-17 x 1.8 = 1.18880e-16 C, which one unit of C2 (132.8 fF) turns
# into 0.895181 mV at vout.
test predict-reset-tt "the reset figures at tt against a hand calculation" -body {
    lassign [::arbuno::predict::report [file join $root designs bpamp_sky130 sizes.tcl] $spec] - design
    set figures [dict get $design tt]
    set reset [dict get $figures reset]
    set ct [expr {[dict get $figures ct_pf]}]
    set ron 58252.5
    set tau [expr {2 * $ron * $ct}]
    list [near [dict get $reset switch_ron_kohm] $ron 1e-4] [near [dict get $reset inject_fc] 1.18880e-16 1e-5] \
        [near [dict get $reset inject_fgp_uv] [expr {1.18880e-16 / $ct}] 1e-5] \
        [near [dict get $reset inject_vout_mv] 0.895181e-3 1e-5] [near [dict get $reset reset_tau_us] $tau 1e-4]
} -result {1 1 1 1 1}

test predict-reset-printed "every printed reset figure equals its value in its row's unit" -body {
    lassign [::arbuno::predict::report [file join $root designs bpamp_sky130 sizes.tcl] $spec] text design
    set scales {kohm 1e-3 us 1e6 fC 1e15 uV 1e6 mV 1e3}
    set lines [split $text \n]
    set start [lsearch -glob $lines "Reset switches, *"]
    set bad {}
    set seen {}
    foreach line [lrange $lines $start+2 end] {
        if {$line eq ""} break
        set values [lassign $line name unit]
        lappend seen $name
        foreach corner [dict keys $design] printed $values {
            set expected [expr {[dict get $design $corner reset $name] * [dict get $scales $unit]}]
            if {abs($printed - $expected) > [predict_step $printed]} {
                lappend bad "$name $corner: $printed $unit, not [format %.6g $expected]"
            }
        }
    }
    list $seen $bad
} -result {{switch_ron_kohm reset_tau_us inject_fc inject_fgp_uv inject_vout_mv} {}}

test predict-reset-printed-wrong "an injection printed twice too large is found" -body {
    lassign [::arbuno::predict::report [file join $root designs bpamp_sky130 sizes.tcl] $spec] text design
    set text [regsub -line {^(inject_fc\s+fC\s+)0\.119} $text {\10.238}]
    set line [lsearch -inline -regexp [split $text \n] {^inject_fc}]
    set printed [lindex $line 2]
    expr {abs($printed - [dict get $design tt reset inject_fc] * 1e15) > [predict_step $printed]}
} -result 1

# BAD SIZES
foreach {name message} {
    predict_missing_section "tail: missing"
    predict_finger_width "nfet_01v8: finger width 5 um, but the tables are at 10 um"
    predict_tail_current "tail.current_ua is 3.7, but the other currents give 3.6"
    predict_pseudo_length "no pseudo-resistor pfet_01v8 w 0.42 l 3"
    predict_kit_nokit "no such kit 'nokit'"
    predict_vds_outside "nfet_01v8: vds 0.95 lies outside the table (0.1 to 0.9)"
    predict_vds_hexadecimal "sink.vds: '0x1' is not a finite decimal number"
    predict_length_off_grid "nfet_01v8: l 7 is not a table length"
    predict_unit_size "caparray.unit_w is 9, but the kit's unit capacitor is 8 um"
} {
    test predict-refuses-$name "predict stops on $name" -body {
        set status [catch {::arbuno::predict::report [file join $::tests_dir cases $name.tcl] $spec} result]
        list $status [string match "*$message*" $result]
    } -result {1 1}
}

test predict-missing-table "a folder without tables stops the prediction" -body {
    set empty [file join $::work predict_empty]
    file mkdir $empty
    set status [catch {::arbuno::predict::report $case $spec $empty} result]
    list $status [string match "*tt.csv: cannot be read" $result]
} -result {1 1}

test predict-command "the command prints the table and returns 0, and 1 on a bad file" -body {
    set good [exec tclsh [file join $root bin arbuno] predict $case]
    set status [catch {exec tclsh [file join $root bin arbuno] predict [file join $::tests_dir cases predict_kit_nokit.tcl]} message]
    list [regexp -line {^gain_db\s+dB(\s+39\.\d+){7}$} $good] $status [string match "arbuno: *nokit*" $message]
} -result {1 1 1}

test predict-spec-kit "a specification that does not list the sizes' kit is refused" -body {
    set status [catch {::arbuno::predict::report $case [file join $::tests_dir cases spec_kits_sky130.spec]} result]
    set other [catch {::arbuno::predict::report [file join $::tests_dir cases bpamp_sg13g2_sizes.tcl] \
        [file join $::tests_dir cases spec_kits_sky130.spec]} message]
    list $status $other [string match "*kits: asked for kit 'sg13g2', which is not listed" $message]
} -result {0 1 1}

# WHOLE BAND
# The excess factor sets the OTA's drain noise against eq. 12's two devices
# at 2qI. The pair alone gives pair_th_2qi of it, so the rest of the OTA
# can only add.
test predict-excess "eq. 12 with the excess factor, and the pair's own part of it, at every corner" -body {
    set bad {}
    dict for {corner figures} $results {
        set whole [dict get $figures vout_whole_uv]
        set excess [dict get $figures excess]
        if {!([near [dict get $figures vout_excess_uv] [expr {$whole * sqrt($excess)}] 1e-9]
                && $excess > [dict get $figures pair_th_2qi])} {
            lappend bad $corner
        }
    }
    set bad
} -result {}

test predict-whole-run "a run from 1 mHz to 1 GHz adds the flicker and pseudo-resistor parts to eq. 12" -body {
    set whole [::arbuno::predict::whole_run $tt 1e-3 1e9]
    set spectrum [dict get $tt spectrum]
    set flicker [::arbuno::afga::flicker_through [dict get $spectrum flicker_out] 1e-3 1e9 \
        [dict get $spectrum f_low] [dict get $spectrum f_high]]
    list [near [dict get $whole thermal] [expr {[dict get $tt vout_excess_uv] ** 2}] 1e-9] \
        [near [dict get $whole flicker] $flicker 1e-9] \
        [near [dict get $whole total] [expr {[dict get $whole thermal] + $flicker + [dict get $whole pseudo]}] 1e-9]
} -result {1 1 1}

# The pseudo-resistors' part by hand at tt: 2 k T / C2 with T = 300.15 K and
# C2 = 132.8 fF is 6.24099e-8 V^2. From 1 mHz to 1 GHz above f_low =
# 0.0286783 Hz its share is 1 - (2/pi) atan(1e-3 / 0.0286783) =
# 1 - (2/pi) 0.0348555 = 0.977810, so the part is 6.10251e-8 V^2 (247.0 uVrms).
test predict-whole-run-pseudo "the whole-band pseudo-resistor part at tt against a hand calculation" -body {
    near [dict get [::arbuno::predict::whole_run $tt 1e-3 1e9] pseudo] 6.10251e-8 2e-5
} -result 1

# SUPPLY REJECTION AGAINST A SECOND SIMULATION
# The committed design's psrr bench on the schematic at tt reads 85.67 dB
# (signoff sim signoff/bpamp_sky130.toml psrr --corner tt --schematic, on
# the commit that changed the top mirror and the cascodes). The prediction
# counts only the path through the p-side cascode and reads the sink's
# output conductance high, so it lies 3.92 dB under the bench. A window of
# 2 to 6 dB under catches that path doubled (9.94 dB under) or halved
# (2.10 dB over).
test predict-psrr-bench "the committed design's predicted psrr at tt lies 2 to 6 dB under the bench" -body {
    lassign [::arbuno::predict::report [file join $::root designs bpamp_sky130 sizes.tcl] $::spec] - committed
    set gap [expr {85.67 - [dict get $committed tt psrr_db]}]
    list [expr {$gap > 2 && $gap < 6}] [format %.2f $gap] [format %.3f [dict get $committed tt diode_vds_v]]
} -result {1 3.92 0.917}
