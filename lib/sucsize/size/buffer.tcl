# Input buffer (thesis "Undersampling bandpass modulator architectures",
# section 5.2, Figure 5-7; design review R4, R5): a pfet_01v8_lvt pair with
# res_high_po loads to vss, fed by a PMOS tail that mirrors the reference
# current. The hold node sits at I R. Everything here is at one
# specification corner, from the tables.
package require Tcl 8.6

namespace eval ::sucsize::size {}

# A PMOS pair stage of design P at corner NAME: the pair PAIRKEY and tail
# TAILKEY ({w l m} entries of P), gates at V_GATE, loads R to vss, the tail
# mirroring i_ref through the bias diode. Returns a dict: vsg_ref, i (tail
# current), v_src, vsd_tail, v_out, vsd_pair and pair (the operating point
# of one side).
proc ::sucsize::size::pair_stage {name p pairkey tailkey v_gate r} {
    set vdd [dict get [corner $name] vdd]
    set bias [dict get $p bias]
    set i_ref [dict get $p i_ref]
    set vsg_ref [diode pfet_01v8_lvt $name {*}[dict values [dict filter $bias key w l m]] $i_ref]
    lassign [dict values [dict filter [dict get $p $pairkey] key w l m]] pw pl pm
    lassign [dict values [dict filter [dict get $p $tailkey] key w l m]] tw tl tm
    lassign [pair_dc $name $vdd $v_gate $r $pw $pl $pm $tw $tl $tm $vsg_ref \
        [expr {$i_ref * $tm / double([dict get $bias m])}]] i v_src vsd_tail
    set v_out [expr {$i / 2.0 * $r}]
    set vsd_pair [expr {$v_src - $v_out}]
    set pair [mos pfet_01v8_lvt $name $pw $pl $pm -vgs [expr {$v_gate - $v_src}] \
        -vds [expr {-$vsd_pair}] -vsb [expr {$v_src - $vdd}]]
    dict create vsg_ref $vsg_ref i $i v_src $v_src vsd_tail $vsd_tail v_out $v_out \
        vsd_pair $vsd_pair pair $pair
}

# DC solve of a PMOS pair (M_P fingers of W_P x L_P a side, gates at
# V_GATE, drains through R to vss) under a PMOS tail (M_T fingers, gate at
# the reference diode's VSG_REF): the tail current depends on its VSD, which
# depends on the pair's VSG at that current. Secant steps on
# g(I) = I_tail(I) - I from the mirror's nominal current I0, every current
# from the tables. Returns {I V_SRC VSD_TAIL}.
proc ::sucsize::size::pair_dc {name vdd v_gate r pw pl pm tw tl tm vsg_ref i0} {
    Memo pfet_01v8_lvt $name [list PairDc $name $vdd $v_gate $r $pw $pl $pm $tw $tl $tm $vsg_ref $i0]
}

proc ::sucsize::size::PairDc {name vdd v_gate r pw pl pm tw tl tm vsg_ref i0} {
    set i0 [expr {double($i0)}]
    set g0 [PairDcG $name $vdd $v_gate $r $pw $pl $pm $tw $tl $tm $vsg_ref $i0]
    set i1 [expr {max(0.05 * $i0, $i0 + [lindex $g0 0])}]
    for {set k 0} {$k < 40} {incr k} {
        set g1 [PairDcG $name $vdd $v_gate $r $pw $pl $pm $tw $tl $tm $vsg_ref $i1]
        if {abs([lindex $g1 0]) < 1e-5 * $i1} {
            return [list [expr {$i1 + [lindex $g1 0]}] {*}[lrange $g1 1 2]]
        }
        set d [expr {[lindex $g1 0] - [lindex $g0 0]}]
        set step [expr {$d == 0 ? [lindex $g1 0] : -[lindex $g1 0] * ($i1 - $i0) / $d}]
        set i0 $i1
        set g0 $g1
        set i1 [expr {max(0.5 * $i1, min(2.0 * $i1, $i1 + $step))}]
    }
    error "pair and tail at $name: the tail current did not settle in 40 steps"
}

# g(I) = I_tail - I of pair_dc at I, with the pair's source and the tail's VSD.
proc ::sucsize::size::PairDcG {name vdd v_gate r pw pl pm tw tl tm vsg_ref i} {
    set v_out [expr {$i / 2.0 * $r}]
    set v_src [expr {$v_gate + 0.5}]
    # the pair's VSG at this current: its VSD and body bias depend on v_src
    for {set n 0} {$n < 3} {incr n} {
        set vsg [expr {-[vgs_for pfet_01v8_lvt $name $pw $pl $pm [expr {$i / 2.0}] \
            -vds [expr {-max($v_src - $v_out, 0.011)}] -vsb [expr {min($v_src - $vdd, 0.0)}]]}]
        set v_src [expr {$v_gate + $vsg}]
    }
    set vsd_tail [expr {$vdd - $v_src}]
    if {$vsd_tail < 0.011} {
        error "pair and tail at $name: the pair's source ($v_src V) leaves the tail no headroom"
    }
    set it [q pfet_01v8_lvt id $name $tw $tl $tm -vgs [expr {-$vsg_ref}] -vds [expr {-$vsd_tail}] -vsb 0]
    list [expr {$it - $i}] $v_src $vsd_tail
}

# DC operating point and small-signal figures of the buffer at corner NAME.
# P holds the sizes: bias, buf_tail, buf_pair ({w l m} each), buf_r ({w l})
# and the targets vcm_in, i_ref. Returns a dict:
#   r_load cpar_load   load resistance (ohm) and its body capacitance (F)
#   vsg_ref            reference diode |VGS| (V)
#   i_tail v_src v_out tail current (A), pair source and drain voltages (V)
#   vsd_tail vsd_pair  headroom of the tail and of the pair (V)
#   pair tail          device operating points (lookup dicts), pair is one side
#   gm gds r_out a_b   pair gm and gds (S), R || r_o (ohm), gain gm R_out
# The tail current depends on its VSD, which depends on the pair's VSG at
# that current: the two are solved together, tail current from the tables
# at each step (the mirror is not assumed ideal: its VSD sets the current).
proc ::sucsize::size::buffer_op {name p {r_scale 1.0}} {
    set c [corner $name]
    set vdd [dict get $c vdd]
    set vcm [dict get $p vcm_in]
    dict with p {}
    lassign [res $name [dict get $buf_r w] [dict get $buf_r l]] r cpar
    set r [expr {$r * $r_scale}]
    set st [pair_stage $name $p buf_pair buf_tail $vcm $r]
    dict with st {}
    lassign [dict values [dict filter $buf_tail key w l m]] tw tl tm
    set tail [mos pfet_01v8_lvt $name $tw $tl $tm -vgs [expr {-$vsg_ref}] -vds [expr {-$vsd_tail}] -vsb 0]
    set gm [dict get $pair gm]
    set gds [dict get $pair gds]
    set r_out [expr {1.0 / (1.0 / $r + $gds)}]
    dict create r_load $r cpar_load $cpar vsg_ref $vsg_ref i_tail $i v_src $v_src \
        v_out $v_out vsd_tail $vsd_tail vsd_pair $vsd_pair pair $pair tail $tail \
        gm $gm gds $gds r_out $r_out a_b [expr {$gm * $r_out}] \
        gmgds_pair [expr {$gm / $gds}] gmgds_tail [expr {[dict get $tail gm] / [dict get $tail gds]}]
}
