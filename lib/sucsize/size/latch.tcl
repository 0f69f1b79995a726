# Regenerative latch: a PMOS input pair (gates on the preamplifier outputs)
# under a PMOS tail switched by lat_b, cross-coupled PMOS and NMOS
# inverters, reset NMOS to vss while lat is low.
#   tau = C_node / gm_latch, gm_latch = gm of the cross-coupled NMOS plus
#   PMOS at the balanced point, C_node from the tables (cgg_total, overlap)
#   with drain junctions and wiring;
#   t_d = t_0 + tau ln(V_swing / (A_b A_p x 1 mV)) (architecture section
#   3.3): the 1 mV input reaches the latch as A_b A_p mV.
package require Tcl 8.6

namespace eval ::sucsize::size {}

# The balanced point of the latch at corner NAME with both inputs at V_IN
# (the preamplifier's output common mode): la = lb = V_m, both halves alike.
# Given the half current I: the cross-coupled NMOS is a diode at balance
# (gate and drain on la), so V_m is its VGS at I; the cross-coupled PMOS is
# a diode from xa to la, so V_x = V_m + its VSG at I; the input pair sets
# its source V_s for I with its drain at V_x; the tail (gate at 0 V while
# lat is high) then carries 2 I only at one I. Solved by bisection in log I.
proc ::sucsize::size::latch_op {name p v_in} {
    set c [corner $name]
    set vdd [dict get $c vdd]
    dict with p {}
    lassign [dict values [dict filter $lat_n key w l m]] nw nl nm
    lassign [dict values [dict filter $lat_p key w l m]] pw pl pm
    lassign [dict values [dict filter $lat_in key w l m]] iw il im
    lassign [dict values [dict filter $lat_tail key w l m]] tw tl tm
    set lo 1e-7
    set hi 2e-3
    for {set k 0} {$k < 40} {incr k} {
        set i [expr {sqrt($lo * $hi)}]
        set st [LatchStack $name $vdd $v_in $i $nw $nl $nm $pw $pl $pm $iw $il $im]
        set v_s [dict get $st v_s]
        if {$v_s >= $vdd - 0.011} {
            set hi $i
            continue
        }
        set it [q pfet_01v8_lvt id $name $tw $tl $tm -vgs [expr {-$vdd}] -vds [expr {$v_s - $vdd}] -vsb 0]
        if {$it > 2 * $i} { set lo $i } else { set hi $i }
        if {$hi / $lo < 1.0005} break
    }
    set v_m [dict get $st v_m]
    set v_x [dict get $st v_x]
    set on [mos nfet_01v8 $name $nw $nl $nm -vgs $v_m -vds $v_m -vsb 0]
    set op [mos pfet_01v8_lvt $name $pw $pl $pm -vgs [expr {$v_m - $v_x}] -vds [expr {$v_m - $v_x}] \
        -vsb [expr {$v_x - $vdd}]]
    set oi [mos pfet_01v8_lvt $name $iw $il $im -vgs [expr {$v_in - $v_s}] -vds [expr {$v_x - $v_s}] \
        -vsb [expr {$v_s - $vdd}]]
    dict create i_half $i v_m $v_m v_x $v_x v_s $v_s n $on p $op in $oi \
        gm [expr {[dict get $on gm] + [dict get $op gm]}]
}

proc ::sucsize::size::LatchStack {name vdd v_in i nw nl nm pw pl pm iw il im} {
    if {[catch {diode nfet_01v8 $name $nw $nl $nm $i} v_m opts]} {
        if {[lrange [dict get $opts -errorcode] 0 2] ne {SUCSIZE LOOKUP range}} { return -options $opts $v_m }
        return [dict create v_m $vdd v_x $vdd v_s [expr {$vdd + 1.0}]]
    }
    # PMOS diode from xa to la: VSG at I with VSD = VSG, body at vdd
    # fixed-point steps on the VSG; an intermediate step may overshoot the
    # supply (its body bias is then clamped at 0), only the settled value
    # is judged against it
    set vsg 0.5
    set tall [dict create v_m $v_m v_x $vdd v_s [expr {$vdd + 1.0}]]
    for {set n 0} {$n < 30} {incr n} {
        if {[catch {vgs_for pfet_01v8_lvt $name $pw $pl $pm $i -vds [expr {-$vsg}] \
                -vsb [expr {min($v_m + $vsg - $vdd, 0.0)}]} vgs opts]} {
            if {[lrange [dict get $opts -errorcode] 0 2] ne {SUCSIZE LOOKUP range}} { return -options $opts $vgs }
            return $tall
        }
        set new [expr {-$vgs}]
        if {abs($new - $vsg) < 1e-4} { set vsg $new; break }
        set vsg $new
    }
    if {$v_m + $vsg >= $vdd - 0.011} { return $tall }
    set v_x [expr {$v_m + $vsg}]
    # the input pair's source between its drain and the supply: its current
    # grows with the source (VSG and VSD both grow), so bisection finds the
    # source at which it carries I; none when even the supply is too low
    set tall [dict create v_m $v_m v_x $v_x v_s [expr {$vdd + 1.0}]]
    set lo $v_x
    set hi $vdd
    if {[InputId $name $vdd $v_in $hi $v_x $iw $il $im] < $i} { return $tall }
    for {set n 0} {$n < 40 && $hi - $lo > 1e-5} {incr n} {
        set mid [expr {($lo + $hi) / 2}]
        if {[InputId $name $vdd $v_in $mid $v_x $iw $il $im] < $i} { set lo $mid } else { set hi $mid }
    }
    set v_s $hi
    dict create v_m $v_m v_x $v_x v_s $v_s
}

# t_d = t_0 + tau ln(V_swing / (A 1 mV)), A = A_b A_p the gain from the
# input to the latch (architecture section 3.3). An input that reaches the
# latch at V_swing or more needs no regeneration: t_0 alone.
proc ::sucsize::size::decision_time {t0 tau v_swing a_total} {
    expr {$t0 + $tau * max(0.0, log($v_swing / ($a_total * 1e-3)))}
}

# On-current (A) of the first output inverter's two devices at full rails,
# nfet_01v8 1/0.35 and pfet_01v8_lvt 2/0.35, at corner NAME: the part of
# the decision time outside regeneration (tail turn-on, two inverters)
# scales as its inverse from the corner where t_0 was fitted (ss_hot).
proc ::sucsize::size::inverter_on {name} {
    set vdd [dict get [corner $name] vdd]
    expr {[q nfet_01v8 id $name 1 0.35 1 -vgs $vdd -vds $vdd -vsb 0]
        + [q pfet_01v8_lvt id $name 2 0.35 1 -vgs [expr {-$vdd}] -vds [expr {-$vdd}] -vsb 0]}
}

# |ID| of the latch input pair (one side) with its gate at V_IN, source at
# V_S, drain at V_X, body at vdd.
proc ::sucsize::size::InputId {name vdd v_in v_s v_x w l m} {
    q pfet_01v8_lvt id $name $w $l $m -vgs [expr {$v_in - $v_s}] -vds [expr {$v_x - $v_s}] \
        -vsb [expr {min($v_s - $vdd, 0.0)}]
}

# Decision time at corner NAME: the latch node la carries the gates of the
# other side's cross-coupled pair and the first output inverter, the drains
# of its own cross-coupled pair and reset device, and wiring.
proc ::sucsize::size::latch_time {name p lop a_total} {
    dict with p {}
    set v_m [dict get $lop v_m]
    set vdd [dict get [corner $name] vdd]
    lassign [dict values [dict filter $inv1_p key w l m]] ipw ipl ipm
    lassign [dict values [dict filter $inv1_n key w l m]] inw inl inm
    lassign [dict values [dict filter $rst key w l m]] rw rl rm
    set ip [mos pfet_01v8_lvt $name $ipw $ipl $ipm -vgs [expr {$v_m - $vdd}] -vds [expr {-$vdd / 2.0}] -vsb 0]
    set in [mos nfet_01v8 $name $inw $inl $inm -vgs $v_m -vds [expr {$vdd / 2.0}] -vsb 0]
    set ro [mos nfet_01v8 $name $rw $rl $rm -vgs 0 -vds $v_m -vsb 0]
    set n [dict get $lop n]
    set pp [dict get $lop p]
    set c_node [expr {[dict get $n cgg_total] + [dict get $pp cgg_total]
        + [dict get $ip cgg_total] + [dict get $in cgg_total]
        + [cov $n] + [cov $pp] + [cov $ro]
        + $cj_nfet * ([dict get $lat_n w] * [dict get $lat_n m] + $rw * $rm)
        + $cj_pfet * [dict get $lat_p w] * [dict get $lat_p m] + $wire_latch}]
    set tau [expr {$c_node / [dict get $lop gm]}]
    set t0 [expr {$t0_latch * [inverter_on ss_hot] / [inverter_on $name]}]
    set td [decision_time $t0 $tau $v_swing $a_total]
    dict create c_node $c_node tau $tau t_d $td t0 $t0
}
