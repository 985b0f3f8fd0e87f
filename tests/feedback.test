package require tcltest 2.5
namespace import ::tcltest::*

# The study of the feedback element's junctions (studies/feedback): its
# forms, the fraction's reader, the held-level search of the sustained
# tone, the whole loop's shift and the judging against the choice's limits.
source [file join $root studies feedback feedback.tcl]

proc feedback_case {name} {
    file join $::root tests cases $name
}

proc feedback_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc feedback_netlist {form} {
    set path [file join $::work feedback_$form.spice]
    ::feedback::netlist $form [file join $::root designs bpamp_sky130 bpamp.spice] $path
    return $path
}

proc feedback_fraction {low high vout_low vout_high} {
    ::feedback::fraction [dict create fgn_low_v $low fgn_high_v $high vout_low_v $vout_low vout_high_v $vout_high]
}

# residual of one held level: slope (v - root), drift as given
proc feedback_linear {slope root drift levels} {
    list [list [expr {$slope * ([lindex $levels 0] - $root)}]] [list $drift]
}

# two held levels coupled: r = A (v - root)
proc feedback_coupled {levels} {
    lassign $levels a b
    set x [expr {$a - 0.7}]
    set y [expr {$b - 0.9}]
    list [list [expr {3e-12 * $x + 1e-12 * $y}] [expr {-2e-12 * $x + 5e-12 * $y}]] {0 0}
}

proc feedback_exponential {levels} {
    set v [lindex $levels 0]
    list [list [expr {1e-15 * (exp(($v - 0.8) / 0.05) - 1)}]] {0}
}

proc feedback_figures {args} {
    set figures [dict create fraction {} tone_mv {} thd_pct {} f_low_hz 10]
    foreach {key value} $args {
        dict set figures $key $value
    }
    set defaults {fraction {tt_27 0.9} tone_mv {tt_27 1} thd_pct {tt_27 0.1}}
    foreach {key value} $defaults {
        if {[dict size [dict get $figures $key]] == 0} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc feedback_judged {key args} {
    set entry [dict get [::feedback::judge [feedback_figures {*}$args]] $key]
    list [dict get $entry worst] [dict get $entry holds]
}

proc feedback_result {text} {
    set folder [file join $::work feedback_result]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder result.tcl] w]
    puts $channel $text
    close $channel
    return $folder
}

# FORMS
test feedback-forms "the study's forms" -body {
    dict keys [::feedback::forms]
} -result {vref vout lowpass follower middle}

test feedback-form-unknown "a form that the study does not hold is refused" -body {
    list [catch {::feedback::form nokit} message] $message
} -result {1 {no form named 'nokit'; the forms are vref, vout, lowpass, follower, middle}}

test feedback-netlist-vref "the form vref is the block as designed, but for its two title lines" -body {
    set design [split [feedback_read [file join $root designs bpamp_sky130 bpamp.spice]] \n]
    set form [split [feedback_read [feedback_netlist vref]] \n]
    list [expr {[lrange $design 2 end] eq [lrange $form 2 end]}] [lindex $form 0]
} -result {1 {* bpamp with the fgn side of form vref}}

test feedback-netlist-vout "the form vout puts the fgn chain and switch on vout, lengthens the chain and adds the well" -body {
    set text [feedback_read [feedback_netlist vout]]
    set lines [split $text \n]
    set devices [lmap name {XPRN1A XPRN1B XSWN} {
        set line [lsearch -inline -glob $lines "$name *"]
        list [lindex $line 4] [lsearch -inline -glob $line l=*]
    }]
    list $devices [lrange [lsearch -inline -glob $lines "XDWN *"] 0 2]
} -result {{{vout l=1} {vout l=1} {vout l=0.15}} {XDWN vss vout}}

test feedback-netlist-lowpass "the form lowpass adds the low-pass, its switch, 24 units and the follower from xn" -body {
    set lines [split [feedback_read [feedback_netlist lowpass]] \n]
    list [llength [lsearch -all -glob $lines "XCX_* xn vss *"]] \
        [lrange [lsearch -inline -glob $lines "XLPB *"] 0 4] [lrange [lsearch -inline -glob $lines "XSWX *"] 0 4] \
        [lrange [lsearch -inline -glob $lines "XFA *"] 0 4] [lrange [lsearch -inline -glob $lines "XFB *"] 0 4] \
        [lindex $lines end-1]
} -result {24 {XLPB lpm lpm vout wn} {XSWX xn resetb vout wn} {XFA fd xn ft vss} {XFB wn wn ft vss} {.ends bpamp}}

test feedback-netlist-refused "a netlist without the fgn switch is refused" -body {
    list [catch {::feedback::netlist vout [feedback_case feedback_no_switch.spice] [file join $::work feedback_refused.spice]} message] \
        [string match "*needs the fgn chain's two devices, XSWN and one .ends bpamp" $message] \
        [file exists [file join $::work feedback_refused.spice]]
} -result {1 1 0}

test feedback-side-lines "the element-alone lines hold the fgn side and the reference, and nothing of the OTA" -body {
    set names [lmap line [::feedback::side_lines [feedback_netlist lowpass]] { lindex $line 0 }]
    list [llength $names] [lsort [lsearch -all -inline -not -glob $names XCX_*]]
} -result {38 {XDWN XFA XFB XFMA XFMB XFT1 XFT2 XLPA XLPB XPRN1A XPRN1B XREF XSWN XSWX}}

# FRACTION
test feedback-fraction "fgn moves by half of vout's forced step" -body {
    feedback_fraction 0.845 0.855 0.84 0.86
} -result 0.5

test feedback-fraction-step "vout forced over 1.001 mV is read, and over 0.999 mV or downwards it is refused" -body {
    list [format %.4f [feedback_fraction 0.85 0.8505 0.85 0.851001]] \
        [catch {feedback_fraction 0.85 0.8505 0.85 0.850999}] [catch {feedback_fraction 0.85 0.8505 0.86 0.84}]
} -result {0.4995 1 1}

test feedback-fraction-range "a fraction of 1.0099 and of 0 is read, and 1.0101 and -0.0001 are refused" -body {
    list [format %.4f [feedback_fraction 0.84 0.860198 0.84 0.86]] [feedback_fraction 0.85 0.85 0.84 0.86] \
        [catch {feedback_fraction 0.84 0.860202 0.84 0.86} message] $message \
        [catch {feedback_fraction 0.85 0.849998 0.84 0.86}]
} -result {1.0099 0.0 1 {fraction: 1.01 lies outside 0 to 1} 1}

test feedback-fraction-missing "a run without one of its four levels is refused" -body {
    list [catch {::feedback::fraction {fgn_low_v 0.84 fgn_high_v 0.86 vout_low_v 0.84}} message] $message
} -result {1 {fraction: no vout_high_v}}

test feedback-fraction-garbled "a level that is no finite number is refused" -body {
    list [catch {feedback_fraction 0.84 nan 0.84 0.86} message] $message [catch {feedback_fraction 0.84 0.86 0.84 1e999}]
} -result {1 {fraction: fgn_high_v is 'nan', not a finite number} 1}

# One point against the ladder: the committed fraction run of the form vref
# at tt and 85 C, and the ladder of the sized element with its channel and
# junction from the study's device survey at tt and 85 C
test feedback-fraction-ladder "the fraction at tt and 85 C lies within 10% of the hand ladder" -body {
    set simulated [::feedback::fraction [::arbuno::bench::read_run [feedback_case feedback_fraction_tt_85] fraction.sp]]
    set hand [dict get [::arbuno::predict::ladder 9.73e-12 6.42e-12 1] beta]
    list [format %.3f $hand] [expr {abs($simulated / $hand - 1) <= 0.1}]
} -result {0.149 1}

# TONE READER
test feedback-tone-currents "the last window's current and its drift from the first, for fgn and a held xn" -body {
    lassign [::feedback::tone_currents {i_fgn_first 2e-15 i_fgn_last 3e-15 i_xn_first 1e-14 i_xn_last 0.5e-14} xn] residuals drifts
    list $residuals [lmap value $drifts { format %.3g $value }]
} -result {{3e-15 0.5e-14} {1e-15 -5e-15}}

test feedback-tone-currents-missing "a run that printed no current for the held xn is refused" -body {
    list [catch {::feedback::tone_currents {i_fgn_first 2e-15 i_fgn_last 3e-15} xn} message] $message
} -result {1 {tone run: no i_xn_first}}

test feedback-tone-currents-garbled "a current that is no finite number is refused" -body {
    list [catch {::feedback::tone_currents {i_fgn_first 2e-15 i_fgn_last inf} {}} message] $message
} -result {1 {tone run: i_fgn_last is 'inf', not a finite number}}

# INTEGRATION METHOD
# The stand-in ngspice fails under one method with a message
proc feedback_stub_run {fails message} {
    set saved $::env(PATH)
    set ::env(PATH) [feedback_case feedback_stub]:$saved
    set ::env(STUB_FAILS) $fails
    set ::env(STUB_MESSAGE) $message
    set ::feedback::tone_count 0
    set ::feedback::fallbacks 0
    try {
        set kit [::arbuno::kit::load sky130]
        set code [catch {::feedback::tone_run $kit [::feedback::point tt_27] {} {} 0.25 \
            [file join $::work feedback_stub] {0.85}} result]
    } finally {
        set ::env(PATH) $saved
        unset ::env(STUB_FAILS) ::env(STUB_MESSAGE)
    }
    if {!$code} {
        set result [lmap part $result { lmap value $part { format %.3g $value } }]
    }
    list $code $result $::feedback::fallbacks
}

test feedback-tone-run-gear "a run that Gear's method carries is read once" -body {
    feedback_stub_run trap "doAnalyses: TRAN:  Timestep too small"
} -result {0 {3e-15 2e-15} 0}

test feedback-tone-run-fallback "a step that collapses under Gear's method is run again under the trapezoidal rule" -body {
    feedback_stub_run gear "doAnalyses: TRAN:  Timestep too small"
} -result {0 {3e-15 2e-15} 1}

test feedback-tone-run-other "any other failure stops the run without a second method" -body {
    lassign [feedback_stub_run gear "Error: no such vector"] code message fallbacks
    list $code [string match "*tone_gear.log: ngspice stopped*" $message] $fallbacks
} -result {1 1 0}

# SEARCH
test feedback-search-linear "one held level on a linear residual reaches its root in three runs" -body {
    lassign [::feedback::search {feedback_linear 2e-15 0.731 0} {0.85} 0.005 2e-4 12 5e-4] levels runs
    list [format %.6f [lindex $levels 0]] $runs
} -result {0.731000 3}

test feedback-search-coupled "two coupled held levels reach their roots" -body {
    lassign [::feedback::search feedback_coupled {0.85 0.85} 0.005 2e-4 12 5e-4] levels runs
    list [format %.5f [lindex $levels 0]] [format %.5f [lindex $levels 1]] [expr {$runs <= 5}]
} -result {0.70000 0.90000 1}

test feedback-search-exponential "an exponential residual is followed to its root within the tolerance" -body {
    lassign [::feedback::search feedback_exponential {0.9} 0.005 2e-4 12 5e-4] levels runs
    expr {abs([lindex $levels 0] - 0.8) < 2e-4}
} -result 1

test feedback-search-runs "a search that needs more runs than it may take fails" -body {
    list [catch {::feedback::search feedback_exponential {1.1} 0.005 2e-4 4 5e-4} message] \
        [string match "search: no settled level after 4 runs*" $message]
} -result {1 1}

test feedback-search-drift "a drift of 0.49 mV at the root is settled, and 0.51 mV is not" -body {
    list [llength [::feedback::search {feedback_linear 2e-15 0.8 0.98e-18} {0.85} 0.005 2e-4 12 5e-4]] \
        [catch {::feedback::search {feedback_linear 2e-15 0.8 1.02e-18} {0.85} 0.005 2e-4 12 5e-4} message] \
        [string match "search: the run at 0.8* V had not settled*" $message]
} -result {2 1 1}

# a residual that never changes sign: 1e-15 at every level
proc feedback_offset {levels} {
    list [list [expr {1e-15 + 1e-18 * [lindex $levels 0]}]] {0}
}

test feedback-search-bounds "a residual with no root inside the bounds stops at the bound, and one with a root inside is found" -body {
    list [catch {::feedback::search feedback_offset {0.85} 0.005 2e-4 30 5e-4 {0.0 1.8}} message] \
        [string match "search: no level within 0.0 to 1.8 V*" $message] \
        [format %.4f [lindex [::feedback::search {feedback_linear 2e-15 1.7 0} {0.85} 0.005 2e-4 30 5e-4 {0.0 1.8}] 0 0]]
} -result {1 1 1.7000}

test feedback-search-count "three held levels are refused" -body {
    list [catch {::feedback::search feedback_coupled {0.85 0.85 0.85} 0.005 2e-4 12 5e-4} message] $message
} -result {1 {search: one or two held levels, not 3}}

test feedback-solve-singular "a singular system is refused" -body {
    list [catch {::feedback::solve {{1 2} {2 4}} {1 1}} message] $message [::feedback::solve {{2 0} {0 4}} {1 1}]
} -result {1 {solve: singular} {0.5 0.25}}

# WHOLE LOOP
test feedback-loop-shift "the mean less the quiet level in mV, with a drift of 0.99 mV read and 1.01 mV refused" -body {
    list [format %.2f [::feedback::loop_shift {vout_quiet_v 0.85 vout_before_v 0.73599 vout_mean_v 0.735}]] \
        [catch {::feedback::loop_shift {vout_quiet_v 0.85 vout_before_v 0.73601 vout_mean_v 0.735}} message] \
        [string match "*moved -1.01 mV*" $message]
} -result {-115.00 1 1}

test feedback-loop-shift-missing "a run without its quiet level is refused" -body {
    list [catch {::feedback::loop_shift {vout_before_v 0.735 vout_mean_v 0.735}} message] $message
} -result {1 {sustained run: no finite vout_quiet_v}}

# JUDGING
test feedback-judge-holds "figures inside every limit hold" -body {
    dict map {key entry} [::feedback::judge [feedback_figures]] { dict get $entry holds }
} -result {fraction 1 tone_mv 1 thd_pct 1 f_low_hz 1}

test feedback-judge-fraction "a fraction of 0.5 holds and 0.4999 is missed" -body {
    list [feedback_judged fraction fraction {tt_27 0.5}] [feedback_judged fraction fraction {tt_27 0.4999}]
} -result {{tt_27 1} {tt_27 0}}

test feedback-judge-tone "a shift of 10 mV either way holds, and 10.001 mV either way is missed" -body {
    lmap value {10 -10 10.001 -10.001} { feedback_judged tone_mv tone_mv [list tt_27 $value] }
} -result {{tt_27 1} {tt_27 1} {tt_27 0} {tt_27 0}}

test feedback-judge-f-low "20 Hz holds and 20.001 Hz is missed" -body {
    lmap value {20 20.001} {
        dict get [::feedback::judge [feedback_figures f_low_hz $value]] f_low_hz holds
    }
} -result {1 0}

test feedback-judge-thd "1% holds and 1.001% is missed" -body {
    list [feedback_judged thd_pct thd_pct {sf_27 1}] [feedback_judged thd_pct thd_pct {sf_27 1.001}]
} -result {{sf_27 1} {sf_27 0}}

test feedback-judge-worst "the worst of two unequal figures, in both orders" -body {
    list [feedback_judged fraction fraction {a 0.6 b 0.7}] [feedback_judged fraction fraction {a 0.7 b 0.6}] \
        [feedback_judged tone_mv tone_mv {a -12 b 3}] [feedback_judged tone_mv tone_mv {a 3 b -12}] \
        [feedback_judged thd_pct thd_pct {a 0.2 b 1.3}] [feedback_judged thd_pct thd_pct {a 1.3 b 0.2}]
} -result {{a 1} {b 1} {a 0} {b 0} {b 0} {a 0}}

test feedback-judge-none "a shift of none is missed and the worst, before or after a finite one" -body {
    list [feedback_judged tone_mv tone_mv {a none b -40}] [feedback_judged tone_mv tone_mv {a -40 b none}] \
        [feedback_judged tone_mv tone_mv {a none b none}]
} -result {{a 0} {b 0} {a 0}}

test feedback-judge-missing "figures without a key, or with an empty one, are refused" -body {
    set figures [feedback_figures]
    list [catch {::feedback::judge [dict remove $figures tone_mv]} first] $first \
        [catch {::feedback::judge [dict replace $figures thd_pct {}]} second] $second \
        [catch {::feedback::judge [dict remove $figures f_low_hz]} third] $third
} -result {1 {judge: no tone_mv} 1 {judge: no thd_pct} 1 {judge: no finite f_low_hz}}

test feedback-judge-garbled "a figure that is no finite number is refused" -body {
    list [catch {::feedback::judge [feedback_figures fraction {tt_27 0.9 sf_27 nan}]} message] $message
} -result {1 {judge: fraction at sf_27 is 'nan', not a finite number}}

# ADDED AREA
# lowpass by hand: 24 units of 8.84 um squared (1875.49 um2), two 0.42/0.2
# devices and a 0.42/0.15 switch at their gates widened by 1 um (5.04 um2),
# four 10/8 and two 2/8 follower devices (450 um2), and two chain devices
# 0.65 um longer (1.85 um2), with a quarter more: 2915.48 um2
test feedback-added-area "the low-pass form's added area against the hand sum, and none for the block as designed" -body {
    list [format %.2f [::feedback::added_area lowpass]] [::feedback::added_area vref]
} -result {2915.48 0.0}

# RESULTS
test feedback-result "a job's result with nested figures is read" -body {
    set folder [feedback_result {fraction 0.5 tone {quiet_v 0.85 shift_mv -3.2}}]
    dict get [::feedback::result $folder {fraction tone}] tone shift_mv
} -result -3.2

test feedback-result-none "a figure of none with its reason is read" -body {
    set folder [feedback_result {tone {shift_mv none reason {search: no level within 0.0 to 1.8 V}}}]
    dict get [::feedback::result $folder tone] tone shift_mv
} -result none

test feedback-result-refused "a missing file, a text that is no dictionary, a missing key and a garbled leaf are refused" -body {
    set missing [catch {::feedback::result [file join $::work feedback_nothing] fraction} first]
    set odd [catch {::feedback::result [feedback_result {fraction}] fraction} second]
    set absent [catch {::feedback::result [feedback_result {fraction 0.5}] {fraction tone}} third]
    set garbled [catch {::feedback::result [feedback_result {tone {quiet_v 0.85 shift_mv --}}] tone} fourth]
    list $missing [string match "*cannot be read" $first] $odd [string match "*not a dictionary" $second] \
        $absent [string match "*no tone" $third] $garbled [string match "*tone shift_mv is '--', not a finite number" $fourth]
} -result {1 1 1 1 1 1 1 1}

cleanupTests
