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
