package require tcltest 2.5
namespace import ::tcltest::*

# The supply study (studies/supply) gives each group of devices its own
# vdd, holds the p-side cascode's drain in a second netlist, and checks the
# largest path against a hand estimate.
source [file join $root arbuno merge.tcl]
source [file join $root studies supply supply.tcl]

proc supply_case {} {
    set channel [open [file join $::root tests cases supply_small.spice]]
    set text [read $channel]
    close $channel
    return $text
}

proc supply_line {text name} {
    lsearch -inline -glob [split $text \n] "$name *"
}

test supply-split-groups "every device on vdd takes its group's supply, and the subcircuit gains the three ports" -body {
    set text [::supply::split [supply_case]]
    list [supply_line $text .subckt] [lrange [supply_line $text XTAIL] 0 4] [lrange [supply_line $text XMIRN] 0 4] \
        [lrange [supply_line $text XRPC1] 0 3] [lrange [supply_line $text XINVP] 0 4] [lrange [supply_line $text XINVN] 0 4] \
        [regexp {\mvdd\M} [join [lrange [split $text \n] 2 end] \n]]
} -result {{.subckt bpamp vinp vinn vout vref ibias reset vdd vss vdd_top vdd_bias vdd_reset} {XTAIL tail pbias vdd_bias vdd_bias} {XMIRN topn mirror vdd_top vdd_top} {XRPC1 vdd_top rpc1 vss} {XINVP resetb reset vdd_reset vdd_reset} {XINVN resetb reset vss vss} 0}

test supply-split-held "the held netlist moves XCASP's drain onto the held source and copies its current out of the mirror node" -body {
    set text [::supply::split [supply_case] 1]
    list [lrange [supply_line $text XCASP] 0 4] [supply_line $text vhold] [supply_line $text fhold] \
        [lrange [supply_line $text XMCASP] 0 4]
} -result {{XCASP mirror_held ncas foldp vss} {vhold mirror_held 0 dc {vhold}} {fhold 0 mirror vhold 1} {XMCASP mirror pcas topp vdd_top}}

test supply-split-ungrouped "a device on vdd that no group names stops the split" -body {
    ::supply::split [string map {"XINVN resetb reset vss vss" "XEXTRA resetb reset vdd vdd"} [supply_case]]
} -returnCodes error -result {line 15: XEXTRA is on vdd but in no group}

test supply-split-group-missing "a device of a group that is not on vdd stops the split" -body {
    ::supply::split [string map {"XNCF ncas pbias vdd vdd" "XNCF ncas pbias vss vss"} [supply_case]]
} -returnCodes error -result {XNCF of group bias is not on vdd in the netlist}

test supply-split-held-missing "a held netlist without XCASP on the mirror node stops" -body {
    ::supply::split [string map {"XCASP mirror ncas" "XCASP other ncas"} [supply_case]] 1
} -returnCodes error -result {line 7: XCASP's drain is other, not mirror}

# By hand: the sink's 1e-6 S over 1 + 5.1e-5 x 1e5 is 1.6393e-7 S, below
# the cascode 1 / (4e-7 + 1.6393e-7) = 1.7733e6 ohm, r_down
# (1 + 1.01e-5 x 1.7733e6) / 1e-7 = 1.8910e8 ohm, and vout per volt
# 100 / (4e-5 x 1.8910e8) = 0.013221.
proc supply_values {} {
    dict create cas_gm 1e-5 cas_gds 1e-7 pair_gm 4e-5 pair_gds 4e-7 sink_gm 5e-5 sink_gds 1e-6 r_deg 1e5 ct 1.5e-11 c2 1.5e-13
}

test supply-hand "the hand estimate of the mirror node's path against the figures worked out above" -body {
    set result [::supply::hand [supply_values]]
    list [format %.4e [dict get $result r_down]] [format %.5f [dict get $result vout]]
} -result {1.8910e+08 0.01322}

test supply-hand-missing "a hand estimate without one of its figures fails" -body {
    ::supply::hand [dict remove [supply_values] sink_gds]
} -returnCodes error -result {hand estimate: no sink_gds}

test supply-hand-garbled "a figure that is no positive number fails" -body {
    list [catch {::supply::hand [dict replace [supply_values] r_deg nan]} message] $message \
        [catch {::supply::hand [dict replace [supply_values] cas_gds 0]} message] $message
} -result {1 {hand estimate: r_deg 'nan' is not a positive number} 1 {hand estimate: cas_gds '0' is not a positive number}}

test supply-complex "paths add as complex numbers, and the rejection is the gain over a path's magnitude" -body {
    set sum [::supply::add {0.003 0.004} {-0.001 0.0}]
    list $sum [::supply::minus {1 2} {0.5 3}] [format %.3f [::supply::magnitude {0.003 0.004}]] \
        [format %.2f [::supply::rejection {100 0} {0.003 0.004}]] [::supply::rejection {100 0} {0 0}]
} -result {{0.002 0.004} {0.5 -1.0} 0.005 86.02 Inf}

cleanupTests
