namespace eval ::feedback {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable runs [file join $here runs]
    variable designs [file join $root designs bpamp_sky130]
    variable processes {tt ss ff sf fs}
    variable temperatures {27 85}
    variable cold -40
    variable vdd 1.80
    variable samples 30

    # The choice's limits: the DC feedback fraction at every process and
    # temperature, vout's mean under the sustained tone against its value
    # without it, the lower corner at fs, 85 C and the low cap corner, and
    # THD of the mismatch sample farthest from vref
    variable limits {fraction_min 0.5 tone_mv 10 f_low_hz 20 thd_pct 1}

    # SUSTAINED TONE
    # vout carries the tone around a held DC level while fgn is held at
    # vref, where the loop keeps it. The run settles for settle_periods and
    # averages each held source's current over two windows that follow.
    variable tone_hz 1000
    variable tone_v 0.25
    variable points_per_period 128
    variable settle_periods 1000
    variable window_periods 20
    # held levels: finite-difference step, the change at which the search
    # stops, the most runs it may take, and the largest drift between the
    # two windows, in volts of the held level, that counts as settled. At sf
    # and 27 C the held current is resolved to about 5e-19 A against a
    # chain of 6e-16 S, so the levels are good to about a millivolt there,
    # a tenth of the limit.
    variable step_v 0.005
    variable tolerance_v 1e-3
    variable evaluations 30
    variable drift_v 1e-3

    # DC FEEDBACK FRACTION
    # vout forced this far either side of vref
    variable fraction_step_v 0.01

    # DEVICE SURVEY
    # the element's device at zero bias, width 0.42 um
    variable candidates {
        {pfet_01v8 0.15} {pfet_01v8 0.2} {pfet_01v8 0.25} {pfet_01v8 0.3} {pfet_01v8 0.35}
        {pfet_01v8 0.5} {pfet_01v8 1} {pfet_01v8 2}
        {pfet_01v8_lvt 0.35} {pfet_01v8_lvt 1} {pfet_01v8_lvt 4}
    }
}

foreach part {number kit spec tables afga sizes outline predict ota netlist bench size} {
    source [file join $::feedback::root arbuno $part.tcl]
}
set ::feedback::kit [::arbuno::kit::load sky130]
source [file join $::feedback::root studies crossings crossings.tcl]

# FORMS
# Each form of the fgn side: the node that the fgn-side well sits on, the
# length of the fgn chain's devices, and what the form adds to the block.
# vref is the block as designs/bpamp_sky130 draws it.
proc ::feedback::forms {} {
    return {
        vref {well vref element_l 0.35 adds {}}
        vout {well vout element_l 1 adds {well_diode}}
        lowpass {well wn element_l 1 adds {well_diode follower lowpass} follower_input xn
            lowpass_device pfet_01v8 lowpass_l 0.2 lowpass_units 24}
        follower {well wn element_l 0.4 adds {well_diode follower} follower_input fgn}
        middle {well wn element_l 0.5 adds {well_diode follower} follower_input prn1m}
    }
}

proc ::feedback::form {name} {
    set forms [forms]
    if {![dict exists $forms $name]} {
        error "no form named '$name'; the forms are [join [dict keys $forms] {, }]"
    }
    dict get $forms $name
}

# One single-finger device of the kit, as the block's netlist writes it
proc ::feedback::mos {name d g s b flavour w l} {
    variable kit
    ::arbuno::netlist::mos_line $kit $name [list $d $g $s $b] $flavour $w $l 1
}

# The fgn-side well: the minimum well around its row of 0.42 um devices,
# each 0.5 um longer than its channel and 0.27 um from the next, with
# 0.18 um of well on each side and no tap
proc ::feedback::well_size {lengths} {
    set row 0.0
    foreach l $lengths {
        set row [expr {$row + $l + 0.5 + 0.27}]
    }
    set width [expr {max($row + 0.36 - 0.27, 0.84)}]
    set height [expr {0.42 + 0.36}]
    list [expr {$width * $height}] [expr {2 * ($width + $height)}]
}

# The lines a form adds inside the subcircuit
proc ::feedback::additions {name} {
    set form [form $name]
    set well [dict get $form well]
    set element_l [dict get $form element_l]
    set lengths [list $element_l $element_l 0.15]
    set lines {}
    if {"lowpass" in [dict get $form adds]} {
        set device [dict get $form lowpass_device]
        set l [dict get $form lowpass_l]
        lappend lines "* LOW-PASS FROM VOUT" \
            [mos XLPA lpm lpm xn $well $device 0.42 $l] \
            [mos XLPB lpm lpm vout $well $device 0.42 $l] \
            [mos XSWX xn resetb vout $well pfet_01v8 0.42 0.15]
        for {set unit 1} {$unit <= [dict get $form lowpass_units]} {incr unit} {
            lappend lines "XCX_$unit xn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8"
        }
        lappend lengths $l $l 0.15
    }
    if {"follower" in [dict get $form adds]} {
        set input [dict get $form follower_input]
        lappend lines "* WELL FOLLOWER" \
            [mos XFA fd $input ft vss nfet_01v8 10 8] \
            [mos XFB $well $well ft vss nfet_01v8 10 8] \
            [mos XFMA fd fd vdd vdd pfet_01v8 10 8] \
            [mos XFMB $well fd vdd vdd pfet_01v8 10 8] \
            [mos XFT1 ft ibias fts vss nfet_01v8 2 8] \
            [mos XFT2 fts ibias vss vss nfet_01v8 2 8]
    }
    if {"well_diode" in [dict get $form adds]} {
        lassign [well_size $lengths] area perimeter
        lappend lines "* FGN-SIDE WELL" \
            [format "XDWN vss %s sky130_fd_pr__model__parasitic__diode_pd2nw area=%.4g perim=%.4g" \
                $well $area $perimeter]
    }
    return $lines
}

# The block's netlist with the fgn side of form name: every fgn-side device
# (the chain and the reset switch) on the form's well and the chain at the
# form's length, or at element_l where given, and the form's own devices
# before the end
proc ::feedback::netlist {name from to {element_l ""}} {
    set form [form $name]
    if {$element_l ne ""} {
        dict set form element_l $element_l
    }
    set channel [open $from r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set out [list "* bpamp with the fgn side of form $name" \
        "* written by studies/feedback/feedback.tcl from [file tail $from]; do not edit"]
    set changed 0
    set ends 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\* written by } $line]} continue
        set tokens [split $line " "]
        set instance [lindex $tokens 0]
        if {[regexp {^XPRN[0-9]+[AB]$|^XSWN$} $instance]} {
            lset tokens 4 [dict get $form well]
            if {[string match XPRN* $instance]} {
                set index [lsearch -glob $tokens l=*]
                lset tokens $index l=[dict get $form element_l]
            }
            set line [join $tokens " "]
            incr changed
        }
        if {$line eq ".ends bpamp"} {
            lappend out {*}[additions $name]
            incr ends
        }
        lappend out $line
    }
    if {$changed != 3 || $ends != 1} {
        error "$from: needs the fgn chain's two devices, XSWN and one .ends bpamp"
    }
    set channel [open $to w]
    puts -nonewline $channel [join $out \n]\n
    close $channel
}

# The instances of the fgn side, for the element-alone runs: the chain, the
# switch, the well and what the form adds, with the reference that biases
# the follower
proc ::feedback::side_lines {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set side {}
    foreach line $lines {
        if {[regexp {^(XPRN[0-9]+[AB]|XSWN|XSWX|XDWN|XLP[AB]|XCX_[0-9]+|XF[A-Z0-9]+|XREF) } $line]} {
            lappend side $line
        }
    }
    return $side
}

# POINTS
# The study's grid: each process at 27 and 85 C at 1.80 V with nominal res
# and cap, named PROCESS_TEMP
proc ::feedback::points {} {
    variable processes
    variable temperatures
    variable vdd
    set points {}
    foreach process $processes {
        foreach temp $temperatures {
            lappend points [dict create name ${process}_$temp process $process vdd $vdd temp $temp res nom cap nom]
        }
    }
    return $points
}

proc ::feedback::point {name} {
    variable vdd
    if {![regexp {^(tt|ss|ff|sf|fs)_(-40|27|85)$} $name - process temp]} {
        error "no point named '$name'"
    }
    dict create name $name process $process vdd $vdd temp $temp res nom cap nom
}

# BENCH SETTINGS
proc ::feedback::settings {} {
    variable designs
    variable root
    variable kit
    set sizes [::arbuno::sizes::read [file join $designs sizes.tcl]]
    set spec [::arbuno::spec::read [file join $root specs bpamp.spec] sky130]
    ::arbuno::size::bench_settings $sizes $spec $kit
}

# DC FEEDBACK FRACTION DECK
# vout forced either side of vref with reset low: fgn's DC level is set by
# the fgn side alone, since the OTA's input gate draws nothing
proc ::feedback::fraction_deck {settings path} {
    variable fraction_step_v
    set step [::arbuno::bench::number $fraction_step_v]
    set lines [::arbuno::bench::header $settings "DC feedback fraction of the fgn side" \
        {fgn_low_v fgn_high_v vout_low_v vout_high_v}]
    set fixture [::arbuno::bench::fixture $settings]
    lappend lines {*}[lrange $fixture 0 end-1]
    lappend lines ".param forced=0" "vforce vout 0 dc {vref+forced}" [lindex $fixture end] \
        "vinp vinp 0 dc {vref}" "vinn vinn 0 dc {vref}"
    lappend lines ".control" "alterparam forced = -$step" "reset" {*}[::arbuno::bench::gmin_lines] "op" \
        "let fgn_low_v = v(xdut.fgn)" "let vout_low_v = v(vout)" "print fgn_low_v vout_low_v" \
        "alterparam forced = $step" "reset" {*}[::arbuno::bench::gmin_lines] "op" \
        "let fgn_high_v = v(xdut.fgn)" "let vout_high_v = v(vout)" "print fgn_high_v vout_high_v"
    write_lines $path [concat $lines [::arbuno::bench::footer]]
}

# A text file of lines, a deck or a study's table, in a folder made for it
proc ::feedback::write_lines {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]\n
    close $channel
    return $path
}

# The fraction from a run's four levels. A level missing or not a finite
# number, forced levels closer than a millivolt, or a fraction outside 0 to
# 1.01 refuses the run.
proc ::feedback::fraction {figures} {
    foreach name {fgn_low_v fgn_high_v vout_low_v vout_high_v} {
        if {![dict exists $figures $name]} {
            error "fraction: no $name"
        }
        if {![::arbuno::number::finite [dict get $figures $name]]} {
            error "fraction: $name is '[dict get $figures $name]', not a finite number"
        }
    }
    set forced [expr {[dict get $figures vout_high_v] - [dict get $figures vout_low_v]}]
    if {$forced < 1e-3} {
        error "fraction: vout was forced over [format %.3g $forced] V, not a millivolt or more upwards"
    }
    set fraction [expr {([dict get $figures fgn_high_v] - [dict get $figures fgn_low_v]) / $forced}]
    if {$fraction < 0 || $fraction > 1.01} {
        error "fraction: [format %.4g $fraction] lies outside 0 to 1"
    }
    return $fraction
}

# SUSTAINED-TONE DECK
# The fgn side alone: fgn held at vref, vout at a held DC level with the
# tone on it, and for the low-pass form its node xn held as well, since its
# time constant is seconds. Figures are each held source's mean current
# over two windows of whole periods after the settling periods. Without
# the tone the deck solves the operating point alone, which a transient at
# zero bias cannot always step through.
proc ::feedback::tone_deck {side held quiet method path} {
    variable tone_hz
    variable points_per_period
    variable settle_periods
    variable window_periods
    set step [expr {1.0 / ($tone_hz * $points_per_period)}]
    set stop [expr {double($settle_periods + 2 * $window_periods) / $tone_hz}]
    set first [expr {$settle_periods * $points_per_period}]
    set middle [expr {$first + $window_periods * $points_per_period}]
    set last [expr {$middle + $window_periods * $points_per_period}]
    set figures {}
    foreach source [concat fgn $held] {
        lappend figures i_${source}_first i_${source}_last
    }
    set lines [list "* fgn side under a sustained tone at vout" "* Figures: [join $figures]" \
        "* gmin and abstol lie far below the chain's conductance and current" \
        ".option gmin=1e-22 abstol=1e-18 reltol=1e-3 chgtol=1e-22 method=$method klu" \
        ".param vref=0.85 vout_dc=0.85 x_dc=0.85 amplitude=0" \
        "vdd vdd 0 dc {vdd}" "vss vss 0 0" "vref vref 0 dc {vref}" "vresetb resetb 0 dc {vdd}" \
        "ibias vdd ibias 1e-07" "vfgn fgn 0 dc {vref}" \
        "vvout vout 0 dc {vout_dc} sin({vout_dc} {amplitude} [::arbuno::bench::number $tone_hz] 0 0 0)"]
    if {"xn" in $held} {
        lappend lines "vxn xn 0 dc {x_dc}"
    }
    lappend lines {*}$side ".control"
    if {$quiet} {
        lappend lines "op"
        foreach source [concat fgn $held] {
            lappend lines "let i_${source}_first = i(v$source)" "let i_${source}_last = i(v$source)" \
                "print i_${source}_first i_${source}_last"
        }
    } else {
        lappend lines \
            "tran [::arbuno::bench::number $step] [::arbuno::bench::number $stop] 0 [::arbuno::bench::number $step]" \
            "linearize [join [lmap source [concat fgn $held] { string cat i(v $source) }]]"
        foreach source [concat fgn $held] {
            lappend lines "let i_${source}_first = mean(i(v$source)\[$first,[expr {$middle - 1}]\])" \
                "let i_${source}_last = mean(i(v$source)\[$middle,[expr {$last - 1}]\])" \
                "print i_${source}_first i_${source}_last"
        }
    }
    lappend lines ".endc" ".end"
    write_lines $path $lines
}

# The held sources' mean currents from a run: the last window's, and the
# drift from the first window to the last
proc ::feedback::tone_currents {figures held} {
    set residuals {}
    set drifts {}
    foreach source [concat fgn $held] {
        foreach window {first last} {
            set name i_${source}_$window
            if {![dict exists $figures $name]} {
                error "tone run: no $name"
            }
            if {![::arbuno::number::finite [dict get $figures $name]]} {
                error "tone run: $name is '[dict get $figures $name]', not a finite number"
            }
        }
        set last [dict get $figures i_${source}_last]
        lappend residuals $last
        lappend drifts [expr {$last - [dict get $figures i_${source}_first]}]
    }
    list $residuals $drifts
}

# HELD-LEVEL SEARCH
# Newton's method on the held levels, with the Jacobian from one step of
# each level at the start and Broyden's update after. evaluate is a command
# prefix that takes the levels and returns the residuals and their drifts.
# The search stops when no level moves by tolerance, and fails after the
# given number of runs, or where the drift of the run that it stops at, in
# volts through the Jacobian, exceeds the drift limit. With bounds {LEAST
# MOST} a step past them is cut back to the bound, and a second step past
# the same bound means that no level lies within them. Returns the levels
# and the runs taken.
proc ::feedback::search {evaluate start step tolerance runs drift_limit {bounds {}}} {
    set count [llength $start]
    if {$count < 1 || $count > 2} {
        error "search: one or two held levels, not $count"
    }
    set levels $start
    lassign [{*}$evaluate $levels] residuals drifts
    set taken 1
    set jacobian {}
    for {set column 0} {$column < $count} {incr column} {
        set moved $levels
        lset moved $column [expr {[lindex $levels $column] + $step}]
        lassign [{*}$evaluate $moved] shifted -
        incr taken
        for {set row 0} {$row < $count} {incr row} {
            lset jacobian $row $column [expr {([lindex $shifted $row] - [lindex $residuals $row]) / $step}]
        }
    }
    while 1 {
        set change [solve $jacobian [lmap value $residuals { expr {-$value} }]]
        if {[tcl::mathfunc::max {*}[lmap value $change { expr {abs($value)} }]] < $tolerance} {
            set drift [solve $jacobian $drifts]
            if {[tcl::mathfunc::max {*}[lmap value $drift { expr {abs($value)} }]] > $drift_limit} {
                error "search: the run at [join $levels {, }] V had not settled (drift [join $drift {, }] V)"
            }
            return [list $levels $taken]
        }
        if {$taken >= $runs} {
            error "search: no settled level after $taken runs (last change [join $change {, }] V)"
        }
        set next [lmap level $levels value $change { expr {$level + $value} }]
        if {[llength $bounds] == 2} {
            lassign $bounds least most
            set clamped [lmap level $next { expr {min(max($level, $least), $most)} }]
            if {$clamped ne $next && $clamped eq $levels} {
                error "search: no level within $least to $most V (the residuals [join $residuals {, }] A\
                    at [join $levels {, }] V still point outside)"
            }
            set next $clamped
            set change [lmap a $next b $levels { expr {$a - $b} }]
        }
        lassign [{*}$evaluate $next] next_residuals drifts
        incr taken
        # Broyden: J += (dr - J dx) dx' / (dx' dx)
        set dx $change
        set dr [lmap a $next_residuals b $residuals { expr {$a - $b} }]
        set norm 0.0
        foreach value $dx { set norm [expr {$norm + $value * $value}] }
        for {set row 0} {$row < $count} {incr row} {
            set predicted 0.0
            for {set column 0} {$column < $count} {incr column} {
                set predicted [expr {$predicted + [lindex $jacobian $row $column] * [lindex $dx $column]}]
            }
            set miss [expr {[lindex $dr $row] - $predicted}]
            for {set column 0} {$column < $count} {incr column} {
                lset jacobian $row $column [expr {[lindex $jacobian $row $column] + $miss * [lindex $dx $column] / $norm}]
            }
        }
        set levels $next
        set residuals $next_residuals
    }
}

# A one- or two-row linear system by Cramer's rule
proc ::feedback::solve {matrix vector} {
    if {[llength $vector] == 1} {
        set a [lindex $matrix 0 0]
        if {$a == 0} { error "solve: singular" }
        return [list [expr {[lindex $vector 0] / double($a)}]]
    }
    lassign [lindex $matrix 0] a b
    lassign [lindex $matrix 1] c d
    lassign $vector e f
    set determinant [expr {double($a) * $d - double($b) * $c}]
    if {$determinant == 0} { error "solve: singular" }
    list [expr {($e * $d - $b * $f) / $determinant}] [expr {($a * $f - $e * $c) / $determinant}]
}

# One element-alone run at the given levels: vout's DC level and, where
# held, xn's. Gear's method steps through the low-pass form's held node at
# most levels where the trapezoidal rule's step collapses, and the
# trapezoidal rule through the rest, so a run whose step collapses under
# Gear's method runs once more under the trapezoidal rule.
proc ::feedback::tone_run {kit point side held amplitude folder levels} {
    incr ::feedback::tone_count
    set parameters [list vdd [dict get $point vdd] amplitude $amplitude vout_dc [lindex $levels 0]]
    if {"xn" in $held} {
        lappend parameters x_dc [lindex $levels 1]
    }
    foreach method {gear trap} {
        set run [file join $folder run$::feedback::tone_count[expr {$method eq "gear" ? "" : "_trap"}]]
        set deck [tone_deck $side $held [expr {$amplitude == 0}] $method [file join $folder tone_$method.sp]]
        if {![catch {::arbuno::bench::run $deck $run "" "" [dict get $point temp] \
                -head [::arbuno::kit::corner_lines $kit $point] -parameters $parameters} figures]} {
            return [tone_currents $figures $held]
        }
        set log [file join $run tone_$method.log]
        if {$method eq "trap" || ![file readable $log]} {
            error $figures
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {![string match "*Timestep too small*" $text]} {
            error $figures
        }
        incr ::feedback::fallbacks
    }
}

# vout's settled DC level with and without the tone, and the shift in mV
proc ::feedback::tone_shift {kit point side held folder} {
    variable tone_v
    variable step_v
    variable tolerance_v
    variable evaluations
    variable drift_v
    set start [lrepeat [expr {1 + [llength $held]}] 0.85]
    set result {}
    set ::feedback::fallbacks 0
    foreach amplitude [list 0 $tone_v] part {quiet tone} {
        set ::feedback::tone_count 0
        lassign [search [list ::feedback::tone_run $kit $point $side $held $amplitude \
            [file join $folder $part]] $start $step_v $tolerance_v $evaluations $drift_v \
            [list 0.0 [dict get $point vdd]]] levels taken
        dict set result ${part}_v [lindex $levels 0]
        dict set result ${part}_runs $taken
        if {[llength $levels] > 1} {
            dict set result ${part}_x_v [lindex $levels 1]
        }
    }
    dict set result shift_mv [expr {1e3 * ([dict get $result tone_v] - [dict get $result quiet_v])}]
    dict set result trapezoidal_runs $::feedback::fallbacks
    return $result
}

# JUDGING
# A form's figures against the choice's limits. figures holds fraction
# (point -> value), f_low_hz (the figure at fs, 85 C, low cap), tone_mv
# (point -> shift) and thd_pct (sample condition -> THD of the farthest
# sample). Returns each limit's worst value, where it falls, and whether
# it holds. The first of equal values stays the worst. A figure of none
# (no level within the supply) is missed and the worst, the first of them
# where there are several.
proc ::feedback::judge {figures} {
    variable limits
    set verdict [dict create]
    foreach {key limit rule} [list fraction [dict get $limits fraction_min] least \
            tone_mv [dict get $limits tone_mv] magnitude thd_pct [dict get $limits thd_pct] greatest] {
        if {![dict exists $figures $key] || [dict size [dict get $figures $key]] == 0} {
            error "judge: no $key"
        }
        set worst ""
        dict for {where value} [dict get $figures $key] {
            if {$value eq "none"} {
                if {$worst eq "" || $most ne Inf} {
                    set worst $where
                    set most Inf
                }
                continue
            }
            if {![::arbuno::number::finite $value]} {
                error "judge: $key at $where is '$value', not a finite number"
            }
            set measure [switch -- $rule {
                least { expr {-$value} }
                magnitude { expr {abs($value)} }
                greatest { expr {$value} }
            }]
            if {$worst eq "" || $measure > $most} {
                set worst $where
                set most $measure
            }
        }
        set value [dict get $figures $key $worst]
        if {$value eq "none"} {
            set holds 0
        } else {
            set holds [expr {$rule eq "least" ? $value >= $limit : abs($value) <= $limit}]
        }
        dict set verdict $key [dict create worst $worst value $value holds $holds]
    }
    if {![dict exists $figures f_low_hz] || ![::arbuno::number::finite [dict get $figures f_low_hz]]} {
        error "judge: no finite f_low_hz"
    }
    set f_low [dict get $figures f_low_hz]
    dict set verdict f_low_hz [dict create worst fs_85 value $f_low holds [expr {$f_low <= [dict get $limits f_low_hz]}]]
    return $verdict
}

# DEVICE SURVEY
# Each candidate as a diode-connected pair at zero bias with its body on
# its source, as tables.tcl measures the chain's device: the channel is
# gm + gds of one device and the junction gbd of one diffusion. Returns
# DEVICE/L -> {channel S junction S}.
proc ::feedback::device_run {kit process temp folder} {
    variable candidates
    variable vdd
    set point [dict create name ${process}_$temp process $process vdd $vdd temp $temp res nom cap nom]
    set lines [list "* candidate elements at zero bias" "* Figures: done" ".option gmin=1e-22 klu"]
    set vectors {}
    set index 0
    foreach candidate $candidates {
        lassign $candidate device l
        incr index
        set model [dict get [::arbuno::kit::device $kit $device] model]
        lappend lines [mos xa$index m$index m$index 0 0 $device 0.42 $l] [mos xb$index m$index m$index 0 0 $device 0.42 $l]
        foreach quantity {gm gds gbd} {
            lappend vectors "@[::arbuno::tables::internal $kit a$index $model]\[[dict get $kit op $quantity]\]"
        }
    }
    lappend lines ".control" "op" {*}[lmap vector $vectors { string cat "print " $vector }] \
        "let done = 1" "print done" ".endc" ".end"
    set deck [write_lines [file join $folder devices.sp] $lines]
    ::arbuno::bench::run $deck [file join $folder run] "" "" $temp \
        -head [::arbuno::kit::corner_lines $kit $point] -parameters [list vdd $vdd]
    set channel [open [file join $folder run devices.log] r]
    set text [read $channel]
    close $channel
    set values [dict create]
    set index 0
    foreach candidate $candidates {
        lassign $candidate device l
        incr index
        set model [dict get [::arbuno::kit::device $kit $device] model]
        set measured {}
        foreach quantity {gm gds gbd} {
            set vector "@[::arbuno::tables::internal $kit a$index $model]\[[dict get $kit op $quantity]\]"
            if {![regexp -line "^\\s*[string map {. \\. [ \\[ ] \\] @ @} $vector]\\s*=\\s*(\\S+)" $text - value]
                    || ![::arbuno::number::finite $value]} {
                error "[file join $folder run devices.log]: no number for $vector"
            }
            dict set measured $quantity [expr {abs($value)}]
        }
        dict set values $device/$l [dict create channel [expr {[dict get $measured gm] + [dict get $measured gds]}] \
            junction [dict get $measured gbd]]
    }
    return $values
}

# WHOLE-LOOP CHECK
# The block's own THD drive for 0.5 Vpp at vout, held for periods of the
# tone, with vout's mean over the last ten periods and the ten before them
# against its DC level without the tone
proc ::feedback::sustained_deck {settings periods path} {
    variable tone_hz
    variable points_per_period
    set frequency [::arbuno::bench::number $tone_hz]
    set amplitude [::arbuno::bench::number [expr {[dict get $settings thd_vout_pp] / 2.0}]]
    set step [::arbuno::bench::number [expr {1.0 / ($tone_hz * $points_per_period)}]]
    set stop [::arbuno::bench::number [expr {double($periods) / $tone_hz}]]
    set before [expr {($periods - 20) * $points_per_period}]
    set first [expr {($periods - 10) * $points_per_period}]
    set last [expr {$periods * $points_per_period - 1}]
    set lines [::arbuno::bench::header $settings "sustained tone: vout's mean under 0.5 Vpp" \
        {vout_quiet_v vout_before_v vout_mean_v thd_pct}]
    lappend lines ".param thd_amplitude=1m" {*}[::arbuno::bench::fixture $settings] \
        "vinp vinp 0 dc {vref} ac 1 sin({vref} {thd_amplitude} $frequency 0 0 0)" "vinn vinn 0 dc {vref}"
    lappend lines ".control" {*}[::arbuno::bench::gmin_lines] \
        "let vout_quiet_v = v(vout)" "print vout_quiet_v" \
        "ac lin 1 $frequency $frequency" \
        "let amplitude = $amplitude / mag(v(vout))" \
        "alterparam thd_amplitude = \$&amplitude" \
        "reset" {*}[::arbuno::bench::gmin_lines] \
        "tran $step $stop 0 $step" \
        "linearize v(vout)" \
        "let vout_before_v = mean(v(vout)\[$before,[expr {$first - 1}]\])" \
        "let vout_mean_v = mean(v(vout)\[$first,$last\])" "print vout_before_v vout_mean_v" \
        {*}[::arbuno::bench::distortion_lines $frequency $first $last vout_mean_v]
    write_lines $path [concat $lines [::arbuno::bench::footer]]
}

# The output path of a study script that takes it as its only argument
proc ::feedback::output_path {script} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh $script OUT"
        exit 2
    }
    lindex $::argv 0
}

# RESULTS
# A job's result.tcl read again. A missing file, a text that is no
# dictionary, a key missing, or a leaf that is neither a finite number nor
# the word none (a figure that has no value, such as a level outside the
# supply, whose reason then stands under the key reason) refuses the job.
proc ::feedback::result {folder keys} {
    set path [file join $folder result.tcl]
    if {![file readable $path]} {
        error "$path: cannot be read"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {[catch {dict size $text}]} {
        error "$path: not a dictionary"
    }
    foreach key $keys {
        if {![dict exists $text $key]} {
            error "$path: no $key"
        }
        leaves $path $key [dict get $text $key]
    }
    return $text
}

proc ::feedback::leaves {path key value} {
    if {[::arbuno::number::finite $value] || $value eq "none" || [lindex $key end] eq "reason"} return
    if {[llength $value] < 2 || [catch {dict size $value}]} {
        error "$path: $key is '$value', not a finite number"
    }
    dict for {name inner} $value {
        leaves $path "$key $name" $inner
    }
}

# The whole loop's shift from a sustained run in mV. The two last windows'
# means must agree within the drift limit, or the run had not settled.
proc ::feedback::loop_shift {figures} {
    variable drift_v
    foreach name {vout_quiet_v vout_before_v vout_mean_v} {
        if {![dict exists $figures $name] || ![::arbuno::number::finite [dict get $figures $name]]} {
            error "sustained run: no finite $name"
        }
    }
    set drift [expr {[dict get $figures vout_mean_v] - [dict get $figures vout_before_v]}]
    if {abs($drift) > $drift_v} {
        error "sustained run: vout's mean moved [format %.3g [expr {1e3 * $drift}]] mV over the last ten periods"
    }
    expr {1e3 * ([dict get $figures vout_mean_v] - [dict get $figures vout_quiet_v])}
}

# ADDED AREA
# A rough estimate of what a form adds to the block, in um2: each MIM unit
# at the capacitor array's pitch of 8.84 um, each added MOS device at its
# gate widened by 1 um each way for contacts and spacing, and a quarter
# more for wells and wiring, as the block's estimate allows for channels.
# A lengthened chain device counts its added length.
proc ::feedback::added_area {name} {
    set form [form $name]
    set area 0.0
    set design_l 0.35
    set area [expr {$area + 2 * 1.42 * ([dict get $form element_l] - $design_l)}]
    if {"lowpass" in [dict get $form adds]} {
        set area [expr {$area + [dict get $form lowpass_units] * 8.84 ** 2}]
        foreach l [list [dict get $form lowpass_l] [dict get $form lowpass_l] 0.15] {
            set area [expr {$area + 1.42 * ($l + 1.0)}]
        }
    }
    if {"follower" in [dict get $form adds]} {
        foreach {w l} {10 8 10 8 10 8 10 8 2 8 2 8} {
            set area [expr {$area + ($w + 1.0) * ($l + 1.0)}]
        }
    }
    expr {1.25 * $area}
}
