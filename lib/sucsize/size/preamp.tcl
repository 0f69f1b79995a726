# PMOS-input preamplifier (thesis "Undersampling bandpass modulator
# architectures", section 5.2, Figure 5-9: the hold node sits low, so the
# comparator's input stage is PMOS). A pfet_01v8_lvt pair with its gates on
# the hold nodes, a PMOS tail mirrored from the reference, res_high_po
# loads to vss: the output sits at I R, low, as the latch's PMOS input wants.
package require Tcl 8.6

namespace eval ::sucsize::size {}

# Operating point at corner NAME with the hold node at V_HOLD. P holds
# pre_pair, pre_tail, bias ({w l m}), pre_r ({w l}), i_ref, and the latch
# input's gate capacitance is added by the caller. Returns a dict:
#   i_tail v_src v_out vsd_pair vsd_tail, pair tail (operating points),
#   r_load cpar_load, gm gds r_out a_p, gate (what the hold node sees: the
#   pair's cgg_total plus its gate-drain overlap times A_p, the Miller part)
proc ::sucsize::size::preamp_op {name p v_hold} {
    set c [corner $name]
    set vdd [dict get $c vdd]
    dict with p {}
    lassign [res $name [dict get $pre_r w] [dict get $pre_r l]] r cpar
    set st [pair_stage $name $p pre_pair pre_tail $v_hold $r]
    dict with st {}
    set gm [dict get $pair gm]
    set r_out [expr {1.0 / (1.0 / $r + [dict get $pair gds])}]
    set a_p [expr {$gm * $r_out}]
    dict create i_tail $i v_src $v_src v_out $v_out vsd_pair $vsd_pair vsd_tail $vsd_tail \
        pair $pair r_load $r cpar_load $cpar gm $gm gds [dict get $pair gds] r_out $r_out a_p $a_p \
        gmgds_pair [expr {$gm / [dict get $pair gds]}] \
        gate [expr {[dict get $pair cgg_total] + $a_p * [cov $pair]}]
}

# Residual (in the unit of S) of a step S through first-order lags in
# cascade with time constants TAUS (s), at time T after the step: the
# chain starts settled at S and its input goes to 0, so the residual is S
# times one less the chain's step response,
#   r = S sum_i tau_i^(n-1) e^(-T/tau_i) / prod_(j != i) (tau_i - tau_j).
# Time constants within 1e-4 of each other (relative) are moved apart to
# 1e-4 first, where the sum's terms would cancel: the residual then moves
# by less than 1e-4 T / tau of itself. S, each time constant and T must be
# above zero; anything else is an error, never a residual of zero.
proc ::sucsize::size::cascade_residual {s taus t} {
    foreach {name v} [list S $s T $t] {
        if {![string is double -strict $v] || !($v > 0)} {
            return -code error -errorcode {SUCSIZE SIZE recovery} \
                "preamplifier recovery: $name is \"$v\"; it must be a number above zero"
        }
    }
    if {![llength $taus]} {
        return -code error -errorcode {SUCSIZE SIZE recovery} "preamplifier recovery: no time constant"
    }
    set ts {}
    foreach tau [lsort -real [lmap tau $taus {
        if {![string is double -strict $tau] || !($tau > 0)} {
            return -code error -errorcode {SUCSIZE SIZE recovery} \
                "preamplifier recovery: a time constant is \"$tau\"; it must be a number above zero"
        }
        set tau
    }]] {
        if {[llength $ts] && $tau < [lindex $ts end] * (1 + 1e-4)} { set tau [expr {[lindex $ts end] * (1 + 1e-4)}] }
        lappend ts $tau
    }
    set n [llength $ts]
    set r 0.0
    foreach ti $ts {
        set den 1.0
        foreach tj $ts { if {$tj != $ti} { set den [expr {$den * ($ti - $tj)}] } }
        set r [expr {$r + $ti ** ($n - 1) * exp(-$t / $ti) / $den}]
    }
    expr {$s * $r}
}

# What is left of the loop's largest input V_IN (of the other sign) at the
# preamplifier's output, referred to the input (V), at time T after the
# input changes (trk rising). Two parts added: the whole step settling
# linearly through the source resistance into the buffer pair's gate
# (TAU_PIN), the track-and-hold (TAU_TR) and the preamplifier's output
# (TAU_P); and the preamplifier's clipped output, S_PRE referred to the
# input (its I R over A_b A_p), relaxing through its own pole and the input
# side's (TAU_PIN + TAU_TR, the two taken as one). While the preamplifier is
# clipped the first part counts the large input a second time, so the sum
# reads high where the preamplifier's pole is slow (doc/sizing.md, section
# Recovery, has its comparison with the extracted cycle bench).
proc ::sucsize::size::recovery_residual {s_pre v_in tau_pin tau_tr tau_p t} {
    expr {[cascade_residual $v_in [list $tau_pin $tau_tr $tau_p] $t]
        + [cascade_residual $s_pre [list [expr {$tau_pin + $tau_tr}] $tau_p] $t]}
}
