package require tcltest 2.5
namespace import ::tcltest::*

foreach part {number kit spec tables afga sizes predict bench check} {
    source [file join $root arbuno $part.tcl]
}

proc check_case {name} {
    file join $::tests_dir cases $name
}

# Comparisons of two corners, a and b, from the errors of each row in the
# order gain, tau_h, noise. The predicted and simulated columns are filler.
proc check_corners {args} {
    set comparisons [dict create]
    foreach {corner errors} $args {
        foreach row {gain tau_h noise} error $errors {
            dict set comparisons $corner $row [list 1.0 1.0 $error]
        }
    }
    return $comparisons
}

proc check_status {comparisons {pending {}}} {
    lmap verdict [::arbuno::check::judge $comparisons $pending] {
        list [dict get $verdict row] [dict get $verdict status]
    }
}

proc check_worst {comparisons row} {
    foreach verdict [::arbuno::check::judge $comparisons {}] {
        if {[dict get $verdict row] eq $row} {
            return [list [dict get $verdict worst] [dict get $verdict error]]
        }
    }
}

# ERRORS AT ONE POINT
# 7957.747 Hz is 1 / (2 pi 20 us). Predicted 21 us against 20 us is +5 %,
# 315 uV against 350 uV is -10 %, and 40.1 dB against 40.0 dB is +0.1 dB.
test check-compare-hand "errors of one corner from hand numbers, with their signs" -body {
    set errors [::arbuno::check::compare {gain_db 40.1 tau_h_us 21e-6 vout_band_uv 315e-6} \
        {gain_db 40.0 f_high_hz 7957.747155 vout_band_uv 350}]
    lmap row {gain tau_h noise} {
        lmap value [dict get $errors $row] { format %.4f $value }
    }
} -result {{40.1000 40.0000 0.1000} {21.0000 20.0000 0.0500} {315.0000 350.0000 -0.1000}}

test check-compare-missing "a simulated figure that is missing stops the comparison" -body {
    list [catch {::arbuno::check::compare {gain_db 40.1 tau_h_us 21e-6 vout_band_uv 315e-6} \
        {gain_db 40.0 vout_band_uv 350}} message] $message
} -result {1 {simulation: f_high_hz is missing}}

test check-compare-garbled "a simulated figure that is not a number stops the comparison" -body {
    list [catch {::arbuno::check::compare {gain_db 40.1 tau_h_us 21e-6 vout_band_uv 315e-6} \
        {gain_db 40.0 f_high_hz 7957.7 vout_band_uv 3S0}} message] $message
} -result {1 {simulation: vout_band_uv is '3S0', not a finite number}}

# LIMITS
# Each row just inside and just past its limit, both above and below
foreach {check_name check_errors check_result} {
    inside {{0.49 0.24 0.29} {-0.49 -0.24 -0.29}} {{gain met} {tau_h met} {noise met}}
    past-gain-high {{0.51 0 0} {0 0 0}} {{gain missed} {tau_h met} {noise met}}
    past-gain-low {{0 0 0} {-0.51 0 0}} {{gain missed} {tau_h met} {noise met}}
    past-tau-high {{0 0.26 0} {0 0 0}} {{gain met} {tau_h missed} {noise met}}
    past-tau-low {{0 0 0} {0 -0.26 0}} {{gain met} {tau_h missed} {noise met}}
    past-noise-high {{0 0 0.31} {0 0 0}} {{gain met} {tau_h met} {noise missed}}
    past-noise-low {{0 0 0} {0 0 -0.31}} {{gain met} {tau_h met} {noise missed}}
} {
    test check-limit-$check_name "errors [join $check_errors { and }] at two corners" -body {
        check_status [check_corners a [lindex $check_errors 0] b [lindex $check_errors 1]]
    } -result $check_result
}

# WORST CORNER
# Unequal errors in both orders, the larger one negative in one row
test check-worst-order "the larger error is the worst in either order" -body {
    list [check_worst [check_corners a {0.1 0.05 0.2} b {-0.3 0.15 -0.1}] gain] \
        [check_worst [check_corners b {-0.3 0.15 -0.1} a {0.1 0.05 0.2}] gain] \
        [check_worst [check_corners a {0.1 0.05 0.2} b {-0.3 0.15 -0.1}] tau_h] \
        [check_worst [check_corners b {-0.3 0.15 -0.1} a {0.1 0.05 0.2}] tau_h] \
        [check_worst [check_corners a {0.1 0.05 0.2} b {-0.3 0.15 -0.1}] noise] \
        [check_worst [check_corners b {-0.3 0.15 -0.1} a {0.1 0.05 0.2}] noise]
} -result {{b -0.3} {b -0.3} {b 0.15} {b 0.15} {a 0.2} {a 0.2}}

# PENDING LIST
test check-pending-listed "a miss whose row is listed with a figure passes as listed" -body {
    set pending [::arbuno::check::pending [check_case check_pending_listed.txt]]
    check_status [check_corners a {0.6 0 0} b {0 -0.3 -0.35}] \
        [dict remove $pending arbuno:predict:noise]
} -result {{gain listed} {tau_h listed} {noise missed}}

test check-pending-stale "a listed row that now passes fails as stale" -body {
    set pending [::arbuno::check::pending [check_case check_pending_listed.txt]]
    check_status [check_corners a {0.1 0 0} b {0 -0.3 0.1}] $pending
} -result {{gain stale} {tau_h listed} {noise stale}}

test check-pending-no-figure "a listed miss whose reason gives no figure fails" -body {
    set pending [::arbuno::check::pending [check_case check_pending_no_figure.txt]]
    check_status [check_corners a {0 -0.3 0} b {0 0 0}] $pending
} -result {{gain met} {tau_h unsupported} {noise met}}

foreach {check_name check_file check_result} {
    missing check_pending_none.txt "*check_pending_none.txt: cannot be read"
    no-reason check_pending_no_reason.txt "*check_pending_no_reason.txt:1: 'arbuno:predict:gain' has no reason"
    twice check_pending_twice.txt "*check_pending_twice.txt:2: arbuno:predict:gain is listed twice"
} {
    test check-pending-$check_name "a pending list that is $check_name stops the check" -body {
        set code [catch {::arbuno::check::pending [check_case $check_file]} message]
        list $code [string match $check_result $message]
    } -result {1 1}
}

# NGSPICE OUTPUT
# A stand-in for ngspice prints a fixed log, and the whole command must fail
proc check_stub {log {pending check_pending_listed.txt}} {
    set pending [check_case $pending]
    set code [catch {exec env PATH=[check_case stub]:$::env(PATH) STUB_LOG=[check_case $log] \
        tclsh [file join $::root bin arbuno] check [file join $::root designs bpamp_sky130] \
        --pending $pending} message]
    list $code $message
}

test check-log-missing "a log without the whole-band figure fails the check" -body {
    lassign [check_stub check_ngspice_missing.txt] code message
    list $code [string match "*tt: *check.log: vout_whole_uv is not printed*CHECK FAIL" $message]
} -result {1 1}

test check-log-garbled "a log with a garbled band figure fails the check" -body {
    lassign [check_stub check_ngspice_garbled.txt] code message
    list $code [string match "*tt: *check.log: vout_band_uv is '3.72929OOOOe+02', not a finite number*CHECK FAIL" \
        $message]
} -result {1 1}

# The same figures at every corner, those of the committed design's check
# deck at tt with the gain raised to 45 dB: 45 dB misses the gain by about
# 5.0 dB, while tau_h (-20% to +19%) and the noise (-26% to +27%) stay met.
test check-log-gain-unlisted "a gain miss that is not listed fails the command" -body {
    lassign [check_stub check_ngspice_gain_high.txt check_pending_empty.txt] code message
    list $code [regexp {gain missed at 7 corners .* arbuno:predict:gain is not on the pending list} $message] \
        [string match "*tau_h: met at every corner*noise: met at every corner*CHECK FAIL*" $message]
} -result {1 1 1}

# The limits as the specification's rows give them, in each row of the
# table and in the summary
test check-log-limits "every printed limit reads 0.5 dB, 25% or 30%" -body {
    lassign [check_stub check_ngspice_gain_high.txt check_pending_empty.txt] code message
    set table {}
    foreach line [split $message \n] {
        if {[regexp {^(gain|tau_h|noise)\s+\S+\s+\S+\s+\S+\s+\S+(?: dB|%)\s+(\S+(?: dB)?)\s+(?:met|missed)$} $line -> row limit]} {
            dict lappend table $row $limit
        }
    }
    list [lsort -unique [dict get $table gain]] [lsort -unique [dict get $table tau_h]] \
        [lsort -unique [dict get $table noise]] [llength [dict get $table tau_h]] \
        [regexp {\ntau_h: met at every corner, worst -19\.8% at ff_cold, limit 25%\n} $message] \
        [regexp {\nnoise: met at every corner, worst \+27\.0% at ff_hot, limit 30%\n} $message] \
        [regexp {at ff_hot, limit 0\.5 dB, and} $message]
} -result {{{0.5 dB}} 25% 30% 7 1 1 1}

# 45 dB misses the gain at every corner, and tau_h and the noise are met
test check-log-row-word "each row of the table ends in missed past its limit and met inside it" -body {
    lassign [check_stub check_ngspice_gain_high.txt check_pending_empty.txt] code message
    set words {}
    foreach line [split $message \n] {
        if {[regexp {^(gain|tau_h|noise)\s+\S+\s+\S+\s+\S+\s+\S+(?: dB|%)\s+\S+(?: dB)?\s+(\S+)$} $line -> row word]} {
            dict lappend words $row $word
        }
    }
    dict map {row list} $words { lsort -unique $list }
} -result {gain missed tau_h met noise met}

test check-log-gain-listed "the same miss with its row listed passes the command" -body {
    lassign [check_stub check_ngspice_gain_high.txt check_pending_gain.txt] code message
    list $code [regexp {gain missed at 7 corners .* listed as arbuno:predict:gain\n.*CHECK PASS} $message]
} -result {0 1}

# WHOLE-BAND TABLE
# Each column of the printed table against its source: eq12, excess, pair
# and sink are arbuno predict's figures, eq12_exc is eq12 times the square
# root of excess, total is the root of the sum of the squares of eq12_exc,
# flicker and pseudo, simulated is the log's 443.403 uVrms, and ratio is total
# over simulated. Each to the rounding of its printed digits.
lassign [::arbuno::predict::report [file join $root designs bpamp_sky130 sizes.tcl] \
    [file join $root specs bpamp.spec]] - check_predicted

proc check_whole_table {message} {
    set predicted $::check_predicted
    set lines [split $message \n]
    set start [lsearch -regexp $lines {^corner\s+eq12\s+excess\s+eq12_exc\s+flicker\s+pseudo\s+total\s+simulated\s+ratio\s+pair\s+sink$}]
    if {$start < 0} {
        return "no whole-band table"
    }
    set bad {}
    set corners {}
    foreach line [lrange $lines $start+1 end] {
        if {[llength $line] != 11 || ![dict exists $predicted [lindex $line 0]]} break
        lassign $line corner eq12 excess exc flicker pseudo total simulated ratio pair sink
        lappend corners $corner
        set figures [dict get $predicted $corner]
        foreach {name printed expected tolerance} [list \
                eq12 $eq12 [expr {1e6 * [dict get $figures vout_whole_uv]}] 0.051 \
                excess $excess [dict get $figures excess] 0.00051 \
                pair $pair [dict get $figures pair_th_2qi] 0.00051 \
                sink $sink [dict get $figures sink_th_2qi] 0.00051 \
                eq12_exc $exc [expr {$eq12 * sqrt($excess)}] 0.25 \
                total $total [expr {sqrt($exc ** 2 + $flicker ** 2 + $pseudo ** 2)}] 0.2 \
                simulated $simulated 443.403 0.051 \
                ratio $ratio [expr {$total / $simulated}] 0.001] {
            if {abs($printed - $expected) > $tolerance} {
                lappend bad "$corner $name $printed, not [format %.4f $expected]"
            }
        }
    }
    list $corners $bad
}

test check-log-whole-band-columns "each column of the whole-band table against its source, at every corner" -body {
    lassign [check_stub check_ngspice_gain_high.txt check_pending_gain.txt] code message
    list $code [check_whole_table $message]
} -result {0 {{tt ss_hot ss_cold ff_cold ff_hot sf fs} {}}}

test check-log-whole-band-doubled "an eq12_exc column printed twice too large at tt is found" -body {
    lassign [check_stub check_ngspice_gain_high.txt check_pending_gain.txt] code message
    regexp -line {^tt\s+(\S+)\s+(\S+)\s+(\S+)\s} $message - eq12 excess exc
    set doubled [format %.1f [expr {2 * $exc}]]
    set message [regsub -line "^(tt\\s+$eq12\\s+$excess\\s+)$exc" $message "\\1$doubled"]
    set bad [lindex [check_whole_table $message] 1]
    set expected [lindex [regexp -inline {, not (\S+)$} [lindex $bad 0]] 1]
    list [llength $bad] [string match "tt eq12_exc $doubled, not *" [lindex $bad 0]] \
        [expr {abs($expected - $exc) < 0.25}] [string match "tt total *, not *" [lindex $bad 1]]
} -result {2 1 1 1}

test check-log-line "a figure printed without its equals sign counts as missing" -body {
    list [catch {::arbuno::bench::figures "gain_db = 40.1\nf_high_hz 7382.8\n" {gain_db f_high_hz} log} message] \
        $message
} -result {1 {log: f_high_hz is not printed}}

test check-design-missing "a design folder without its check deck fails" -body {
    set code [catch {exec tclsh [file join $::root bin arbuno] check [file join $::root specs]} message]
    list $code [string match "*specs/sizes.tcl: cannot be read*CHECK FAIL" $message]
} -result {1 1}

# DECK
test check-deck-bands "the check deck runs the specification's band and the whole band" -body {
    ::arbuno::check::bands [file join $::root designs bpamp_sky130 check.sp]
} -result {10 10000 0.001 1000000000}

test check-deck-one-noise "a check deck without its whole-band run is refused" -body {
    set channel [open [file join $::root designs bpamp_sky130 check.sp] r]
    set text [read $channel]
    close $channel
    set deck [file join $::work check_one_noise.sp]
    set channel [open $deck w]
    puts -nonewline $channel [regsub -line {^noise v\(vout\) vinp dec 20 .*$} $text ""]
    close $channel
    list [catch {::arbuno::check::bands $deck} message] [string match "*needs exactly two noise runs*" $message]
} -result {1 1}

# CORNER MODELS
# The kit's list at a corner without res or cap must be what the library's
# own tt section includes.
proc check_section {name} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set channel [open $library r]
    set inside 0
    set files {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\.lib\s+(\S+)} $line - section]} {
            set inside [expr {$section eq $name}]
        } elseif {[regexp {^\.endl} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\.include\s+"?([^"\s]+)"?} $line - file]} {
            lappend files [file join [file dirname $library] $file]
        }
    }
    close $channel
    return $files
}

proc check_included {lines} {
    lmap line $lines {
        if {![regexp {^\.include "(.*)"$} $line - file]} continue
        set file
    }
}

test check-corner-tt "the kit's files at tt are the library's tt section" -body {
    set kit [::arbuno::kit::load sky130]
    set files [check_included [::arbuno::kit::corner_lines $kit [::arbuno::kit::corner $kit tt]]]
    expr {$files eq [check_section tt] && [llength $files] == 13}
} -result 1

test check-corner-ss-hot "ss_hot takes the ss files with res and cap high" -body {
    set kit [::arbuno::kit::load sky130]
    set files [check_included [::arbuno::kit::corner_lines $kit [::arbuno::kit::corner $kit ss_hot]]]
    lmap file $files {
        if {![regexp {high|_ss} $file]} continue
        file tail $file
    }
} -result {parameters_fet_ss.spice parameters_res_high.spice parameters_cap_high.spice res_high__cap_high.spice res_high__cap_high__lin.spice}

test check-corner-crossed "res high with cap nom takes each one's own parameters and the typical pair" -body {
    set kit [::arbuno::kit::load sky130]
    set corner [dict create name crossed process ff vdd 1.62 temp 85 res high cap nom]
    lmap file [check_included [::arbuno::kit::corner_lines $kit $corner]] {
        if {![regexp {parameters_(res|cap)|rescap} $file]} continue
        file tail $file
    }
} -result {parameters_res_high.spice parameters_cap_nom.spice res_typical__cap_typical.spice res_typical__cap_typical__lin.spice}

test check-corner-low-high "res low with cap high takes their own pair" -body {
    set kit [::arbuno::kit::load sky130]
    set corner [dict create name crossed process ss vdd 1.62 temp -40 res low cap high]
    lmap file [check_included [::arbuno::kit::corner_lines $kit $corner]] {
        if {![regexp {parameters_(res|cap)|rescap} $file]} continue
        file tail $file
    }
} -result {parameters_res_low.spice parameters_cap_high.spice res_low__cap_high.spice res_low__cap_high__lin.spice}

test check-corner-seed "a seed turns the mismatch switch on and seeds ngspice, and no seed leaves it off" -body {
    set kit [::arbuno::kit::load sky130]
    set corner [::arbuno::kit::corner $kit tt]
    set seeded [::arbuno::kit::corner_lines $kit $corner 7]
    set plain [::arbuno::kit::corner_lines $kit $corner]
    list [lsearch -inline $seeded {.param MC_MM_SWITCH=*}] [lsearch -inline $seeded {.option seed=*}] \
        [lsearch -inline $plain {.param MC_MM_SWITCH=*}] [lsearch -inline $plain {.option seed=*}]
} -result {{.param MC_MM_SWITCH=1} {.option seed=7} {.param MC_MM_SWITCH=0} {}}

test check-corner-seed-refused "a seed of 0 or a word is refused" -body {
    set kit [::arbuno::kit::load sky130]
    set corner [::arbuno::kit::corner $kit tt]
    lmap seed {0 seven} { catch {::arbuno::kit::corner_lines $kit $corner $seed} }
} -result {1 1}

test check-corner-no-files "a kit without corner files is refused" -body {
    set kit [::arbuno::kit::load sg13g2]
    list [catch {::arbuno::kit::corner_lines $kit [::arbuno::kit::corner $kit tt]} message] $message
} -result {1 {kit sg13g2 gives no corner files}}

# WHOLE BAND AGAINST A SECOND SIMULATION
# At tt the whole-band prediction must lie within 20 % of the whole-band
# .noise run. The design's parts at tt in the prediction check of 07cdbd0
# are eq12_exc 390.8, flicker 247.3 and pseudo 247.0 uVrms against 479.0
# uVrms simulated, a ratio of 1.095. Twice the power of any one part takes
# the ratio past 1.2 (1.365, 1.210, 1.210, the last two by a small margin),
# and the thermal part dropped takes it below 0.8 (0.730), so those are
# caught here. Half the power of any part (0.930, 1.032, 1.032), or the
# flicker or the pseudo part dropped (0.965, 0.965), stays inside the window
# and is not caught here; predict-whole-run-pseudo compares the pseudo part
# with a hand calculation.
test check-whole-band-tt "the whole-band prediction at tt against its .noise run" -body {
    set design [file join $::root designs bpamp_sky130]
    set kit [::arbuno::kit::load sky130]
    set corner [::arbuno::kit::corner $kit tt]
    lassign [::arbuno::predict::report [file join $design sizes.tcl] [file join $::root specs bpamp.spec]] - results
    lassign [::arbuno::check::bands [file join $design check.sp]] - - from to
    set simulated [::arbuno::check::simulate [file join $design check.sp] $kit $corner \
        [file join $::work check]]
    set whole [::arbuno::predict::whole_run [dict get $results tt] $from $to]
    set ratio [expr {1e6 * sqrt([dict get $whole total]) / [dict get $simulated vout_whole_uv]}]
    expr {$ratio > 0.8 && $ratio < 1.2 ? "ok" : "ratio $ratio"}
} -result ok

# USAGE
test check-usage "no design, an unknown option and an option without its value stop with the usage" -body {
    lmap arguments {{} {designs/bpamp_sky130 --kit sky130} {designs/bpamp_sky130 --spec}} {
        set output [open |[list tclsh [file join $::root bin arbuno] check {*}$arguments 2>@1] r]
        set text [read $output]
        list [expr {[catch {close $output}] ? [lindex $::errorCode 2] : 0}] [string match "usage: arbuno check*" $text]
    }
} -result {{2 1} {2 1} {2 1}}
