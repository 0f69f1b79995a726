# Tests of the sizing procs (lib/sucsize/size/*.tcl): each block against a
# hand calculation at one point, the first cut's recorded ngspice and
# sign-off figures as second simulations, the signal-order referral at
# A_b = 1 and A_b = 8 (design review R4), the picks in both orders, a
# requirement just past what the tables can meet, and garbled inputs.
# Reads the tables of build/tables (make tables).
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
if {![info exists ::env(PDK_ROOT)]} { error "size.test: PDK_ROOT is not set (the lookup names the kit's tables)" }
set cases [file join $root tests cases size]
set ::sucsize::size::tables [file join $root build tables]
set ::sucsize::size::limits {}

proc near {got want rel} { expr {abs($got - $want) <= $rel * abs($want)} }
proc err {script} {
    if {[catch {uplevel 1 $script} msg opts]} { return [list [dict get $opts -errorcode] $msg] }
    return [list ok $msg]
}

# The first cut's sizes (quantizer sizing notes) with the targets file, and
# the wiring of its own layout on the hold node (17.8 fF, extracted at
# 3999882; the targets file holds today's layout's).
set T [::sucsize::size::read_targets [file join $root designs quantizer targets.tcl]]
set first [dict remove $T {*}[dict keys $T why:*]]
set first [dict merge $first {
    bias {w 5 l 0.5 m 2} buf_tail {w 5 l 0.5 m 64} buf_pair {w 5 l 0.35 m 24} buf_r {w 2.85 l 4.6}
    sw {w 2 l 0.35 m 3} swd {w 1 l 0.35 m 3} hold_c {w 2 l 2}
    pre_pair {w 2 l 0.35 m 8} pre_tail {w 5 l 0.5 m 4} pre_r {w 0.35 l 9.1}
    lat_tail {w 2 l 0.35 m 8} lat_in {w 2 l 0.35 m 4} lat_p {w 2 l 0.35 m 2} lat_n {w 1 l 0.35 m 2}
    rst {w 1 l 0.35 m 1} inv1_p {w 2 l 0.35 m 1} inv1_n {w 1 l 0.35 m 1}
    wire_hold 17.8e-15}]
set buf_tt [::sucsize::size::buffer_op tt $first]

# ---- buffer (thesis section 5.2, Figure 5-7)
test buffer-1 {hold node = I/2 R and A_b = gm (R || r_o), recomputed from the returned parts} -body {
    dict with buf_tt {}
    list [near $v_out [expr {$i_tail / 2 * $r_load}] 1e-9] \
         [near $r_out [expr {1.0 / (1.0 / $r_load + $gds)}] 1e-9] \
         [near $a_b [expr {$gm * $r_out}] 1e-9]
} -result {1 1 1}
test buffer-2 {the load R from the kit's formula, worked out: 345.8/(w + 0.156) + 325 (l + 0.247)/w at tt, 27 C} -body {
    # 345.8 / 3.006 = 115.04 ohm; 325 x 4.847 / 2.85 = 552.7 ohm; sum 667.8
    near [dict get $buf_tt r_load] 667.8 0.01
} -result 1
test buffer-3 {second simulation: the first cut's ngspice .op at tt gave 1.32 mA in the tail and gm 4.84 mS a side (quantizer sizing notes)} -body {
    list [near [dict get $buf_tt i_tail] 1.32e-3 0.02] [near [dict get $buf_tt gm] 4.84e-3 0.02]
} -result {1 1}
test buffer-4 {the tail current follows its VSD: fewer volts across it at ss_cold than at ff_hot, and less current} -body {
    set c [::sucsize::size::buffer_op ss_cold $first]
    set h [::sucsize::size::buffer_op ff_hot $first]
    list [expr {[dict get $c vsd_tail] < [dict get $h vsd_tail]}] [expr {[dict get $c i_tail] < [dict get $h i_tail]}]
} -result {1 1}

# ---- track-and-hold (thesis section 5.2, equation 5-10)
test trackhold-1 {tau = R_out (C_buf + C_hold) + R_on C_hold and f3dB = 1/(2 pi tau), recomputed from the parts} -body {
    set th [::sucsize::size::trackhold_op tt $first $buf_tt 20e-15]
    dict with th {}
    set t [expr {[dict get $buf_tt r_out] * ($c_buf + $c_hold) + $r_on * $c_hold}]
    list [near $tau $t 1e-9] [near $bw [expr {1 / (2 * acos(-1) * $t)}] 1e-9]
} -result {1 1}
test trackhold-2 {second simulation: the first cut's track bandwidth from signoff on its extracted layout, 1.60 GHz at tt and 1.16 GHz at ss_hot (quantizer datasheet), within 5 %} -body {
    set out {}
    foreach {c meas} {tt 1.60e9 ss_hot 1.16e9} {
        set f [::sucsize::size::front $c $first]
        lappend out [near [dict get $f bw] $meas 0.05]
    }
    set out
} -result {1 1}
test trackhold-3 {kT/C referred to the input, worked out: sqrt(2 k 398.15 K / 69.4 fF) / 2.52 = 0.1579 mV at ss_hot} -body {
    near [::sucsize::size::ktc_in ss_hot 69.4e-15 2.52] 1.5794e-4 1e-3
} -result 1
test trackhold-4 {kT/C at -40 C is below that at 125 C for the same C (temperature of the corner is used)} -body {
    expr {[::sucsize::size::ktc_in ff_cold 69.4e-15 2.52] < [::sucsize::size::ktc_in ss_hot 69.4e-15 2.52]}
} -result 1

# ---- preamplifier (thesis section 5.2, Figure 5-9)
test preamp-1 {A_p = gm (R || r_o) recomputed from the parts, and output at I/2 R} -body {
    set pr [::sucsize::size::preamp_op tt $first [dict get $buf_tt v_out]]
    dict with pr {}
    list [near $a_p [expr {$gm / (1.0 / $r_load + $gds)}] 1e-9] [near $v_out [expr {$i_tail / 2 * $r_load}] 1e-9]
} -result {1 1}
test preamp-2 {second simulation: the first cut's .op gave A_p = 3.15 at tt (quantizer sizing notes)} -body {
    near [dict get [::sucsize::size::preamp_op tt $first [dict get $buf_tt v_out]] a_p] 3.15 0.03
} -result 1

# ---- noise referred to the input: kT/C, buffer and preamplifier
# (lib/sucsize/size/quantizer.tcl, preamp_noise_in and noise_in)
set pre_hand {gm 1e-3 r_load 10e3 r_out 8e3 a_p 8}
test noise-1 {preamplifier term worked out at tt (300.15 K): gm 1 mS, R 10 kohm, R_out 8 kohm, C_load 40 fF, gamma 1: a side k T / C (0.8 + 8) = 9.11684e-7 V^2; sqrt(2 x that) = 1.350321 mV at its output; / (A_b 2 x A_p 8) = 84.39509 uV} -body {
    near [::sucsize::size::preamp_noise_in tt $pre_hand 40e-15 1.0 2] 84.39509e-6 1e-6
} -result 1
test noise-2 {preamplifier term (84.395 uV) above the buffer term (50 uV): total sqrt(120^2 + 50^2 + 84.395^2) = 154.992 uV, each part in its place} -body {
    set vp [::sucsize::size::preamp_noise_in tt $pre_hand 40e-15 1.0 2]
    lassign [::sucsize::size::noise_in 120e-6 50e-6 $vp] total ktc buf pre
    list [expr {$pre > $buf}] [near $total 154.99203e-6 1e-6] [near $ktc 120e-6 1e-12] [near $buf 50e-6 1e-12] [near $pre $vp 1e-12]
} -result {1 1 1 1 1}
test noise-3 {preamplifier term (84.395 uV) below the buffer term (150 uV): total sqrt(120^2 + 150^2 + 84.395^2) = 209.815 uV} -body {
    set vp [::sucsize::size::preamp_noise_in tt $pre_hand 40e-15 1.0 2]
    lassign [::sucsize::size::noise_in 120e-6 150e-6 $vp] total ktc buf pre
    list [expr {$pre < $buf}] [near $total 209.81547e-6 1e-6]
} -result {1 1}
test noise-4 {a preamplifier without its load resistance is an error, not a zero term} -body {
    err { ::sucsize::size::preamp_noise_in tt [dict remove $pre_hand r_load] 40e-15 1.0 2 }
} -result {{SUCSIZE SIZE noise} {preamplifier noise at tt: no r_load in the preamplifier's figures}}
test noise-5 {a load capacitance of zero is an error, not an infinite or zero term} -body {
    lindex [err { ::sucsize::size::preamp_noise_in tt $pre_hand 0 1.0 2 }] 0
} -result {SUCSIZE SIZE noise}
test noise-6 {evaluate at tt on the first cut: noise is the root-sum-square of its parts, and the preamplifier part is preamp_noise_in of the returned preamplifier at C_load = tau_pre / R_out, above zero} -body {
    set e [::sucsize::size::evaluate tt $first]
    dict with e noise_parts {}
    set pr [dict get $e preamp]
    set want [::sucsize::size::preamp_noise_in tt $pr [expr {[dict get $e tau_pre] / [dict get $pr r_out]}] \
        [dict get $first gamma] [dict get $e a_b]]
    list [near [dict get $e noise] [expr {sqrt($ktc**2 + $buffer**2 + $preamp**2)}] 1e-9] \
        [near $preamp $want 1e-9] [expr {$preamp > 0}] [near $ktc [dict get $e ktc] 1e-12]
} -result {1 1 1 1}

# The latch's own noise term (latch_noise_in): recomputed from its parts,
# against the noise bench at tt (a second simulation: benches/noise.sp
# printed 0.0368 mV at tt for the committed design, doc/sizing.md, section
# Noise: prediction against the bench), and a figure missing or zero.
set e_tt [::sucsize::size::evaluate tt $first]
test noise-7 {latch term: sqrt(2 k T / C_node) / (A_b A_p G_L), recomputed from the returned parts; G_L between 0.5 and 5} -body {
    set ln [::sucsize::size::latch_noise_in tt $first $e_tt]
    dict with ln {}
    list [near $sigma_l [expr {sqrt(2 * 1.380649e-23 * 300.15 / $c_node)}] 1e-9] \
        [near $v [expr {$sigma_l / ([dict get $e_tt a_b] * [dict get $e_tt a_p] * $g_l)}] 1e-9] \
        [expr {$g_l > 0.5 && $g_l < 5}]
} -result {1 1 1}
test noise-8 {latch term of the committed design at tt within a factor of 2 of the noise bench's 0.0368 mV} -body {
    set s [::sucsize::sizes::read [file join $root designs quantizer sizes.tcl]]
    set d $first
    foreach {k dev} {bias xm_bias buf_tail xm_buf_tail buf_pair xm_buf_a buf_r xr_buf_a sw xm_sw_a swd xm_swd_a
                     hold_c xc_hold_a pre_pair xm_pre_a pre_tail xm_pre_tail pre_r xr_pre_a lat_tail xm_lat_tail
                     lat_in xm_lat_ina lat_p xm_lat_pa lat_n xm_lat_na} {
        set dv [dict get $s devices $dev]
        dict set d $k [dict create w [dict get $dv w] l [dict get $dv l] m [expr {[dict exists $dv m] ? [dict get $dv m] : 1}]]
    }
    set v [dict get [::sucsize::size::latch_noise_in tt $d [::sucsize::size::evaluate tt $d]] v]
    list [expr {$v > 0.0368e-3 / 2 && $v < 0.0368e-3 * 2}]
} -result 1
test noise-9 {latch term: a missing figure or a zero C_node is an error, not a zero term} -body {
    set z $e_tt
    dict set z latch_time c_node 0.0
    list [lindex [err {::sucsize::size::latch_noise_in tt $first [dict remove $e_tt v_pre]}] 0] \
        [lindex [err {::sucsize::size::latch_noise_in tt $first $z}] 0]
} -result {{SUCSIZE SIZE noise} {SUCSIZE SIZE noise}}
test noise-10 {noise_in with a latch part: the root-sum-square of four, in both orders of the two largest} -body {
    list [near [lindex [::sucsize::size::noise_in 3e-4 1e-4 1e-4 4e-4] 0] [expr {sqrt(27e-8)}] 1e-12] \
        [near [lindex [::sucsize::size::noise_in 4e-4 1e-4 1e-4 3e-4] 0] [expr {sqrt(27e-8)}] 1e-12] \
        [llength [::sucsize::size::noise_in 1 2 3 4]]
} -result {1 1 5}

# ---- latch
test latch-1 {balanced latch: the cross-coupled NMOS carries the half current at VGS = VDS = V_m} -body {
    set lo [::sucsize::size::latch_op tt $first 0.5]
    set vm [dict get $lo v_m]
    near [::sucsize::size::q nfet_01v8 id tt 1 0.35 2 -vgs $vm -vds $vm -vsb 0] [dict get $lo i_half] 0.01
} -result 1
test latch-2 {t_d worked out at A_b = 1, A_p = 3: 0.285 ns + 200 ps ln(0.9 V / 3 mV) = 1.42576 ns} -body {
    near [::sucsize::size::decision_time 0.285e-9 200e-12 0.9 3] 1.42576e-9 1e-5
} -result 1
test latch-3 {t_d worked out at A_b = 8, A_p = 3: 0.285 ns + 200 ps ln(37.5) = 1.00987 ns; 8 x the gain saves tau ln 8} -body {
    set a [::sucsize::size::decision_time 0.285e-9 200e-12 0.9 3]
    set b [::sucsize::size::decision_time 0.285e-9 200e-12 0.9 24]
    list [near $b 1.00987e-9 1e-5] [near [expr {$a - $b}] [expr {200e-12 * log(8)}] 1e-9]
} -result {1 1}
test latch-4 {an input that reaches the latch at V_swing or more decides in t_0} -body {
    list [::sucsize::size::decision_time 0.285e-9 200e-12 0.9 900] [::sucsize::size::decision_time 0.285e-9 200e-12 0.9 2000]
} -result {2.85e-10 2.85e-10}
test latch-5 {second simulation: the first cut's decision time from signoff on its extracted layout, 0.968 ns at tt and 0.750 ns at ff_cold (quantizer datasheet; each 1 mV decision after 50 mV, so the decision with nothing left of the last input), within 5 % (t_0 was fitted at ss_hot)} -body {
    set out {}
    foreach {c meas} {tt 0.968e-9 ff_cold 0.750e-9} {
        lappend out [near [dict get [::sucsize::size::evaluate $c $first] t_d_settled] $meas 0.05]
    }
    set out
} -result {1 1}

# ---- latch candidates and the extended latch rule (design review B9)
set cands [::sucsize::size::latch_candidates]
proc gate_width {c} {
    set w 0
    foreach {k n} {lat_tail 1 lat_in 2 lat_p 2 lat_n 2} {
        set w [expr {$w + $n * [dict get $c $k w] * [dict get $c $k m]}]
    }
    return $w
}
test latch-cand-1 {240 candidates, smallest first: total gate width never falls; the first is 2 tail, 2 input fingers of 2 um, PMOS 1 x 1 um, NMOS 1 x 0.42/0.5 um (14.84 um)} -body {
    set ws [lmap c $cands { gate_width $c }]
    set rising 1
    for {set i 1} {$i < [llength $ws]} {incr i} {
        if {[lindex $ws $i] < [lindex $ws $i-1] - 1e-9} { set rising 0 }
    }
    list [llength $cands] $rising [format %.2f [lindex $ws 0]] [dict get [lindex $cands 0] lat_p] [dict get [lindex $cands 0] lat_n]
} -result {240 1 14.84 {w 1 l 0.35 m 1} {w 0.42 l 0.5 m 1}}
test latch-cand-2 {equal widths keep the order generated: of the two 18 um latches of 2 tail and 2 input fingers, PMOS 1 x 1 um with NMOS 2 x 1 um comes before PMOS 1 x 2 um with NMOS 1 x 1 um} -body {
    set a [lsearch -exact $cands [dict create lat_tail {w 2 l 0.35 m 2} lat_in {w 2 l 0.35 m 2} lat_p {w 1 l 0.35 m 1} lat_n {w 1 l 0.5 m 2}]]
    set b [lsearch -exact $cands [dict create lat_tail {w 2 l 0.35 m 2} lat_in {w 2 l 0.35 m 2} lat_p {w 2 l 0.35 m 1} lat_n {w 1 l 0.5 m 1}]]
    list [expr {$a >= 0 && $b >= 0}] [expr {$a < $b}] [gate_width [lindex $cands $a]] [gate_width [lindex $cands $b]]
} -result {1 1 18 18}
test latch-rule-1 {the decision-time rule with the model's under-prediction: 1.398 ns x 1.144 = 1.599 ns meets 1.6 ns; 1.400 ns x 1.144 = 1.602 ns does not} -body {
    list [::sucsize::size::td_meets 1.398e-9 0.144 1.6e-9] [::sucsize::size::td_meets 1.400e-9 0.144 1.6e-9]
} -result {1 0}
test latch-half-1 {half a finger past the W axis (NMOS 0.42 um halved to 0.21 um): no prediction, printed as outside} -body {
    ::sucsize::size::half_latch_time ss_hot [dict merge $first {lat_n {w 0.42 l 0.35 m 2}}]
} -result {}
test latch-half-2 {the first cut's latch with its cross-coupled pairs at half width decides later than intact, at ss_hot (preamplifier loads of 5 um, so that it recovers from the loop's largest input)} -body {
    set d [dict merge $first {pre_r {w 0.35 l 5.0}}]
    set half [::sucsize::size::half_latch_time ss_hot $d]
    set full [dict get [::sucsize::size::evaluate ss_hot $d] t_d]
    expr {$half > $full}
} -result 1
test latch-charge-1 {charging time recomputed from its parts: C_node V_m / 4 x the sum of 1 / I at 1/8, 3/8, 5/8 and 7/8 of V_m} -body {
    set e [::sucsize::size::evaluate tt $first]
    set lo [dict get $e latch]
    set c [dict get $e latch_time c_node]
    set vm [dict get $lo v_m]
    set sum 0.0
    foreach f {0.125 0.375 0.625 0.875} {
        set sum [expr {$sum + 1.0 / [::sucsize::size::LatchStackCurrent tt 1.8 [dict get $e v_pre] [expr {$f * $vm}] $first]}]
    }
    near [dict get $e latch_time t_charge] [expr {$c * $vm / 4.0 * $sum}] 1e-6
} -result 1
test latch-charge-2 {a stack that carries no current (input gates at the supply, the PMOS pair off) is an error, never a charging time} -body {
    err { ::sucsize::size::LatchStackCurrent tt 1.8 1.8 0.4 $first }
} -match glob -result {{SUCSIZE SIZE charge} {latch at tt: no stack current between 0.1 uA and 5 mA with la at 0.400 V}}
test widths-1 {finger widths the sizing may give: the W axis of the tables, to 10 um (design review B8)} -body {
    ::sucsize::size::widths pfet_01v8_lvt tt
} -result {0.42 1 2 5 10}
test widths-2 {no table for the corner's set: an error, not a default width} -body {
    set old $::sucsize::size::tables
    set ::sucsize::size::tables [file join $root build no_such_tables]
    set r [err { ::sucsize::size::widths pfet_01v8_lvt tt }]
    set ::sucsize::size::tables $old
    lindex $r 0
} -result {SUCSIZE LOOKUP table}

# ---- memos of the device procs (mos, diode, pair_dc) and of corner
set memo_dir [file join $root build size_test_memo]
file delete -force $memo_dir
# A copy of the slice's set (tests/cases/slice) under DIR with every value
# times SCALE (exact in float32 for a power of two).
proc slice_scaled {dir scale} {
    set from [file join $::root tests cases slice nfet_01v8 tt_27.tbl]
    set t [::sucsize::table::read $from]
    binary scan [dict get $t data] r* vals
    ::sucsize::table::write [file join $dir nfet_01v8 tt_27.tbl] [dict remove $t data stride encoding values] \
        [binary format r* [lmap v $vals { expr {$v * $scale} }]]
}
test memo-1 {an operating point, a bias diode and a pair solve from the memo equal the ones computed afresh} -body {
    set op {pfet_01v8_lvt tt 2 0.35 4 -vgs -0.8 -vds -0.5 -vsb 0}
    set a [::sucsize::size::mos {*}$op]
    set b [::sucsize::size::mos {*}$op]
    set d {pfet_01v8_lvt ss_hot 5 0.5 1 50e-6}
    set da [::sucsize::size::diode {*}$d]
    set db [::sucsize::size::diode {*}$d]
    # the first cut's buffer pair and tail at tt, as pair_stage asks
    set i_ref [dict get $first i_ref]
    set vsg [::sucsize::size::diode pfet_01v8_lvt tt 5 0.5 2 $i_ref]
    set pd [list tt 1.8 [dict get $first vcm_in] [lindex [::sucsize::size::res tt 2.85 4.6] 0] \
        5 0.35 24 5 0.5 64 $vsg [expr {$i_ref * 64 / 2.0}]]
    set pa [::sucsize::size::pair_dc {*}$pd]
    set pb [::sucsize::size::pair_dc {*}$pd]
    list [expr {$a eq $b && $b eq [::sucsize::size::Mos {*}$op]}] \
        [expr {$da eq $db && $db eq [::sucsize::size::Diode {*}$d]}] \
        [expr {$pa eq $pb && $pb eq [::sucsize::size::PairDc {*}$pd]}]
} -result {1 1 1}
test memo-2 {another corner or another voltage is not answered from the memo} -body {
    set tt [::sucsize::size::mos pfet_01v8_lvt tt 2 0.35 4 -vgs -0.8 -vds -0.5 -vsb 0]
    set ss [::sucsize::size::mos pfet_01v8_lvt ss_hot 2 0.35 4 -vgs -0.8 -vds -0.5 -vsb 0]
    set v6 [::sucsize::size::mos pfet_01v8_lvt tt 2 0.35 4 -vgs -0.8 -vds -0.6 -vsb 0]
    list [expr {$ss eq [::sucsize::size::Mos pfet_01v8_lvt ss_hot 2 0.35 4 -vgs -0.8 -vds -0.5 -vsb 0]}] \
        [expr {$v6 eq [::sucsize::size::Mos pfet_01v8_lvt tt 2 0.35 4 -vgs -0.8 -vds -0.6 -vsb 0]}] \
        [expr {[dict get $ss id] != [dict get $tt id]}] [expr {[dict get $v6 id] != [dict get $tt id]}]
} -result {1 1 1 1}
test memo-3 {another tables folder, and a set rewritten in place, are not answered from the memo} -setup {
    set old $::sucsize::size::tables
    slice_scaled [file join $memo_dir one] 1.0
    slice_scaled [file join $memo_dir two] 2.0
} -body {
    set op {nfet_01v8 tt 1.5 0.4 1 -vgs 0.8 -vds 0.6 -vsb 0.1}
    set ::sucsize::size::tables [file join $memo_dir one]
    set one [dict get [::sucsize::size::mos {*}$op] id]
    set ::sucsize::size::tables [file join $memo_dir two]
    set two [dict get [::sucsize::size::mos {*}$op] id]
    slice_scaled [file join $memo_dir two] 4.0
    set four [dict get [::sucsize::size::mos {*}$op] id]
    list [near $two [expr {2 * $one}] 1e-12] [near $four [expr {4 * $one}] 1e-12]
} -cleanup {
    set ::sucsize::size::tables $old
} -result {1 1}
test memo-4 {a corner from the memo equals the one read; another limits file is not answered from it} -setup {
    file mkdir $memo_dir
    set fh [open [file join $root signoff quantizer.limits.toml]]
    set text [read $fh]
    close $fh
    set low [file join $memo_dir low_vdd.toml]
    set fh [open $low w]
    puts -nonewline $fh [regsub {vdd = 1.8} $text {vdd = 1.7}]
    close $fh
} -body {
    set a [::sucsize::size::corner tt]
    set ::sucsize::size::limits $low
    set b [::sucsize::size::corner tt]
    set ::sucsize::size::limits {}
    list [expr {$a eq [::sucsize::size::Corner tt]}] [dict get $a vdd] [dict get $b vdd]
} -cleanup {
    set ::sucsize::size::limits {}
} -result {1 1.8 1.7}
file delete -force $memo_dir

# ---- offset referral in signal order (design review R4)
test refer-1 {A_b = 1, A_p = 3 worked out: sqrt(2^2 + 1^2 + 6^2 + 3^2 + (9/3)^2) = 7.6811 mV} -body {
    near [lindex [::sucsize::size::refer_offset 2e-3 1e-3 6e-3 3e-3 9e-3 1 3] 0] 7.6811e-3 1e-4
} -result 1
test refer-2 {A_b = 8, A_p = 3 worked out: sqrt(4 + 1 + 0.75^2 + 0.375^2 + (9/24)^2) = 2.4174 mV} -body {
    near [lindex [::sucsize::size::refer_offset 2e-3 1e-3 6e-3 3e-3 9e-3 8 3] 0] 2.4174e-3 1e-4
} -result 1
test refer-3 {the buffer's own pair and loads are not divided by A_b} -body {
    lmap x [lrange [::sucsize::size::refer_offset 2e-3 1e-3 0 0 0 8 3] 1 2] { expr {$x * 1e3} }
} -result {2.0 1.0}

# ---- mismatch per size
test sigma-1 {pfet_01v8_lvt 5/0.35 x 28: the 2/1 size is nearest in log area; 9.90499 mV sqrt(2 / (1.75 x 28)) = 2.0011 mV} -body {
    near [::sucsize::size::sigma_pair pfet_01v8_lvt 5 0.35 28] 2.0011e-3 1e-4
} -result 1
test sigma-2 {the nearest size is picked whatever the order of the table's rows} -body {
    set a [::sucsize::size::sigma_pair pfet_01v8_lvt 5 0.35 28]
    set b [::sucsize::size::sigma_pair pfet_01v8_lvt 5 0.35 28 [file join $cases mismatch_reversed.tsv]]
    expr {$a == $b}
} -result 1

# ---- picks
test least-1 {least key, unequal values in one order} -body {
    lindex [::sucsize::size::least {{3.9 a} {3.5 b} {3.7 c}}] 1
} -result b
test least-2 {least key, the same values in the other order} -body {
    lindex [::sucsize::size::least {{3.7 c} {3.5 b} {3.9 a}}] 1
} -result b
test least-3 {no candidate: empty} -body { ::sucsize::size::least {} } -result {}

# ---- targets from the specification
test targets-1 {max rows to limit (1 - 0.2), min rows to limit (1 + 0.2)} -body {
    set r [::sucsize::size::row_targets 0.2]
    list [dict get $r decision_time target] [dict get $r track_bandwidth target] [dict get $r supply_current target]
} -result {1.6 1.2 1.6}
test targets-2 {an unknown row is an error that names the file's rows} -body {
    lindex [err { ::sucsize::spec::row no_such_row }] 1
} -match glob -result {the specification has no row "no_such_row"; it has decision_time, *}
test targets-3 {a targets file with another command fails} -body {
    lindex [err { ::sucsize::size::read_targets [file join $cases targets_command.tcl] }] 1
} -match glob -result {*invalid command name "set"*}
test targets-4 {a target that is not a number fails} -body {
    lindex [err { ::sucsize::size::read_targets [file join $cases targets_number.tcl] }] 1
} -match glob -result {*"0.2x" is not a number*}
test targets-5 {a target given twice fails} -body {
    lindex [err { ::sucsize::size::read_targets [file join $cases targets_twice.tcl] }] 1
} -match glob -result {*margin is given twice*}
test targets-6 {a target line without its reason fails} -body {
    lindex [err { ::sucsize::size::read_targets [file join $cases targets_short.tcl] }] 1
} -match glob -result {*target takes NAME VALUE UNIT WHY*}
test targets-7 {a missing targets file fails} -body {
    lindex [err { ::sucsize::size::read_targets [file join $cases no_such.tcl] }] 1
} -match glob -result {targets file * cannot be read}

# ---- the offset row's corners, the latch's offset goal, the preamplifier
# pair's saturation rule and the offset model's scale
# (lib/sucsize/size/quantizer.tcl)
test row-corners-1 {offset_sigma binds at the corners its row names: tt, ss_hot, ss_cold, ff_hot, ff_cold} -body {
    ::sucsize::size::row_corners offset_sigma
} -result {tt ss_hot ss_cold ff_hot ff_cold}
test row-corners-2 {a row that names no corners binds at every corner of the specification} -body {
    ::sucsize::size::row_corners decision_time
} -result {tt ss_hot ss_cold ff_hot ff_cold sf fs}
test row-corners-3 {an unknown row is an error, not an empty list} -body {
    lindex [err { ::sucsize::size::row_corners no_such_row }] 1
} -match glob -result {the specification has no row "no_such_row"*}
test worst-key-1 {the key of the greatest value, unequal values in one order} -body {
    ::sucsize::size::worst_key {tt 3.1e-3 ff_hot 4.7e-3 ss_hot 3.3e-3}
} -result ff_hot
test worst-key-2 {the same values in the other order} -body {
    ::sucsize::size::worst_key {ss_hot 3.3e-3 ff_hot 4.7e-3 tt 3.1e-3}
} -result ff_hot
test worst-key-3 {equal values: the first; no values: empty} -body {
    list [::sucsize::size::worst_key {a 1 b 1}] [::sucsize::size::worst_key {}]
} -result {a {}}
test offset-goal-1 {the latch's goal: the target where the buffer step's best reaches it, else that best, else the row's limit} -body {
    list [::sucsize::size::offset_goal 3.9e-3 4e-3 5e-3] [::sucsize::size::offset_goal 4.7e-3 4e-3 5e-3] \
        [::sucsize::size::offset_goal 5.5e-3 4e-3 5e-3]
} -result {0.004 0.0047 0.005}
test offset-goal-2 {just past the target the goal is the best itself; just past the limit, the limit} -body {
    list [::sucsize::size::offset_goal 4.001e-3 4e-3 5e-3] [::sucsize::size::offset_goal 5.001e-3 4e-3 5e-3]
} -result {0.004001 0.005}

# The design of 435f3a2 (its preamplifier pair 12 fingers of 2/0.35 um,
# load 8.54 um) and the same front end with the pair at 8 fingers of
# 2/0.5 um (load 8.95 um, buffer load 3.7 um and tail 25 fingers, as sized
# since).
set pre_old [dict merge $first {
    bias {w 10 l 0.5 m 1} buf_tail {w 10 l 0.5 m 24} buf_pair {w 10 l 0.35 m 14} buf_r {w 2.85 l 3.9}
    sw {w 2 l 0.35 m 4} swd {w 1 l 0.35 m 4}
    pre_pair {w 2 l 0.35 m 12} pre_tail {w 10 l 0.5 m 2} pre_r {w 0.35 l 8.54}
    wire_hold 22.0e-15}]
set pre_new [dict merge $pre_old {buf_tail {w 10 l 0.5 m 25} buf_r {w 2.85 l 3.7} pre_pair {w 2 l 0.5 m 8} pre_r {w 0.35 l 8.95}}]
test pre-sat-1 {the pair of 12 x 2/0.35 um leaves saturation at ff_hot (gm/gds under 5, VSD under 0.3 V); the pair of 8 x 2/0.5 um stays saturated at every corner} -body {
    lassign [::sucsize::size::pre_unsaturated $pre_old {tt ss_hot ss_cold ff_hot ff_cold sf fs}] c g v
    list $c [expr {$g < 5}] [expr {$v < 0.3}] [::sucsize::size::pre_unsaturated $pre_new {tt ss_hot ss_cold ff_hot ff_cold sf fs}]
} -result {ff_hot 1 1 {}}
test pre-sat-2 {two corners past a higher bar: the one of least gm/gds is named, in both orders} -body {
    set q [dict merge $pre_old {gmgds_sat 20}]
    list [lindex [::sucsize::size::pre_unsaturated $q {tt ff_hot}] 0] [lindex [::sucsize::size::pre_unsaturated $q {ff_hot tt}] 0]
} -result {ff_hot ff_hot}
test pre-sat-3 {just under the pair's own gm/gds at ff_hot it passes; at it, it passes; just over, it fails} -body {
    set g [dict get [::sucsize::size::preamp_op ff_hot $pre_new [dict get [::sucsize::size::buffer_op ff_hot $pre_new] v_out]] gmgds_pair]
    lmap bar [list [expr {$g * 0.999}] $g [expr {$g * 1.001}]] {
        expr {[::sucsize::size::pre_unsaturated [dict merge $pre_new [list gmgds_sat $bar]] ff_hot] eq ""}
    }
} -result {1 1 0}
test pre-least-1 {the corner of least preamplifier gm/gds in the sizing's figures, unequal values in one order and the other} -body {
    set a [dict create tt {preamp {gmgds_pair 19.4}} ff_hot {preamp {gmgds_pair 6.6}} ss_hot {preamp {gmgds_pair 14.8}}]
    set b [dict create ss_hot {preamp {gmgds_pair 14.8}} ff_hot {preamp {gmgds_pair 6.6}} tt {preamp {gmgds_pair 19.4}}]
    list [::sucsize::size::PreLeast $a] [::sucsize::size::PreLeast $b] [::sucsize::size::PreLeast {}]
} -result {{6.6 ff_hot} {6.6 ff_hot} {}}
test offset-at-1 {the offset screen gives evaluate's offset at the same corner} -body {
    near [::sucsize::size::offset_at ff_hot $first] [dict get [::sucsize::size::evaluate ff_hot $first] offset] 1e-12
} -result 1
test offset-k-1 {the offset model's scale multiplies the total and every part: half the scale, half of each} -body {
    set b [::sucsize::size::buffer_op tt $first]
    set pr [::sucsize::size::preamp_op tt $first [dict get $b v_out]]
    set lo [::sucsize::size::latch_op tt $first [dict get $pr v_out]]
    set one [::sucsize::size::offset_parts tt [dict merge $first {offset_model_k 1.0}] $b $pr $lo]
    set half [::sucsize::size::offset_parts tt [dict merge $first {offset_model_k 0.5}] $b $pr $lo]
    set ok 1
    foreach x $one y $half { if {abs($y - $x / 2) > 1e-15} { set ok 0 } }
    list [llength $one] $ok
} -result {6 1}
test offset-k-2 {the scale of 1 gives refer_offset of the parts worked out here} -body {
    set b [::sucsize::size::buffer_op tt $first]
    set pr [::sucsize::size::preamp_op tt $first [dict get $b v_out]]
    set lo [::sucsize::size::latch_op tt $first [dict get $pr v_out]]
    set got [lindex [::sucsize::size::offset_parts tt [dict merge $first {offset_model_k 1.0}] $b $pr $lo] 0]
    set s_bp [::sucsize::size::sigma_pair pfet_01v8_lvt 5 0.35 24]
    set s_br [expr {1e-2 * [dict get $first a_res] / sqrt(2.85 * 4.6) * [dict get $b v_out] / [dict get $b a_b]}]
    set s_pp [::sucsize::size::sigma_pair pfet_01v8_lvt 2 0.35 8]
    set s_pr [expr {1e-2 * [dict get $first a_res] / sqrt(0.35 * 9.1) * [dict get $pr v_out] / [dict get $pr a_p]}]
    set want [lindex [::sucsize::size::refer_offset $s_bp $s_br $s_pp $s_pr [::sucsize::size::latch_offset tt $first $lo] \
        [dict get $b a_b] [dict get $pr a_p]] 0]
    near $got $want 1e-12
} -result 1
test vsb-floor-1 {the far end of the VSB axis, signed: -1.2 V for a PMOS, +1.2 V for an NMOS} -body {
    list [::sucsize::size::vsb_floor pfet_01v8_lvt ff_hot] [::sucsize::size::vsb_floor nfet_01v8 tt]
} -result {-1.2 1.2}
test vsb-floor-2 {no table for the corner's set: an error, not a default} -body {
    set old $::sucsize::size::tables
    set ::sucsize::size::tables [file join $root build no_such_tables]
    set r [err { ::sucsize::size::vsb_floor pfet_01v8_lvt sf }]
    set ::sucsize::size::tables $old
    lindex $r 0
} -result {SUCSIZE LOOKUP table}
test latch-stack-1 {a latch of 3 x 2/0.35 um cross-coupled PMOS at ff_hot with la at 0.05 V, where the PMOS's VSG steps pass the tables' VSB axis on their way: the stack is solved under the supply} -body {
    set q [dict merge $first {lat_p {w 2 l 0.35 m 3} lat_n {w 1 l 0.35 m 2} lat_tail {w 2 l 0.35 m 4}}]
    set i [::sucsize::size::LatchStackCurrent ff_hot 1.8 0.5 0.05 $q]
    set st [::sucsize::size::LatchStackP ff_hot 1.8 0.5 $i 0.05 2 0.35 3 2 0.35 4]
    list [expr {$i > 1e-7 && $i < 5e-3}] [expr {[dict get $st v_x] > 0.05}] [expr {[dict get $st v_s] < 1.8}]
} -result {1 1 1}

test latch-nmos-1 {every candidate's cross-coupled NMOS is at the chosen channel length, 0.5 um; every other device at 0.35 um} -body {
    list [lsort -unique [lmap c $cands { dict get $c lat_n l }]] \
        [lsort -unique [concat {*}[lmap c $cands { list [dict get $c lat_tail l] [dict get $c lat_in l] [dict get $c lat_p l] }]]]
} -result {0.5 0.35}

# ---- recovery from the loop's largest input (doc/sizing.md, section Recovery)
test recovery-1 {hand calculation, two poles: S 150 mV through 0.30 and 0.45 ns at 2.5 ns leaves 150 x (0.45 e^-5.556 - 0.30 e^-8.333) / 0.15 = 1.668 mV} -body {
    # e^-5.5556 = 3.8659e-3, e^-8.3333 = 2.4036e-4: (1.7397e-3 - 7.211e-5) / 0.15 = 1.1117e-2
    near [::sucsize::size::cascade_residual 0.150 {0.30e-9 0.45e-9} 2.5e-9] 1.6676e-3 1e-3
} -result 1
test recovery-1b {hand calculation, three poles: 390 mV through 0.20, 0.13 and 0.29 ns at 2.5 ns leaves 0.4015 mV} -body {
    # tau_i^2 e^(-T/tau_i) / prod (tau_i - tau_j), ns: 0.2: 0.04 x 3.727e-6 / -0.0063 = -2.366e-5;
    # 0.13: 0.0169 x 4.45e-9 / 0.0112 = 6.7e-9; 0.29: 0.0841 x 1.798e-4 / 0.0144 = 1.0532e-3;
    # sum 1.0296e-3, times 0.39 V
    near [::sucsize::size::cascade_residual 0.39 {0.20e-9 0.13e-9 0.29e-9} 2.5e-9] 4.0153e-4 1e-3
} -result 1
test recovery-2 {the poles in any order leave the same residual (a cascade commutes), and a longer pole leaves more} -body {
    set a [::sucsize::size::cascade_residual 0.39 {0.20e-9 0.13e-9 0.29e-9} 2.5e-9]
    set b [::sucsize::size::cascade_residual 0.39 {0.29e-9 0.20e-9 0.13e-9} 2.5e-9]
    set c [::sucsize::size::cascade_residual 0.39 {0.20e-9 0.13e-9 0.31e-9} 2.5e-9]
    list [near $a $b 1e-12] [expr {$c > $a}]
} -result {1 1}
test recovery-3 {one pole leaves S e^(-T/tau); two equal poles, moved 1e-4 apart, leave S (1 + T/tau) e^(-T/tau) within 1e-3} -body {
    list [near [::sucsize::size::cascade_residual 0.15 {0.30e-9} 2.5e-9] [expr {0.15 * exp(-2.5 / 0.30)}] 1e-12] \
        [near [::sucsize::size::cascade_residual 0.15 {0.30e-9 0.30e-9} 2.5e-9] [expr {0.15 * (1 + 2.5 / 0.30) * exp(-2.5 / 0.30)}] 1e-3]
} -result {1 1}
test recovery-4 {a step, time constant or time that is missing, zero, negative or not a number is an error, never a residual} -body {
    lmap args {{0 {0.3e-9 0.45e-9} 2.5e-9} {0.15 {-0.3e-9 0.45e-9} 2.5e-9} {0.15 {} 2.5e-9} {0.15 {0.3e-9 x} 2.5e-9} {0.15 {0.3e-9} {}}} {
        lindex [err {::sucsize::size::cascade_residual {*}$args}] 0
    }
} -result {{SUCSIZE SIZE recovery} {SUCSIZE SIZE recovery} {SUCSIZE SIZE recovery} {SUCSIZE SIZE recovery} {SUCSIZE SIZE recovery}}
test recovery-4b {the residual is the two parts added: the whole input through the three poles, and the clipped preamplifier output through the input side (its two poles as one) and its own} -body {
    set r [::sucsize::size::recovery_residual 0.12 0.39 0.18e-9 0.13e-9 0.29e-9 2.5e-9]
    near $r [expr {[::sucsize::size::cascade_residual 0.39 {0.18e-9 0.13e-9 0.29e-9} 2.5e-9]
        + [::sucsize::size::cascade_residual 0.12 {0.31e-9 0.29e-9} 2.5e-9]}] 1e-12
} -result 1
test recovery-5 {the decision after recovery: 0.999 mV left of the 1 mV overdrive decides, on a thousandth of the gain; 1.000 and 1.001 mV left decide wrong (Inf); nothing left is the settled decision} -body {
    set t [::sucsize::size::td_recovered 0.3e-9 0.1e-9 0.9 7 0.999e-3]
    list [near $t [::sucsize::size::decision_time 0.3e-9 0.1e-9 0.9 [expr {7 * 1e-3}]] 1e-9] \
        [::sucsize::size::td_recovered 0.3e-9 0.1e-9 0.9 7 1.000e-3] \
        [::sucsize::size::td_recovered 0.3e-9 0.1e-9 0.9 7 1.001e-3] \
        [near [::sucsize::size::td_recovered 0.3e-9 0.1e-9 0.9 7 0] [::sucsize::size::decision_time 0.3e-9 0.1e-9 0.9 7] 1e-12]
} -result {1 Inf Inf 1}
test recovery-6 {a residual that is not a number, or below zero, is an error} -body {
    list [lindex [err {::sucsize::size::td_recovered 0.3e-9 0.1e-9 0.9 7 abc}] 0] \
        [lindex [err {::sucsize::size::td_recovered 0.3e-9 0.1e-9 0.9 7 -1e-6}] 0]
} -result {{SUCSIZE SIZE recovery} {SUCSIZE SIZE recovery}}
test recovery-7 {evaluate's residual, recomputed from its parts: the clipped step I R over A_b A_p (under the loop's 0.39 V), the source resistance into the buffer pair's gate, the track pole, at t_window plus the latch's charging time} -body {
    set e [::sucsize::size::evaluate ss_hot $first]
    set b [dict get $e buffer]
    set pr [dict get $e preamp]
    set s [expr {min(0.39, [dict get $pr i_tail] * [dict get $pr r_load] / ([dict get $e a_b] * [dict get $e a_p]))}]
    set pin [expr {1e3 * [dict get $b pair cgg_total]}]
    set r [expr {[::sucsize::size::recovery_residual $s 0.39 $pin [dict get $e trackhold tau] [dict get $e tau_pre] \
            [expr {2.5e-9 + [dict get $e latch_time t_charge]}]]}]
    list [near [dict get $e s_pre] $s 1e-9] [near [dict get $e tau_pin] $pin 1e-9] [near [dict get $e resid] $r 1e-9]
} -result {1 1 1}

test recovery-8 {the residual when lat rises (what tools/recovery_probe.sh measures) is evaluate's parts at t_window, without the latch's charging time, and more than at regeneration} -body {
    set e [::sucsize::size::evaluate ss_hot $first]
    set r [::sucsize::size::recovery_residual [dict get $e s_pre] 0.39 [dict get $e tau_pin] [dict get $e tau_tr] [dict get $e tau_pre] 2.5e-9]
    set at [::sucsize::size::recovery_at_lat ss_hot $first]
    list [near $at $r 1e-9] [expr {$at > [dict get $e resid]}]
} -result {1 1}

# ---- a requirement past what the tables can meet
test just-past-1 {offset_sigma at 3.8 mV at its five corners, under what any latch of the list reaches at ff_hot with the best buffer: a clear error naming the row} -body {
    set ::sucsize::size::limits [file join $cases limits_offset_tight.toml]
    set r [err { ::sucsize::size::quantizer [file join $root designs quantizer targets.tcl] }]
    set ::sucsize::size::limits {}
    list [lindex $r 0] [string match {sizing cannot meet offset_sigma: *v_pre 0.30 V: no latch of 240 candidates brings the offset within 3.80 mV at every corner of the row} [lindex $r 1]]
} -result {{SUCSIZE SIZE offset_sigma} 1}

cleanupTests
