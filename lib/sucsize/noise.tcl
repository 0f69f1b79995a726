# Noise bench post: the input-referred noise of the decision from the
# record that benches/noise.sp prints (doc/quantizer.md, section Noise
# bench).
#
# The record, one line each:
#   noise_gain TS_NS D_P1 D_M1 D_P4 D_M4   latch difference (V) at the
#       sampling instant with the input at the trip + 1 mV, - 1 mV, + 4 mV,
#       - 4 mV, noise off
#   noise_dec K OFFSET_MV D BIT             cycle K, input offset from the
#       trip (mV), latch difference (V) at the sampling instant, decision
#       (1: outp high)
#
# The figure, vn_rms_mv, is the sample standard deviation of D over the
# decisions at the trip (offset 0), divided by the gain G = (D_P1 - D_M1) /
# 2 mV. It is withheld (a line saying why, no figure) when G is not
# measured, when the latch difference is no longer linear in the input at
# the sampling instant (the 4 mV chord gain more than 20 % from the 1 mV
# chord gain, or a decision at the trip more than 4 mV from it once referred
# to the input), or when fewer than 100 decisions at the trip were read.
# The 20 %: the chords cancel even orders, and a cubic term that moves the
# chord gain by 20 % from 1 to 4 mV moves it by 1.3 % from 0 to 1 mV, where
# the decisions at the trip lie (a sigma near 0.2 mV); with mismatch the
# latch difference at the trip is off centre at the sampling instant, and
# the chords of the mismatch samples differed by up to 9 % (doc/quantizer.md,
# section Noise bench). A record that
# can't be read (no record lines, a record line that does not parse, a
# missing log) is an error: the post exits 1 and the row has no figure.

package require math::special

namespace eval ::sucsize::noise {
    variable min_decisions 100
    variable lin_tol 0.20
    variable range_mv 4.0
}

# Parses TEXT (a run log) into a dict: gain (list ts d_p1 d_m1 d_p4 d_m4, or
# empty) and decisions (list of {k offset_mv d bit}). Errors on a record
# line that does not parse and on a log with no record line.
proc ::sucsize::noise::read_record {text} {
    set gain {}
    set decisions {}
    set n 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^noise_gain(\s|$)} $line]} {
            set f [lrange [regexp -all -inline {\S+} $line] 1 end]
            if {[llength $f] != 5 || ![AllNumbers $f]} {
                return -code error -errorcode {SUCSIZE NOISE garbled} "garbled gain record: '$line'"
            }
            if {[llength $gain]} {
                return -code error -errorcode {SUCSIZE NOISE garbled} "two gain records: '$line'"
            }
            set gain $f
            incr n
        } elseif {[regexp {^noise_dec(\s|$)} $line]} {
            set f [lrange [regexp -all -inline {\S+} $line] 1 end]
            if {[llength $f] != 4 || ![AllNumbers $f] || [lindex $f 3] ni {0 1}} {
                return -code error -errorcode {SUCSIZE NOISE garbled} "garbled decision record: '$line'"
            }
            lappend decisions $f
            incr n
        }
    }
    if {$n == 0} {
        return -code error -errorcode {SUCSIZE NOISE empty} "no noise record in the log"
    }
    dict create gain $gain decisions $decisions
}

proc ::sucsize::noise::AllNumbers {list} {
    foreach x $list {
        if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
            return 0
        }
    }
    return 1
}

# Sample standard deviation (n - 1) of LIST.
proc ::sucsize::noise::stdev {list} {
    set n [llength $list]
    if {$n < 2} { error "stdev of $n values" }
    set m [expr {[tcl::mathop::+ {*}$list] / double($n)}]
    set s 0.0
    foreach x $list { set s [expr {$s + ($x - $m)**2}] }
    expr {sqrt($s / ($n - 1))}
}

# The standard normal quantile of P (0 < P < 1), by bisection on erf.
proc ::sucsize::noise::probit {p} {
    if {!($p > 0 && $p < 1)} { error "probit of $p" }
    set lo -10.0
    set hi 10.0
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {0.5 * (1 + [::math::special::erf [expr {$mid / sqrt(2)}]]) < $p} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    expr {($lo + $hi) / 2}
}

# Figures from a record dict R: a dict with key withheld (a reason, or
# empty), and vn_rms_mv, decisions, gain, gain_ratio, and the P(1) cross
# check (p1_hi, p1_lo, n_hi, n_lo, vn_p1_mv or p1_note) where they exist.
proc ::sucsize::noise::estimate {r} {
    variable min_decisions
    variable lin_tol
    variable range_mv
    set out [dict create withheld {}]
    set at_trip {}
    set hi {}
    set lo {}
    foreach dec [dict get $r decisions] {
        lassign $dec k off d bit
        if {$off == 0} {
            lappend at_trip $d
        } elseif {$off > 0} {
            lappend hi [list $off $bit]
        } else {
            lappend lo [list $off $bit]
        }
    }
    dict set out decisions [llength $at_trip]
    # P(1) each side of the trip: a cross-check, gates nothing
    foreach side {hi lo} {
        set list [set $side]
        dict set out n_$side [llength $list]
        if {[llength $list]} {
            set ones 0
            foreach x $list { incr ones [lindex $x 1] }
            dict set out p1_$side [expr {$ones / double([llength $list])}]
            dict set out off_$side [lindex $list 0 0]
        }
    }
    if {[dict exists $out p1_hi] && [dict exists $out p1_lo]} {
        set ph [dict get $out p1_hi]
        set pl [dict get $out p1_lo]
        if {$ph <= 0 || $ph >= 1 || $pl <= 0 || $pl >= 1} {
            dict set out p1_note "a count of 0 or all on one side: no sigma from P(1)"
        } elseif {$ph <= $pl} {
            dict set out p1_note "P(1) above the trip is not above P(1) below it: no sigma from P(1)"
        } else {
            dict set out vn_p1_mv [expr {([dict get $out off_hi] - [dict get $out off_lo])
                / ([probit $ph] - [probit $pl])}]
        }
    } else {
        dict set out p1_note "no decisions each side of the trip: no P(1) (the sign-off runs none; make noise-p1 runs the bench with them)"
    }
    set g [dict get $r gain]
    if {![llength $g]} {
        dict set out withheld "the gain to the latch difference was not measured"
        return $out
    }
    lassign $g ts dp1 dm1 dp4 dm4
    set gain [expr {($dp1 - $dm1) / 2e-3}]
    if {$gain == 0} {
        dict set out withheld "the gain to the latch difference is zero"
        return $out
    }
    set gain4 [expr {($dp4 - $dm4) / 8e-3}]
    set ratio [expr {$gain4 / $gain}]
    dict set out gain [expr {abs($gain)}]
    dict set out gain_ratio $ratio
    dict set out t_sample_ns $ts
    if {abs($ratio - 1) > $lin_tol} {
        dict set out withheld [format "the latch difference is not linear at the sampling instant: the 4 mV gain is %.3f times the 1 mV gain" $ratio]
        return $out
    }
    if {[llength $at_trip] < $min_decisions} {
        dict set out withheld "[llength $at_trip] decisions at the trip were read, fewer than $min_decisions"
        return $out
    }
    set m [expr {[tcl::mathop::+ {*}$at_trip] / double([llength $at_trip])}]
    foreach d $at_trip {
        if {abs($d - $m) / abs($gain) * 1e3 > $range_mv} {
            dict set out withheld [format "a decision at the trip lay %.2f mV from it, outside the +-%.0f mV checked for linearity" \
                [expr {abs($d - $m) / abs($gain) * 1e3}] $range_mv]
            return $out
        }
    }
    dict set out vn_rms_mv [expr {[stdev $at_trip] / abs($gain) * 1e3}]
    return $out
}

# The lines that the post prints for estimate E.
proc ::sucsize::noise::report {e} {
    set lines {}
    foreach {key name fmt} {
        decisions vn_decisions %d gain vn_gain %.6g gain_ratio vn_gain_ratio %.6g
        n_hi p1_n_hi %d p1_hi p1_hi %.4g n_lo p1_n_lo %d p1_lo p1_lo %.4g vn_p1_mv vn_p1_mv %.6g
    } {
        if {[dict exists $e $key]} { lappend lines "$name = [format $fmt [dict get $e $key]]" }
    }
    if {[dict exists $e p1_note]} { lappend lines "P(1) cross-check: [dict get $e p1_note]" }
    if {[dict get $e withheld] ne ""} {
        lappend lines "no noise figure: [dict get $e withheld]"
    } else {
        lappend lines [format "vn_rms_mv = %.6g" [dict get $e vn_rms_mv]]
    }
    join $lines \n
}

# sucsize noise [LOG]: LOG defaults to $SIGNOFF_DIR/run.log (the bench's
# post runs in the project's root with SIGNOFF_DIR set).
proc ::sucsize::noise::main {argv} {
    if {[llength $argv] > 1} {
        return -code error -errorcode {SUCSIZE USAGE} "noise takes one log file, got: $argv"
    }
    if {[llength $argv] == 1} {
        set log [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set log [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        return -code error -errorcode {SUCSIZE USAGE} "noise: no log given and SIGNOFF_DIR is not set"
    }
    if {![file readable $log]} {
        return -code error -errorcode {SUCSIZE NOISE missing} "no log '$log'"
    }
    set f [open $log]
    set text [read $f]
    close $f
    report [estimate [read_record $text]]
}
