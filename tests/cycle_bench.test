# Cycle bench tests: the figures it prints, finds and withholds
#
# benches/cycle.sp as a measurement: the figures it must print on a working
# block, the trip points it must find, and the figures it must withhold when
# the block is broken. Each case runs the bench on a scratch copy of the
# project's schematic (tt, no mismatch) through `signoff sim`, which runs the
# deck and nothing else here; a few seconds each. The trip points are checked
# against a second simulation, tests/cases/trip_check.sp: the decision at
# constant inputs 0.2 mV either side of the trip found.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1

source [file join [file dirname [file normalize [info script]]] edit_file.tcl]

# A scratch copy of what the benches read, with the schematic rewritten by
# SCHEMATIC and the cycle bench by BENCH (edit lists as above), and the trip
# check added as a bench of its own. Returns the copy's folder.
proc copy_project {schematic bench} {
    set work [file join $::root build test cycle_[incr ::runs]_[pid]]
    file delete -force $work
    file mkdir $work
    foreach part {signoff benches designs} {
        file copy [file join $::root $part] $work
    }
    file copy [file join $::root tests cases trip_check.sp] [file join $work benches]
    set f [open [file join $work signoff quantizer.toml] a]
    puts $f "\n\[\[bench\]\]\nname = \"trip_check\"\ndeck = \"benches/trip_check.sp\""
    close $f
    edit_file [file join $work designs quantizer quantizer.spice] $schematic
    edit_file [file join $work benches cycle.sp] $bench
    return $work
}

# Runs BENCH in the copy WORK and returns {name value ...} of every line of
# its log that starts "name = number" (figures and ngspice's measures); an
# error when the run can't be made (no signoff, no log), so such a case fails.
proc run_bench {work bench} {
    exec sh -c "cd '$work' && signoff sim signoff/quantizer.toml $bench --schematic --corner tt --samples 0 >sim_$bench.out 2>&1 || true"
    set log [file join $work build signoff quantizer.sim.$bench spec $bench tt run.log]
    if {![file exists $log]} {
        error "no run log: [exec cat [file join $work sim_$bench.out]]"
    }
    set f [open $log]; set text [read $f]; close $f
    set values {}
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.eE]+)(?:\s|$)} $text] {
        dict set values $name $value
    }
    return $values
}

# The cycle bench on a copy; the copy is removed afterwards.
proc run_cycle {{schematic {}} {bench {}}} {
    set work [copy_project $schematic $bench]
    set values [run_bench $work cycle]
    file delete -force $work
    return $values
}

# The cycle bench, then the trip check at its offset_mv -/+ 0.2 mV on the
# same copy. Returns {offset_mv high_at_lo high_at_hi}; high_at_lo 0 and
# high_at_hi 1 mean that the trip lies within 0.2 mV of offset_mv.
proc trip_found {schematic} {
    set work [copy_project $schematic {}]
    set v [run_bench $work cycle]
    if {![dict exists $v offset_mv]} {
        file delete -force $work
        return "no offset_mv"
    }
    set mv [dict get $v offset_mv]
    set check [file join $work benches trip_check.sp]
    edit_file $check [list {^let vlo = .*$} "let vlo = [expr {($mv - 0.2) * 1e-3}]" \
                           {^let vhi = .*$} "let vhi = [expr {($mv + 0.2) * 1e-3}]"]
    set c [run_bench $work trip_check]
    file delete -force $work
    list [format %.1f $mv] [expr {round([dict get $c high_at_lo])}] \
        [expr {round([dict get $c high_at_hi])}]
}

proc has {values args} {
    lmap name $args {expr {[dict exists $values $name] ? $name : "no $name"}}
}

# An ideal comparator in place of the block's decision, with its trip at
# MV millivolts exactly: a bench edit that tests the search alone.
proc ideal_trip {mv} {
    list {^(bdq .*)tanh\(\(v\(outp\) - v\(outn\)\)/0.02\)(.*)$} \
        "\\1tanh((v(st) - [expr {$mv * 1e-3}])/1e-6)\\2"
}

test cycle-1 {a working block prints all four figures; its trip is near 0 mV and found to 0.2 mV} -body {
    set v [run_cycle]
    lappend r {*}[has $v offset_mv t_decide_ns kickback_mv idd_ma] \
        [expr {abs([dict get $v offset_mv]) < 0.2}]
    lappend r {*}[lrange [trip_found {}] 1 2]
} -result {offset_mv t_decide_ns kickback_mv idd_ma 1 0 1}

test cycle-2 {a latch that is never reset keeps its decision: no decision-time or current figure} -body {
    set v [run_cycle {{^xm_rst_.*$} {}}]
    has $v t_decide_ns idd_ma
} -result {{no t_decide_ns} {no idd_ma}}

# The buffer loads of the design (sizes.tcl), and one side's body
# lengthened to unbalance the pair: 1.5 times puts the trip near +-35 mV
# (35.4 mV for the re-sized quantizer's 4.2 um at ad1f7d9, 35.7 mV for the
# first cut's 4.6 um), 3.2 times beyond the search's +-39.84 mV.
set load_l [dict get [::sucsize::sizes::read [file join $root designs quantizer sizes.tcl]] devices xr_buf_a l]
proc longer {side factor} {
    list "^(xr_buf_$side .* l=)\[0-9.\]+\$" "\\1[format %.2f [expr {$::load_l * $factor}]]"
}
proc near_trip {r sign} {
    lassign $r mv lo hi
    list [expr {$sign * $mv > 20 && $sign * $mv < 39.84}] $lo $hi
}

test cycle-3 {a trip point beyond +40 mV (buf_a's load body 3.2 times the design's) prints no offset figure} -body {
    set v [run_cycle [longer a 3.2]]
    has $v offset_mv kickback_mv
} -result {{no offset_mv} kickback_mv}

test cycle-4 {a trip between +20 and +39.84 mV (buf_a's load body 1.5 times the design's) is found to 0.2 mV} -body {
    near_trip [trip_found [longer a 1.5]] 1
} -result {1 0 1}

test cycle-5 {a trip between -39.84 and -20 mV (buf_b's load body 1.5 times the design's) is found to 0.2 mV} -body {
    near_trip [trip_found [longer b 1.5]] -1
} -result {1 0 1}

# The search's range: nine decisions place the estimate at an odd multiple
# of 0.078 mV; an estimate in either end bin (beyond +-39.84 mV) means every
# decision had one sign, and no figure is printed.
test cycle-6 {an ideal trip at +39.80 mV, just inside the search range, is printed to 0.08 mV} -body {
    set v [run_cycle {} [ideal_trip 39.80]]
    expr {abs([dict get $v offset_mv] - 39.80) <= 0.079}
} -result 1

test cycle-7 {an ideal trip at +39.86 mV, just past the search range, prints no offset figure} -body {
    has [run_cycle {} [ideal_trip 39.86]] offset_mv
} -result {{no offset_mv}}

test cycle-8 {an ideal trip at -39.80 mV, just inside the search range, is printed to 0.08 mV} -body {
    set v [run_cycle {} [ideal_trip -39.80]]
    expr {abs([dict get $v offset_mv] + 39.80) <= 0.079}
} -result 1

test cycle-9 {an ideal trip at -39.86 mV, just past the search range, prints no offset figure} -body {
    has [run_cycle {} [ideal_trip -39.86]] offset_mv
} -result {{no offset_mv}}

test cycle-10 {an ideal trip at 12.345 mV is found to 0.08 mV} -body {
    set v [run_cycle {} [ideal_trip 12.345]]
    expr {abs([dict get $v offset_mv] - 12.345) <= 0.079}
} -result 1

# Worst of two: t_decide_ns is the slower of the two 1 mV decisions (tp:
# outp rising, tn: outn rising) and kickback_mv the larger of the two pins'
# peaks (kp, kn). A heavier output load and a larger source resistance on
# one side make that side the worse, in each order.
proc same {a b} { expr {abs($a - $b) <= 1e-5 * abs($b)} }
proc worse_picked {v} {
    list [same [dict get $v t_decide_ns] [expr {1e9 * max([dict get $v tp], [dict get $v tn])}]] \
        [expr {[dict get $v tp] > [dict get $v tn] ? "tp" : "tn"}] \
        [same [dict get $v kickback_mv] [expr {1e3 * max([dict get $v kp], [dict get $v kn])}]] \
        [expr {[dict get $v kp] > [dict get $v kn] ? "kp" : "kn"}]
}
test cycle-11 {outp side slower and more disturbed: the outp and inp figures are the ones printed} -body {
    worse_picked [run_cycle {} {{^c_outp outp  0 10f$} {c_outp outp  0 60f} {^rsrc_p src_p inp 1k$} {rsrc_p src_p inp 3k}}]
} -result {1 tp 1 kp}

test cycle-12 {outn side slower and more disturbed: the outn and inn figures are the ones printed} -body {
    worse_picked [run_cycle {} {{^c_outn outn  0 10f$} {c_outn outn  0 60f} {^rsrc_n src_n inn 1k$} {rsrc_n src_n inn 3k}}]
} -result {1 tn 1 kn}

# Memory (issue 35's case): a stand-in that keeps MEM times its last input
# (tests/cases/memory_quantizer.spice) decides 1 mV beyond its trip wrong
# right after 390 mV of the other sign when 390 MEM passes 1 mV, and the
# bench then prints no decision time. 0.00385 leaves 1.5 mV after 390 mV
# and 0.19 mV after 50 mV; 0.00128 leaves 0.5 mV after 390 mV. In the trip
# search the inputs are 40 mV or less, so the memory moves the trip found
# by 0.16 mV or less.
proc run_memory {mem {bench {}}} {
    set work [copy_project {} $bench]
    set cell [file join $work designs quantizer quantizer.spice]
    file copy -force [file join $::root tests cases memory_quantizer.spice] $cell
    edit_file $cell [list {^\.param mem=.*$} ".param mem=$mem"]
    set values [run_bench $work cycle]
    file delete -force $work
    return $values
}
# the bench as the cycles before the decision-time row named the loop's
# range: 50 mV of the other sign before each 1 mV decision
set old_pattern {{55\.025n -390m 59\.975n -390m} {55.025n -50m 59.975n -50m} {65\.025n 390m 69\.975n 390m} {65.025n 50m 69.975n 50m}}
test cycle-13 {memory of 1.5 mV after the loop's largest input (0.39 V) of the other sign: the 1 mV decision is wrong and no decision time is printed} -body {
    has [run_memory 0.00385] t_decide_ns offset_mv
} -result {{no t_decide_ns} offset_mv}
test cycle-14 {memory of 0.5 mV after 0.39 V: the 1 mV decisions are right and the decision time is printed} -body {
    has [run_memory 0.00128] t_decide_ns
} -result t_decide_ns
test cycle-15 {the 1.5 mV memory after 0.39 V passes a bench that puts 50 mV before each 1 mV decision (0.19 mV left): the loop's largest input is what shows it} -body {
    has [run_memory 0.00385 $old_pattern] t_decide_ns
} -result t_decide_ns

# tools/recovery_probe.sh on a run of the cycle bench (the schematic at
# tt): it prints the preamplifier's residual from the run's own decks, and
# fails on a missing run folder, a garbled amplitude and a deck without
# the bench's 390 mV cycles.
proc probe {args} {
    set code [catch {exec bash [file join $::root tools recovery_probe.sh] {*}$args 2>@1} out]
    list $code $out
}
set pwork [copy_project {} {}]
run_bench $pwork cycle
set prun [file join $pwork build signoff quantizer.sim.cycle spec cycle tt]
test probe-1 {the probe on the schematic's tt run: a residual under 1 mV referred to the input, a gain above 1, the decision time printed, and the after and settled outputs on the sides of the decisions} -body {
    lassign [probe $prun] code out
    set v [dict create {*}[lrange $out 0 end]]
    list $code [expr {[dict get $v resid_in] < 1.0}] [expr {[dict get $v gain] > 1}] \
        [string is double -strict [dict get $v t_decide_ns]] [expr {[dict get $v settled13] > 0 && [dict get $v settled15] < 0}]
} -result {0 1 1 1 1}
test probe-2 {a missing run folder, an amplitude that is not a number, and a deck without the 390 mV cycles fail (exit 1)} -body {
    set bad [file join $pwork nodeck]
    file mkdir $bad
    file copy [file join $prun cells.spice] $bad
    set f [open [file join $prun run.sp]]; set t [read $f]; close $f
    set f [open [file join $bad run.sp] w]; puts -nonewline $f [string map {-390m -50m} $t]; close $f
    list [lindex [probe [file join $pwork none]] 0] [lindex [probe $prun 1 x] 0] [lindex [probe $bad] 0]
} -result {1 1 1}
file delete -force $pwork

cleanupTests
