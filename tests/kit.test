package require tcltest 2.5
namespace import ::tcltest::*

source [file join $root arbuno kit.tcl]

test kit-corners-sky130 "the SKY130 kit takes its seven corners from the locked limits, in order" -body {
    set kit [::arbuno::kit::load sky130]
    list [lmap corner [dict get $kit corners] { dict get $corner name }] \
        [::arbuno::kit::corner $kit ss_cold]
} -result {{tt ss_hot ss_cold ff_cold ff_hot sf fs} {name ss_cold process ss vdd 1.62 temp -40 res high cap high}}

test kit-corners-sg13g2 "the SG13G2 kit reads its own limits" -body {
    set kit [::arbuno::kit::load sg13g2]
    list [llength [dict get $kit corners]] [::arbuno::kit::corner $kit ff_hot]
} -result {7 {name ff_hot process ff vdd 1.32 temp 85 cap bcs}}

test kit-corners-order "corners keep the file's order with other tables between them" -body {
    ::arbuno::kit::corners [file join $::tests_dir cases kit_two_corners.toml]
} -result {{name hot process ss vdd 1.62 temp 85} {name cold process ff vdd 1.98 temp -40 cap low}}

foreach {case message} {
    kit_corner_no_vdd "kit_corner_no_vdd.toml:3: corner without vdd"
    kit_corner_unknown_key "kit_corner_unknown_key.toml:6: unknown corner key 'voltage'"
    kit_corner_garbled "kit_corner_garbled.toml:4: vdd is '1.8.0', not a number"
    kit_no_corners "kit_no_corners.toml: no corners"
    kit_absent "kit_absent.toml: cannot be read"
} {
    test kit-refuses-$case "the limits reader refuses $case" -body {
        set status [catch {::arbuno::kit::corners [file join $::tests_dir cases $case.toml]} result]
        list $status [string match "*$message" $result]
    } -result {1 1}
}

foreach {case message} {
    kit_repeated "kit_repeated.tcl: vdd: given twice"
    kit_no_limits "kit_no_limits.tcl: limits: missing"
    kit_odd "kit_odd.tcl: -: not a list of key and value pairs"
} {
    test kit-refuses-$case "the kit reader refuses $case" -body {
        set status [catch {::arbuno::kit::parse [file join $::tests_dir cases $case.tcl] test} result]
        list $status [string match "*$message" $result]
    } -result {1 1}
}

test kit-nokit "a kit that does not exist is refused by name" -body {
    list [::arbuno::kit::exists nokit] [::arbuno::kit::exists ../kits/sky130] \
        [catch {::arbuno::kit::load nokit} message] $message
} -result {0 0 1 {no such kit 'nokit' (kits: sg13g2, sky130)}}

test kit-device "a device the kit does not table is refused" -body {
    set kit [::arbuno::kit::load sky130]
    list [dict get [::arbuno::kit::device $kit pfet_01v8_lvt] fingers] \
        [catch {::arbuno::kit::device $kit nfet_05v0} message] $message
} -result {80 1 {kit sky130 has no device 'nfet_05v0'}}
