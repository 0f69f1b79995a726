# Quantizer sizing: the blocks composed in signal order (design review R4),
# from the locked specification, the margins and choices of
# designs/quantizer/targets.tcl and the tables.
package require Tcl 8.6

namespace eval ::sucsize::size {
    variable quantizer_corners {tt ss_hot ss_cold ff_hot ff_cold sf fs}
    # buffer pair widths (um, each side, L 0.35 um) the sizing tries, drawn
    # in fingers of the widest table width
    variable pair_widths {80 100 120 140}
    # buffer tail widths (um, L 0.5 um): scanned down from the first to the
    # second in steps of one finger
    variable tail_widths {400 100}
    # preamplifier pairs it tries: {fingers L}, 2 um fingers each side; the
    # longer channel raises the pair's VSG at the same current, so its
    # source sits higher over the hold node and the pair keeps its VSD at
    # ff_hot, where the lvt threshold is lowest
    variable pre_candidates {{8 0.35} {12 0.35} {8 0.5} {12 0.5}}
    # channel length (um) of the latch's cross-coupled NMOS: on the same
    # front end, the cycle bench's 40-sample sigma at ff_hot fell from 6.37
    # to 5.27 mV and from 4.91 to 3.74 mV with 3 x 1/0.5 um in place of
    # 3 x 1/0.35 um (and the PMOS at 2 x 2 um), where the offset model
    # gives these pairs a share that a longer channel hardly moves
    # (doc/sizing.md, section Offset model)
    variable latch_nmos_l 0.5
}

# The corners at which the specification binds row ROW: the row's own
# corners where it names them, else every corner of the specification.
proc ::sucsize::size::row_corners {row} {
    variable limits
    set r [::sucsize::spec::row $row $limits]
    if {[dict exists $r corners]} { return [dict get $r corners] }
    lmap c [dict get [::sucsize::spec::load $limits] corner] { dict get $c name }
}

# targets FILE: dict NAME -> value, and the why of each in "why NAME".
proc ::sucsize::size::read_targets {file} {
    if {![file readable $file]} { error "targets file $file cannot be read" {} {SUCSIZE TARGETS} }
    set fh [open $file]
    set text [read $fh]
    close $fh
    set ::sucsize::size::Targets {}
    lassign [::sucsize::sizes::safe_eval $text [list target [list ::sucsize::size::Target $file]]] code msg
    if {$code} { error "$file: $msg" {} {SUCSIZE TARGETS} }
    return $::sucsize::size::Targets
}

proc ::sucsize::size::Target {file args} {
    if {[llength $args] != 4} { error "target takes NAME VALUE UNIT WHY, got: $args" {} {SUCSIZE TARGETS} }
    lassign $args name value unit why
    if {![regexp {^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$} $value]} {
        error "target $name: \"$value\" is not a number" {} {SUCSIZE TARGETS}
    }
    if {[dict exists $::sucsize::size::Targets $name]} { error "target $name is given twice" {} {SUCSIZE TARGETS} }
    dict set ::sucsize::size::Targets $name $value
    dict set ::sucsize::size::Targets why:$name "$why ($unit)"
    return
}

# Offset sigma of a pair of DEV, M fingers of W x L each side (V): the
# mismatch table's sigma at the size nearest in finger area (log), scaled
# by sqrt(area / (W L M)); the kit draws each finger alone (mult = m).
proc ::sucsize::size::sigma_pair {dev w l m {file {}}} {
    variable tables
    if {$file eq ""} { set file [file join $tables mismatch.tsv] }
    set t [::sucsize::mismatch::load $file]
    set best {}
    foreach s [dict get $t $dev sizes] {
        set a [expr {[dict get $s w_um] * [dict get $s l_um]}]
        set d [expr {abs(log($a / ($w * $l)))}]
        if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $a [dict get $s sigma_dvt_mV]] }
    }
    lassign $best - a s
    expr {1e-3 * $s * sqrt($a / ($w * $l * $m))}
}

# The item of ITEMS ({key value} pairs) with the least key; the first of
# equal keys; "" for no items.
proc ::sucsize::size::least {items} {
    set best {}
    foreach it $items {
        if {$best eq "" || [lindex $it 0] < [lindex $best 0]} { set best $it }
    }
    return $best
}

# The key of D (a dict of numbers) with the greatest value; the first of
# equal values; "" for an empty dict.
proc ::sucsize::size::worst_key {d} {
    set best {}
    dict for {k v} $d {
        if {$best eq "" || $v > [lindex $best 1]} { set best [list $k $v] }
    }
    lindex $best 0
}

# The offset the latch search holds the latch to: the target where the
# buffer step's best candidate BEST reaches it (with the first cut's
# latch), else what that candidate reaches, and the row's LIMIT where even
# that is past it. All in V.
proc ::sucsize::size::offset_goal {best target limit} {
    expr {min(max($target, $best), $limit)}
}

# Is the preamplifier pair of design P saturated (gm/gds at least the
# targets file's gmgds_sat) at each of CORNERS? "" when it is; else
# {corner gm/gds VSD} of the corner of least gm/gds.
proc ::sucsize::size::pre_unsaturated {p corners} {
    set worst {}
    foreach c $corners {
        set pr [preamp_op $c $p [dict get [buffer_op $c $p] v_out]]
        set g [dict get $pr gmgds_pair]
        if {$g < [dict get $p gmgds_sat] && ($worst eq "" || $g < [lindex $worst 1])} {
            set worst [list $c $g [dict get $pr vsd_pair]]
        }
    }
    return $worst
}

# Offset sigma referred to the input (design review R4): the buffer's own
# pair and loads at the input; the preamplifier's pair and loads (given at
# the hold node) through A_b; the latch input pair (at the latch) through
# A_b A_p. Returns {total buffer_pair buffer_loads preamp_pair preamp_loads
# latch_pair}, each referred to the input, V.
proc ::sucsize::size::refer_offset {s_bp s_br s_pp_hold s_pr_hold s_li_latch a_b a_p} {
    set s_pp [expr {$s_pp_hold / $a_b}]
    set s_pr [expr {$s_pr_hold / $a_b}]
    set s_li [expr {$s_li_latch / ($a_b * $a_p)}]
    list [expr {sqrt($s_bp**2 + $s_br**2 + $s_pp**2 + $s_pr**2 + $s_li**2)}] $s_bp $s_br $s_pp $s_pr $s_li
}

# Offset of the latch at its own input (V): its input pair, and its
# cross-coupled PMOS and NMOS pairs referred to the input pair by the ratio
# of their gm to the input pair's gm at one current, the balanced half
# current, each device saturated (|VDS| = vdd / 2): while regeneration
# starts the same current flows through the stack, and a threshold step
# in a cross-coupled device moves the decision as much as gm_cc / gm_in of
# that step at the input.
proc ::sucsize::size::latch_offset {name p lop} {
    set vdd [dict get [corner $name] vdd]
    set i [dict get $lop i_half]
    set h [expr {$vdd / 2.0}]
    set s 0.0
    set gin {}
    foreach {key dev sign} {lat_in pfet_01v8_lvt -1 lat_p pfet_01v8_lvt -1 lat_n nfet_01v8 1} {
        lassign [dict values [dict filter [dict get $p $key] key w l m]] w l m
        set vgs [vgs_for $dev $name $w $l $m $i -vds [expr {$sign * $h}] -vsb 0]
        set gm [q $dev gm $name $w $l $m -vgs $vgs -vds [expr {$sign * $h}] -vsb 0]
        if {$gin eq ""} { set gin $gm }
        set sig [sigma_pair $dev $w $l $m]
        set s [expr {$s + ($sig * $gm / $gin)**2}]
    }
    expr {sqrt($s)}
}

# Offset sigma at corner NAME of design P referred to the input, from the
# buffer B, preamplifier PR and latch LO operating points (refer_offset):
# the buffer pair, the buffer loads (dR/R x V_hold / A_b), the
# preamplifier pair and loads through A_b, the latch (input and
# cross-coupled pairs) through A_b A_p; the total and each part times the
# targets file's offset_model_k, the model's scale fitted to the cycle
# bench's 40-sample sigmas (doc/sizing.md, section Offset model).
proc ::sucsize::size::offset_parts {name p b pr lo} {
    set a_b [dict get $b a_b]
    set a_p [dict get $pr a_p]
    set a_res [dict get $p a_res]
    set buf_r [dict get $p buf_r]
    set pre_r [dict get $p pre_r]
    set s_bp [sigma_pair pfet_01v8_lvt {*}[dict values [dict filter [dict get $p buf_pair] key w l m]]]
    set s_br [expr {1e-2 * $a_res / sqrt([dict get $buf_r w] * [dict get $buf_r l]) * [dict get $b v_out] / $a_b}]
    set k [dict get $p offset_model_k]
    lmap x [refer_offset $s_bp $s_br \
        [sigma_pair pfet_01v8_lvt {*}[dict values [dict filter [dict get $p pre_pair] key w l m]]] \
        [expr {1e-2 * $a_res / sqrt([dict get $pre_r w] * [dict get $pre_r l]) * [dict get $pr v_out] / $a_p}] \
        [latch_offset $name $p $lo] $a_b $a_p] { expr {$k * $x} }
}

# The offset sigma alone at corner NAME (V): the operating points and the
# latch's balanced point, without the decision time's solve, which is the
# slow part of evaluate; the latch search screens its candidates with it.
proc ::sucsize::size::offset_at {name p} {
    set b [buffer_op $name $p]
    set pr [preamp_op $name $p [dict get $b v_out]]
    lindex [offset_parts $name $p $b $pr [latch_op $name $p [dict get $pr v_out]]] 0
}

# The preamplifier's recovery figures of design P from its blocks' operating
# points (B buffer, PR preamplifier, TH track-and-hold, LO latch): {C_pre
# tau_pre tau_pin tau_tr S_pre}. C_pre, the preamplifier output's load:
# half its resistors' body capacitance, the wiring on pre_a, the latch
# input's gate and the pair's drain junction; tau_pre = R_out C_pre.
# tau_pin: the source resistance into the buffer pair's gate; tau_tr: the
# track-and-hold's pole. S_pre: the preamplifier's clipped output I R
# referred to the input through A_b A_p, or the loop's largest input where
# that is less.
proc ::sucsize::size::RecoveryParts {p b pr th lo} {
    dict with p {}
    set c_pre [expr {[dict get $pr cpar_load] / 2.0 + $wire_pre + [dict get $lo in cgg_total]
        + $cj_pfet * [dict get $pre_pair w] * [dict get $pre_pair m]}]
    set a [expr {[dict get $b a_b] * [dict get $pr a_p]}]
    list $c_pre [expr {[dict get $pr r_out] * $c_pre}] \
        [expr {$r_source * [dict get $b pair cgg_total]}] [dict get $th tau] \
        [expr {min($v_in_max, [dict get $pr i_tail] * [dict get $pr r_load] / $a)}]
}

# What is left at corner NAME, referred to the input (V), of the loop's
# largest input of the other sign when lat rises (t_window after trk), in
# design P: the operating points alone, without the latch's charging time.
# The figure that tools/recovery_probe.sh measures on the cycle bench.
proc ::sucsize::size::recovery_at_lat {name p} {
    set b [buffer_op $name $p]
    set pr [preamp_op $name $p [dict get $b v_out]]
    set th [trackhold_op $name $p $b [dict get $pr gate]]
    set lo [latch_op $name $p [dict get $pr v_out]]
    lassign [RecoveryParts $p $b $pr $th $lo] - tau_pre tau_pin tau_tr s_pre
    recovery_residual $s_pre [dict get $p v_in_max] $tau_pin $tau_tr $tau_pre [dict get $p t_window]
}

# Every figure of design P at corner NAME: the blocks' operating points,
# track bandwidth, gains, hold-node common mode, noise, decision time,
# static current and the offset sigma referred to the input.
proc ::sucsize::size::evaluate {name p} {
    set b [buffer_op $name $p]
    set pr [preamp_op $name $p [dict get $b v_out]]
    set th [trackhold_op $name $p $b [dict get $pr gate]]
    set lo [latch_op $name $p [dict get $pr v_out]]
    set a_b [dict get $b a_b]
    set a_p [dict get $pr a_p]
    set lt [latch_time $name $p $lo [expr {$a_b * $a_p}] [dict get $pr v_out]]
    set parts [offset_parts $name $p $b $pr $lo]
    lassign [RecoveryParts $p $b $pr $th $lo] c_pre tau_pre tau_pin tau_tr s_pre
    dict with p {}
    # recovery from the loop's largest input of the other sign (doc/sizing.md,
    # section Recovery): the residual when the latch starts to regenerate,
    # t_window after trk rises and the latch's charging time later, takes its
    # part of the 1 mV overdrive; where it takes all of it the decision is
    # wrong and there is no decision time
    set resid [recovery_residual $s_pre $v_in_max $tau_pin $tau_tr $tau_pre [expr {$t_window + [dict get $lt t_charge]}]]
    set t_d [td_recovered [dict get $lt t0] [dict get $lt tau] $v_swing [expr {$a_b * $a_p}] $resid]
    lassign $parts offset s_bp s_br s_pp s_pr s_li
    # noise: kT/C of the held difference, and the buffer pair's channel
    # noise over the track bandwidth (noise bandwidth pi/2 f3dB), both
    # referred to the input; the preamplifier's own noise over its output
    # pole (preamp_noise_in), referred through A_b A_p
    set t [expr {[dict get [corner $name] temp] + 273.15}]
    set k 1.380649e-23
    set ktc [ktc_in $name [dict get $th c_hold] $a_b]
    set vb2 [expr {2 * 4 * $k * $t * ($gamma / [dict get $b gm] + 1.0 / ([dict get $b gm]**2 * [dict get $b r_load]))
        * acos(-1) / 2 * [dict get $th bw]}]
    set vp [preamp_noise_in $name $pr $c_pre $gamma $a_b]
    lassign [noise_in $ktc [expr {sqrt($vb2)}] $vp] noise - v_buf v_pre_n
    set i_static [expr {[dict get $b i_tail] + [dict get $pr i_tail] + $i_ref}]
    dict create corner $name buffer $b preamp $pr trackhold $th latch $lo latch_time $lt \
        bw [dict get $th bw] a_b $a_b a_p $a_p v_hold [dict get $b v_out] v_pre [dict get $pr v_out] \
        t_d $t_d t_d_settled [dict get $lt t_d] i_total [expr {$i_static + $i_switching}] \
        offset $offset offset_parts [list buffer_pair $s_bp buffer_loads $s_br preamp_pair $s_pp \
            preamp_loads $s_pr latch_pair $s_li] \
        noise $noise ktc $ktc noise_parts [list ktc $ktc buffer $v_buf preamp $v_pre_n] \
        tau_pre $tau_pre tau_pin $tau_pin tau_tr $tau_tr s_pre $s_pre resid $resid
}

# Preamplifier's own noise referred to the input (V rms): its two load
# resistors (res_high_po) and its pair's channel noise, at its output over
# the output pole tau_pre = R_out C_load. A side's noise current,
# 4 k T (1/R + gamma gm), flows into R_out = R || r_o; over a single pole
# (noise bandwidth 1 / (4 R_out C_load)) it gives
#   v_side^2 = k T / C_load (R_out / R + gamma gm R_out)
# (k T / C_load (1 + gamma gm R) where r_o >> R); the difference holds both
# sides, 2 v_side^2, referred to the input through A_b A_p. PR is the
# preamp_op dict (gm r_load r_out a_p), C_LOAD one output's load (F), gamma
# the targets file's factor (the buffer pair's; the preamplifier pair is
# the same device type and length). A missing figure is an error, never a
# zero term.
proc ::sucsize::size::preamp_noise_in {name pr c_load gamma a_b} {
    foreach key {gm r_load r_out a_p} {
        if {![dict exists $pr $key]} {
            return -code error -errorcode {SUCSIZE SIZE noise} "preamplifier noise at $name: no $key in the preamplifier's figures"
        }
    }
    if {!($c_load > 0) || !($a_b > 0) || !([dict get $pr a_p] > 0)} {
        return -code error -errorcode {SUCSIZE SIZE noise} \
            "preamplifier noise at $name: C_load $c_load F, A_b $a_b, A_p [dict get $pr a_p]: each must be above zero"
    }
    set t [expr {[dict get [corner $name] temp] + 273.15}]
    set r_out [dict get $pr r_out]
    set side [expr {1.380649e-23 * $t / $c_load * ($r_out / [dict get $pr r_load] + $gamma * [dict get $pr gm] * $r_out)}]
    expr {sqrt(2 * $side) / ($a_b * [dict get $pr a_p])}
}

# Input-referred noise (V rms) from its parts, each referred to the input
# (V rms): uncorrelated sources, so the root-sum-square. Returns {total ktc
# buffer preamp ?latch?}.
proc ::sucsize::size::noise_in {ktc buffer preamp args} {
    set s [expr {$ktc**2 + $buffer**2 + $preamp**2}]
    foreach x $args { set s [expr {$s + $x**2}] }
    list [expr {sqrt($s)}] $ktc $buffer $preamp {*}$args
}

# The front end (buffer, track-and-hold, preamplifier) alone at corner NAME:
# what the buffer search needs, without the latch's slower solve.
proc ::sucsize::size::front {name p} {
    set b [buffer_op $name $p]
    set pr [preamp_op $name $p [dict get $b v_out]]
    set th [trackhold_op $name $p $b [dict get $pr gate]]
    dict create buffer $b preamp $pr trackhold $th bw [dict get $th bw] v_hold [dict get $b v_out] \
        i_static [expr {[dict get $b i_tail] + [dict get $pr i_tail] + [dict get $p i_ref]}]
}

# Design targets from the specification's rows and the margin: a max row
# is sized to limit (1 - margin), a min row to limit (1 + margin).
proc ::sucsize::size::row_targets {margin} {
    variable limits
    set out {}
    foreach row {decision_time offset_sigma track_bandwidth input_noise supply_current kickback} {
        lassign [::sucsize::spec::limit $row $limits] sense limit
        set t [expr {$sense eq "max" ? $limit * (1 - $margin) : $limit * (1 + $margin)}]
        dict set out $row [dict create sense $sense limit $limit target $t \
            unit [dict get [::sucsize::spec::row $row $limits] unit]]
    }
    return $out
}

# SI value of a row's target (or, with WHICH limit, of its limit): the
# specification's units are ns, mV, GHz, mA.
proc ::sucsize::size::si {rows row {which target}} {
    set scale [dict get {ns 1e-9 mV 1e-3 GHz 1e9 mA 1e-3} [dict get $rows $row unit]]
    expr {[dict get $rows $row $which] * $scale}
}

proc ::sucsize::size::Unmet {row msg} {
    return -level 2 -code error -errorcode [list SUCSIZE SIZE $row] "sizing cannot meet $row: $msg"
}

# Load body of K tenths of a um: bandwidth at ss_hot and the hold node's
# ceiling at every corner met?
proc ::sucsize::size::LoadOk {p k bw_t} {
    variable quantizer_corners
    dict set p buf_r [list w 2.85 l [format %.1f [expr {$k / 10.0}]]]
    if {[dict get [front ss_hot $p] bw] < $bw_t} { return 0 }
    foreach c $quantizer_corners {
        if {[dict get [buffer_op $c $p] v_out] > [dict get $p v_hold_max]} { return 0 }
    }
    return 1
}

# Buffer tail of M fingers: supply current at ff_hot within the target?
proc ::sucsize::size::TailOk {p m i_t} {
    dict set p buf_tail [list w [dict get $p wide] l 0.5 m $m]
    set b [buffer_op ff_hot $p]
    set pr [preamp_op ff_hot $p [dict get $b v_out]]
    expr {[dict get $b i_tail] + [dict get $pr i_tail] + [dict get $p i_ref] + [dict get $p i_switching] <= $i_t}
}

# Preamplifier load body (um, width 0.35 um) that puts its output at v_pre
# at tt with the hold node where the buffer of P puts it.
proc ::sucsize::size::PreLoad {p} {
    set pr [preamp_op tt $p [dict get [buffer_op tt $p] v_out]]
    set r_want [expr {[dict get $p v_pre] / ([dict get $pr i_tail] / 2.0)}]
    set lo 1.0
    set hi 20.0
    for {set k 0} {$k < 30} {incr k} {
        set l [expr {($lo + $hi) / 2}]
        if {[lindex [res tt 0.35 $l] 0] < $r_want} { set lo $l } else { set hi $l }
    }
    format %.2f $l
}

# One buffer candidate of PM pair fingers: the tail, the switch and the
# load, then the preamplifier's load for v_pre, twice over (the preamplifier
# load moves the preamplifier's current a little, and with it the supply
# current that set the tail). Returns {ok P} or {none REASON}.
proc ::sucsize::size::BufferCandidate {p pm bw_t i_t} {
    variable quantizer_corners
    variable tail_widths
    set wide [dict get $p wide]
    dict set p buf_pair [list w $wide l 0.35 m $pm]
    dict set p buf_r {w 2.85 l 4.6}
    dict set p pre_r {w 0.35 l 9.1}
    for {set pass 0} {$pass < 2} {incr pass} {
        dict set p sw {w 2 l 0.35 m 3}
        dict set p swd {w 1 l 0.35 m 3}
        # tail: the most fingers whose current at ff_hot, the corner of the
        # largest current, keeps the supply-current target
        # (scanned down a finger at a time; the PMOS tables alone)
        set tm {}
        lassign $tail_widths t_hi t_lo
        for {set m [expr {int(round($t_hi / $wide))}]} {$m >= int(round($t_lo / $wide))} {incr m -1} {
            if {[TailOk $p $m $i_t]} { set tm $m; break }
        }
        if {$tm eq ""} { return [list none "no tail meets supply_current"] }
        dict set p buf_tail [list w $wide l 0.5 m $tm]
        # switch: fingers until R_on C_hold is at most a third of the tau target
        foreach sm {3 4 5 6 8} {
            dict set p sw [list w 2 l 0.35 m $sm]
            dict set p swd [list w 1 l 0.35 m $sm]
            set th [dict get [front ss_hot $p] trackhold]
            if {[dict get $th r_on] * [dict get $th c_hold] <= 1.0 / (2 * acos(-1) * $bw_t) / 3} break
        }
        # load: the bandwidth falls and the hold node rises as the body
        # grows: the longest body that keeps both (the highest gain) is found
        # by bisection over 0.1 um steps from 2 to 8 um, then the floor of
        # the hold window is checked there
        set lo 20
        set hi 80
        if {![LoadOk $p $lo $bw_t]} {
            return [list none "tail $tm, switch $sm: no load meets track_bandwidth and the hold window"]
        }
        # bandwidth at ss_hot first (one corner a step), then the ceiling
        # of the hold window at every corner, lowering the body while it is
        # past it
        while {$hi - $lo > 1} {
            set mid [expr {($lo + $hi) / 2}]
            if {[BwOk $p $mid $bw_t]} { set lo $mid } else { set hi $mid }
        }
        if {[BwOk $p $hi $bw_t]} { set lo $hi }
        while {$lo > 20 && ![LoadOk $p $lo $bw_t]} { incr lo -1 }
        dict set p buf_r [list w 2.85 l [format %.1f [expr {$lo / 10.0}]]]
        foreach c $quantizer_corners {
            if {[dict get [buffer_op $c $p] v_out] < [dict get $p v_hold_min]} {
                return [list none "tail $tm, switch $sm: no load meets track_bandwidth and the hold window"]
            }
        }
        dict set p pre_r [list w 0.35 l [PreLoad $p]]
    }
    list ok $p
}

# Load body of K tenths of a um: bandwidth at ss_hot met?
proc ::sucsize::size::BwOk {p k bw_t} {
    dict set p buf_r [list w 2.85 l [format %.1f [expr {$k / 10.0}]]]
    expr {[dict get [front ss_hot $p] bw] >= $bw_t}
}

# size quantizer: the whole chain in signal order. Returns {p figures}
# where p holds every device size and figures the per-corner evaluation.
proc ::sucsize::size::quantizer {targets_file} {
    variable quantizer_corners
    set T [read_targets $targets_file]
    set p [dict remove $T {*}[dict keys $T why:*]]
    set rows [row_targets [dict get $p margin]]
    set bw_t [si $rows track_bandwidth]
    set i_t [si $rows supply_current]
    set off_t [si $rows offset_sigma]
    set td_t [si $rows decision_time]
    set noise_t [si $rows input_noise]
    # the excess-loop-delay bound (thesis section 5.2, equation 5-10) at
    # the highest IF must not ask for more than the row's target
    set bw_eq [dict get [trackhold_bound -f [dict get $p f_if_max] -c 1e-12 -theta [dict get $p theta]] bw_hz]
    set bw_t [expr {max($bw_t, $bw_eq)}]
    # the widest finger of the tables' W axis for the wide devices (the bias
    # mirror and the buffer): every finger is a device of the extracted
    # netlist, and their count sets the sign-off's cost a cycle
    # (doc/budget.md); the width must be on the axis of every device type
    set wide {}
    foreach dev {pfet_01v8_lvt nfet_01v8} {
        set ax [widths $dev tt]
        set wide [expr {$wide eq "" ? [lindex $ax end] : min($wide, [lindex $ax end])}]
    }
    dict set p wide $wide
    # fixed choices (each named in the sizes file): the reference diode
    # (i_ref in one finger), the preamplifier tail (twice i_ref),
    # minimum-size reset and inverters
    dict set p bias [list w $wide l 0.5 m 1]
    dict set p pre_tail [list w $wide l 0.5 m 2]
    dict set p hold_c {w 2 l 2}
    dict set p rst {w 1 l 0.35 m 1}
    dict set p inv1_p {w 2 l 0.35 m 1}
    dict set p inv1_n {w 1 l 0.35 m 1}
    # ---- the preamplifier's output common mode: from v_pre down to
    # v_pre_min in steps of v_pre_step, the highest at which a latch meets
    # every target, the decision time after the loop's largest input among
    # them (doc/sizing.md, section Recovery): A_p is gm/ID times the output
    # common mode, and the output pole R C falls with it
    variable pair_widths
    variable pre_candidates
    set off_corners [row_corners offset_sigma]
    dict set p v_pre_max [dict get $p v_pre]
    set p0 $p
    set vpre_tried {}
    set vpre_offset 0
    set vpre_late 0
    set chosen {}
    set n_vpre [expr {int(round(([dict get $p0 v_pre] - [dict get $p0 v_pre_min]) / [dict get $p0 v_pre_step])) + 1}]
    for {set iv 0} {$iv < $n_vpre} {incr iv} {
        set p $p0
        dict set p v_pre [expr {[dict get $p0 v_pre] - $iv * [dict get $p0 v_pre_step]}]
        # ---- buffer and track-and-hold (R4: first in the signal order), with
        # the preamplifier pair whose gate loads the hold node
        set fits {}
        set tried {}
        foreach pre $pre_candidates {
            lassign $pre prm prl
            foreach pw $pair_widths {
                set pm [expr {int(round($pw / double($wide)))}]
                dict set p pre_pair [list w 2 l $prl m $prm]
                set got [BufferCandidate $p $pm $bw_t $i_t]
                if {[lindex $got 0] eq "none"} {
                    lappend tried "preamp $prm x 2/$prl, pair $pm: [lindex $got 1]"
                    continue
                }
                set cand [lindex $got 1]
                # the preamplifier pair saturated at every corner: where its VSD
                # collapses (the lvt threshold is lowest at ff_hot, so its source
                # sits lowest over the hold node) its gain falls, and with it
                # what divides the latch's offset on its way to the input
                set sat [pre_unsaturated $cand $quantizer_corners]
                if {$sat ne ""} {
                    lappend tried [format "preamp %d x 2/%s, pair %d: the preamplifier pair leaves saturation at %s (gm/gds %.1f, VSD %.3f V)" \
                        $prm $prl $pm {*}$sat]
                    continue
                }
                # offset at the row's corners, with the latch as the first cut has it
                dict set cand lat_tail {w 2 l 0.35 m 8}
                dict set cand lat_in {w 2 l 0.35 m 4}
                dict set cand lat_p {w 2 l 0.35 m 2}
                dict set cand lat_n {w 1 l 0.35 m 2}
                set offs {}
                foreach c $off_corners {
                    dict set offs $c [offset_at $c $cand]
                }
                set off [tcl::mathfunc::max {*}[dict values $offs]]
                lappend tried [format "preamp %d x 2/%s, pair %d, tail %d, switch %d, load l %s um, preamp load l %s um: offset %.2f mV at %s" \
                    $prm $prl $pm [dict get $cand buf_tail m] [dict get $cand sw m] [dict get $cand buf_r l] \
                    [dict get $cand pre_r l] [expr {$off * 1e3}] [worst_key $offs]]
                lappend fits [list $off $cand $offs]
            }
        }
        # The least offset of the candidates that keep the bandwidth and current
        # targets, with the first cut's latch. The latch below is held to the
        # offset target where that candidate reaches it; else to what it
        # reaches, and to the row's limit where even that is past the limit (a
        # larger latch may still bring it within); the shortfall is written down.
        set best [least $fits]
        set off_lim [si $rows offset_sigma limit]
        set shortfalls {}
        if {$best eq ""} {
            Unmet offset_sigma "no buffer keeps the bandwidth and current targets with its preamplifier saturated: [join $tried {; }]"
        }
        set off_goal [offset_goal [lindex $best 0] $off_t $off_lim]
        if {[lindex $best 0] > $off_t} {
            dict lappend shortfalls offset_sigma [format "target %.2f mV out of reach of every buffer candidate that keeps the bandwidth and current targets, with the first cut's latch: least %.3f mV at %s; the latch is held to %.3f mV" \
                [expr {$off_t*1e3}] [expr {[lindex $best 0]*1e3}] [worst_key [lindex $best 2]] [expr {$off_goal*1e3}]]
        }
        # the latch search screens the offset at the row's corners, worst first
        set screen [lmap {c v} [lsort -stride 2 -index 1 -real -decreasing [lindex $best 2]] { set c }]
        set p [lindex $best 1]
        # the output common mode first: with the first cut's latch (input
        # pair 4 fingers, as most candidates'; tail 8 fingers, which charges
        # the latch nodes early and so leaves more than a slower latch), less
        # than the 1 mV overdrive is left of the loop's largest input when
        # the latch regenerates, at every corner, slow corners first; the
        # latch step below then holds each candidate to the decision time
        # with what is left
        set late {}
        set most {}
        foreach c [lsort -command SlowFirst $quantizer_corners] {
            if {[catch {dict get [evaluate $c $p] resid} r opts]} {
                if {[dict get $opts -errorcode] ne {SUCSIZE SIZE charge}} { return -options $opts $r }
                set late [list $c ""]
                break
            }
            if {$r >= 1e-3} { set late [list $c $r]; break }
            if {$most eq "" || $r > [lindex $most 1]} { set most [list $c $r] }
        }
        if {$late ne ""} {
            lappend vpre_tried [expr {[lindex $late 1] eq "" ?
                [format "v_pre %.2f V: the first cut's latch has no stack solution at %s" [dict get $p v_pre] [lindex $late 0]] :
                [format "v_pre %.2f V: %.2f mV (referred to the input) of the loop's largest input left at %s when the first cut's latch regenerates" \
                    [dict get $p v_pre] [expr {[lindex $late 1]*1e3}] [lindex $late 0]]}]
            incr vpre_late
            continue
        }
        # ---- latch: the smallest (least gate width: least clock load and
        # kickback) that meets the decision-time target at every corner, from a
        # candidate list that reaches past the target on the small side
        # (the predicted decision time is held to the target with the latch
        # model's largest under-prediction, td_model_err, on top)
        set latches [latch_candidates]
        set latch_tried {}
        set chosen {}
        foreach lat $latches {
            set q [dict merge $p $lat]
            # the offset first, at the row's corners from the operating points
            # alone (the decision time's solve is the slow part)
            set bad {}
            foreach c $screen {
                set o [offset_at $c $q]
                if {$o > $off_goal * (1 + 1e-9)} { set bad [list $c $o]; break }
            }
            if {$bad ne ""} {
                lappend latch_tried [format "%s: offset %.2f mV at %s" [latch_name $lat] [expr {[lindex $bad 1]*1e3}] [lindex $bad 0]]
                continue
            }
            set figs {}
            set ok 1
            set opts {}
            set why {}
            # the slow corners first: most candidates fail there
            foreach c [lsort -command SlowFirst $quantizer_corners] {
                if {[catch {evaluate $c $q} e opts]} {
                    if {[dict get $opts -errorcode] ne {SUCSIZE SIZE charge}} { return -options $opts $e }
                    set ok 0
                    set why "$e"
                    break
                }
                dict set figs $c $e
                # the decision after the loop's largest input of the other sign:
                # the latch's input pair loads the preamplifier's output, and
                # its charging time is part of the recovery
                if {[dict get $e resid] >= 1e-3} {
                    set ok 0
                    set why [format "%s: decided wrong after the loop's largest input (residual %.2f mV)" $c [expr {[dict get $e resid]*1e3}]]
                    break
                }
                if {![td_meets [dict get $e t_d] [dict get $p td_model_err] $td_t]} {
                    set ok 0
                    set why [format "%s %.3f ns" $c [expr {[dict get $e t_d]*1e9}]]
                    break
                }
            }
            # the latch's own noise term (latch_noise_in), too slow to take for
            # every candidate: for the one that passed, at every corner; a
            # stack with no solution on its way up is no design
            if {$ok} {
                set lns {}
                foreach c $quantizer_corners {
                    if {[catch {latch_noise_in $c $q [dict get $figs $c]} ln opts]} {
                        if {[dict get $opts -errorcode] ne {SUCSIZE SIZE charge}} { return -options $opts $ln }
                        set ok 0
                        set why "latch noise: $ln"
                        break
                    }
                    dict set lns $c $ln
                }
            }
            if {$ok} { set chosen $q; break }
            lappend latch_tried "[latch_name $lat]: $why"
        }
        if {$chosen ne ""} { lappend latch_tried "[latch_name $lat]: chosen" }
        if {$chosen eq ""} {
            # what stopped each candidate, counted for the message
            set why [dict create offset 0 "decision time" 0 "recovery" 0 "no stack solution" 0]
            foreach t $latch_tried {
                switch -glob -- $t {
                    "*: offset *" { dict incr why offset }
                    "*decided wrong after*" { dict incr why "recovery" }
                    "*no stack current*" { dict incr why "no stack solution" }
                    default { dict incr why "decision time" }
                }
            }
            set counts [join [lmap {k n} $why { list $n $k }] ", "]
            if {[dict get $why offset] == [llength $latches]} {
                lappend vpre_tried [format "v_pre %.2f V: no latch of %d candidates brings the offset within %.2f mV at every corner of the row" \
                    [dict get $p v_pre] [llength $latches] [expr {$off_goal*1e3}]]
                incr vpre_offset
            } else {
                lappend vpre_tried [format "v_pre %.2f V: no latch of %d candidates decides within %.2f ns at every corner, after the loop's largest input, with the offset within %.2f mV (stopped by: %s)" \
                    [dict get $p v_pre] [llength $latches] [expr {$td_t*1e9}] [expr {$off_goal*1e3}] $counts]
            }
            continue
        }
        lappend vpre_tried [format "v_pre %.2f V: chosen (%.2f mV left at %s when the first cut's latch regenerates, the most of the corners)" \
        [dict get $p v_pre] [expr {[lindex $most 1]*1e3}] [lindex $most 0]]
        break
    }
    if {$chosen eq ""} {
        # offset_sigma where every output common mode at which the
        # preamplifier recovers in time found no latch within the offset
        if {$vpre_offset > 0 && $vpre_offset == $n_vpre - $vpre_late} {
            Unmet offset_sigma [join $vpre_tried "; "]
        }
        Unmet decision_time [join $vpre_tried "; "]
    }
    set p $chosen
    set figs [dict create {*}[concat {*}[lmap c $quantizer_corners { list $c [dict get $figs $c] }]]]
    # ---- every row at every corner; the noise with the latch's own term
    # (latch_noise_in, taken above for the chosen latch and chosen by no
    # rule)
    dict for {c e} $figs {
        set ln [dict get $lns $c]
        lassign [dict get $e noise_parts] - v_ktc - v_buf - v_pre_n
        lassign [noise_in $v_ktc $v_buf $v_pre_n [dict get $ln v]] v_noise
        dict set e noise $v_noise
        dict set e noise_parts [list ktc $v_ktc buffer $v_buf preamp $v_pre_n latch [dict get $ln v]]
        dict set e latch_noise $ln
        dict set figs $c $e
        foreach {row fig scale unit} {track_bandwidth bw 1e-9 GHz supply_current i_total 1e3 mA
                                     input_noise noise 1e3 mV offset_sigma offset 1e3 mV} {
            if {$row eq "offset_sigma" && $c ni $off_corners} continue
            set v [dict get $e $fig]
            set sense [dict get $rows $row sense]
            set past_t [expr {$sense eq "max" ? $v > [si $rows $row] * (1 + 1e-9) : $v < [si $rows $row] * (1 - 1e-9)}]
            set past_l [expr {$sense eq "max" ? $v > [si $rows $row limit] : $v < [si $rows $row limit]}]
            if {$past_l} { Unmet $row [format "%.3f %s at %s, past the row's limit" [expr {$v * $scale}] $unit $c] }
            if {$past_t && !($row eq "offset_sigma" && [dict exists $shortfalls offset_sigma])} {
                dict lappend shortfalls $row [format "%.3f %s at %s (target %.3f %s)" [expr {$v * $scale}] $unit $c \
                    [dict get $rows $row target] $unit]
            }
        }
        # design review R5: at twice the load (the buffer_r_double fault)
        # the pair stays saturated, so the fault lowers the bandwidth
        set r2 [buffer_op $c $p 2.0]
        dict set figs $c pair_gmgds_2r [dict get $r2 gmgds_pair]
        if {[dict get $r2 gmgds_pair] < [dict get $p gmgds_sat]} {
            Unmet track_bandwidth [format "at 2 R the buffer pair leaves saturation (gm/gds %.1f at %s), so a doubled load would not lower the bandwidth (design review R5)" [dict get $r2 gmgds_pair] $c]
        }
        # printed beside the intact latch, chosen by nothing: the decision
        # time with the cross-coupled pairs at half their finger width (the
        # specification's fault latch_half_width)
        dict set figs $c t_d_half [half_latch_time $c $p]
    }
    list $p $figs $rows [concat $tried [list "" "latch candidates, smallest first (the first that fails, where):"] \
        $latch_tried [list "" "preamplifier output common modes, highest first:"] $vpre_tried] $shortfalls
}

# Decision time (s) on the 1 mV overdrive less RESID (V, what is left of the
# last input, of the other sign, when the latch regenerates): the latch's
# T0 and TAU, V_SWING and the gain A_TOTAL to the latch as decision_time
# takes them. Inf where RESID takes the whole overdrive: the decision is
# wrong, and no time meets a target.
proc ::sucsize::size::td_recovered {t0 tau v_swing a_total resid} {
    if {![string is double -strict $resid] || $resid < 0} {
        return -code error -errorcode {SUCSIZE SIZE recovery} \
            "decision after recovery: the residual is \"$resid\"; it must be a number of at least zero"
    }
    if {$resid >= 1e-3} { return Inf }
    decision_time $t0 $tau $v_swing [expr {$a_total * (1.0 - $resid / 1e-3)}]
}

# Does a predicted decision time T_D meet the target TARGET (s) with the
# latch model's largest under-prediction ERR (a fraction) on top?
proc ::sucsize::size::td_meets {t_d err target} {
    expr {$t_d * (1 + $err) <= $target}
}

# Order of corners for the latch search: ss before the others, hot first.
proc ::sucsize::size::SlowFirst {a b} {
    set rank {ss_hot 0 ss_cold 1 sf 2 tt 3 fs 4 ff_hot 5 ff_cold 6}
    set ra [expr {[dict exists $rank $a] ? [dict get $rank $a] : 7}]
    set rb [expr {[dict exists $rank $b] ? [dict get $rank $b] : 7}]
    expr {$ra - $rb}
}

# Latch candidates, smallest first: every combination of tail fingers,
# input-pair fingers, cross-coupled PMOS and NMOS (finger widths from the
# tables' W axis; L 0.35 um, the cross-coupled NMOS at latch_nmos_l)
# ordered by total gate width (the tail's, both input devices', both
# cross-coupled pairs'), equal widths in the order generated. Each is a
# dict of lat_tail, lat_in, lat_p, lat_n.
proc ::sucsize::size::latch_candidates {} {
    variable latch_nmos_l
    set all {}
    set k 0
    foreach tm {2 4 6 8 12} {
        foreach im {2 4 6} {
            foreach pp {{1 1} {2 1} {2 2} {2 3}} {
                foreach nn {{0.42 1} {1 1} {1 2} {1 3}} {
                    lassign $pp pw pm
                    lassign $nn nw nm
                    set width [expr {2 * $tm + 2 * 2 * $im + 2 * $pw * $pm + 2 * $nw * $nm}]
                    lappend all [list $width [incr k] [dict create \
                        lat_tail [list w 2 l 0.35 m $tm] lat_in [list w 2 l 0.35 m $im] \
                        lat_p [list w $pw l 0.35 m $pm] lat_n [list w $nw l $latch_nmos_l m $nm]]]
                }
            }
        }
    }
    lmap c [lsort -real -index 0 [lsort -integer -index 1 $all]] { lindex $c 2 }
}

proc ::sucsize::size::latch_name {lat} {
    set out {}
    foreach {k n} {lat_tail tail lat_in input lat_p pmos lat_n nmos} {
        lappend out [format "%s %d x %s/%s" $n [dict get $lat $k m] [dict get $lat $k w] [dict get $lat $k l]]
    }
    join $out ", "
}

# Decision time (s) at corner NAME of design P with the finger width of the
# latch's cross-coupled PMOS and NMOS halved, as the tool predicts it; ""
# where half a finger is past the tables' W axis (no prediction).
proc ::sucsize::size::half_latch_time {name p} {
    foreach {k dev} {lat_p pfet_01v8_lvt lat_n nfet_01v8} {
        set w [expr {[dict get $p $k w] / 2.0}]
        if {$w < [lindex [widths $dev $name] 0]} { return "" }
        dict set p $k w $w
    }
    dict get [evaluate $name $p] t_d
}

# The sizes file entries of design P (every device of the quantizer's
# topology) with the equation and source of each, and the sizing intent
# at ss_hot and ff_cold (design review R9): what the sizing predicted of
# each biased device there, whole device.
proc ::sucsize::size::quantizer_sizes {p figs rows} {
    set th "thesis Undersampling bandpass modulator architectures, section 5.2"
    set f [dict get $figs ss_hot]
    set fc [dict get $figs ff_cold]
    # the offset row's worst corner
    set offs {}
    foreach c [row_corners offset_sigma] { dict set offs $c [dict get $figs $c offset] }
    set oc [worst_key $offs]
    set fo [dict get $figs $oc]
    set bwt [format %.2f [dict get $rows track_bandwidth target]]
    set it [format %.2f [dict get $rows supply_current target]]
    set ot [format %.2f [dict get $rows offset_sigma target]]
    set tdt [format %.2f [dict get $rows decision_time target]]
    set D {}
    proc Put {name model sz eq src} {
        upvar 1 D D
        dict set D $name [dict create model $model w [dict get $sz w] l [dict get $sz l] \
            m [expr {[dict exists $sz m] ? [dict get $sz m] : 1}] eq $eq src $src]
    }
    set b [dict get $p bias]
    Put xm_bias pfet_01v8_lvt $b [format "reference diode: %d finger(s) of %s/%s carry i_ref = %.0f uA, the widest table width (fewest extracted devices)" [dict get $b m] [dict get $b w] [dict get $b l] [expr {[dict get $p i_ref]*1e6}]] "quantizer targets (i_ref); tail fingers mirror it"
    Put xm_buf_tail pfet_01v8_lvt [dict get $p buf_tail] [format "most fingers with I_static + i_switching <= %s mA at ff_hot (tail current from the tables at its own VSD, buffer pair and tail solved together): %.3f mA" $it [expr {[dict get $figs ff_hot i_total]*1e3}]] "supply_current row less the 20 % margin (architecture section 4.2); design review R4"
    set pt [dict get $p pre_tail]
    Put xm_pre_tail pfet_01v8_lvt $pt [format "%d mirror fingers of the reference's size: %.0f uA for the preamplifier" [dict get $pt m] [expr {[dict get $p i_ref]*[dict get $pt m]/double([dict get $b m])*1e6}]] "$th, Figure 5-9"
    foreach s {a b} {
        Put xm_buf_$s pfet_01v8_lvt [dict get $p buf_pair] [format "pair fingers of the buffer candidates [join [lmap w $::sucsize::size::pair_widths {expr {int(round($w / double([dict get $p wide])))}}] {, }] with the lowest offset sigma at the offset row's corners, with the first cut's latch, that meets bandwidth and current; with the chosen latch %.2f mV at %s, the worst of those corners (target %s mV); A_b = gm (R || r_o) = %.2f at ss_hot, %.2f at %s" [expr {[dict get $fo offset]*1e3}] $oc $ot [dict get $f a_b] [dict get $fo a_b] $oc] "$th, Figure 5-7; design review R4, R5"
        Put xr_buf_$s res_high_po [dict get $p buf_r] [format "longest body with f3dB >= %s GHz at ss_hot (tau = R_out (C_buf + C_hold) + R_on C_hold: %.3f GHz) and the hold node between v_hold_min and v_hold_max at every corner (%.3f V at ss_hot, %.3f V at ff_cold)" $bwt [expr {[dict get $f bw]/1e9}] [dict get $f v_hold] [dict get $fc v_hold]] "track_bandwidth row with margin; passive tables at ss_hot and ff_cold (design review R8)"
        Put xm_sw_$s nfet_01v8 [dict get $p sw] [format "fewest fingers with R_on C_hold <= tau_target / 3 at ss_hot: R_on %.0f ohm, C_hold %.1f fF" [dict get $f trackhold r_on] [expr {[dict get $f trackhold c_hold]*1e15}]] "$th, equation 5-10"
        Put xm_swd_$s nfet_01v8 [dict get $p swd] "half the switch's finger width, the switch's count: takes back the channel charge the switch leaves on the hold node" "quantizer sizing notes (first cut), section Track-and-hold"
        Put xc_hold_$s cap_mim_m3_1 [dict get $p hold_c] [format "smallest MIM drawn: kT/C on the whole hold node (%.1f fF) is %.3f mV at the input at ss_hot, within the noise target" [expr {[dict get $f trackhold c_hold]*1e15}] [expr {[dict get $f ktc]*1e3}]] "input_noise row with margin"
        Put xm_pre_$s pfet_01v8_lvt [dict get $p pre_pair] [format "%d fingers of 2/%s, of the candidates [join [lmap c $::sucsize::size::pre_candidates {format {%d x 2/%s} {*}$c}] {, }], saturated at every corner (gm/gds %.1f at %s, the least): A_p = %.2f at ss_hot, %.2f at %s; its gate (%.1f fF with the Miller part) is in C_hold" [dict get $p pre_pair m] [dict get $p pre_pair l] {*}[PreLeast $figs] [dict get $f a_p] [dict get $fo a_p] $oc [expr {[dict get $f preamp gate]*1e15}]] "$th, Figure 5-9"
        Put xr_pre_$s res_high_po [dict get $p pre_r] [format "R = v_pre / (I_pre / 2) at tt: output common mode %.3f V, the highest of %.2f down to %.2f V in %.2f V steps at which a latch meets every target, with each decision right after the loop's largest input of the other sign (%.2f V); output pole %.0f ps and residual %.3f mV when the latch regenerates, at ss_hot" [dict get $figs tt v_pre] [dict get $p v_pre_max] [dict get $p v_pre_min] [dict get $p v_pre_step] [dict get $p v_in_max] [expr {[dict get $f tau_pre]*1e12}] [expr {[dict get $f resid]*1e3}]] "quantizer targets (v_pre, v_pre_min, v_in_max); passive tables at tt"
    }
    Put xm_lat_tail pfet_01v8_lvt [dict get $p lat_tail] [format "smallest latch (total gate width) of the candidate list with t_d = t_0 + tau ln(V_swing / (A_b A_p (1 mV - r))) <= %s ns at every corner, r what is left of the loop's largest input of the other sign when the latch regenerates (%.3f ns at ss_hot), and the offset within the latch's goal at the offset row's corners (%.2f mV at %s)" $tdt [expr {[dict get $f t_d]*1e9}] [expr {[dict get $fo offset]*1e3}] $oc] "architecture section 3.3 (latch); decision_time row with margin"
    foreach s {a b} {
        Put xm_lat_in$s pfet_01v8_lvt [dict get $p lat_in] [format "latch input pair: the latch's offset referred through A_b A_p (%.2f at %s) is %.2f mV" [expr {[dict get $fo a_b]*[dict get $fo a_p]}] $oc [expr {[dict get $fo offset_parts latch_pair]*1e3}]] "the same latch candidate"
        Put xm_lat_p$s pfet_01v8_lvt [dict get $p lat_p] [format "cross-coupled PMOS: gm of the balanced latch %.3f mS, C_node %.1f fF, tau %.1f ps at ss_hot" [expr {[dict get $f latch gm]*1e3}] [expr {[dict get $f latch_time c_node]*1e15}] [expr {[dict get $f latch_time tau]*1e12}]] "the same latch candidate"
        Put xm_lat_n$s nfet_01v8 [dict get $p lat_n] "cross-coupled NMOS: the same latch candidate" "the same latch candidate"
    }
    foreach n {xa xb la lb} {
        Put xm_rst_$n nfet_01v8 [dict get $p rst] "one minimum finger: pulls its node to vss within the 0.1 ns after lat falls" "quantizer sizing notes (first cut), section Latch"
    }
    foreach s {a b} {
        Put xm_o${s}1_p pfet_01v8_lvt [dict get $p inv1_p] "first output inverter, one finger: the latch node's load" "quantizer sizing notes (first cut), section Latch"
        Put xm_o${s}1_n nfet_01v8 [dict get $p inv1_n] "first output inverter, one finger" "quantizer sizing notes (first cut), section Latch"
        Put xm_o${s}2_p pfet_01v8_lvt {w 2 l 0.35 m 2} "second output inverter, two fingers: drives the 10 fF output load" "quantizer datasheet (pins: 10 fF load)"
        Put xm_o${s}2_n nfet_01v8 {w 1 l 0.35 m 2} "second output inverter, two fingers" "quantizer datasheet (pins: 10 fF load)"
    }
    set lb [expr {max(1, [dict get $p lat_tail m] / 2)}]
    Put xm_latb_p pfet_01v8_lvt [list w 2 l 0.35 m $lb] "lat_b inverter: half the latch tail's fingers (the first cut's ratio, 4 for 8)" "quantizer sizing notes (first cut), section Latch"
    Put xm_latb_n nfet_01v8 [list w 1 l 0.35 m $lb] "lat_b inverter, NMOS half" "the same"
    foreach {n pm} {trkb 1 trkd 2 trkx 1} {
        Put xm_${n}_p pfet_01v8_lvt [list w 2 l 0.35 m $pm] "track-phase buffer, as the first cut" "quantizer sizing notes (first cut)"
        Put xm_${n}_n nfet_01v8 [list w 1 l 0.35 m $pm] "track-phase buffer, as the first cut" "quantizer sizing notes (first cut)"
    }
    rename Put {}
    # intent: track phase at ss_hot and ff_cold
    set I {}
    foreach c {ss_hot ff_cold} {
        set e [dict get $figs $c]
        set bp [dict get $e buffer pair]
        lappend I [dict create device xm_buf_a corner $c phase track id [G [dict get $bp id]] gm [G [dict get $bp gm]]]
        lappend I [dict create device xm_buf_tail corner $c phase track id [G [dict get $e buffer i_tail]]]
        set pp [dict get $e preamp pair]
        lappend I [dict create device xm_pre_a corner $c phase track id [G [dict get $pp id]] gm [G [dict get $pp gm]]]
        lappend I [dict create device xm_sw_a corner $c phase track gds [G [dict get $e trackhold switch gds]]]
        lappend I [dict create device xm_lat_na corner $c phase decide id [G [dict get $e latch n id]] gm [G [dict get $e latch n gm]]]
        lappend I [dict create device xm_lat_pa corner $c phase decide id [G [dict get $e latch p id]] gm [G [dict get $e latch p gm]]]
    }
    dict create devices $D intent $I
}

proc ::sucsize::size::G {x} { format %.4g $x }

# {gm/gds corner} of the preamplifier pair at the corner of FIGS (a dict
# corner -> evaluate's figures) where its gm/gds is least.
proc ::sucsize::size::PreLeast {figs} {
    set best {}
    dict for {c e} $figs {
        set g [dict get $e preamp gmgds_pair]
        if {$best eq "" || $g < [lindex $best 0]} { set best [list $g $c] }
    }
    return $best
}

# Text report of a sizing: targets, per-corner figures, candidates tried.
proc ::sucsize::size::quantizer_report {p figs rows tried shortfalls} {
    set out {}
    lappend out "sucsize size quantizer: predicted figures (tables, passive tables, targets file)" ""
    lappend out [format "%-16s %-6s %9s %9s" row sense limit target]
    dict for {r d} $rows {
        lappend out [format "%-16s %-6s %9s %9.3f %s" $r [dict get $d sense] [dict get $d limit] [dict get $d target] [dict get $d unit]]
    }
    lappend out "" "kickback is not predicted by the tool: the cycle bench measures it (signoff)."
    lappend out "" "targets not met (every row's limit is met):"
    if {![dict size $shortfalls]} { lappend out "  none" }
    dict for {r t} $shortfalls { lappend out "  $r: [join $t {; }]" }
    lappend out "" [format "%-8s %8s %8s %8s %8s %8s %8s %8s %7s %7s %6s %6s %7s %7s %8s" corner f3dB_GHz t_d_ns t_d_1mV t_d_half I_mA off_mV noise_mV v_hold v_pre A_b A_p tau_pre tau_h gmgds_2R]
    dict for {c e} $figs {
        set th [dict get $e t_d_half]
        lappend out [format "%-8s %8.3f %8.3f %8.3f %8s %8.3f %8.3f %8.3f %7.3f %7.3f %6.2f %6.2f %5.0fps %5.0fps %8.1f" $c \
            [expr {[dict get $e bw]/1e9}] [expr {[dict get $e t_d]*1e9}] [expr {[dict get $e t_d_settled]*1e9}] \
            [expr {$th eq "" ? "outside" : [format %.3f [expr {$th*1e9}]]}] [expr {[dict get $e i_total]*1e3}] \
            [expr {[dict get $e offset]*1e3}] [expr {[dict get $e noise]*1e3}] [dict get $e v_hold] \
            [dict get $e v_pre] [dict get $e a_b] [dict get $e a_p] [expr {[dict get $e tau_pre]*1e12}] \
            [expr {([dict get $e tau_pin] + [dict get $e tau_tr])*1e12}] [dict get $e pair_gmgds_2r]]
    }
    lappend out "t_d_ns: the decision on 1 mV right after the loop's largest input of the other sign, the" \
        "preamplifier's residual taken from the overdrive; t_d_1mV: on 1 mV with nothing left of the last" \
        "input; tau_pre: the preamplifier's output pole; tau_h: the input side's, the source" \
        "resistance into the buffer's gate plus the track pole (doc/sizing.md, section Recovery)." \
        "t_d_half: the decision time predicted with the latch's cross-coupled pairs at half their" \
        "finger width (the fault latch_half_width); printed only, it chooses nothing; 'outside' where" \
        "half a finger is past the tables' W axis."
    # noise_mV = sqrt(kT/C^2 + buffer^2 + preamplifier^2 + latch^2), each at the input:
    # kT/C = sqrt(2 k T / C_hold) / A_b; buffer = sqrt(2 4kT (gamma/gm +
    # 1/(gm^2 R)) pi/2 f3dB); preamplifier = sqrt(2 kT/C_load (R_out/R +
    # gamma gm R_out)) / (A_b A_p), C_load = tau_pre / R_out
    # latch = sqrt(2 k T / C_node) / (A_b A_p G_L), G_L the integral of the
    # input pair's gm / I while the latch nodes rise to 0.8 V_m
    # (latch_noise_in)
    lappend out "" "noise parts at each corner (mV at the input): kT/C, buffer, preamplifier, latch; noise_mV is their root-sum-square;" \
        "sigma_l (mV) the latch nodes' kT/C, G_L the latch's gain where it acts"
    lappend out [format "%-8s %8s %8s %8s %8s %8s %8s %6s" corner kT/C buffer preamp latch noise_mV sigma_l G_L]
    dict for {c e} $figs {
        lappend out [format "%-8s %8.4f %8.4f %8.4f %8.4f %8.4f %8.4f %6.2f" $c {*}[lmap {k v} [dict get $e noise_parts] { expr {$v*1e3} }] \
            [expr {[dict get $e noise]*1e3}] [expr {[dict get $e latch_noise sigma_l]*1e3}] [dict get $e latch_noise g_l]]
    }
    lappend out "" "offset parts at the offset row's corners (mV, referred to the input, times offset_model_k):"
    set cs [row_corners offset_sigma]
    lappend out [format "  %-14s[string repeat { %8s} [llength $cs]]" part {*}$cs]
    foreach k [dict keys [dict get $figs [lindex $cs 0] offset_parts]] {
        lappend out [format "  %-14s[string repeat { %8.3f} [llength $cs]]" $k {*}[lmap c $cs { expr {[dict get $figs $c offset_parts $k]*1e3} }]]
    }
    lappend out "" "buffer candidates:" {*}[lmap t $tried {
        expr {$t eq "" || [string match "latch candidates*" $t] ? $t : "  $t"}
    }]
    join $out \n
}

# sucsize size quantizer [-targets F] [-tables D] [-out F] [-report F]
proc ::sucsize::size::main {argv} {
    variable tables
    set argv [lassign $argv what]
    if {$what eq "loop"} { return [::sucsize::size::loop::main $argv] }
    if {$what ne "quantizer"} {
        return -code error -errorcode {SUCSIZE ARG what} "size: unknown block \"$what\"; this tool sizes: quantizer, loop (the loop study)"
    }
    set o [dict create -targets designs/quantizer/targets.tcl -tables build/tables \
        -out build/size/sizes.tcl -report build/size/report.txt -limits {}]
    if {[llength $argv] % 2} { return -code error -errorcode {SUCSIZE ARG opts} "size quantizer: options come in pairs: $argv" }
    foreach {k v} $argv {
        if {![dict exists $o $k]} {
            return -code error -errorcode {SUCSIZE ARG opts} "size quantizer: unknown option \"$k\"; expected [join [dict keys $o] {, }]"
        }
        dict set o $k $v
    }
    set tables [dict get $o -tables]
    variable limits [dict get $o -limits]
    if {![file isdirectory $tables]} {
        return -code error -errorcode {SUCSIZE SIZE tables} "size quantizer: no tables at $tables (make tables)"
    }
    lassign [quantizer [dict get $o -targets]] p figs rows tried shortfalls
    set sizes [quantizer_sizes $p $figs $rows]
    set missed {}
    dict for {r t} $shortfalls { lappend missed "  $r: [join $t {; }]" }
    if {![llength $missed]} { set missed {"  none"} }
    file mkdir [file dirname [dict get $o -out]]
    ::sucsize::sizes::write [dict get $o -out] [join {
        "Quantizer device sizes: GENERATED by `sucsize size quantizer` (lib/sucsize/size/*.tcl)"
        "from the locked specification (signoff/quantizer.limits.toml), the margins and"
        "choices of designs/quantizer/targets.tcl and the tables that `make tables` builds."
        "Do not edit: `make sizes` writes build/size/sizes.tcl and signoff's rebuilt check"
        "fails when this committed copy differs. The schematic writer (sucsize netlist) and"
        "the layout generator read it; nothing else holds a size."
        ""
        "device NAME MODEL w W l L m M: finger width and length in um, M fingers;"
        "eq: the equation or rule that set the size; src: where it comes from."
        "intent: what the sizing predicted of the device at that corner and clock phase"
        "(whole device; id in A, gm and gds in S), gated by `sucsize check tool`."
        ""
        "Design targets that the sizing could not reach (each row's limit is met):"} \n]\n[join $missed \n] $sizes
    set report [quantizer_report $p $figs $rows $tried $shortfalls]
    file mkdir [file dirname [dict get $o -report]]
    set fh [open [dict get $o -report] w]
    puts $fh $report
    close $fh
    return $report
}
