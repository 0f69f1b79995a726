# Track-and-hold bandwidth bound
# Thesis "Undersampling bandpass modulator architectures", section 5.2,
# equation 5-10. An excess loop delay of up to theta degrees at input
# frequency f asks for BW = 2 pi f / tan(theta) rad/s in the S&H; tau =
# 1/BW, and with C_hold on the hold node the series resistance must stay
# below R_max = tau / C_hold.
package require Tcl 8.6

namespace eval ::sucsize::size {
    namespace export trackhold_bound trackhold_fmax trackhold_fmax_report \
        trackhold_report trackhold_thesis trackhold_thesis_report
    variable pi [expr {acos(-1)}]
    # The thesis example as printed (section 5.2): inputs, then its rounded
    # figures, kept to show how far the rounding moves them.
    variable thesis {f 2e9 c 150e-15 theta 20 bw_hz 5.5e9 tau_s 29e-12 rmax_ohm 190}
    variable bound_opts {f "input frequency, Hz" c "hold capacitance, F"
                         theta "excess-loop phase, degrees"}
}

# Own parser, not tcllib cmdline: cmdline's usage error does not name the
# option at fault and it takes prefixes (-t for -theta). Every option here
# is required and takes one value.
proc ::sucsize::size::Options {argv spec} {
    set opts {}
    while {[llength $argv]} {
        set argv [lassign $argv opt]
        set name [string range $opt 1 end]
        if {[string index $opt 0] ne "-" || ![dict exists $spec $name]} {
            Fail $opt "unknown option \"$opt\"; expected\
                [join [lmap n [dict keys $spec] {string cat - $n}] {, }]"
        }
        if {![llength $argv]} { Fail $name "option $opt has no value" }
        set argv [lassign $argv value]
        dict set opts $name $value
    }
    dict for {name what} $spec {
        if {![dict exists $opts $name]} { Fail $name "missing -$name ($what)" }
    }
    return $opts
}

proc ::sucsize::size::Fail {name msg} {
    return -level 2 -code error -errorcode [list SUCSIZE ARG $name] $msg
}

# A plain decimal number: Tcl's [string is double] also takes 0x10, Inf, NaN.
proc ::sucsize::size::Number {name value unit} {
    if {![regexp {^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$} $value]} {
        Fail $name "-$name \"$value\" is not a number ($unit)"
    }
    return [expr {double($value)}]
}

proc ::sucsize::size::Positive {name value unit} {
    set x [Number $name $value $unit]
    if {$x <= 0} { Fail $name "-$name $value must be greater than zero ($unit)" }
    return $x
}

# tan(theta) is 0 at 0 degrees and infinite at 90: both ends are open.
proc ::sucsize::size::Theta {value} {
    set x [Number theta $value degrees]
    if {$x <= 0 || $x >= 90} {
        Fail theta "-theta $value must lie between 0 and 90 degrees, ends excluded"
    }
    return $x
}

proc ::sucsize::size::trackhold_bound {args} {
    variable pi
    variable bound_opts
    set o [Options $args $bound_opts]
    set f [Positive f [dict get $o f] Hz]
    set c [Positive c [dict get $o c] F]
    set theta [Theta [dict get $o theta]]
    set bw_hz [expr {$f / tan($theta * $pi / 180.0)}]
    set bw_rad [expr {2.0 * $pi * $bw_hz}]
    set tau_s [expr {1.0 / $bw_rad}]
    dict create bw_hz $bw_hz bw_rad $bw_rad tau_s $tau_s rmax_ohm [expr {$tau_s / $c}]
}

# Equation 5-10 solved for f: the highest input frequency a bandwidth carries.
proc ::sucsize::size::trackhold_fmax {args} {
    variable pi
    set o [Options $args {bw "track bandwidth, Hz" theta "excess-loop phase, degrees"}]
    set bw [Positive bw [dict get $o bw] Hz]
    set theta [Theta [dict get $o theta]]
    expr {$bw * tan($theta * $pi / 180.0)}
}

proc ::sucsize::size::trackhold_fmax_report {args} {
    set f [trackhold_fmax {*}$args]
    set o [Options $args {bw - theta -}]
    join [list \
        "f_max = BW tan(theta) (thesis section 5.2, equation 5-10 solved for f)" \
        "  BW = [Eng [dict get $o bw] Hz], theta = [dict get $o theta] deg\
           -> f_max = [Eng $f Hz]"] \n
}

# 4 significant digits with an SI prefix: 2.8964e-11 s -> "28.96 ps".
proc ::sucsize::size::Eng {x unit} {
    set e 0
    if {$x != 0} {
        set e [expr {max(-15, min(12, 3 * int(floor(log10(abs($x)) / 3))))}]
    }
    set prefix [dict get {-15 f -12 p -9 n -6 u -3 m 0 "" 3 k 6 M 9 G 12 T} $e]
    format "%.4g %s%s" [expr {$x / 10.0**$e}] $prefix $unit
}

proc ::sucsize::size::trackhold_report {args} {
    variable bound_opts
    set b [trackhold_bound {*}$args]
    dict with b {}
    set o [Options $args $bound_opts]
    join [list \
        "track-and-hold bound (thesis section 5.2, equation 5-10)" \
        "  f      = [Eng [dict get $o f] Hz], C_hold = [Eng [dict get $o c] F],\
           theta = [dict get $o theta] deg" \
        "  BW     = 2 pi f / tan(theta) = 2 pi x [Eng $bw_hz Hz]\
           = [format %.4g $bw_rad] rad/s" \
        "  tau    = 1 / BW              = [Eng $tau_s s]" \
        "  R_max  = tau / C_hold        = [Eng $rmax_ohm ohm]"] \n
}

proc ::sucsize::size::trackhold_thesis {} {
    variable thesis
    dict with thesis {}
    set b [trackhold_bound -f $f -c $c -theta $theta]
    set r [dict get $b rmax_ohm]
    dict merge $b [dict create thesis_bw_hz $bw_hz thesis_tau_s $tau_s \
        thesis_rmax_ohm $rmax_ohm \
        rmax_gap_pct [expr {($r - $rmax_ohm) / $r * 100.0}]]
}

proc ::sucsize::size::trackhold_thesis_report {} {
    variable thesis
    set t [trackhold_thesis]
    dict with t {}
    join [list \
        "thesis example: Undersampling bandpass modulator architectures, section 5.2" \
        [trackhold_report -f [dict get $thesis f] -c [dict get $thesis c] \
             -theta [dict get $thesis theta]] \
        "the thesis rounds these to BW = 2 pi [Eng $thesis_bw_hz Hz],\
         \"RC smaller than\
         [format %.0f [expr {$thesis_tau_s * 1e12}]] ps\" and \"less than\
         [format %.0f $thesis_rmax_ohm] ohm\";" \
        "the thesis's [format %.0f $thesis_rmax_ohm] ohm is\
         [format %.1f $rmax_gap_pct] % lower than [format %.1f $rmax_ohm] ohm;\
         sucsize uses [format %.1f $rmax_ohm] ohm"] \n
}

# ---------------------------------------------------------------------------
# Track-and-hold sized against the buffer (design review R4, R8): the
# switch, the hold capacitor and the track bandwidth at one specification
# corner, from the tables and the passive tables.
#
# Half circuit in track: the buffer output (R_out = R_load || r_o) drives
# C_buf, the switch (R_on = 1/gds at VDS = 0) drives the hold node C_hold.
# The -3 dB frequency is taken from the sum of the two open-circuit time
# constants, tau = R_out (C_buf + C_hold) + R_on C_hold, a bound that lies
# below the true two-pole bandwidth. The input pins are the reference of
# the specification's figure, so the 1 kohm drive is not in it.
#
# C_buf: pair drains (junction per um and overlap), half the load's body,
# the switch's drain junction and half its channel, wiring (per pair finger:
# the pair's drain tracks grow with it). C_hold: the
# MIM, the switch's other half and junction, the dummy switch (both ends
# on the hold node: overlap and junctions), the preamplifier's gate
# (cgg_total, and its gate-drain overlap times A_p), wiring.
proc ::sucsize::size::trackhold_op {name p buf pre_gate} {
    set c [corner $name]
    set vdd [dict get $c vdd]
    dict with p {}
    set v_hold [dict get $buf v_out]
    lassign [dict values [dict filter $sw key w l m]] sw_w sw_l sw_m
    lassign [dict values [dict filter $swd key w l m]] d_w d_l d_m
    set swo [mos nfet_01v8 $name $sw_w $sw_l $sw_m -vgs [expr {$vdd - $v_hold}] -vds 0 -vsb $v_hold]
    set r_on [expr {1.0 / [dict get $swo gds]}]
    # dummy: gate low in track, both ends on the hold node; its VGS is
    # -v_hold, below the tables' axis, so it is read at VGS 0 (off either
    # way: what is left is overlap, the same at both)
    set dmo [mos nfet_01v8 $name $d_w $d_l $d_m -vgs 0 -vds 0 -vsb $v_hold]
    set c_mim [mim $name [dict get $hold_c w] [dict get $hold_c l]]
    set pair [dict get $buf pair]
    lassign [dict values [dict filter $buf_pair key w l m]] pw pl pm
    set c_buf [expr {$cj_pfet * $pw * $pm + [cov $pair]
        + [dict get $buf cpar_load] / 2.0
        + $cj_nfet * $sw_w * $sw_m + [dict get $swo cgg_total] / 2.0 + ($wire_buf_finger + $wire_buf_um * $pw) * $pm}]
    set c_hold [expr {$c_mim + [dict get $swo cgg_total] / 2.0 + $cj_nfet * $sw_w * $sw_m
        + 2 * [cov $dmo] + 2 * $cj_nfet * $d_w * $d_m + $pre_gate + $wire_hold}]
    set r_out [dict get $buf r_out]
    set tau [expr {$r_out * ($c_buf + $c_hold) + $r_on * $c_hold}]
    set pi [expr {acos(-1)}]
    dict create r_on $r_on c_mim $c_mim c_buf $c_buf c_hold $c_hold tau $tau \
        bw [expr {1.0 / (2 * $pi * $tau)}] switch $swo
}

# kT/C noise of the sampled difference referred to the input (V rms): two
# hold nodes of C_hold each, through the buffer gain.
proc ::sucsize::size::ktc_in {name c_hold a_b} {
    set t [expr {[dict get [corner $name] temp] + 273.15}]
    expr {sqrt(2 * 1.380649e-23 * $t / $c_hold) / $a_b}
}
