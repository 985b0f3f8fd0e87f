namespace eval ::arbuno::couplings {
    variable sides {fgp fgn}
    # the p side's net and its twin on the n side
    variable twins {vinp vinn vref vout foldp foldn degp degn topp topn prp1m prn1m fgn fgp}
}

proc ::arbuno::couplings::fail {message} {
    error $message {} [list ARBUNO COUPLINGS]
}

# A capacitor's value as SPICE writes it: a number, optionally with one of
# the scale letters that ext2spice uses
proc ::arbuno::couplings::farads {text} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {[regexp {^([-+0-9.eE]+)([afpnu]?)$} [string tolower $text] - number letter]
            && [string is double -strict $number]} {
        set value [expr {double($number)}]
        if {$letter ne ""} {
            set value [expr {$value * [dict get $scales $letter]}]
        }
        if {$value >= 0 && $value < Inf} {
            return $value
        }
    }
    return ""
}

# Capacitance between every two nets, in F, the pieces NET__SUFFIX of an
# rc extraction counted as NET. Only the C lines are read.
proc ::arbuno::couplings::read {name text} {
    if {[regexp -line {^\+} $text]} {
        fail "$name: continuation lines are not read; Magic's ext2spice writes none"
    }
    set between [dict create]
    set number 0
    set count 0
    foreach line [split $text \n] {
        incr number
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] == 0 || [string toupper [string index [lindex $tokens 0] 0]] ne "C"} continue
        if {[llength $tokens] < 4} {
            fail "$name line $number: capacitor with fewer than two nodes and a value"
        }
        lassign $tokens - a b text
        set value [farads $text]
        if {$value eq ""} {
            fail "$name line $number: capacitor value '$text' is not a number"
        }
        incr count
        set a [::arbuno::merge::base $a]
        set b [::arbuno::merge::base $b]
        if {$a eq $b} continue
        set key [lsort [list $a $b]]
        dict set between $key [expr {([dict exists $between $key] ? [dict get $between $key] : 0.0) + $value}]
    }
    if {$count == 0} {
        fail "$name: no capacitor"
    }
    return $between
}

proc ::arbuno::couplings::between {pairs a b} {
    set key [lsort [list $a $b]]
    expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}
}

# Each net that couples to either floating node, beside its twin: rows of
# p-side net, n-side net, fgp's coupling, fgn's coupling, in F
proc ::arbuno::couplings::table {name pairs} {
    variable sides
    variable twins
    lassign $sides p n
    set found [dict create]
    dict for {key value} $pairs {
        foreach net $key {
            dict set found $net 1
        }
    }
    foreach side $sides {
        if {![dict exists $found $side]} {
            fail "$name: no capacitor on $side"
        }
    }
    set twin [dict create]
    foreach {a b} $twins {
        dict set twin $a $b
        dict set twin $b $a
    }
    # each net that fgp sees beside its twin as fgn sees it, then what fgn
    # alone sees
    set rows {}
    set covered [dict create]
    foreach net [lsort [dict keys $found]] {
        if {$net eq $p} continue
        set on_p [between $pairs $p $net]
        if {$on_p == 0} continue
        set other [expr {[dict exists $twin $net] ? [dict get $twin $net] : $net}]
        dict set covered $other 1
        lappend rows [list $net $other $on_p [between $pairs $n $other]]
    }
    foreach net [lsort [dict keys $found]] {
        if {$net eq $n || [dict exists $covered $net]} continue
        set on_n [between $pairs $n $net]
        if {$on_n == 0} continue
        set other [expr {[dict exists $twin $net] ? [dict get $twin $net] : $net}]
        lappend rows [list $other $net 0.0 $on_n]
    }
    return [lsort -real -decreasing -index 2 [lsort -index 0 $rows]]
}

# The report and the sum of the differences, in fF
proc ::arbuno::couplings::report {rows limit_ff} {
    lassign $::arbuno::couplings::sides p n
    set lines [list [format "%-16s %12s %12s %12s" "net ($p / $n)" "$p, fF" "$n, fF" "difference"]]
    set sum 0.0
    foreach row $rows {
        lassign $row net_p net_n on_p on_n
        set difference [expr {($on_p - $on_n) * 1e15}]
        set sum [expr {$sum + abs($difference)}]
        set label [expr {$net_p eq $net_n ? $net_p : "$net_p / $net_n"}]
        lappend lines [format "%-16s %12.3f %12.3f %12.3f" $label [expr {$on_p * 1e15}] [expr {$on_n * 1e15}] $difference]
    }
    lappend lines [format "sum of the differences %.3f fF, limit %.3f fF" $sum $limit_ff]
    list [join $lines \n] $sum
}

# arbuno couplings NETLIST --limit FF
proc ::arbuno::couplings::command {arguments} {
    set parsed [::arbuno::pairs::arguments $arguments [dict create --limit ""]]
    if {$parsed eq "" || [dict get [lindex $parsed 1] --limit] eq ""} {
        puts stderr "usage: arbuno couplings NETLIST --limit FF"
        return 2
    }
    lassign $parsed path options
    set limit [dict get $options --limit]
    if {![string is double -strict $limit] || !($limit > 0) || $limit == Inf} {
        puts stderr "arbuno couplings: --limit '$limit' is not a positive number of fF"
        return 2
    }
    if {[catch {
        set pairs [read $path [::arbuno::merge::read_file $path]]
        lassign [report [table $path $pairs] $limit] text sum
    } message]} {
        puts stderr "arbuno couplings: $message"
        puts "COUPLINGS FAIL"
        return 1
    }
    puts $text
    if {$sum > $limit} {
        puts "COUPLINGS FAIL: the two sides differ by more than the limit"
        return 1
    }
    puts "COUPLINGS PASS"
    return 0
}
