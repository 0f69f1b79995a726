# Tests of the noise bench's post, `sucsize noise` (lib/sucsize/noise.tcl)
#
# Records are written here in the format benches/noise.sp prints: synthetic
# ones with a known sigma (gaussian draws with fixed seeds, or values of a
# set spread), and tests/cases/noise/tt_record.txt, a record of the bench
# itself at tt. The estimator on the bench's record is compared with numpy's
# standard deviation of the same samples (python3).
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1

set work [file join $root build test noise_[pid]]
file delete -force $work
file mkdir $work

# A record: the gain line (D_P1 D_M1 D_P4 D_M4 from GAIN and RATIO: D_P1 =
# GAIN x 1 mV, D_P4 = RATIO x GAIN x 4 mV) unless GAIN is "none", then one
# decision at the trip for each value of AT (volts at the latch difference),
# then the P(1) decisions: {offset_mv bit} pairs.
proc record {gain ratio at {p1 {}}} {
    set lines {}
    if {$gain ne "none"} {
        lappend lines [format "noise_gain 0.40 %.10g %.10g %.10g %.10g" \
            [expr {$gain * 1e-3}] [expr {-$gain * 1e-3}] \
            [expr {$ratio * $gain * 4e-3}] [expr {-$ratio * $gain * 4e-3}]]
    }
    set k 2
    foreach d $at { lappend lines "noise_dec [incr k] 0 $d [expr {$d > 0}]" }
    foreach pair $p1 {
        lassign $pair off bit
        lappend lines "noise_dec [incr k] $off 0.001 $bit"
    }
    join $lines \n
}

# N gaussian draws of sigma SIGMA (seed SEED), Box-Muller.
proc gauss {n sigma seed} {
    expr {srand($seed)}
    set out {}
    while {[llength $out] < $n} {
        set u1 [expr {1.0 - rand()}]
        set u2 [expr {rand()}]
        set r [expr {sqrt(-2 * log($u1))}]
        lappend out [expr {$sigma * $r * cos(2 * acos(-1) * $u2)}] [expr {$sigma * $r * sin(2 * acos(-1) * $u2)}]
    }
    lrange $out 0 [expr {$n - 1}]
}

# N values about 0 whose sample standard deviation is exactly SD: +-a in turn
# (N even), a = SD sqrt((N - 1) / N).
proc spread {n sd} {
    set a [expr {$sd * sqrt(($n - 1) / double($n))}]
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$i % 2 ? -$a : $a}] }
    return $out
}

# Runs `sucsize noise` on TEXT written to a log; returns {exit output}.
proc post {text} {
    set log [file join $::work log_[incr ::logs].log]
    set f [open $log w]; puts -nonewline $f $text; close $f
    set code [catch {exec tclsh [file join $::root bin sucsize] noise $log 2>@1} out opts]
    if {$code} { set code [lindex [dict get $opts -errorcode] 2] }
    list $code $out
}

# The figure NAME printed in OUT, or "none".
proc figure {out name} {
    if {[regexp -line "^$name = (\\S+)\$" $out -> v]} { return $v }
    return none
}

# ---- the estimator against a known sigma
test noise-sigma-100 {100 draws of a known sigma: the figure within three times its statistical error (7.1 %)} -body {
    set g -11.0
    set e [::sucsize::noise::estimate [::sucsize::noise::read_record [record $g 1.0 [gauss 100 [expr {11.0 * 0.3e-3}] 3]]]]
    expr {abs([dict get $e vn_rms_mv] / 0.3 - 1) < 3 * 0.071}
} -result 1

test noise-sigma-10000 {10000 draws: within three times 0.71 %} -body {
    set e [::sucsize::noise::estimate [::sucsize::noise::read_record [record 5.0 1.0 [gauss 10000 [expr {5.0 * 0.25e-3}] 11]]]]
    expr {abs([dict get $e vn_rms_mv] / 0.25 - 1) < 3 * 0.0071}
} -result 1

test noise-sigma-exact {a set spread: sigma over the gain to 1e-9} -body {
    set e [::sucsize::noise::estimate [::sucsize::noise::read_record [record 8.0 1.0 [spread 100 [expr {8.0 * 0.37e-3}]]]]]
    expr {abs([dict get $e vn_rms_mv] - 0.37) < 1e-9}
} -result 1

test noise-gain-sign {a negative gain and a positive one give the same figure} -body {
    set at [spread 100 [expr {4.0 * 0.2e-3}]]
    set a [dict get [::sucsize::noise::estimate [::sucsize::noise::read_record [record 4.0 1.0 $at]]] vn_rms_mv]
    set b [dict get [::sucsize::noise::estimate [::sucsize::noise::read_record [record -4.0 1.0 $at]]] vn_rms_mv]
    expr {abs($a - $b) < 1e-12 && abs($a - 0.2) < 1e-9}
} -result 1

test noise-mean-removed {an offset of every decision (the trip's residue) does not enter the figure} -body {
    set at [lmap d [spread 100 [expr {6.0 * 0.3e-3}]] { expr {$d + 6.0 * 0.05e-3}}]
    expr {abs([dict get [::sucsize::noise::estimate [::sucsize::noise::read_record [record 6.0 1.0 $at]]] vn_rms_mv] - 0.3) < 1e-9}
} -result 1

# ---- the figure either side of the 0.5 mV row, through the command line
test noise-just-past {a record of 0.5005 mV prints a figure above 0.5} -body {
    lassign [post [record 10.0 1.0 [spread 100 [expr {10.0 * 0.5005e-3}]]]] code out
    list $code [expr {[figure $out vn_rms_mv] > 0.5}]
} -result {0 1}

test noise-just-inside {a record of 0.4995 mV prints a figure under 0.5} -body {
    lassign [post [record 10.0 1.0 [spread 100 [expr {10.0 * 0.4995e-3}]]]] code out
    list $code [expr {[figure $out vn_rms_mv] < 0.5}]
} -result {0 1}

# ---- withheld: a line saying why, no figure, exit 0
test noise-99 {99 decisions at the trip: no figure} -body {
    lassign [post [record 10.0 1.0 [gauss 99 3e-3 5]]] code out
    list $code [figure $out vn_rms_mv] [regexp {99 decisions at the trip were read, fewer than 100} $out]
} -result {0 none 1}

test noise-100 {100 decisions at the trip: a figure} -body {
    lassign [post [record 10.0 1.0 [gauss 100 3e-3 5]]] code out
    list $code [string is double -strict [figure $out vn_rms_mv]]
} -result {0 1}

test noise-no-gain {no gain line: no figure} -body {
    lassign [post [record none 1.0 [gauss 100 3e-3 5]]] code out
    list $code [figure $out vn_rms_mv] [regexp {gain to the latch difference was not measured} $out]
} -result {0 none 1}

test noise-zero-gain {a gain of zero: no figure} -body {
    lassign [post [record 0.0 1.0 [gauss 100 3e-3 5]]] code out
    list $code [figure $out vn_rms_mv] [regexp {gain to the latch difference is zero} $out]
} -result {0 none 1}

foreach {name ratio figure} {above-1.21 1.21 0 below-0.79 0.79 0 above-1.19 1.19 1 below-0.81 0.81 1} {
    test noise-linear-$name "the 4 mV gain $ratio times the 1 mV gain: figure $figure" -body {
        lassign [post [record 10.0 $ratio [gauss 100 3e-3 5]]] code out
        list $code [string is double -strict [figure $out vn_rms_mv]]
    } -result [list 0 $figure]
}

test noise-range-past {one decision 4.1 mV from the trip (referred to the input): no figure} -body {
    set at [lreplace [spread 100 [expr {10.0 * 0.3e-3}]] 0 0 [expr {10.0 * 4.1e-3}]]
    lassign [post [record 10.0 1.0 $at]] code out
    list $code [figure $out vn_rms_mv] [regexp {outside the \+-4 mV} $out]
} -result {0 none 1}

test noise-range-inside {one decision 3.9 mV from the trip: a figure} -body {
    set at [lreplace [spread 100 [expr {10.0 * 0.3e-3}]] 0 0 [expr {10.0 * 3.9e-3}]]
    lassign [post [record 10.0 1.0 $at]] code out
    list $code [string is double -strict [figure $out vn_rms_mv]]
} -result {0 1}

# ---- a record that can't be read fails (exit 1, no figure)
foreach {name text} {
    letters   "noise_gain 0.40 0.01 -0.01 0.04 -0.04\nnoise_dec 3 0 abc 1"
    bit-2     "noise_gain 0.40 0.01 -0.01 0.04 -0.04\nnoise_dec 3 0 0.001 2"
    short     "noise_gain 0.40 0.01 -0.01 0.04\nnoise_dec 3 0 0.001 1"
    nan       "noise_gain 0.40 0.01 -0.01 0.04 -0.04\nnoise_dec 3 0 nan 1"
    two-gains "noise_gain 0.40 0.01 -0.01 0.04 -0.04\nnoise_gain 0.40 0.01 -0.01 0.04 -0.04"
    empty     ""
    no-record "la_bal = 0.85\ntrip_mv = 0.07"
} {
    test noise-garbled-$name "a record that does not parse ($name): exit 1, no figure" -body {
        lassign [post [subst -nocommands -novariables $text]] code out
        list $code [figure $out vn_rms_mv]
    } -result {1 none}
}

test noise-missing-log {a missing log: exit 1} -body {
    set code [catch {exec tclsh [file join $root bin sucsize] noise [file join $work nothing.log] 2>@1} out opts]
    list $code [lindex [dict get $opts -errorcode] 2]
} -result {1 1}

test noise-usage {no log and no SIGNOFF_DIR: usage error, exit 2} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set code [catch {exec tclsh [file join $root bin sucsize] noise 2>@1} out opts]
    array set env $saved
    list $code [lindex [dict get $opts -errorcode] 2]
} -result {1 2}

test noise-signoff-dir {without an argument the log is SIGNOFF_DIR/run.log} -body {
    set d [file join $work run_dir]
    file mkdir $d
    set f [open [file join $d run.log] w]
    puts $f [record 10.0 1.0 [spread 100 [expr {10.0 * 0.3e-3}]]]
    close $f
    set out [exec env SIGNOFF_DIR=$d tclsh [file join $root bin sucsize] noise]
    expr {abs([figure $out vn_rms_mv] - 0.3) < 1e-5}
} -result 1

# ---- P(1) cross-check
test noise-probit {the normal quantile: 0.975 gives 1.959964, 0.5 gives 0} -body {
    list [format %.6f [::sucsize::noise::probit 0.975]] [expr {abs([::sucsize::noise::probit 0.5]) < 1e-9}] \
        [catch {::sucsize::noise::probit 1.0}] [catch {::sucsize::noise::probit 0}]
} -result {1.959964 1 1 1}

test noise-p1-sigma {P(1) 0.8 at +0.3 mV and 0.2 at -0.3 mV: sigma 0.3 / 0.841621} -body {
    set p1 {}
    for {set i 0} {$i < 10} {incr i} {
        lappend p1 [list 0.3 [expr {$i < 8}]] [list -0.3 [expr {$i < 2}]]
    }
    set e [::sucsize::noise::estimate [::sucsize::noise::read_record [record 10.0 1.0 [gauss 100 3e-3 5] $p1]]]
    list [format %.5f [dict get $e vn_p1_mv]] [dict get $e p1_hi] [dict get $e p1_lo]
} -result [list [format %.5f [expr {0.3 / 0.8416212}]] 0.8 0.2]

foreach {name hi lo} {all-ones-above {1 1 1 1} {0 1 0 0} none-below {1 0 1 1} {0 0 0 0}} {
    test noise-p1-count-$name "a count of 0 or N on one side ($name): no P(1) sigma, the figure still printed" -body {
        set p1 {}
        foreach b $hi { lappend p1 [list 0.3 $b] }
        foreach b $lo { lappend p1 [list -0.3 $b] }
        lassign [post [record 10.0 1.0 [gauss 100 3e-3 5] $p1]] code out
        list $code [figure $out vn_p1_mv] [regexp {count of 0 or all on one side} $out] \
            [string is double -strict [figure $out vn_rms_mv]]
    } -result {0 none 1 1}
}

test noise-p1-order {P(1) below the trip above P(1) above it: no P(1) sigma} -body {
    set p1 {}
    foreach b {0 1 0 0} { lappend p1 [list 0.3 $b] }
    foreach b {1 1 0 1} { lappend p1 [list -0.3 $b] }
    dict get [::sucsize::noise::estimate [::sucsize::noise::read_record [record 10.0 1.0 [gauss 100 3e-3 5] $p1]]] p1_note
} -match glob -result {P(1) above the trip is not above*}

# ---- the bench's own record against numpy
test noise-numpy {the bench's tt record: the figure equals numpy's std (ddof 1) of the same samples over the same gain} -body {
    set case [file join $root tests cases noise tt_record.txt]
    set f [open $case]; set text [read $f]; close $f
    set e [::sucsize::noise::estimate [::sucsize::noise::read_record $text]]
    set py {
import sys, numpy as np
d = [l.split() for l in open(sys.argv[1]) if l.startswith('noise_')]
g = [float(x) for x in d[0][2:6]] if d[0][0] == 'noise_gain' else None
z = np.array([float(x[3]) for x in d if x[0] == 'noise_dec' and float(x[2]) == 0])
print(len(z), repr(float(1e3 * z.std(ddof=1) / abs((g[0] - g[1]) / 2e-3))))
}
    lassign [exec python3 -c $py $case] n np_mv
    list $n [dict get $e decisions] [expr {abs([dict get $e vn_rms_mv] / $np_mv - 1) < 1e-9}]
} -result {100 100 1}

# ---- the hand check's grouping script (tools/noise_hand_groups.tcl), which
# places each device of a netlist in a group from its nets: its own cases
test noise-hand-groups {the grouping script's self-test: every case passes, exit 0} -body {
    set out [exec tclsh [file join $root tools noise_hand_groups.tcl] -selftest]
    list [regexp -all -line {^pass } $out] [regexp -all -line {^fail } $out]
} -result {9 0}

file delete -force $work
cleanupTests
