# Regenerative latch: a PMOS input pair (gates on the preamplifier outputs)
# under a PMOS tail switched by lat_b, cross-coupled PMOS and NMOS
# inverters, reset NMOS to vss while lat is low.
#   tau = C_node / gm_latch, gm_latch = gm of the cross-coupled NMOS plus
#   PMOS at the balanced point, C_node from the tables (cgg_total, overlap)
#   with drain junctions and wiring;
#   t_d = t_0 + tau ln(V_swing / (A_b A_p x 1 mV)): the 1 mV input reaches
#   the latch as A_b A_p mV (doc/sizing.md, section Latch);
#   t_0 = t_inv s + k_charge t_charge: t_charge is the time the stack's
#   current takes to charge the latch nodes from their reset level to the
#   balanced point; t_inv (the inverters and the lat_b edge) scales with
#   s, the inverse of an inverter's on-current relative to ss_hot; t_inv
#   and k_charge (designs/quantizer/targets.tcl) are fitted once to
#   extracted decision times of nine latches at four corners.
package require Tcl 8.6

namespace eval ::sucsize::size {}

# The balanced point of the latch at corner NAME with both inputs at V_IN
# (the preamplifier's output common mode): la = lb = V_m, both halves alike.
# Given the half current I: the cross-coupled NMOS is a diode at balance
# (gate and drain on la), so V_m is its VGS at I; the cross-coupled PMOS is
# a diode from xa to la, so V_x = V_m + its VSG at I; the input pair sets
# its source V_s for I with its drain at V_x; the tail (gate at 0 V while
# lat is high) then carries 2 I only at one I, found as below.
proc ::sucsize::size::latch_op {name p v_in} {
    set c [corner $name]
    set vdd [dict get $c vdd]
    dict with p {}
    lassign [dict values [dict filter $lat_n key w l m]] nw nl nm
    lassign [dict values [dict filter $lat_p key w l m]] pw pl pm
    lassign [dict values [dict filter $lat_in key w l m]] iw il im
    lassign [dict values [dict filter $lat_tail key w l m]] tw tl tm
    # The tables hold one set at a time, and the stack alternates NMOS and
    # PMOS: so the stack is solved on a grid of half currents, every NMOS
    # step first and then every PMOS step, and the balance is found between
    # grid points (linear in log I of log(I_tail / 2 I)), then solved once
    # more there.
    set n 41
    set grid {}
    for {set k 0} {$k < $n} {incr k} { lappend grid [expr {2e-6 * (1e3 ** ($k / double($n - 1)))}] }
    set vms [lmap i $grid { LatchVm $name $vdd $i $nw $nl $nm }]
    # f falls as I grows (the tail's VSD shrinks, 2 I grows): bisection
    # over the grid for the bracketing pair, then regula falsi in log I
    set found {}
    set lo 0
    set hi [expr {$n - 1}]
    set flo [LatchBalance $name $vdd $v_in [lindex $grid $lo] [lindex $vms $lo] $pw $pl $pm $iw $il $im $tw $tl $tm]
    set fhi [LatchBalance $name $vdd $v_in [lindex $grid $hi] [lindex $vms $hi] $pw $pl $pm $iw $il $im $tw $tl $tm]
    if {$flo > 0 && $fhi <= 0} {
        while {$hi - $lo > 1} {
            set mid [expr {($lo + $hi) / 2}]
            set fm [LatchBalance $name $vdd $v_in [lindex $grid $mid] [lindex $vms $mid] $pw $pl $pm $iw $il $im $tw $tl $tm]
            if {$fm > 0} { set lo $mid; set flo $fm } else { set hi $mid; set fhi $fm }
        }
        set i0 [lindex $grid $lo]
        set f0 $flo
        set i1 [lindex $grid $hi]
        set f1 $fhi
        # a stack that does not fit (f = -100) is no point to interpolate
        # to: halve the bracket in log I until both ends are real
        for {set r 0} {$r < 20 && $f1 <= -100} {incr r} {
            set ib [expr {sqrt($i0 * $i1)}]
            set fm [LatchBalance $name $vdd $v_in $ib [LatchVm $name $vdd $ib $nw $nl $nm] \
                $pw $pl $pm $iw $il $im $tw $tl $tm]
            if {$fm > 0} { set i0 $ib; set f0 $fm } else { set i1 $ib; set f1 $fm }
        }
        for {set r 0} {$r < 3} {incr r} {
            set found [expr {exp(log($i0) + (log($i1) - log($i0)) * $f0 / ($f0 - $f1))}]
            if {$r == 2} break
            set fm [LatchBalance $name $vdd $v_in $found [LatchVm $name $vdd $found $nw $nl $nm] \
                $pw $pl $pm $iw $il $im $tw $tl $tm]
            if {$fm > 0} { set i0 $found; set f0 $fm } else { set i1 $found; set f1 $fm }
        }
    }
    if {$found eq ""} { error "latch at $name: no balanced point between 2 uA and 2 mA a side (f $flo at 2 uA, $fhi at 2 mA)" }
    set i $found
    set st [LatchStack $name $vdd $v_in $i $nw $nl $nm $pw $pl $pm $iw $il $im]
    set v_m [dict get $st v_m]
    set v_x [dict get $st v_x]
    set v_s [dict get $st v_s]
    set on [mos nfet_01v8 $name $nw $nl $nm -vgs $v_m -vds $v_m -vsb 0]
    set op [mos pfet_01v8_lvt $name $pw $pl $pm -vgs [expr {$v_m - $v_x}] -vds [expr {$v_m - $v_x}] \
        -vsb [expr {$v_x - $vdd}]]
    set oi [mos pfet_01v8_lvt $name $iw $il $im -vgs [expr {$v_in - $v_s}] -vds [expr {$v_x - $v_s}] \
        -vsb [expr {$v_s - $vdd}]]
    dict create i_half $i v_m $v_m v_x $v_x v_s $v_s n $on p $op in $oi \
        gm [expr {[dict get $on gm] + [dict get $op gm]}]
}

# log(I_tail / 2 I) of the stack at half current I with la at V_M: above 0
# while the tail could carry more than the stack, a large negative number
# where the stack does not fit under the supply.
proc ::sucsize::size::LatchBalance {name vdd v_in i v_m pw pl pm iw il im tw tl tm} {
    set st [LatchStackP $name $vdd $v_in $i $v_m $pw $pl $pm $iw $il $im]
    set v_s [dict get $st v_s]
    if {$v_s >= $vdd - 0.011} { return -100.0 }
    set it [q pfet_01v8_lvt id $name $tw $tl $tm -vgs [expr {-$vdd}] -vds [expr {$v_s - $vdd}] -vsb 0]
    expr {log($it / (2 * $i))}
}

# la at balance: the cross-coupled NMOS as a diode at I; vdd when I is past
# the tables.
proc ::sucsize::size::LatchVm {name vdd i nw nl nm} {
    if {[catch {diode nfet_01v8 $name $nw $nl $nm $i} v_m opts]} {
        if {[lrange [dict get $opts -errorcode] 0 2] ne {SUCSIZE LOOKUP range}} { return -options $opts $v_m }
        return $vdd
    }
    return $v_m
}

proc ::sucsize::size::LatchStack {name vdd v_in i nw nl nm pw pl pm iw il im} {
    LatchStackP $name $vdd $v_in $i [LatchVm $name $vdd $i $nw $nl $nm] $pw $pl $pm $iw $il $im
}

# The PMOS part of the stack at half current I with la at V_M.
proc ::sucsize::size::LatchStackP {name vdd v_in i v_m pw pl pm iw il im} {
    if {$v_m >= $vdd} { return [dict create v_m $v_m v_x $vdd v_s [expr {$vdd + 1.0}]] }
    # PMOS diode from xa to la: VSG at I with VSD = VSG, body at vdd
    # fixed-point steps on the VSG; an intermediate step may overshoot the
    # supply (its body bias is then clamped at 0), only the settled value
    # is judged against it
    # (started where the body bias is inside the tables' VSB axis, 1.2 V,
    # with la low while the nodes charge)
    # While la is low at the fast corners (the lvt VSG is least there, so
    # xa sits under 0.6 V), a step of the iteration can take the body bias
    # past the tables' VSB axis: the axis end stands in (vsb_floor). That
    # leaves out the body effect beyond the axis end; it acts in the first
    # part of the nodes' rise only, and the tables cannot say how much.
    set vsb_lo [vsb_floor pfet_01v8_lvt $name]
    set vsg [expr {max(0.5, $vdd - $v_m - 1.19)}]
    set tall [dict create v_m $v_m v_x $vdd v_s [expr {$vdd + 1.0}]]
    for {set n 0} {$n < 30} {incr n} {
        if {[catch {vgs_for pfet_01v8_lvt $name $pw $pl $pm $i -vds [expr {-$vsg}] \
                -vsb [expr {max($vsb_lo, min($v_m + $vsg - $vdd, 0.0))}]} vgs opts]} {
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
# the decision time that the inverters and the lat_b edge take scales as
# its inverse from ss_hot, where t_inv_latch is given.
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
proc ::sucsize::size::latch_time {name p lop a_total v_in} {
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
    set t_charge [latch_charge_time $name $p $lop $c_node $v_in]
    set t0 [expr {$t_inv_latch * [inverter_on ss_hot] / [inverter_on $name] + $k_charge * $t_charge}]
    set td [decision_time $t0 $tau $v_swing $a_total]
    dict create c_node $c_node tau $tau t_d $td t0 $t0 t_charge $t_charge
}

# Half current (A) that the stack (tail with its gate at 0 V, input pair
# with its gates at V_IN, cross-coupled PMOS diode-connected while la = lb)
# carries with la at V: the current at which the tail carries twice it,
# found by bisection in log I between 0.1 uA and 5 mA (16 steps: 0.02 %).
proc ::sucsize::size::LatchStackCurrent {name vdd v_in v p} {
    dict with p {}
    lassign [dict values [dict filter $lat_p key w l m]] pw pl pm
    lassign [dict values [dict filter $lat_in key w l m]] iw il im
    lassign [dict values [dict filter $lat_tail key w l m]] tw tl tm
    set lo [expr {log(1e-7)}]
    set hi [expr {log(5e-3)}]
    set bracketed 0
    for {set k 0} {$k < 16} {incr k} {
        set mid [expr {($lo + $hi) / 2}]
        set f [LatchBalance $name $vdd $v_in [expr {exp($mid)}] $v $pw $pl $pm $iw $il $im $tw $tl $tm]
        if {$f > 0} { set lo $mid; set bracketed 1 } else { set hi $mid }
    }
    if {!$bracketed} {
        return -code error -errorcode {SUCSIZE SIZE charge} [format \
            "latch at %s: no stack current between 0.1 uA and 5 mA with la at %.3f V" $name $v]
    }
    expr {exp(($lo + $hi) / 2)}
}

# Charging time (s) of the latch nodes at corner NAME: after the reset
# releases them, la and lb rise together from vss to the balanced V_m,
# charged by the stack's half current at each level, C_node dV / I(V),
# summed at the midpoints of four equal steps. The cross-coupled NMOS is
# left out (it conducts only near V_m, where regeneration takes over).
proc ::sucsize::size::latch_charge_time {name p lop c_node v_in} {
    set vdd [dict get [corner $name] vdd]
    set v_m [dict get $lop v_m]
    set t 0.0
    foreach f {0.125 0.375 0.625 0.875} {
        set i [LatchStackCurrent $name $vdd $v_in [expr {$f * $v_m}] $p]
        set t [expr {$t + $c_node * $v_m / 4.0 / $i}]
    }
    return $t
}

# The latch's own noise referred to the input (V rms) at corner NAME, for
# design P whose evaluate dict is E. The noise bench (doc/quantizer.md,
# section Noise bench) refers the latch's own noise at its balanced point
# to the input through the gain at the instant the latch acts, when its
# nodes have risen from reset to 80 % of the balanced V_m. Here:
#   the noise: sqrt(2 k T / C_node), the kT/C of the two latch nodes
#   (C_node as in latch_time);
#   the latch's gain from the preamplifier difference to the latch
#   difference at that instant: while la and lb rise together, each side's
#   current I charges C_node and the input pair steers gm dV_pre of it, so
#   the difference grows by (gm / I) dV for every dV that the nodes rise:
#   G_L = the integral of gm / I of the input pair from 0 to 0.8 V_m (eight
#   steps, the stack solved at each as in latch_charge_time);
#   the term: sqrt(2 k T / C_node) / (A_b A_p G_L).
# Returns a dict: v (V rms at the input), sigma_l (V rms at the latch
# nodes), g_l, c_node. An error, never a zero term, when a figure is
# missing or not above zero.
proc ::sucsize::size::latch_noise_in {name p e} {
    foreach key {latch v_pre latch_time a_b a_p} {
        if {![dict exists $e $key]} {
            return -code error -errorcode {SUCSIZE SIZE noise} "latch noise at $name: no $key in the figures"
        }
    }
    set c_node [dict get $e latch_time c_node]
    set v_m [dict get $e latch v_m]
    if {!($c_node > 0) || !($v_m > 0)} {
        return -code error -errorcode {SUCSIZE SIZE noise} "latch noise at $name: C_node $c_node F and V_m $v_m V must be above zero"
    }
    set v_in [dict get $e v_pre]
    set vdd [dict get [corner $name] vdd]
    dict with p {}
    lassign [dict values [dict filter $lat_p key w l m]] pw pl pm
    lassign [dict values [dict filter $lat_in key w l m]] iw il im
    set n 8
    set g_l 0.0
    for {set k 0} {$k < $n} {incr k} {
        set v [expr {($k + 0.5) / $n * 0.8 * $v_m}]
        set i [LatchStackCurrent $name $vdd $v_in $v $p]
        set st [LatchStackP $name $vdd $v_in $i $v $pw $pl $pm $iw $il $im]
        set v_s [dict get $st v_s]
        set v_x [dict get $st v_x]
        set gm [q pfet_01v8_lvt gm $name $iw $il $im -vgs [expr {$v_in - $v_s}] -vds [expr {$v_x - $v_s}] \
            -vsb [expr {min($v_s - $vdd, 0.0)}]]
        set g_l [expr {$g_l + $gm / $i * 0.8 * $v_m / $n}]
    }
    if {!($g_l > 0)} {
        return -code error -errorcode {SUCSIZE SIZE noise} "latch noise at $name: the latch's gain $g_l is not above zero"
    }
    set t [expr {[dict get [corner $name] temp] + 273.15}]
    set sigma_l [expr {sqrt(2 * 1.380649e-23 * $t / $c_node)}]
    dict create v [expr {$sigma_l / ([dict get $e a_b] * [dict get $e a_p] * $g_l)}] \
        sigma_l $sigma_l g_l $g_l c_node $c_node
}
