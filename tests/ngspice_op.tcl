# ngspice operating-point logs for the lookup tests (sourced, not a test file)
# Used by tests/lookup_random.test and tests/lookup_midpoint.test: one reader
# of the values that a deck prints after `op`, with its tests in
# tests/lookup_random.test (a garbled, nan, cut, absent and other-device log).

# A decimal number as ngspice and Tcl print one; nan, inf and hex are not.
set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# V as a finite double; an error naming WHAT when it is anything else.
proc finite {v what} {
    if {![regexp $::number $v] || [catch {expr {double($v)}} d] || $d != $d || abs($d) > 1e300} {
        error "$what \"$v\" is not a finite number"
    }
    return $d
}

# The values of id gm gds (or QS) of DEVICE's instance xm1 in ngspice log
# LOG, as printed after `op`: a dict. An error when the log is missing, a
# value's line is absent or its value is not a decimal number.
proc read_op {log device {qs {id gm gds}}} {
    if {[catch {open $log} fh]} { error "no ngspice log $log" }
    set text [read $fh]
    close $fh
    set inst "@m.xm1.msky130_fd_pr__$device"
    set op {}
    foreach q $qs {
        set pattern "^[string map {. \\. [ \\[ ] \\]} $inst\[$q\]] = (\\S+)\\s*$"
        if {![regexp -line $pattern $text -> v]} { error "no value of $inst\[$q\] in $log" }
        if {![regexp $::number $v]} { error "garbled value of $inst\[$q\] in $log: \"$v\"" }
        dict set op $q $v
    }
    return $op
}
