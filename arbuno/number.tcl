namespace eval ::arbuno::number {}

# A finite decimal number. Tcl's own check takes NaN, Inf and hexadecimal,
# and text such as 1e999 matches the pattern but scans to Inf.
proc ::arbuno::number::finite {text} {
    if {![regexp {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    scan $text %f number
    expr {abs($number) < Inf}
}

# Leading zeros are dropped, because expr would read 010 as octal 8.
proc ::arbuno::number::decimal {text} {
    regexp {^([-+]?)([0-9]*)(.*)$} $text - sign digits rest
    return $sign[regsub {^0+(?=[0-9])} $digits ""]$rest
}
