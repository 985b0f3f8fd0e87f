package require tcltest 2.5
namespace import ::tcltest::*

source [file join $root arbuno kit.tcl]
source [file join $root arbuno spec.tcl]

set spec_path [file join $root specs bpamp.spec]

proc spec_case {name} {
    file join $::tests_dir cases $name.spec
}

# GOOD FILES
test spec-reads-bpamp "the amplifier's specification reads as nested key and value pairs" -body {
    ::arbuno::spec::read $spec_path
} -result {block bpamp topology capfb_bandpass kits {sky130 sg13g2} gain_db {min 39 max 41} f_high_hz {min 5000} noise_uvrms {max 6 from_hz 10 to_hz 10000} supply_ua {max 5} thd_pct {max 1 vout_pp 0.5 f_hz 1000} area_um2 {max 80000} recovery_mv {max 25 pulse_ms 1 after_ms 1} fg_offset_mv {max 5} f_low_hz {max 20 stretch 1} psrr_db {min 80 f_hz 1000 stretch 1} cmrr_db {min 80 f_hz 1000 stretch 1} ibias_ua 0.1}

foreach kit {sky130 sg13g2} {
    test spec-reads-bpamp-for-$kit "the specification reads for its kit $kit" -body {
        dict get [::arbuno::spec::read $spec_path $kit] gain_db
    } -result {min 39 max 41}
}

test spec-min-equals-max "min equal to max is a valid target" -body {
    dict get [::arbuno::spec::read [spec_case spec_min_equals_max]] gain_db
} -result {min 40 max 40}

test spec-octal-looking "a leading zero reads as decimal and is dropped" -body {
    dict get [::arbuno::spec::read [spec_case spec_octal_looking]] area_um2 max
} -result 80000

test spec-smallest-bias "a bias just above zero is taken" -body {
    dict get [::arbuno::spec::read [spec_case spec_smallest_bias]] ibias_ua
} -result 1e-9

test spec-kits-sky130 "a specification may list one kit" -body {
    dict get [::arbuno::spec::read [spec_case spec_kits_sky130] sky130] kits
} -result sky130

# BAD FILES
foreach {case key reason} {
    spec_unknown_key offset_mv "unknown key"
    spec_unknown_subkey gain_db.typical "unknown key"
    spec_unplanned_min supply_ua.min "unknown key"
    spec_missing_key area_um2 "missing"
    spec_missing_subkey noise_uvrms.to_hz "missing"
    spec_repeated_key gain_db "given twice"
    spec_repeated_subkey gain_db.max "given twice"
    spec_nan gain_db.max "'NaN' is not a finite decimal number"
    spec_inf gain_db.max "'Inf' is not a finite decimal number"
    spec_negative_inf gain_db.min "'-Inf' is not a finite decimal number"
    spec_overflow supply_ua.max "'1e999' is not a finite decimal number"
    spec_hexadecimal area_um2.max "'0x13880' is not a finite decimal number"
    spec_empty_value f_high_hz.min "'' is not a finite decimal number"
    spec_two_numbers ibias_ua "'0.1 0.2' is not a finite decimal number"
    spec_min_above_max gain_db "min 41.001 is above max 41"
    spec_from_above_to noise_uvrms "from_hz 10000 is not below to_hz 10"
    spec_from_equals_to noise_uvrms "from_hz 10000 is not below to_hz 10000"
    spec_stretch_two f_low_hz.stretch "'2' is not 0 or 1"
    spec_negative_frequency f_high_hz.min "-5000 is not above zero"
    spec_zero_bias ibias_ua "0 is not above zero"
    spec_from_zero noise_uvrms.from_hz "0 is not above zero"
    spec_kit_nokit kits "no such kit 'nokit'"
    spec_kit_repeated kits "sky130 given twice"
    spec_odd_pairs thd_pct "not a list of key and value pairs"
    spec_not_a_list - "not a list of key and value pairs"
    spec_scalar_target gain_db "not a list of key and value pairs"
    spec_two_words_block block "'bp amp' is not a single word"
    spec_command_substitution topology "'\[set ::spec_evaluated 1\]' is not a single word"
} {
    test spec-refuses-$case "the reader refuses $case" -body {
        set code [catch {::arbuno::spec::read [spec_case $case]} message options]
        list $code $message [dict get $options -errorcode]
    } -result [list 1 "[spec_case $case]: $key: $reason" [list ARBUNO SPEC $key]]
}

test spec-never-evaluates "a command in a value is never run" -body {
    catch {::arbuno::spec::read [spec_case spec_command_substitution]}
    info exists ::spec_evaluated
} -result 0

test spec-refuses-unreadable "a file that cannot be read" -body {
    set path [file join $::work no_such.spec]
    list [catch {::arbuno::spec::read $path} message] $message
} -result [list 1 "[file join $::work no_such.spec]: -: cannot be read"]

# KIT ARGUMENT
test spec-refuses-kit-nokit "a kit argument that does not exist" -body {
    list [catch {::arbuno::spec::read $spec_path nokit} message] $message
} -result [list 1 "$spec_path: kits: asked for kit 'nokit', which does not exist"]

test spec-refuses-kit-not-listed "a kit argument that the file does not list" -body {
    set path [spec_case spec_kits_sky130]
    list [catch {::arbuno::spec::read $path sg13g2} message] $message
} -result [list 1 "[spec_case spec_kits_sky130]: kits: asked for kit 'sg13g2', which is not listed"]

# VALIDATE COMMAND
test spec-validate-prints "validate prints every leaf in file order" -body {
    ::arbuno::spec::validate_command [list $spec_path --kit sg13g2]
} -result 0 -errorOutput "" -output [join {
    "block = bpamp"
    "topology = capfb_bandpass"
    "kits = sky130 sg13g2"
    "gain_db.min = 39"
    "gain_db.max = 41"
    "f_high_hz.min = 5000"
    "noise_uvrms.max = 6"
    "noise_uvrms.from_hz = 10"
    "noise_uvrms.to_hz = 10000"
    "supply_ua.max = 5"
    "thd_pct.max = 1"
    "thd_pct.vout_pp = 0.5"
    "thd_pct.f_hz = 1000"
    "area_um2.max = 80000"
    "recovery_mv.max = 25"
    "recovery_mv.pulse_ms = 1"
    "recovery_mv.after_ms = 1"
    "fg_offset_mv.max = 5"
    "f_low_hz.max = 20"
    "f_low_hz.stretch = 1"
    "psrr_db.min = 80"
    "psrr_db.f_hz = 1000"
    "psrr_db.stretch = 1"
    "cmrr_db.min = 80"
    "cmrr_db.f_hz = 1000"
    "cmrr_db.stretch = 1"
    "ibias_ua = 0.1"
} \n]\n

test spec-validate-refuses "validate names the file, key and reason on stderr" -body {
    ::arbuno::spec::validate_command [list [spec_case spec_nan]]
} -result 1 -output "" \
    -errorOutput "arbuno: [spec_case spec_nan]: gain_db.max: 'NaN' is not a finite decimal number\n"

test spec-validate-refuses-kit "validate refuses a kit that does not exist" -body {
    ::arbuno::spec::validate_command [list $spec_path --kit nokit]
} -result 1 -output "" \
    -errorOutput "arbuno: $spec_path: kits: asked for kit 'nokit', which does not exist\n"

foreach {name arguments} {
    none {}
    two-files {a.spec b.spec}
    kit-without-name {a.spec --kit}
    unknown-option {a.spec --corner tt}
    option-first {--kit sky130 a.spec}
} {
    test spec-validate-usage-$name "validate gives its usage for the arguments '$arguments'" -body {
        ::arbuno::spec::validate_command $arguments
    } -result 2 -output "" -errorOutput "usage: arbuno validate FILE ?--kit KIT?\n"
}
