# benches/cycle.sp as a measurement: the figures it must print on a working
# block, and the figures it must withhold when the block is broken. Each case
# runs the bench once on a copy of the schematic (tt, no mismatch) through
# `signoff sim`, which runs the deck and nothing else here; about 10 s each.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

# A copy of the parts the bench reads, with the schematic rewritten by EDIT
# (a list of regsub pattern/replacement pairs applied line by line). Returns
# {name value ...} of every "name = number" line of the run's log; an error
# when the run can't be made (no signoff, no log), so such a case fails.
proc run_cycle {edits} {
    set work [file join [tcltest::temporaryDirectory] cycle_[incr ::runs]_[pid]]
    file delete -force $work
    file mkdir $work
    foreach part {signoff benches designs} {
        file copy [file join $::root $part] $work
    }
    set spice [file join $work designs quantizer quantizer.spice]
    set f [open $spice]; set text [read $f]; close $f
    set out {}
    foreach line [split $text \n] {
        foreach {pattern replacement} $edits {
            regsub -- $pattern $line $replacement line
        }
        lappend out $line
    }
    set f [open $spice w]; puts -nonewline $f [join $out \n]; close $f
    exec sh -c "cd '$work' && signoff sim signoff/quantizer.toml cycle --schematic --corner tt --samples 0 >sim.out 2>&1 || true"
    set log [file join $work build signoff quantizer.sim.cycle spec cycle tt run.log]
    if {![file exists $log]} {
        error "no run log: [exec cat [file join $work sim.out]]"
    }
    set f [open $log]; set text [read $f]; close $f
    set values {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = ([-+0-9.eE]+)$} $text] {
        dict set values $name $value
    }
    file delete -force $work
    return $values
}
proc has {values args} {
    lmap name $args {expr {[dict exists $values $name] ? $name : "no $name"}}
}

test cycle-1 {a working block prints all four figures, the trip near 0 mV} -body {
    set v [run_cycle {}]
    list {*}[has $v offset_mv t_decide_ns kickback_mv idd_ma] \
        [expr {abs([dict get $v offset_mv]) < 0.1}]
} -result {offset_mv t_decide_ns kickback_mv idd_ma 1}

test cycle-2 {a latch that is never reset keeps its decision: no decision-time or current figure} -body {
    set v [run_cycle {{^xm_rst_.*$} {}}]
    has $v t_decide_ns idd_ma
} -result {{no t_decide_ns} {no idd_ma}}

test cycle-3 {a trip point beyond -40 mV (one buffer load 60 % longer) prints no offset figure} -body {
    # 60 % more body on buf_a's load moves the trip far past the search range
    set v [run_cycle {{^(xr_buf_a .* l=)([0-9.]+)$} {\113.44}}]
    has $v offset_mv kickback_mv
} -result {{no offset_mv} kickback_mv}

cleanupTests
