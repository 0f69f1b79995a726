#!/usr/bin/env tclsh
# Ideal loop records: test inputs for the loop bench's FFT post
#
# Generates test inputs for `sucsize fft` and tools/fftcheck.py; it is
# committed with the records it made (tests/cases/loop/README says which
# arguments made each). A discrete-time model of the bench's loop with an
# ideal quantizer, the equations of benches/loop.sp (doc/loop.md):
#   r1[n] = -r1[n-2] - (x[n-2] - y[n-2])
#   r2[n] = -r2[n-2] - (r1[n-2] + x[n-2] - 2 y[n-2])
#   y[n]  = +1 if r2[n] >= 0, else -1
#   x[n]  = amp sin(2 pi k n / N + phase)
# The states start at 0 (r1 and r2 are 0 in cycles 0 and 1, as the bench's
# delay cells start empty); the first `start` decisions are dropped and the
# next N written in the record format of benches/loop.sp: t = n x 5 ns,
# y, yn = -y, u = r2, x, r1.
#
#   tclsh tests/cases/loop/ideal_loop.tcl -n 2048 -k 509 -amp 0.5 \
#       -phase 0.3 -start 64 -out tests/cases/loop/ideal_n2048_k509.rec
#
# -phase is in radians; -out - (the default) writes to standard output.
# Exit 2 on an argument error.

namespace eval ::ideal_loop {}

# The record's text for N decisions after START at tone bin K, amplitude
# AMP (DAC units) and PHASE (radians).
proc ::ideal_loop::record {n k amp phase start} {
    set pi [expr {acos(-1)}]
    set total [expr {$start + $n}]
    set lines [list "# loop record: n $n k $k amp $amp start $start generator tests/cases/loop/ideal_loop.tcl"]
    lappend lines [string trimright " [format %-17s t] [join [lmap c {y yn u x r1} { format %-17s $c }] { }]"]
    # the two cycles before each state's cycle, held in the pairs below:
    # index 0 is cycle i-2, index 1 is cycle i-1
    set r1 {0.0 0.0}
    set r2 {0.0 0.0}
    set x {0.0 0.0}
    set y {0.0 0.0}
    for {set i 0} {$i < $total} {incr i} {
        if {$i >= 2} {
            set r1_i [expr {-[lindex $r1 0] - ([lindex $x 0] - [lindex $y 0])}]
            set r2_i [expr {-[lindex $r2 0] - ([lindex $r1 0] + [lindex $x 0] - 2 * [lindex $y 0])}]
        } else {
            set r1_i 0.0
            set r2_i 0.0
        }
        set x_i [expr {$amp * sin(2 * $pi * $k * $i / $n + $phase)}]
        set y_i [expr {$r2_i >= 0 ? 1.0 : -1.0}]
        if {$i >= $start} {
            lappend lines [join [lmap v [list [expr {$i * 5e-9}] $y_i [expr {-$y_i}] $r2_i $x_i $r1_i] {
                format "% .10e" $v
            }] { }]
        }
        set r1 [list [lindex $r1 1] $r1_i]
        set r2 [list [lindex $r2 1] $r2_i]
        set x [list [lindex $x 1] $x_i]
        set y [list [lindex $y 1] $y_i]
    }
    join $lines \n
}

proc ::ideal_loop::main {argv} {
    set opts [dict create -n 2048 -k 509 -amp 0.5 -phase 0.3 -start 64 -out -]
    if {[llength $argv] % 2} {
        return -code error -errorcode {IDEAL USAGE} "options come in pairs, got: $argv"
    }
    foreach {key value} $argv {
        if {![dict exists $opts $key]} {
            return -code error -errorcode {IDEAL USAGE} "unknown option '$key' (known: [dict keys $opts])"
        }
        dict set opts $key $value
    }
    foreach key {-n -k -start} {
        if {![string is integer -strict [dict get $opts $key]] || [dict get $opts $key] < 0} {
            return -code error -errorcode {IDEAL USAGE} "$key '[dict get $opts $key]' is not a whole number of 0 or more"
        }
    }
    foreach key {-amp -phase} {
        if {![string is double -strict [dict get $opts $key]]} {
            return -code error -errorcode {IDEAL USAGE} "$key '[dict get $opts $key]' is not a number"
        }
    }
    if {[dict get $opts -n] < 1} {
        return -code error -errorcode {IDEAL USAGE} "-n must be 1 or more"
    }
    set text [record {*}[lmap key {-n -k -amp -phase -start} { dict get $opts $key }]]
    if {[dict get $opts -out] eq "-"} {
        puts $text
    } else {
        set f [open [dict get $opts -out] w]
        puts $f $text
        close $f
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::ideal_loop::main $argv} msg opts]} {
        if {[lindex [dict get $opts -errorcode] 0] eq "IDEAL"} {
            puts stderr "ideal_loop: $msg"
            exit 2
        }
        return -options $opts $msg
    }
}
