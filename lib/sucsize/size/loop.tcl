# The loop study: the OTA's requirements from the fs/4 loop
# (`sucsize size loop`; doc/loop.md, section Loop study).
#
# The modulator is the conference paper's first architecture (Analysis and
# design of a 4th order bandpass sigma delta modulator for GSM, section
# 2.2): NTF = (1 + z^-2)^2, STF = -z^-2. Each resonator is the delay-based
# one of its section 3 (Figure 5): two SC delay cells in a loop, a and r.
# With the states scaled (r1 by k1, r2 by k2; FS units, one DAC level):
#   a1[m] = -(r1[m-1] + k1 x[m-1] - k1 y[m-1])          r1[m] = a1[m-1]
#   a2[m] = -(r2[m-1] + (k2/k1) r1[m-1] + k2 x[m-1] - 2 k2 y[m-1])
#                                                        r2[m] = a2[m-1]
#   y[m]  = +1 when the quantizer decides r2[m] > 0, else -1
# which, unscaled, are the loop bench's equations (doc/loop.md, section Loop
# equations and coefficients).
#
# The delay cell (the paper's Figure 6, -C1/C2 z^-1), as this model takes
# it: C2 is reset while lat is high, and the output settles FROM ZERO in the
# transfer window while trk is high; the input capacitors are doubled (one
# pair samples while trk is high, the other transfers the sample of the
# cycle before), so that one OTA gives a whole cycle of delay; the DAC's
# capacitors take +-dac_fs in the transfer phase, so y[m-1], captured 0.4 ns
# before the window opens, enters without a further delay. So
#   - the OTA's finite DC gain A is a static gain error of the cell,
#     1 / (1 + 1/(A beta)), with no memory of the last output;
#   - linear settling from zero leaves the fraction exp(-T/tau) of the step,
#     tau = 1 / (2 pi f_c), f_c = beta GBW the loop gain's crossover: also a
#     gain error, the same for every cell;
#   - the step that slews is the whole output value, not the change from
#     the last cycle (both are recorded: a cell that settled from its last
#     value would slew on the second);
#   - the output clips at the swing.
# The quantizer decides on r2 with an offset, input noise, hysteresis, and a
# latch whose decision time exceeds the DAC's capture (t_capture - t_lat_rise
# after lat rises) for inputs under u_late: such a capture gives -1 (both
# outputs low), as in the loop bench.
package require Tcl 8.6

namespace eval ::sucsize::size::loop {
    # the names the requirements file must give, each with its unit
    variable keys {
        fs Hz osr 1 osr_context 1 ntf_order 1 tone_amp FS dac_fs V scale_r1 1 scale_r2 1
        t_trk_rise s t_trk_fall s t_lat_rise s t_capture s t_lat_fall s t_edge s
        loss_db dB share_ktc % share_q_offset % share_q_noise % share_q_delay %
        share_gain % share_settling % share_slew % share_swing %
        ota_noise_part 1 cp_in_frac 1 cp_out_frac 1 c_quantizer F swing_margin 1
        slew_fraction 1 pm_min deg temp_k K q_hysteresis V q_tau_regen s
        ota_gmid 1/V ota_fold_ratio 1 n 1 tone_bin_offset 1 records 1 start 1 seed 1
    }
    # the shares, in the order the report lists them
    variable shares {ktc q_offset q_noise q_delay gain settling slew swing}
    # how far the shares' sum may lie from 10^(loss/10) - 1, in % of noise power
    variable share_tol 0.01
    # Boltzmann's constant, J/K
    variable k_boltzmann 1.380649e-23
    # points of the band integrals (midpoint rule across the band)
    variable band_points 2000
    # grid steps of the requirements: DC gain dB, crossover Hz, slew V/s,
    # capacitance F
    variable step_gain 1.0
    variable step_fc 10e6
    variable step_sr 10e6
    variable step_cap 10e-15
}

proc ::sucsize::size::loop::Arg {msg} {
    return -level 2 -code error -errorcode {SUCSIZE ARG loop} $msg
}

# ---- the requirements file ----------------------------------------------

# FILE as a dict NAME -> value, and why:NAME, unit:NAME. A file that is
# missing or does not run in the safe interpreter, a name given twice, a
# name the study does not know, a name missing, a value that is no number,
# a unit that is not the name's, or shares that do not add up to the
# allowed loss: an error (SUCSIZE ARG, exit 2) that names the file and the
# name.
proc ::sucsize::size::loop::read_requirements {file} {
    variable keys
    variable shares
    variable share_tol
    if {![file isfile $file] || ![file readable $file]} {
        Arg "loop requirements file $file cannot be read"
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    variable Req [dict create]
    lassign [::sucsize::sizes::safe_eval $text [list require [list ::sucsize::size::loop::Require $file]]] code msg opts
    if {$code} {
        if {[lrange [dict get $opts -errorcode] 0 1] eq {SUCSIZE ARG}} { Arg $msg }
        Arg "$file: $msg"
    }
    set req $Req
    foreach {name unit} $keys {
        if {![dict exists $req $name]} { Arg "$file: requirement $name is missing" }
        if {[dict get $req unit:$name] ne $unit} {
            Arg "$file: requirement $name is in [dict get $req unit:$name]; the study takes it in $unit"
        }
    }
    if {[dict get $req ntf_order] != 2} {
        Arg "$file: requirement ntf_order is [dict get $req ntf_order]; the study models NTF = (1 + z^-2)^2 only"
    }
    foreach name {n records start tone_bin_offset seed} {
        set v [dict get $req $name]
        if {$v != int($v)} { Arg "$file: requirement $name \"$v\" is not a whole number" }
        dict set req $name [expr {int($v)}]
    }
    set prev {}
    foreach name {t_trk_rise t_trk_fall t_lat_rise t_capture t_lat_fall} {
        if {$prev ne "" && [dict get $req $name] <= [dict get $req $prev]} {
            Arg "$file: the phase table is out of order: $name ([dict get $req $name] s) is not after $prev ([dict get $req $prev] s)"
        }
        set prev $name
    }
    if {[dict get $req t_lat_fall] >= [dict get $req t_trk_rise] + 1.0 / [dict get $req fs]} {
        Arg "$file: the phase table is out of order: t_lat_fall is not before the next trk rise"
    }
    if {[dict get $req t_edge] < 0 || [dict get $req t_edge] >= [dict get $req t_trk_fall] - [dict get $req t_trk_rise]} {
        Arg "$file: requirement t_edge leaves no transfer window"
    }
    set n [dict get $req n]
    if {$n < 256 || ($n & ($n - 1))} { Arg "$file: requirement n $n is not a power of two of 256 or more" }
    if {[dict get $req records] < 1} { Arg "$file: requirement records must be 1 or more" }
    set k [expr {$n / 4 + [dict get $req tone_bin_offset]}]
    if {$k % 2 == 0} { Arg "$file: the tone bin n/4 + tone_bin_offset = $k is even; a coherent tone needs an odd bin" }
    if {abs([dict get $req tone_bin_offset]) + 2 > $n / (4 * [dict get $req osr])} {
        Arg "$file: the tone's main lobe (bin $k +- 2) lies outside the band fs/4 +- fs/(4 osr)"
    }
    set sum 0.0
    foreach s $shares { set sum [expr {$sum + [dict get $req share_$s]}] }
    set want [expr {100.0 * (pow(10.0, [dict get $req loss_db] / 10.0) - 1.0)}]
    if {abs($sum - $want) > $share_tol} {
        Arg [format "%s: the shares add up to %.3f %% of the ideal loop's noise power; the allowed loss of %g dB is %.3f %%: they must add up to it (within %g %%)" \
            $file $sum [dict get $req loss_db] $want $share_tol]
    }
    return $req
}

proc ::sucsize::size::loop::Require {file args} {
    variable keys
    variable Req
    if {[llength $args] != 4} { Arg "$file: require takes NAME VALUE UNIT WHY, got: $args" }
    lassign $args name value unit why
    if {![dict exists $keys $name]} {
        Arg "$file: unknown requirement $name; the study knows [join [dict keys $keys] {, }]"
    }
    if {![regexp {^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$} $value]} {
        Arg "$file: requirement $name: \"$value\" is not a number"
    }
    if {[dict exists $Req $name]} { Arg "$file: requirement $name is given twice" }
    dict set Req $name $value
    dict set Req unit:$name $unit
    dict set Req why:$name $why
    return
}

# ---- derived quantities ---------------------------------------------------

# The cells' capacitor ratios: each input capacitor against the cell's C2,
# by its input (the DAC's counted as one input), from the scales k1, k2.
proc ::sucsize::size::loop::coefficients {req} {
    set k1 [dict get $req scale_r1]
    set k2 [dict get $req scale_r2]
    dict create \
        a1 [dict create r1 1.0 x $k1 y $k1] \
        r1 [dict create a1 1.0] \
        a2 [dict create r2 1.0 r1 [expr {$k2 / $k1}] x $k2 y [expr {2.0 * $k2}]] \
        r2 [dict create a2 1.0]
}

# The resonator (1 or 2) of CELL and its scale.
proc ::sucsize::size::loop::scale_of {req cell} {
    dict get $req scale_r[string index $cell 1]
}

# Sum of the input capacitors of CELL against its C2.
proc ::sucsize::size::loop::csum {req cell} {
    set s 0.0
    foreach c [dict values [dict get [coefficients $req] $cell]] { set s [expr {$s + $c}] }
    return $s
}

# Feedback factor of CELL while it transfers: C2 against everything at the
# summing node (C2, the input capacitors and the parasitic allowance).
proc ::sucsize::size::loop::beta {req cell} {
    set s [csum $req $cell]
    expr {1.0 / (1.0 + (1.0 + [dict get $req cp_in_frac]) * $s)}
}

# The transfer window (s): trk's high time less the edges.
proc ::sucsize::size::loop::window {req} {
    expr {[dict get $req t_trk_fall] - [dict get $req t_trk_rise] - [dict get $req t_edge]}
}

# The quantizer input (V) under which its decision comes after the capture:
# the decision_time row's limit holds at 1 mV, and each tau_regen more of
# decision time divides the input by e.
proc ::sucsize::size::loop::u_late {req t_dec_max} {
    set spare [expr {[dict get $req t_capture] - [dict get $req t_lat_rise] - $t_dec_max}]
    expr {1e-3 * exp(-$spare / [dict get $req q_tau_regen])}
}

# Tone bin of the study's records.
proc ::sucsize::size::loop::tone_bin {req} {
    expr {[dict get $req n] / 4 + [dict get $req tone_bin_offset]}
}

# ---- the behavioural model --------------------------------------------------

# One gaussian sample (Box-Muller on Tcl's seeded rand()).
proc ::sucsize::size::loop::Gauss {} {
    set u [expr {rand()}]
    while {$u <= 0.0} { set u [expr {rand()}] }
    expr {sqrt(-2.0 * log($u)) * cos(6.283185307179586 * rand())}
}

# The ideal parameters of one record: a dict that simulate takes.
#   n start k amp phase: decisions, start-up cycles, tone bin, amplitude
#     (FS), phase (rad) of the tone at the first recorded decision;
#   k1 k2: the state scales;
#   seed: for every noise source of the record;
#   cell: per cell a dict with g (static gain), e_lin (the linear residue
#     exp(-T/tau) of a step that does not slew), sr_t (the slew rate times
#     the window, FS), sr_tau (slew rate times tau, FS), tau_t (tau / T),
#     swing (FS; 0 = no clipping), sigma (output noise, FS rms);
#   q: off, sigma, hyst, late (FS at the quantizer: offset, rms noise,
#     hysteresis, the late-decision input);
#   x: a list of inputs (FS) in place of the tone, one per cycle, when given;
#   init: {a1 r1 a2 r2 y x}: what the cells hold before the first cycle
#     (each cell its input's last output, scaled), the last decision and
#     the last input;
#   probe: count the ideal decisions with 0 < r2 < probe (FS);
#   linear: 1 for a unit-gain quantizer with no quantization error (y =
#     r2 unscaled), the linearised loop in the time domain: the second
#     calculation of the noise analyses.
proc ::sucsize::size::loop::ideal_params {req phase} {
    set cell [dict create]
    foreach c {a1 r1 a2 r2} {
        dict set cell $c [dict create g 1.0 e_lin 0.0 sr_t 0.0 sr_tau 0.0 tau_t 0.0 swing 0.0 sigma 0.0]
    }
    dict create n [dict get $req n] start [dict get $req start] k [tone_bin $req] \
        amp [dict get $req tone_amp] phase $phase \
        k1 [dict get $req scale_r1] k2 [dict get $req scale_r2] seed [dict get $req seed] \
        ideal 1 cell $cell q [dict create off 0.0 sigma 0.0 hyst 0.0 late 0.0] keep 0
}

# One cell's output for the ideal target T (FS), settling from zero, with
# the cell's parameters G E_LIN SR_T SR_TAU TAU_T SWING SIGMA (ideal_params
# says what each is). Counts slewing and clipping in the namespace's Slewed
# and Clipped.
proc ::sucsize::size::loop::Settle {g e_lin sr_t sr_tau tau_t swing sigma t} {
    if {$sigma > 0} { set t [expr {$t + $sigma * [Gauss]}] }
    set t [expr {$g * $t}]
    set v [expr {abs($t)}]
    if {$sr_tau > 0 && $v > $sr_tau} {
        # slews at SR until the error is SR tau, then settles linearly
        set ts [expr {($v - $sr_tau) / $sr_t}]
        if {$ts >= 1.0} {
            set v $sr_t
        } else {
            set v [expr {$v - $sr_tau * exp(-(1.0 - $ts) / $tau_t)}]
        }
        incr ::sucsize::size::loop::Slewed
    } else {
        set v [expr {$v * (1.0 - $e_lin)}]
    }
    if {$swing > 0 && $v > $swing} {
        set v $swing
        incr ::sucsize::size::loop::Clipped
    }
    expr {$t < 0 ? -$v : $v}
}

# Runs one record with parameters P (ideal_params, changed). Returns a dict:
# y (the decisions of the record), max (per cell the largest |output|, FS),
# step (per cell the largest change from one cycle to the next, FS),
# slewed, clipped, late (counts over the record), probed (recorded ideal
# decisions with 0 < r2 < P's probe, FS), and, when P's keep is 1,
# columns u x r1 (r2, x and r1 of each recorded cycle, unscaled).
proc ::sucsize::size::loop::simulate {p} {
    variable Slewed 0
    variable Clipped 0
    set n [dict get $p n]
    set start [dict get $p start]
    set k [dict get $p k]
    set amp [dict get $p amp]
    set phase [dict get $p phase]
    set k1 [dict get $p k1]
    set k2 [dict get $p k2]
    set ideal [dict get $p ideal]
    set keep [dict get $p keep]
    set linear [expr {[dict exists $p linear] && [dict get $p linear]}]
    set k21 [expr {$k2 / $k1}]
    set k22 [expr {2.0 * $k2}]
    foreach c {a1 r1 a2 r2} {
        set P($c) {}
        foreach key {g e_lin sr_t sr_tau tau_t swing sigma} { lappend P($c) [dict get $p cell $c $key] }
    }
    dict with p q {}
    expr {srand([dict get $p seed])}
    set xs [expr {[dict exists $p x] ? [dict get $p x] : {}}]
    # what each cell holds for the next transfer (its input's last output;
    # the input x of the last cycle) and y of the last capture: all zero,
    # or P's init {a1 r1 a2 r2 y x}
    lassign {0.0 0.0 0.0 0.0 0.0 0.0} hold_a1 hold_r1 hold_a2 hold_r2 y hold_x
    if {[dict exists $p init]} { lassign [dict get $p init] hold_a1 hold_r1 hold_a2 hold_r2 y hold_x }
    set probe [expr {[dict exists $p probe] ? [dict get $p probe] : 0.0}]
    set probed 0
    set w [expr {6.283185307179586 * $k / $n}]
    foreach c {a1 r1 a2 r2} { set mx($c) 0.0; set st($c) 0.0; set last($c) 0.0 }
    set ys {}
    set us {}; set xl {}; set r1l {}
    set n_late 0
    set total [expr {$start + $n}]
    for {set m 0} {$m < $total} {incr m} {
        # transfer (trk high): every cell from what it sampled last cycle;
        # the DAC gives y, the decision captured in the last cycle
        set t_a1 [expr {-($hold_r1 + $k1 * ($hold_x - $y))}]
        set t_r1 $hold_a1
        set t_a2 [expr {-($hold_r2 + $k21 * $hold_r1 + $k2 * $hold_x - $k22 * $y)}]
        set t_r2 $hold_a2
        if {$ideal} {
            set a1 $t_a1; set r1 $t_r1; set a2 $t_a2; set r2 $t_r2
        } else {
            set a1 [Settle {*}$P(a1) $t_a1]
            set r1 [Settle {*}$P(r1) $t_r1]
            set a2 [Settle {*}$P(a2) $t_a2]
            set r2 [Settle {*}$P(r2) $t_r2]
        }
        # the input of this cycle, sampled as trk falls
        if {[llength $xs]} {
            set x [lindex $xs $m]
        } else {
            set x [expr {$amp * sin($w * ($m - $start) + $phase)}]
        }
        # the quantizer samples r2 as trk falls and decides while lat is high
        if {$linear} {
            # the linearised loop in the time domain: a unit-gain quantizer
            # with no error, so y holds only what the cells inject
            set y [expr {$r2 / $k2}]
        } elseif {$ideal} {
            set y [expr {$r2 > 0 ? 1.0 : -1.0}]
            if {$r2 > 0 && $r2 < $probe && $m >= $start} { incr probed }
        } else {
            set v [expr {$r2 + $off + $hyst * 0.5 * $y}]
            if {$sigma > 0} { set v [expr {$v + $sigma * [Gauss]}] }
            if {abs($v) < $late} {
                set y -1.0
                if {$m >= $start} { incr n_late }
            } else {
                set y [expr {$v > 0 ? 1.0 : -1.0}]
            }
        }
        # the cells sample for the next cycle's transfer
        set hold_r1 $r1; set hold_r2 $r2; set hold_a1 $a1; set hold_a2 $a2; set hold_x $x
        if {$m >= $start} {
            lappend ys $y
            foreach c {a1 r1 a2 r2} {
                set v [set $c]
                if {abs($v) > $mx($c)} { set mx($c) [expr {abs($v)}] }
                if {abs($v - $last($c)) > $st($c)} { set st($c) [expr {abs($v - $last($c))}] }
            }
            if {$keep} {
                lappend us [expr {$r2 / $k2}]
                lappend xl $x
                lappend r1l [expr {$r1 / $k1}]
            }
        }
        foreach c {a1 r1 a2 r2} { set last($c) [set $c] }
    }
    set out [dict create y $ys max [array get mx] step [array get st] \
        slewed $Slewed clipped $Clipped late $n_late probed $probed]
    if {$keep} { dict set out u $us; dict set out x $xl; dict set out r1 $r1l }
    return $out
}

# ---- figures of a record ----------------------------------------------------

# In-band noise power (FS^2) and SQNR (dB) of decisions Y at tone bin K in
# fs/4 +- fs/(4 OSR), from the power per bin P (sucsize fft's periodic Hann
# and scale: a bin holds one bin's width of noise power), tone bins k +- 2
# left out; and the tone's power. Returns {noise sqnr_db tone}.
proc ::sucsize::size::loop::band_figures {p n k osr} {
    set tone [::sucsize::fft::ToneBins $k]
    set ptone 0.0
    foreach m $tone { set ptone [expr {$ptone + [lindex $p $m]}] }
    set half [expr {$n / (4.0 * $osr)}]
    set sum 0.0
    set bins 0
    set lo [expr {int(ceil($n / 4.0 - $half))}]
    set hi [expr {int(floor($n / 4.0 + $half))}]
    for {set m $lo} {$m <= $hi} {incr m} {
        if {$m in $tone} continue
        set sum [expr {$sum + [lindex $p $m]}]
        incr bins
    }
    if {$bins == 0 || $sum <= 0 || $ptone <= 0} {
        return -code error -errorcode {SUCSIZE LOOP figures} "no in-band figure: $bins noise bins, noise $sum, tone $ptone"
    }
    # mean noise per bin times the band's width in bins (n / (2 osr))
    set noise [expr {$sum / $bins * $n / (2.0 * $osr)}]
    list $noise [expr {10.0 * log10($ptone / $noise)}] $ptone
}

# Figures of one simulated record R (simulate's dict) at requirements REQ:
# a dict with noise sqnr_db (OSR osr), noise_ctx sqnr_ctx_db (OSR
# osr_context) and notch_db, tone_dbfs (sucsize fft's estimate).
proc ::sucsize::size::loop::figures {req r} {
    set n [dict get $req n]
    set k [tone_bin $req]
    set y [dict get $r y]
    set p [::sucsize::fft::power $y]
    set e [::sucsize::fft::estimate [dict create n $n k $k amp [dict get $req tone_amp] y $y rows [llength $y]] $p]
    if {[dict get $e withheld] ne ""} {
        return -code error -errorcode {SUCSIZE LOOP withheld} "a record of the study gives no figure: [dict get $e withheld]"
    }
    lassign [band_figures $p $n $k [dict get $req osr]] noise sqnr
    lassign [band_figures $p $n $k [dict get $req osr_context]] noise_ctx sqnr_ctx
    dict create noise $noise sqnr_db $sqnr noise_ctx $noise_ctx sqnr_ctx_db $sqnr_ctx \
        notch_db [dict get $e notch_db] tone_dbfs [dict get $e tone_dbfs]
}

# The tone phase of record I (0 .. records - 1): evenly spread over half a
# turn, off zero. Not over a whole turn: the ideal loop is odd (x -> -x
# gives y -> -y from the zero start), so phases half a turn apart give
# mirrored records with the same spectrum, and half the records would be
# repeats.
proc ::sucsize::size::loop::phase_of {req i} {
    expr {3.141592653589793 * ($i + 0.5) / [dict get $req records]}
}

# Mean and standard error of the list L.
proc ::sucsize::size::loop::mean_se {l} {
    set n [llength $l]
    set s 0.0
    foreach v $l { set s [expr {$s + $v}] }
    set mean [expr {$s / $n}]
    if {$n < 2} { return [list $mean 0.0] }
    set q 0.0
    foreach v $l { set q [expr {$q + ($v - $mean) ** 2}] }
    list $mean [expr {sqrt($q / ($n - 1) / $n)}]
}

# ---- the linearised loop ----------------------------------------------------

# Band integrals (1/pi) int |H|^2 dw over the band fs/4 +- fs/(4 OSR) of the
# transfer functions from the quantization error (ntf) and from a noise
# injected at each cell's output (unscaled units), with cell gains G (dict
# cell -> gain). Also the STF's magnitude at the tone (stf_tone) and the
# ideal loop's ntf integral. With w = z^-1, P = G_a1 G_r1 w^2,
# Q = G_a2 G_r2 w^2 and Den = 1 + P - Q:
#   NTF = (1 + P)(1 + Q) / Den          STF = -Q / Den
#   from r1: -Q / Den    from a1: -Q G_r1 w / Den
#   from r2: (1 + P) / Den    from a2: (1 + P) G_r2 w / Den
# (doc/loop.md, section Loop study, derives them).
proc ::sucsize::size::loop::band {g osr {tone_w {}}} {
    variable band_points
    set ga1 [dict get $g a1]; set gr1 [dict get $g r1]
    set ga2 [dict get $g a2]; set gr2 [dict get $g r2]
    set G1 [expr {$ga1 * $gr1}]
    set G2 [expr {$ga2 * $gr2}]
    set pi [expr {acos(-1)}]
    set half [expr {$pi / (2.0 * $osr)}]
    set lo [expr {$pi / 2.0 - $half}]
    set dw [expr {2.0 * $half / $band_points}]
    foreach key {ntf r1 a1 r2 a2} { set acc($key) 0.0 }
    for {set i 0} {$i < $band_points} {incr i} {
        set om [expr {$lo + ($i + 0.5) * $dw}]
        lassign [Terms $G1 $G2 $om] n1 n2 d2 q2 p1r p1i qr qi denr deni
        # |NTF|^2 = |1+P|^2 |1+Q|^2 / |Den|^2
        set acc(ntf) [expr {$acc(ntf) + $n1 * $n2 / $d2}]
        set acc(r1) [expr {$acc(r1) + $q2 / $d2}]
        set acc(a1) [expr {$acc(a1) + $q2 * $gr1 * $gr1 / $d2}]
        set acc(r2) [expr {$acc(r2) + $n1 / $d2}]
        set acc(a2) [expr {$acc(a2) + $n1 * $gr2 * $gr2 / $d2}]
    }
    set out [dict create]
    foreach key {ntf r1 a1 r2 a2} { dict set out $key [expr {$acc($key) * $dw / $pi}] }
    if {$tone_w ne ""} {
        lassign [Terms $G1 $G2 $tone_w] n1 n2 d2 q2
        dict set out stf_tone [expr {sqrt($q2 / $d2)}]
    }
    return $out
}

# |1+P|^2, |1+Q|^2, |Den|^2, |Q|^2 at angular frequency OM.
proc ::sucsize::size::loop::Terms {G1 G2 om} {
    set c [expr {cos(2.0 * $om)}]
    set s [expr {-sin(2.0 * $om)}]
    set pr [expr {$G1 * $c}]; set pim [expr {$G1 * $s}]
    set qr [expr {$G2 * $c}]; set qim [expr {$G2 * $s}]
    set n1 [expr {(1.0 + $pr) ** 2 + $pim ** 2}]
    set n2 [expr {(1.0 + $qr) ** 2 + $qim ** 2}]
    set denr [expr {1.0 + $pr - $qr}]
    set deni [expr {$pim - $qim}]
    list $n1 $n2 [expr {$denr ** 2 + $deni ** 2}] [expr {$qr ** 2 + $qim ** 2}] $pr $pim $qr $qim $denr $deni
}

# The loss in noise power (a fraction: 0.0285 for 2.85 %) of cell gains G
# against the ideal loop, by the linearised loop: the in-band NTF integral's
# rise, and the tone's fall through the STF.
proc ::sucsize::size::loop::gain_loss {req g} {
    set osr [dict get $req osr]
    set w [expr {6.283185307179586 * [tone_bin $req] / [dict get $req n]}]
    set b [band $g $osr $w]
    set b0 [band {a1 1.0 r1 1.0 a2 1.0 r2 1.0} $osr $w]
    expr {[dict get $b ntf] / [dict get $b0 ntf] * ([dict get $b0 stf_tone] / [dict get $b stf_tone]) ** 2 - 1.0}
}

# Static gain of CELL for an OTA of DC gain A_DB.
proc ::sucsize::size::loop::static_gain {req cell a_db} {
    set a [expr {pow(10.0, $a_db / 20.0)}]
    expr {1.0 / (1.0 + 1.0 / ($a * [beta $req $cell]))}
}

# Cell gains of DC gain A_DB alone.
proc ::sucsize::size::loop::gains_dc {req a_db} {
    set g [dict create]
    foreach c {a1 r1 a2 r2} { dict set g $c [static_gain $req $c $a_db] }
    return $g
}

# Linear settling residue exp(-T_lin / tau) at crossover FC, T_lin the part
# of the window left after the allowed slewing.
proc ::sucsize::size::loop::residue {req fc} {
    set t_lin [expr {(1.0 - [dict get $req slew_fraction]) * [window $req]}]
    expr {exp(-$t_lin * 6.283185307179586 * $fc)}
}

proc ::sucsize::size::loop::gains_settle {req fc} {
    set e [residue $req $fc]
    set g [dict create]
    foreach c {a1 r1 a2 r2} { dict set g $c [expr {1.0 - $e}] }
    return $g
}

# ---- the analyses -------------------------------------------------------------

# The least value on the grid (START, START + STEP, ...) at which the loss
# proc LOSS (a command prefix taking the value) is within SHARE (%), after
# at most COUNT steps. Returns {value loss_at_value previous loss_at_previous}:
# the value before it on the grid, one step past, exceeds the share.
proc ::sucsize::size::loop::least {loss start step share count} {
    set prev {}
    set prev_loss {}
    set v $start
    for {set i 0} {$i < $count} {incr i} {
        set l [expr {100.0 * [{*}$loss $v]}]
        if {$l <= $share} {
            if {$prev eq ""} {
                return -code error -errorcode {SUCSIZE LOOP grid} \
                    "the grid's first value $start already meets the share $share % ($l %): start lower"
            }
            return [list $v $l $prev $prev_loss]
        }
        set prev $v
        set prev_loss $l
        set v [expr {$v + $step}]
    }
    return -code error -errorcode {SUCSIZE LOOP grid} "no value within $count steps of $start meets the share $share %"
}

# DC gain: the least A (dB, 1 dB grid) whose static gain errors cost no
# more than share_gain.
proc ::sucsize::size::loop::analyse_gain {req} {
    variable step_gain
    least [list ::sucsize::size::loop::LossGain $req] 20.0 $step_gain [dict get $req share_gain] 200
}
proc ::sucsize::size::loop::LossGain {req a_db} { gain_loss $req [gains_dc $req $a_db] }

# Linear settling: the least crossover f_c (10 MHz grid) whose residue
# costs no more than share_settling.
proc ::sucsize::size::loop::analyse_settling {req} {
    variable step_fc
    least [list ::sucsize::size::loop::LossSettle $req] 100e6 $step_fc [dict get $req share_settling] 2000
}
proc ::sucsize::size::loop::LossSettle {req fc} { gain_loss $req [gains_settle $req $fc] }

# Slew: the least slew rate (10 V/us grid) at which the largest step STEP
# (V) slews for no more than slew_fraction of the window, given the
# closed-loop tau at crossover FC: t_slew = (STEP - SR tau) / SR. Returns
# {sr t_slew_fraction previous its_fraction}.
proc ::sucsize::size::loop::analyse_slew {req step fc} {
    variable step_sr
    set tau [expr {1.0 / (6.283185307179586 * $fc)}]
    set t [window $req]
    set f [dict get $req slew_fraction]
    set sr [expr {$step / ($f * $t + $tau)}]
    set sr [expr {ceil($sr / $step_sr - 1e-9) * $step_sr}]
    set frac [expr {max(0.0, ($step - $sr * $tau) / $sr) / $t}]
    set prev [expr {$sr - $step_sr}]
    set prev_frac [expr {max(0.0, ($step - $prev * $tau) / $prev) / $t}]
    list $sr $frac $prev $prev_frac
}

# Swing: the largest state value STATE_MAX (V) plus the margin, rounded up
# to 10 mV. Returns {swing margin_left previous its_margin} with the
# margins as fractions of STATE_MAX.
proc ::sucsize::size::loop::analyse_swing {req state_max} {
    set want [expr {$state_max * (1.0 + [dict get $req swing_margin])}]
    set sw [expr {ceil($want / 0.01 - 1e-9) * 0.01}]
    set prev [expr {$sw - 0.01}]
    list $sw [expr {$sw / $state_max - 1.0}] $prev [expr {$prev / $state_max - 1.0}]
}

# kT/C: in-band noise (FS^2) of the sampling capacitors of each resonator,
# per farad of its unit C2: a dict res -> alpha (noise = alpha / C_u).
# A cell's output (differential) holds 2 kT (sum c_i + 1) / C2: each input
# capacitor's sampled charge kT C_i per side on C2, and C2's own reset.
proc ::sucsize::size::loop::ktc_alpha {req} {
    variable k_boltzmann
    set kt [expr {$k_boltzmann * [dict get $req temp_k]}]
    set b [band {a1 1.0 r1 1.0 a2 1.0 r2 1.0} [dict get $req osr]]
    set vfs [dict get $req dac_fs]
    set alpha [dict create 1 0.0 2 0.0]
    foreach c {a1 r1 a2 r2} {
        set k [scale_of $req $c]
        set var [expr {2.0 * $kt * ([csum $req $c] + 1.0) / ($vfs * $vfs * $k * $k)}]
        dict set alpha [string index $c 1] [expr {[dict get $alpha [string index $c 1]] + $var * [dict get $b $c]}]
    }
    return $alpha
}

# Capacitance (in units of C_u) that resonator RES's two cells carry: input
# capacitors doubled (one pair samples while the other transfers) and C2.
proc ::sucsize::size::loop::cap_weight {req res} {
    set w 0.0
    foreach c [list a$res r$res] { set w [expr {$w + 2.0 * [csum $req $c] + 1.0}] }
    return $w
}

# The unit capacitors C_u1, C_u2 (F) of least total capacitance whose kT/C
# noise is BUDGET (FS^2): C_j = sqrt(alpha_j / w_j) sum_i sqrt(alpha_i w_i)
# / budget, rounded up to 10 fF. Returns {C_u1 C_u2 noise_at_rounded}.
proc ::sucsize::size::loop::analyse_ktc {req budget} {
    variable step_cap
    set alpha [ktc_alpha $req]
    set s 0.0
    foreach r {1 2} { set s [expr {$s + sqrt([dict get $alpha $r] * [cap_weight $req $r])}] }
    set out {}
    set noise 0.0
    foreach r {1 2} {
        set c [expr {sqrt([dict get $alpha $r] / [cap_weight $req $r]) * $s / $budget}]
        set c [expr {ceil($c / $step_cap - 1e-9) * $step_cap}]
        lappend out $c
        set noise [expr {$noise + [dict get $alpha $r] / $c}]
    }
    lappend out $noise
}

# The loads of each cell while it transfers (F): the next cells' sampling
# capacitors on its output (and the quantizer on r2's), the output
# parasitic, and C2 in series with the summing node. Returns a dict cell ->
# {c_load c_eff beta c2}.
proc ::sucsize::size::loop::loads {req cu1 cu2} {
    set co [coefficients $req]
    set cu [dict create 1 $cu1 2 $cu2]
    set cq [dict get $req c_quantizer]
    # which cells sample each output, and with which coefficient of whose C2
    set drives [dict create \
        a1 [list [list r1 a1 1]] \
        r1 [list [list a1 r1 1] [list a2 r1 2]] \
        a2 [list [list r2 a2 2]] \
        r2 [list [list a2 r2 2]]]
    set out [dict create]
    foreach c {a1 r1 a2 r2} {
        set c2 [dict get $cu [string index $c 1]]
        set cl 0.0
        foreach d [dict get $drives $c] {
            lassign $d cell input res
            set cl [expr {$cl + [dict get $co $cell $input] * [dict get $cu $res]}]
        }
        if {$c eq "r2"} { set cl [expr {$cl + $cq}] }
        set cl [expr {$cl * (1.0 + [dict get $req cp_out_frac])}]
        set b [beta $req $c]
        set ceff [expr {$cl + $c2 * (1.0 - $b)}]
        dict set out $c [dict create c_load $cl c_eff $ceff beta $b c2 $c2]
    }
    return $out
}

# The OTAs' input-referred white noise S_n (V^2/Hz, differential) that
# fills BUDGET (FS^2) at crossover FC: a cell's output holds
# S_n pi f_c / (2 beta^2) of it (single pole, noise bandwidth pi/2 f_c).
proc ::sucsize::size::loop::analyse_ota_noise {req fc budget} {
    set b [band {a1 1.0 r1 1.0 a2 1.0 r2 1.0} [dict get $req osr]]
    set vfs [dict get $req dac_fs]
    set per 0.0
    foreach c {a1 r1 a2 r2} {
        set k [scale_of $req $c]
        set bt [beta $req $c]
        set per [expr {$per + 3.141592653589793 * $fc / (2.0 * $bt * $bt) / ($vfs * $vfs * $k * $k) * [dict get $b $c]}]
    }
    expr {$budget / $per}
}

# The quantizer's input noise SIGMA_V (V rms) in the band, through the NTF,
# as a loss fraction against the ideal noise PQ (FS^2).
proc ::sucsize::size::loop::q_noise_loss {req sigma_v pq} {
    set b [band {a1 1.0 r1 1.0 a2 1.0 r2 1.0} [dict get $req osr]]
    set s [expr {$sigma_v / ([dict get $req dac_fs] * [dict get $req scale_r2])}]
    expr {$s * $s * [dict get $b ntf] / $pq}
}

# Late decisions: a capture that finds the latch undecided gives -1, an
# error of -2 where the decision would have been +1. With a fraction
# P_LATE_POS of all decisions so, the error's power 4 p_late_pos, taken as
# white, through the NTF, as a loss fraction against PQ.
proc ::sucsize::size::loop::q_delay_loss {req p_late_pos pq} {
    set b [band {a1 1.0 r1 1.0 a2 1.0 r2 1.0} [dict get $req osr]]
    expr {4.0 * $p_late_pos * [dict get $b ntf] / $pq}
}

# ---- the study ------------------------------------------------------------

# The locked rows the quantizer's shares are judged at: {offset_sigma_v
# input_noise_v decision_time_s}.
proc ::sucsize::size::loop::quantizer_limits {limits} {
    set out {}
    foreach {row scale} {offset_sigma 1e-3 input_noise 1e-3 decision_time 1e-9} {
        lassign [::sucsize::spec::limit $row $limits] sense v
        if {$sense ne "max"} {
            return -code error -errorcode {SUCSIZE LOOP limits} "row $row has a $sense limit; the study takes it as a ceiling"
        }
        lappend out [expr {$v * $scale}]
    }
    return $out
}

# The largest of the cells' largest |state| values (dict cell -> value):
# the swing and the slewing step are sized on it.
proc ::sucsize::size::loop::largest_state {max} {
    set out 0.0
    dict for {c v} $max {
        if {![string is double -strict $v]} {
            return -code error -errorcode {SUCSIZE LOOP state} "no largest value of cell $c: '$v'"
        }
        if {$v > $out} { set out $v }
    }
    return $out
}

# The impaired parameters of record I at the requirements found (dict R,
# see study): every impairment on, or only those named in ONLY.
proc ::sucsize::size::loop::impaired_params {req r i {only {}}} {
    set p [ideal_params $req [phase_of $req $i]]
    dict set p seed [expr {[dict get $req seed] + $i}]
    dict set p ideal 0
    set vfs [dict get $req dac_fs]
    set t [window $req]
    set tau [expr {1.0 / (6.283185307179586 * [dict get $r fc])}]
    set on [expr {$only eq "" ? {gain settling slew swing ktc ota_noise q_offset q_noise q_hyst q_delay} : $only}]
    foreach c {a1 r1 a2 r2} {
        set cell [dict get $p cell $c]
        if {"gain" in $on} { dict set cell g [static_gain $req $c [dict get $r a_db]] }
        if {"settling" in $on} { dict set cell e_lin [expr {exp(-$t / $tau)}] }
        if {"slew" in $on} {
            dict set cell sr_t [expr {[dict get $r sr] * $t / $vfs}]
            dict set cell sr_tau [expr {[dict get $r sr] * $tau / $vfs}]
            dict set cell tau_t [expr {$tau / $t}]
            dict set cell e_lin [expr {exp(-$t / $tau)}]
        }
        if {"swing" in $on} { dict set cell swing [expr {[dict get $r swing] / $vfs}] }
        set var 0.0
        if {"ktc" in $on} { set var [expr {$var + [dict get $r cell_var_ktc $c]}] }
        if {"ota_noise" in $on} { set var [expr {$var + [dict get $r cell_var_ota $c]}] }
        dict set cell sigma [expr {sqrt($var) / $vfs}]
        dict set p cell $c $cell
    }
    set q [dict get $p q]
    # the quantizer compares r2 (scaled, FS) with its offset and noise in FS
    if {"q_offset" in $on} { dict set q off [expr {3.0 * [dict get $r q_offset_sigma] / $vfs}] }
    if {"q_noise" in $on} { dict set q sigma [expr {[dict get $r q_noise] / $vfs}] }
    if {"q_hyst" in $on} { dict set q hyst [expr {[dict get $req q_hysteresis] / $vfs}] }
    if {"q_delay" in $on} { dict set q late [expr {[dict get $r u_late] / $vfs}] }
    dict set p q $q
    return $p
}

# The whole study at requirements REQ, the locked limits file LIMITS ("" =
# the project's). Returns a dict of every figure the report and the
# requirements file print. Counts: records ideal records, records
# confirmation records, records offset-only records; with SIMULATIONS 0,
# the ideal records and the analyses only.
proc ::sucsize::size::loop::study {req {limits {}} {simulations 1}} {
    set records [dict get $req records]
    set vfs [dict get $req dac_fs]
    set r [dict create limits $limits]
    lassign [quantizer_limits $limits] q_sigma q_noise t_dec
    dict set r q_offset_sigma $q_sigma
    dict set r q_noise $q_noise
    dict set r t_dec_max $t_dec
    dict set r u_late [u_late $req $t_dec]
    # ---- the ideal loop
    set ideal {}
    foreach c {a1 r1 a2 r2} { dict set r max $c 0.0; dict set r step $c 0.0 }
    set probed 0
    for {set i 0} {$i < $records} {incr i} {
        set p [ideal_params $req [phase_of $req $i]]
        dict set p probe [expr {[dict get $r u_late] / $vfs}]
        set s [simulate $p]
        foreach c {a1 r1 a2 r2} {
            dict set r max $c [expr {max([dict get $r max $c], [dict get $s max $c])}]
            dict set r step $c [expr {max([dict get $r step $c], [dict get $s step $c])}]
        }
        incr probed [dict get $s probed]
        lappend ideal [figures $req $s]
    }
    dict set r ideal $ideal
    foreach key {sqnr_db sqnr_ctx_db notch_db} {
        dict set r ideal_$key [mean_se [lmap f $ideal { dict get $f $key }]]
    }
    set pq [lindex [mean_se [lmap f $ideal { dict get $f noise }]] 0]
    dict set r pq $pq
    dict set r p_late_pos [expr {double($probed) / ($records * [dict get $req n])}]
    # ---- deterministic analyses
    dict set r gain [analyse_gain $req]
    dict set r a_db [lindex [dict get $r gain] 0]
    dict set r settling [analyse_settling $req]
    dict set r fc [lindex [dict get $r settling] 0]
    dict set r state_max_v [expr {[largest_state [dict get $r max]] * $vfs}]
    dict set r swing_a [analyse_swing $req [dict get $r state_max_v]]
    dict set r swing [lindex [dict get $r swing_a] 0]
    dict set r slew [analyse_slew $req [dict get $r state_max_v] [dict get $r fc]]
    dict set r sr [lindex [dict get $r slew] 0]
    set ktc_budget [expr {[dict get $req share_ktc] / 100.0 * (1.0 - [dict get $req ota_noise_part]) * $pq}]
    dict set r ktc [analyse_ktc $req $ktc_budget]
    lassign [dict get $r ktc] cu1 cu2
    dict set r cu1 $cu1
    dict set r cu2 $cu2
    set ota_budget [expr {[dict get $req share_ktc] / 100.0 * [dict get $req ota_noise_part] * $pq}]
    dict set r sn [analyse_ota_noise $req [dict get $r fc] $ota_budget]
    dict set r loads [loads $req $cu1 $cu2]
    # each cell's output noise (V^2, differential) for the confirmation
    variable k_boltzmann
    set kt [expr {$k_boltzmann * [dict get $req temp_k]}]
    foreach c {a1 r1 a2 r2} {
        set c2 [dict get $r loads $c c2]
        set b [dict get $r loads $c beta]
        dict set r cell_var_ktc $c [expr {2.0 * $kt * ([csum $req $c] + 1.0) / $c2}]
        dict set r cell_var_ota $c [expr {[dict get $r sn] * 3.141592653589793 * [dict get $r fc] / (2.0 * $b * $b)}]
    }
    # the quantizer, through the linearised NTF
    dict set r q_noise_loss [expr {100.0 * [q_noise_loss $req $q_noise $pq]}]
    dict set r q_delay_loss [expr {100.0 * [q_delay_loss $req [dict get $r p_late_pos] $pq]}]
    # ---- the OTA's figures per cell and the worst
    set worst {}
    foreach c {a1 r1 a2 r2} {
        set l [dict get $r loads $c]
        set fc [dict get $r fc]
        set gbw [expr {$fc / [dict get $l beta]}]
        set gm [expr {6.283185307179586 * $gbw * [dict get $l c_eff]}]
        set i_gbw [expr {2.0 * $gm / [dict get $req ota_gmid]}]
        set i_sr [expr {[dict get $r sr] * [dict get $l c_eff] / 2.0}]
        set i_tail [expr {max($i_gbw, $i_sr)}]
        set i_supply [expr {$i_tail * (1.0 + [dict get $req ota_fold_ratio])}]
        dict set r ota $c [dict create gbw $gbw gm $gm i_gbw $i_gbw i_sr $i_sr i_tail $i_tail i_supply $i_supply]
    }
    if {!$simulations} { return $r }
    # ---- simulations: the offset alone, then everything at once
    foreach {name only} {offset {q_offset} all {}} {
        set losses {}
        set extra [dict create slewed 0 clipped 0 late 0]
        for {set i 0} {$i < $records} {incr i} {
            set s [simulate [impaired_params $req $r $i $only]]
            foreach key {slewed clipped late} { dict incr extra $key [dict get $s $key] }
            set f [figures $req $s]
            lappend losses [expr {[dict get [lindex $ideal $i] sqnr_db] - [dict get $f sqnr_db]}]
            if {$name eq "all"} { lappend conf $f }
        }
        dict set r sim_$name [concat [mean_se $losses] [list $losses] [list $extra]]
    }
    dict set r confirm $conf
    foreach key {sqnr_db sqnr_ctx_db notch_db} {
        dict set r confirm_$key [mean_se [lmap f $conf { dict get $f $key }]]
    }
    return $r
}

# ---- output -------------------------------------------------------------------

proc ::sucsize::size::loop::F {fmt v} { format $fmt $v }

# The cell whose OTA needs the most supply current (of study R's ota dict):
# the requirements are written for it. Ties go to the first in signal order.
proc ::sucsize::size::loop::worst_cell {r} {
    set worst {}
    foreach c {a1 r1 a2 r2} {
        if {$worst eq "" || [dict get $r ota $c i_supply] > [dict get $r ota $worst i_supply]} { set worst $c }
    }
    return $worst
}

# The requirements table of study R at REQ: a list of rows
# {name value unit bench reason analysis}, for the OTA of the worst cell
# (worst_cell) wherever a figure depends on the cell.
proc ::sucsize::size::loop::table {req r} {
    set wc [worst_cell $r]
    set l [dict get $r loads $wc]
    set o [dict get $r ota $wc]
    set vfs [dict get $req dac_fs]
    set t [window $req]
    lassign [dict get $r gain] a_db l_a prev_a l_prev_a
    lassign [dict get $r settling] fc l_fc prev_fc l_prev_fc
    lassign [dict get $r slew] sr f_sr prev_sr f_prev_sr
    lassign [dict get $r swing_a] sw m_sw prev_sw m_prev_sw
    set res [residue $req $fc]
    set rows {}
    lappend rows [list dc_gain [F %.0f $a_db] dB \
        "open-loop DC gain at the output common mode, differential" \
        "a cell's static gain 1/(1 + 1/(A beta)) pulls both resonators' poles inside the unit circle and lifts the in-band noise" \
        [format "linearised NTF over fs/4 +- fs/%d, 1 dB grid: %.2f %% at %.0f dB, %.2f %% at %.0f dB (share %.2f %%)" \
            [expr {4 * [dict get $req osr]}] $l_a $a_db $l_prev_a $prev_a [dict get $req share_gain]]]
    lappend rows [list loop_crossover [F %.0f [expr {$fc / 1e6}]] MHz \
        [format "unity-gain frequency of the loop gain beta A in the delay cell (cell %s: beta %.3f), its load on the output" $wc [dict get $l beta]] \
        "single-pole settling from zero leaves exp(-T/tau) of each step, tau = 1/(2 pi f_c): a gain error of every cell" \
        [format "linearised NTF, 10 MHz grid, over the %.2f ns left after the allowed slewing: %.2f %% at %.0f MHz, %.2f %% at %.0f MHz (share %.2f %%)" \
            [expr {(1.0 - [dict get $req slew_fraction]) * $t * 1e9}] $l_fc [expr {$fc / 1e6}] $l_prev_fc [expr {$prev_fc / 1e6}] [dict get $req share_settling]]]
    lappend rows [list gbw [F %.0f [expr {[dict get $o gbw] / 1e6}]] MHz \
        [format "gain-bandwidth product with the cell's load (%.2f pF effective, each side)" [expr {[dict get $l c_eff] * 1e12}]] \
        "the crossover above divided by the feedback factor" \
        [format "f_c / beta = %.0f MHz / %.3f" [expr {$fc / 1e6}] [dict get $l beta]]]
    lappend rows [list phase_margin [F %.0f [dict get $req pm_min]] deg \
        "phase margin of beta A in the delay cell" \
        "the settling analysis takes single-pole settling; the settling-error bench below measures what the second pole leaves" \
        "stated in the loop's requirements (pm_min)"]
    lappend rows [list settling_error [F %.3f [expr {100.0 * $res}]] % \
        [format "error of the delay cell's output at the end of its %.2f ns transfer window, step from zero (C2 reset) to the largest state value %.3f V" [expr {$t * 1e9}] [dict get $r state_max_v]] \
        "the residue the settling share allows, for a step that slews for the allowed part of the window" \
        [format "exp(-T_lin 2 pi f_c), T_lin = %.2f ns" [expr {(1.0 - [dict get $req slew_fraction]) * $t * 1e9}]]]
    lappend rows [list slew_rate [F %.0f [expr {$sr / 1e6}]] V/us \
        "differential output slew rate, rising and falling, with the cell's load" \
        [format "the largest step (%.3f V, the output settling from zero) slews for at most %.0f %% of the window, then settles linearly" [dict get $r state_max_v] [expr {100 * [dict get $req slew_fraction]}]] \
        [format "t_slew = (V - SR tau)/SR: %.1f %% of the window at %.0f V/us, %.1f %% at %.0f V/us" \
            [expr {100 * $f_sr}] [expr {$sr / 1e6}] [expr {100 * $f_prev_sr}] [expr {$prev_sr / 1e6}]]]
    lappend rows [list output_swing [F %.2f $sw] V \
        "differential output swing, peak, over which the DC gain stays at its requirement" \
        [format "no clipping at the largest state value of %d ideal records (%.3f V) with %.0f %% margin" [dict get $req records] [dict get $r state_max_v] [expr {100 * [dict get $req swing_margin]}]] \
        [format "largest |state| x dac_fs x (1 + margin), 10 mV grid: margin %.1f %% at %.2f V, %.1f %% at %.2f V" \
            [expr {100 * $m_sw}] $sw [expr {100 * $m_prev_sw}] $prev_sw]]
    lappend rows [list c2 [F %.2f [expr {[dict get $l c2] * 1e12}]] pF \
        [format "the delay cell's feedback capacitor C2 (each side) of cell %s; the first resonator's is %.2f pF, the second's %.2f pF" $wc [expr {[dict get $r cu1] * 1e12}] [expr {[dict get $r cu2] * 1e12}]] \
        "kT/C of every sampling capacitor and of C2's reset within the kT/C share" \
        [format "least total capacitance for %.2f %% of the ideal loop's in-band noise (%.0f %% of the kT/C share), 10 fF grid" \
            [expr {[dict get $req share_ktc] * (1.0 - [dict get $req ota_noise_part])}] [expr {100 * (1.0 - [dict get $req ota_noise_part])}]]]
    set coef [dict get [coefficients $req] $wc]
    lappend rows [list c_sum [F %.2f [expr {[csum $req $wc] * [dict get $l c2] * 1e12}]] pF \
        [format "the cell's input capacitors at its summing node (each side), for %s" [join [dict keys $coef] {, }]] \
        [format "the coefficients %s against C2" [join [lmap v [dict values $coef] { format %g $v }] {, }]] \
        [format "C2 x %.3f; the parasitic allowance at the summing node is %.0f %% of it more" [csum $req $wc] [expr {100 * [dict get $req cp_in_frac]}]]]
    lappend rows [list c_load [F %.2f [expr {[dict get $l c_load] * 1e12}]] pF \
        "capacitance on each output while the cell transfers: the next cell's sampling capacitor and the allowance" \
        [format "the sampling capacitors that cell %s's output charges" $wc] \
        [format "their sum x (1 + %.2f output parasitic allowance); with C2 in series with the summing node %.2f pF effective" [dict get $req cp_out_frac] [expr {[dict get $l c_eff] * 1e12}]]]
    lappend rows [list input_noise [F %.2f [expr {sqrt([dict get $r sn]) * 1e9}]] nV/rtHz \
        "input-referred white noise density, differential, at the loop crossover above" \
        "the OTAs' noise sampled at the end of each transfer (noise bandwidth pi/2 f_c, gain 1/beta) within its part of the kT/C share" \
        [format "%.0f %% of the kT/C share, the four cells through the linearised loop; a faster OTA must be quieter in proportion (S_n f_c = %.3g V^2)" \
            [expr {100 * [dict get $req ota_noise_part]}] [expr {[dict get $r sn] * $fc}]]]
    lappend rows [list supply_current [F %.1f [expr {[dict get $o i_supply] * 1e3}]] mA \
        "mean supply current of one OTA with its CMFB" \
        [format "tail %.1f mA: the larger of the GBW's (gm = 2 pi GBW C_eff at gm/ID %g: %.1f mA) and the slew's (SR C_eff / 2: %.1f mA)" \
            [expr {[dict get $o i_tail] * 1e3}] [dict get $req ota_gmid] [expr {[dict get $o i_gbw] * 1e3}] [expr {[dict get $o i_sr] * 1e3}]] \
        [format "tail x (1 + %.1f) for the folded branches; per cell a1 r1 a2 r2: %s mA" \
            [dict get $req ota_fold_ratio] [join [lmap c {a1 r1 a2 r2} { format %.1f [expr {[dict get $r ota $c i_supply] * 1e3}] }] {, }]]]
    return $rows
}

# The conference paper's op amp (80 MHz), scaled to fs where it scales.
proc ::sucsize::size::loop::context {req} {
    set s [expr {[dict get $req fs] / 80e6}]
    list \
        [list dc_gain 50 dB "paper: A_V = 50 dB; a gain does not scale with the clock"] \
        [list slew_rate [format %.0f [expr {80 * $s}]] V/us "paper: SR = 80 V/us at 80 MHz, x fs/80 MHz"] \
        [list settling_time [format %.2f [expr {4.0 / $s}]] ns "paper: T_S = 4 ns at 80 MHz, x 80 MHz/fs"] \
        [list output_swing 0.81 V "paper: 0.45 V_DD, at 1.8 V; its sense (peak or peak-to-peak, per side or differential) is not stated"]
}

# The text of designs/ota/requirements.tcl.
proc ::sucsize::size::loop::requirements_text {req r src} {
    set lines {
        "# The folded-cascode OTA's requirements from the fs/4 loop: GENERATED by"
        "# `sucsize size loop` (lib/sucsize/size/loop.tcl) from the loop's own"
        "# requirements and the locked specification (signoff/quantizer.limits.toml)."
        "# Do not edit: `make loop-study` writes build/loop/requirements.tcl, and"
        "# signoff's rebuilt check fails when this committed copy differs."
        "#"
        "# requirement NAME VALUE UNIT BENCH REASON ANALYSIS: the OTA bench figure"
        "# that will measure it, its loop-level reason, the analysis that gave it"
        "# (the loop study note, doc/loop.md, section Loop study). Each applies to"
        "# the OTA of the cell that needs the most current; the others are lighter."
        "# context NAME VALUE UNIT NOTE: the conference paper's op amp, scaled to"
        "# 200 MHz where it scales, for context only."
        "# study NAME VALUE UNIT NOTE: the figures of the study behind them."
    }
    lappend lines "# Input: $src"
    lappend lines ""
    foreach row [table $req $r] {
        lassign $row name value unit bench reason analysis
        lappend lines [format "requirement %-15s %-8s %-8s %s" $name $value $unit [list $bench $reason $analysis]]
    }
    lappend lines ""
    foreach row [context $req] {
        lassign $row name value unit note
        lappend lines [format "context %-15s %-8s %-8s %s" $name $value $unit [list $note]]
    }
    lappend lines ""
    foreach row [study_rows $req $r] {
        lassign $row name value unit note
        lappend lines [format "study %-22s %-10s %-6s %s" $name $value $unit [list $note]]
    }
    join $lines \n
}

# The study's figures as rows {name value unit note}.
proc ::sucsize::size::loop::study_rows {req r} {
    set n [dict get $req records]
    set rows {}
    foreach {key what} {sqnr_db "SQNR at OSR [dict get $req osr]" sqnr_ctx_db "SQNR at OSR [dict get $req osr_context]" notch_db "notch depth"} {
        set what [subst $what]
        lassign [dict get $r ideal_$key] m se
        lappend rows [list ideal_$key [format %.2f $m] dB [format "ideal loop, mean of %d records, standard error %.2f dB: %s" $n $se $what]]
    }
    lappend rows [list ideal_noise [format %.4g [dict get $r pq]] FS^2 [format "ideal loop, mean in-band noise power of %d records at OSR %d (FS: one DAC level); the shares are fractions of it" $n [dict get $req osr]]]
    lappend rows [list state_max [format %.3f [dict get $r state_max_v]] V "largest state value of the ideal records, differential"]
    set step 0.0
    foreach c {a1 r1 a2 r2} { set step [expr {max($step, [dict get $r step $c])}] }
    lappend rows [list state_step [format %.3f [expr {$step * [dict get $req dac_fs]}]] V "largest change of a state from one cycle to the next (the step of a cell that settled from its last value)"]
    lassign [dict get $r sim_offset] m se
    lappend rows [list loss_q_offset [format %.2f $m] dB [format "quantizer offset 3 x %.1f mV alone, mean loss of %d records, standard error %.2f dB (share %.2f %%, %.3f dB)" \
        [expr {[dict get $r q_offset_sigma] * 1e3}] $n $se [dict get $req share_q_offset] [expr {10 * log10(1 + [dict get $req share_q_offset] / 100.0)}]]]
    lappend rows [list loss_q_noise [format %.4f [dict get $r q_noise_loss]] % [format "quantizer noise %.2f mV rms through the linearised NTF (share %.2f %%)" [expr {[dict get $r q_noise] * 1e3}] [dict get $req share_q_noise]]]
    lappend rows [list loss_q_delay [format %.3f [dict get $r q_delay_loss]] % [format "late decisions (input under %.3f mV, %.4f %% of them) through the linearised NTF (share %.2f %%)" [expr {[dict get $r u_late] * 1e3}] [expr {100 * [dict get $r p_late_pos]}] [dict get $req share_q_delay]]]
    lassign [dict get $r sim_all] m se
    lappend rows [list loss_all [format %.2f $m] dB [format "every impairment at once, mean loss of %d records, standard error %.2f dB (allowed %.1f dB)" $n $se [dict get $req loss_db]]]
    foreach {key what} [list sqnr_db "SQNR at OSR [dict get $req osr]" sqnr_ctx_db "SQNR at OSR [dict get $req osr_context]"] {
        lassign [dict get $r confirm_$key] m se
        lappend rows [list confirm_$key [format %.2f $m] dB [format "every impairment at once, mean of %d records, standard error %.2f dB: %s" $n $se $what]]
    }
    lassign [dict get $r ideal_sqnr_db] m se
    lassign [::sucsize::spec::limit loop_sqnr [dict get $r limits]] sense lim
    lappend rows [list stretch_loop_sqnr [expr {$m >= $lim ? "reached" : "not_reached"}] - \
        [format "the ideal loop's mean SQNR at OSR %d, %.2f dB (standard error %.2f dB), against the stretch row loop_sqnr, %s %g dB" [dict get $req osr] $m $se $sense $lim]]
    return $rows
}

# ---- sucsize size loop -requirements F -out F [-report F] [-limits F] -------

proc ::sucsize::size::loop::main {argv} {
    set o [dict create -requirements designs/loop/requirements.tcl -out build/loop/requirements.tcl \
        -report build/loop/report.md -limits {} -alone {} -records {}]
    if {[llength $argv] % 2} { Arg "size loop: options come in pairs: $argv" }
    foreach {k v} $argv {
        if {![dict exists $o $k]} { Arg "size loop: unknown option \"$k\"; expected [join [dict keys $o] {, }]" }
        dict set o $k $v
    }
    set req [read_requirements [dict get $o -requirements]]
    if {[dict get $o -records] ne ""} {
        if {[dict get $o -alone] eq ""} { Arg "size loop: -records goes with -alone only; the study's own count is the requirements file's" }
        if {![string is integer -strict [dict get $o -records]] || [dict get $o -records] < 2} {
            Arg "size loop: -records \"[dict get $o -records]\" is not a whole number of 2 or more"
        }
        dict set req records [dict get $o -records]
    }
    if {[dict get $o -alone] ne ""} { return [alone $req [dict get $o -limits] [split [dict get $o -alone] ,]] }
    set r [study $req [dict get $o -limits]]
    foreach {opt text} [list -out [requirements_text $req $r [dict get $o -requirements]] -report [report $req $r]] {
        file mkdir [file dirname [dict get $o $opt]]
        set fh [open [dict get $o $opt] w]
        puts $fh $text
        close $fh
    }
    set lines [list "loop study: [dict get $req records] ideal, [dict get $req records] offset and [dict get $req records] confirmation records of [dict get $req n] decisions"]
    foreach row [study_rows $req $r] { lappend lines [format "  %-22s %10s %-4s %s" {*}$row] }
    lappend lines "requirements written to [dict get $o -out]; report [dict get $o -report]"
    set verdict [confirm_check $req $r]
    if {$verdict ne ""} {
        return -code error -errorcode {SUCSIZE LOOP confirm} [join [concat $lines [list $verdict]] \n]
    }
    join $lines \n
}

# The confirmation's verdict: empty when the mean loss of study R (sim_all)
# is within the allowed loss, else the line that says by how much it is not.
proc ::sucsize::size::loop::confirm_check {req r} {
    lassign [dict get $r sim_all] m se
    if {![string is double -strict $m]} {
        return -code error -errorcode {SUCSIZE LOOP confirm} "the confirmation gave no mean loss: '$m'"
    }
    if {$m > [dict get $req loss_db]} {
        return [format "the confirmation's mean loss %.2f dB (standard error %.2f dB) exceeds the allowed %.1f dB: tighten the shares" $m $se [dict get $req loss_db]]
    }
    return ""
}

# The study's report (markdown): the requirements table and every analysis.
proc ::sucsize::size::loop::report {req r} {
    set out {}
    lappend out "# Loop study report (GENERATED by sucsize size loop)" ""
    lappend out "| requirement | value | unit | bench figure | loop-level reason | analysis |" "|---|---|---|---|---|---|"
    foreach row [table $req $r] { lappend out "| [join $row { | }] |" }
    lappend out "" "| paper (context) | value | unit | note |" "|---|---|---|---|"
    foreach row [context $req] { lappend out "| [join $row { | }] |" }
    lappend out "" "| study figure | value | unit | note |" "|---|---|---|---|"
    foreach row [study_rows $req $r] { lappend out "| [join $row { | }] |" }
    lappend out "" "| cell | beta | C2 pF | load pF | C_eff pF | GBW MHz | gm mS | tail mA (GBW) | tail mA (slew) | supply mA | largest value V | largest step V |" "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach c {a1 r1 a2 r2} {
        set l [dict get $r loads $c]
        set o [dict get $r ota $c]
        lappend out [format "| %s | %.3f | %.2f | %.2f | %.2f | %.0f | %.1f | %.2f | %.2f | %.2f | %.3f | %.3f |" $c \
            [dict get $l beta] [expr {[dict get $l c2] * 1e12}] [expr {[dict get $l c_load] * 1e12}] [expr {[dict get $l c_eff] * 1e12}] \
            [expr {[dict get $o gbw] / 1e6}] [expr {[dict get $o gm] * 1e3}] [expr {[dict get $o i_gbw] * 1e3}] [expr {[dict get $o i_sr] * 1e3}] \
            [expr {[dict get $o i_supply] * 1e3}] [expr {[dict get $r max $c] * [dict get $req dac_fs]}] [expr {[dict get $r step $c] * [dict get $req dac_fs]}]]
    }
    lappend out "" "| record | phase rad | ideal SQNR dB | ideal SQNR OSR [dict get $req osr_context] dB | ideal notch dB | offset-only loss dB | confirmation SQNR dB | confirmation loss dB |" "|---|---|---|---|---|---|---|---|"
    set lo [lindex [dict get $r sim_offset] 2]
    set la [lindex [dict get $r sim_all] 2]
    for {set i 0} {$i < [dict get $req records]} {incr i} {
        set f [lindex [dict get $r ideal] $i]
        set c [lindex [dict get $r confirm] $i]
        lappend out [format "| %d | %.4f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f |" $i [phase_of $req $i] \
            [dict get $f sqnr_db] [dict get $f sqnr_ctx_db] [dict get $f notch_db] [lindex $lo $i] [dict get $c sqnr_db] [lindex $la $i]]
    }
    set ex [lindex [dict get $r sim_all] 3]
    lappend out "" [format "Confirmation counts over %d x %d decisions: %d cell transfers slewed, %d clipped, %d late decisions." \
        [dict get $req records] [dict get $req n] [dict get $ex slewed] [dict get $ex clipped] [dict get $ex late]]
    join $out \n
}

# Writes simulate's result R (run with keep 1) to PATH in the loop bench's
# record format (doc/loop.md, section Run), so that `sucsize fft` and
# tools/fftcheck.py read it: a header with n, k, amp and the generator, then
# per decision t (n x 5 ns), y, yn = -y, u (r2 unscaled), x and r1
# (unscaled).
proc ::sucsize::size::loop::write_record {path n k amp r} {
    set fh [open $path w]
    puts $fh "# loop record: n $n k $k amp $amp generator lib/sucsize/size/loop.tcl"
    puts $fh [string trimright " [format %-17s t] [join [lmap c {y yn u x r1} { format %-17s $c }] { }]"]
    set i 0
    foreach y [dict get $r y] u [dict get $r u] x [dict get $r x] r1 [dict get $r r1] {
        puts $fh [format " %17.10e %17.10e %17.10e %17.10e %17.10e %17.10e" [expr {$i * 5e-9}] $y [expr {-$y}] $u $x $r1]
        incr i
    }
    close $fh
}

# sucsize size loop -alone LIST: the study's requirements found again (the
# analyses, without the confirmation), then records with only the
# impairments of LIST on (names of impaired_params: gain settling slew swing
# ktc ota_noise q_offset q_noise q_hyst q_delay), and their mean loss
# against the ideal records. Writes nothing: the breakdown of the loop
# study note (doc/loop.md, section Loop study).
proc ::sucsize::size::loop::alone {req limits names} {
    set known {gain settling slew swing ktc ota_noise q_offset q_noise q_hyst q_delay}
    foreach name $names {
        if {$name ni $known} { Arg "size loop -alone: unknown impairment \"$name\"; expected [join $known {, }]" }
    }
    set r [study $req $limits 0]
    set losses {}
    for {set i 0} {$i < [dict get $req records]} {incr i} {
        set f [figures $req [simulate [impaired_params $req $r $i $names]]]
        lappend losses [expr {[dict get [lindex [dict get $r ideal] $i] sqnr_db] - [dict get $f sqnr_db]}]
    }
    lassign [mean_se $losses] m se
    format "loop study: %s alone, %d records of %d decisions: mean loss %.2f dB, standard error %.2f dB" \
        [join $names {, }] [dict get $req records] [dict get $req n] $m $se
}
