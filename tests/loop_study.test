# Loop study tests: lib/sucsize/size/loop.tcl and `sucsize size loop`
#
# The requirements file (missing, garbled, unknown or missing name, shares
# that do not add up: exit 2 naming it); each analysis at its result and one
# grid step past it (the step past exceeds its share or its criterion); the
# worst cell picked in both orders; the confirmation's verdict just inside
# and just past the allowance; and the second calculations of the loop
# study note (doc/loop.md, section Loop study): the linearised NTF's band
# integral against its closed form, the ideal model's noise shape against
# |1 + z^-2|^4, the notch floor at 40 dB of DC gain against the resonators'
# pole radius, and tools/fftcheck.py (numpy) on a record of the model.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize
# L::NAME for ::sucsize::size::loop::NAME, to keep the cases short
namespace eval ::L {}
foreach p [info procs ::sucsize::size::loop::*] {
    interp alias {} ::L::[namespace tail $p] {} $p
}

set work [file join $root build test loop_study_[pid]]
file delete -force $work
file mkdir $work
set project [file join $root designs loop requirements.tcl]
set req [::sucsize::size::loop::read_requirements $project]

proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }

# The short form of the project's requirements: 2 records of 2048 decisions
# at tone bin 509 (the loop bench's) in place of 32 of 16384 at bin 4073,
# written into the scratch folder from the project's file, so that the
# cases follow it.
set short [file join $work short.tcl]
set text [slurp $project]
foreach {re sub} {
    {^require n 16384 1 \{[^\n]*\}$} {require n 2048 1 {decisions per record: the tests' short form}}
    {^require tone_bin_offset -23 1 \{[^\n]*\}$} {require tone_bin_offset -3 1 {k = 509, the loop bench's tone}}
    {^require records 32 1 \{[^\n]*\}$} {require records 2 1 {two records: the tests' short form}}
} {
    if {![regsub -line -- $re $text $sub text]} { error "the short form's edit '$re' matched nothing in $project" }
}
spit $short $text

# Runs bin/sucsize with ARGS; returns {exit-code output}.
proc sucsize {args} {
    set rc [catch {exec [info nameofexecutable] [file join $::root bin sucsize] {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
        return [list -1 $out]
    }
    list 0 $out
}

# A copy of the short requirements with line edits: each pair is a regexp
# and its replacement over the whole text.
proc edited {name args} {
    set text [slurp $::short]
    foreach {re sub} $args {
        if {![regsub -line -- $re $text $sub text]} { error "edit '$re' matched nothing" }
    }
    set path [file join $::work $name.tcl]
    spit $path $text
    return $path
}

# ---- the requirements file -------------------------------------------------

test read-1 {a requirements file that is not there: exit 2, the file named} -body {
    sucsize size loop -requirements [file join $work none.tcl] -out [file join $work o.tcl]
} -match glob -result {2 {*none.tcl cannot be read*}}

test read-2 {a garbled requirements file (an open brace): exit 2, the file named} -body {
    sucsize size loop -requirements [edited garbled {^require fs .*$} "require fs 200e6 Hz \{the clock"] -out [file join $work o.tcl]
} -match glob -result {2 {*garbled.tcl*}}

test read-3 {an unknown name: exit 2, the name given} -body {
    sucsize size loop -requirements [edited unknown {^require fs } "require fs_typo "] -out [file join $work o.tcl]
} -match glob -result {2 {*unknown requirement fs_typo*}}

test read-4 {a name missing: exit 2, the name given} -body {
    sucsize size loop -requirements [edited missing {^require osr 64 .*$} ""] -out [file join $work o.tcl]
} -match glob -result {2 {*requirement osr is missing*}}

test read-5 {a value that is no number: exit 2, the name given} -body {
    sucsize size loop -requirements [edited nan {^require dac_fs 0.8 } "require dac_fs 0.8V "] -out [file join $work o.tcl]
} -match glob -result {2 {*requirement dac_fs: "0.8V" is not a number*}}

test read-6 {a name given twice: exit 2} -body {
    sucsize size loop -requirements [edited twice {^require osr 64 1 } "require osr 64 1 {x}\nrequire osr 64 1 "] -out [file join $work o.tcl]
} -match glob -result {2 {*requirement osr is given twice*}}

test read-7 {a unit that is not the name's: exit 2} -body {
    sucsize size loop -requirements [edited unit {^require dac_fs 0.8 V } "require dac_fs 0.8 mV "] -out [file join $work o.tcl]
} -match glob -result {2 {*dac_fs is in mV*}}

test read-9 {a phase table out of order (the capture before lat rises): exit 2, the names given} -body {
    sucsize size loop -requirements [edited order {^require t_capture 4.60e-9 } "require t_capture 2.40e-9 "] -out [file join $work o.tcl]
} -match glob -result {2 {*phase table is out of order: t_capture*not after t_lat_rise*}}

test shares-1 {shares 0.02 % over the allowance: an error, exit 2} -body {
    sucsize size loop -requirements [edited over {^require share_swing 2.24 } "require share_swing 2.26 "] -out [file join $work o.tcl]
} -match glob -result {2 {*shares add up to 25.910 %*must add up*}}

test shares-2 {shares 0.02 % under the allowance: an error, exit 2} -body {
    sucsize size loop -requirements [edited under {^require share_swing 2.24 } "require share_swing 2.22 "] -out [file join $work o.tcl]
} -match glob -result {2 {*shares add up to 25.870 %*must add up*}}

test shares-3 {the project's shares add up to 1 dB in noise power (25.89 %)} -body {
    set s 0.0
    foreach n $::sucsize::size::loop::shares { set s [expr {$s + [dict get $req share_$n]}] }
    format %.2f $s
} -result 25.89

test read-8 {an even tone bin (not coherent over a power of two with every phase): exit 2} -body {
    sucsize size loop -requirements [edited even {^require tone_bin_offset -3 } "require tone_bin_offset -4 "] -out [file join $work o.tcl]
} -match glob -result {2 {*is even*}}

# ---- the analyses at their result and one step past ---------------------------

test gain-1 {DC gain: the loss at the result is within share_gain, one dB less exceeds it} -body {
    lassign [L::analyse_gain $req] a la prev lprev
    list [expr {$prev == $a - 1}] [expr {$la <= [dict get $req share_gain]}] [expr {$lprev > [dict get $req share_gain]}] \
        [expr {abs(100 * [L::LossGain $req $a] - $la) < 1e-9}]
} -result {1 1 1 1}

test settling-1 {crossover: the loss at the result is within share_settling, 10 MHz less exceeds it} -body {
    lassign [L::analyse_settling $req] fc l prev lprev
    list [expr {abs($fc - $prev - 10e6) < 1}] [expr {$l <= [dict get $req share_settling]}] [expr {$lprev > [dict get $req share_settling]}]
} -result {1 1 1}

test settling-2 {a settling residue and a DC gain that give the same cell gains give the same loss (both act as gain errors)} -body {
    set fc 600e6
    set e [L::residue $req $fc]
    set g [L::gains_settle $req $fc]
    expr {abs([L::gain_loss $req $g] - [L::gain_loss $req [dict create a1 [expr {1 - $e}] r1 [expr {1 - $e}] a2 [expr {1 - $e}] r2 [expr {1 - $e}]]]) < 1e-12}
} -result 1

test gain-2 {DC gain, hand figure: near fs/4 |1 + G w^2|^2 = delta^2 + 4 phi^2 with delta = 1 - G, so the in-band NTF integral rises by (5/12)(delta_1^2 + delta_2^2)/phi_m^2, phi_m = pi/128: 2.40 % at 63 dB (G_1 = g_a1 g_r1, G_2 = g_a2 g_r2 from the cells' beta) within 5 % of the analysis} -body {
    set a [expr {pow(10, 63 / 20.0)}]
    foreach c {a1 r1 a2 r2} { set gg($c) [expr {1.0 / (1.0 + 1.0 / ($a * [L::beta $req $c]))}] }
    set d1 [expr {1 - $gg(a1) * $gg(r1)}]
    set d2 [expr {1 - $gg(a2) * $gg(r2)}]
    set hand [expr {5.0 / 12 * ($d1 ** 2 + $d2 ** 2) / (acos(-1) / 128) ** 2}]
    set tool [L::LossGain $req 63]
    list [expr {abs($tool / $hand - 1) < 0.05}] [format %.4f $hand]
} -result {1 0.0240}

test settling-3 {settling, hand figure: at 590 MHz over 1.65 ns the residue e = exp(-6.117) = 0.00221 in every cell, delta = 1 - (1 - e)^2 in both resonators, (5/12) 2 delta^2 / phi_m^2 = 2.69 %; within 5 % of the analysis} -body {
    set e [expr {exp(-1.65e-9 * 2 * acos(-1) * 590e6)}]
    set d [expr {1 - (1 - $e) ** 2}]
    set hand [expr {5.0 / 12 * 2 * $d ** 2 / (acos(-1) / 128) ** 2}]
    list [expr {abs([L::LossSettle $req 590e6] / $hand - 1) < 0.05}] [format %.4f $hand]
} -result {1 0.0269}

test ota-noise-2 {the OTA noise's sampled variance, second calculation: S_n / beta^2 integrated over |1 / (1 + j f / f_c)|^2 from 0 to 1000 f_c (trapezoids of f_c / 100) against S_n pi f_c / (2 beta^2), within 0.2 %} -body {
    set fc 600e6
    set b 0.3
    set df [expr {$fc / 100}]
    set sum 0.0
    for {set i 0} {$i <= 100000} {incr i} {
        set f [expr {$i * $df}]
        set w [expr {($i == 0 || $i == 100000) ? 0.5 : 1.0}]
        set sum [expr {$sum + $w / (1 + ($f / $fc) ** 2)}]
    }
    set num [expr {$sum * $df / ($b * $b)}]
    set formula [expr {acos(-1) * $fc / (2 * $b * $b)}]
    expr {abs($num / $formula - 1) < 0.002}
} -result 1

test slew-1 {slew: the largest step slews within slew_fraction of the window at the result, not at 10 V/us less} -body {
    lassign [L::analyse_slew $req 0.9 600e6] sr f prev fprev
    list [expr {$f <= [dict get $req slew_fraction]}] [expr {$fprev > [dict get $req slew_fraction]}] [expr {abs($sr - $prev - 10e6) < 1}]
} -result {1 1 1}

test slew-2 {slew, hand figure: 0.9 V, 600 MHz, 2.2 ns, a quarter of it: SR = 0.9 / (0.55 ns + 265.3 ps) = 1,103.6 V/us, on the grid 1,110} -body {
    format %.0f [expr {[lindex [L::analyse_slew $req 0.9 600e6] 0] / 1e6}]
} -result 1110

test swing-1 {swing: the margin at the result is at least swing_margin, 10 mV less falls short} -body {
    lassign [L::analyse_swing $req 0.8915] sw m prev mprev
    list [format %.2f $sw] [expr {$m >= [dict get $req swing_margin]}] [expr {$mprev < [dict get $req swing_margin]}]
} -result {1.07 1 1}

test ktc-1 {kT/C: the rounded capacitors keep the noise within the budget; both one 10 fF step smaller than the exact optimum exceed it} -body {
    set budget 5e-10
    lassign [L::analyse_ktc $req $budget] c1 c2 noise
    set alpha [L::ktc_alpha $req]
    set s 0.0
    foreach r {1 2} { set s [expr {$s + sqrt([dict get $alpha $r] * [L::cap_weight $req $r])}] }
    foreach r {1 2} { set exact($r) [expr {sqrt([dict get $alpha $r] / [L::cap_weight $req $r]) * $s / $budget}] }
    set under [expr {[dict get $alpha 1] / ($exact(1) - 10e-15) + [dict get $alpha 2] / ($exact(2) - 10e-15)}]
    list [expr {$noise <= $budget}] [expr {$under > $budget}] [expr {$c1 > $c2}]
} -result {1 1 1}

test ktc-2 {kT/C, hand figure: one cell a1 at 398.15 K, C2 = 1 pF, k1 = 0.5, dac_fs 0.8 V, the band integral 1/64 of white noise: 2 kT (1 + 2 k1 + 1) / C2 / (0.8 x 0.5)^2 / 64, within 2 % of the analysis (the NTF's gain from a1 in the band is near 1)} -body {
    set kt [expr {1.380649e-23 * 398.15}]
    set hand [expr {2 * $kt * 3.0 / 1e-12 / (0.4 * 0.4) / 64}]
    set b [L::band {a1 1.0 r1 1.0 a2 1.0 r2 1.0} 64]
    set var [expr {2 * $kt * ([L::csum $req a1] + 1) / 1e-12 / (0.4 * 0.4)}]
    set tool [expr {$var * [dict get $b a1]}]
    expr {abs($tool / $hand - 1) < 0.02}
} -result 1

test ota-noise-1 {OTA noise: the density found fills its budget; 1 % more exceeds it} -body {
    set fc 600e6
    set budget 3e-10
    set sn [L::analyse_ota_noise $req $fc $budget]
    set per [expr {$budget / $sn}]
    list [expr {abs($sn * $per - $budget) / $budget < 1e-12}] [expr {1.01 * $sn * $per > $budget}]
} -result {1 1}

test q-noise-1 {quantizer noise: sigma^2 times the NTF's band integral over the ideal noise, referred through dac_fs and scale_r2} -body {
    set b [L::band {a1 1.0 r1 1.0 a2 1.0 r2 1.0} 64]
    set s [expr {0.5e-3 / (0.8 * 0.25)}]
    expr {abs([L::q_noise_loss $req 0.5e-3 1e-8] - $s * $s * [dict get $b ntf] / 1e-8) < 1e-15}
} -result 1

test q-delay-1 {late decisions: the window u_late for the 2.0 ns row, 2.1 ns to the capture and 0.2 ns regeneration: 1 mV x exp(-0.5) = 0.607 mV} -body {
    format %.4f [expr {[L::u_late $req 2.0e-9] * 1e3}]
} -result 0.6065

test least-1 {the grid search: the first value within the share, and the one before it} -body {
    L::least {apply {{v} { expr {1.0 / $v} }}} 10.0 10.0 2.5 100
} -result {40.0 2.5 30.0 3.3333333333333335}

test least-2 {the grid search: a start that already meets the share is an error (the step past is not seen)} -body {
    L::least {apply {{v} { expr {1.0 / $v} }}} 50.0 10.0 2.5 100
} -returnCodes error -match glob -result {*already meets*}

test least-3 {the grid search: no value within the count is an error} -body {
    L::least {apply {{v} { expr {1.0 / $v} }}} 10.0 10.0 0.1 5
} -returnCodes error -match glob -result {*no value within 5 steps*}

# ---- picks of the worst, both orders ------------------------------------------

test worst-1 {the worst cell is the one whose OTA needs the most current: a2 over a1} -body {
    L::worst_cell {ota {a1 {i_supply 0.010} r1 {i_supply 0.002} a2 {i_supply 0.011} r2 {i_supply 0.001}}}
} -result a2

test worst-2 {the same, a1 over a2} -body {
    L::worst_cell {ota {a1 {i_supply 0.011} r1 {i_supply 0.002} a2 {i_supply 0.010} r2 {i_supply 0.001}}}
} -result a1

test state-1 {the largest state picked over the cells: the second resonator's the larger} -body {
    L::largest_state {a1 1.05 r1 1.05 a2 1.12 r2 1.11}
} -result 1.12

test state-2 {the same, the first resonator's the larger} -body {
    L::largest_state {a1 1.12 r1 1.11 a2 1.05 r2 1.05}
} -result 1.12

test state-3 {a cell with no largest value is an error, not a zero} -body {
    L::largest_state {a1 1.12 r1 {} a2 1.05 r2 1.05}
} -returnCodes error -match glob -result {*no largest value of cell r1*}

test confirm-1 {the confirmation just inside the allowance: no verdict} -body {
    L::confirm_check $req {sim_all {0.99 0.2}}
} -result {}

test confirm-2 {the confirmation just past the allowance: the verdict says so} -body {
    L::confirm_check $req {sim_all {1.01 0.2}}
} -match glob -result {*mean loss 1.01 dB*exceeds the allowed 1.0 dB*}

test confirm-3 {a confirmation with no mean loss is an error, not a pass} -body {
    L::confirm_check $req {sim_all {{} 0.2}}
} -returnCodes error -match glob -result {*no mean loss*}

test main-1 {the short form end to end (2 records of 2048 decisions): exit 0 with the confirmation within 1 dB, no verdict, the requirements and the report written} -body {
    lassign [sucsize size loop -requirements $short -out [file join $work short_req.tcl] -report [file join $work short.md]] rc out
    list $rc [string match "*tighten the shares*" $out] [file exists [file join $work short.md]] \
        [regexp -line {^requirement dc_gain\s+63\s+dB } [slurp [file join $work short_req.tcl]]]
} -result {0 0 1 1}

# ---- the model's impairments act -------------------------------------------

# A short record (2048 decisions) of the short requirements with the
# quantizer's or every cell's parameters set by SETS {key value ...}.
proc short_record {what sets} {
    set sreq [::sucsize::size::loop::read_requirements $::short]
    set p [L::ideal_params $sreq 0.3]
    dict set p ideal 0
    foreach {key value} $sets {
        if {$what eq "q"} {
            dict set p q $key $value
        } else {
            foreach c {a1 r1 a2 r2} { dict set p cell $c $key $value }
        }
    }
    L::simulate $p
}

test late-1 {late decisions: a late window of 0.05 FS gives late captures, each a -1 where the ideal decided +1 on a smaller input; none with no window} -body {
    set ideal [short_record q {}]
    set late [short_record q {late 0.05}]
    set flips 0
    foreach a [dict get $ideal y] b [dict get $late y] { if {$a != $b} { incr flips } }
    list [dict get $ideal late] [expr {[dict get $late late] > 0}] [expr {$flips > 0}]
} -result {0 1 1}

test clip-1 {clipping: a swing of 0.5 FS clips a loop whose states reach about 1 FS; a swing of 2 FS does not} -body {
    list [expr {[dict get [short_record cell {swing 0.5}] clipped] > 0}] [dict get [short_record cell {swing 2.0}] clipped]
} -result {1 0}

test slew-3 {slewing: cells that slew over 0.1 FS in a window (tau a tenth of it) slew; at 100 FS none does} -body {
    list [expr {[dict get [short_record cell {sr_t 0.1 sr_tau 0.01 tau_t 0.1}] slewed] > 0}] \
        [dict get [short_record cell {sr_t 100.0 sr_tau 10.0 tau_t 0.1}] slewed]
} -result {1 0}

test slew-4 {the slew model's output, hand figure: a step of 1 FS at SR T = 2 FS and tau/T = 0.1 (SR tau = 0.2 FS) slews for 0.4 of the window, then settles for 0.6: 1 - 0.2 exp(-6) = 0.999504} -body {
    format %.6f [L::Settle 1.0 0.0 2.0 0.2 0.1 0.0 0.0 1.0]
} -result 0.999504

test phase-1 {the tone phases of the records lie in (0, pi): the ideal loop is odd, so a phase pi further gives the mirrored record (every decision of the other sign) and the same spectrum, a repeat} -body {
    set sreq [::sucsize::size::loop::read_requirements $short]
    dict set sreq records 32
    set in 1
    for {set i 0} {$i < 32} {incr i} {
        set ph [L::phase_of $sreq $i]
        if {$ph <= 0 || $ph >= acos(-1)} { set in 0 }
    }
    set a [dict get [L::simulate [L::ideal_params $sreq 0.3]] y]
    set b [dict get [L::simulate [L::ideal_params $sreq [expr {0.3 + acos(-1)}]]] y]
    set mirrored 1
    foreach u $a v $b { if {$u != -$v} { set mirrored 0 } }
    list $in $mirrored
} -result {1 1}

# ---- second calculations -----------------------------------------------------

test band-1 {the NTF's band integral against its closed form: (1/pi) int 16 sin^4 phi over +-pi/128 = (16/pi)(3h/4 - sin 2h/2 + sin 4h/16), within 1e-6} -body {
    set h [expr {acos(-1) / 128}]
    set hand [expr {16.0 / acos(-1) * (0.75 * $h - sin(2 * $h) / 2 + sin(4 * $h) / 16)}]
    set b [L::band {a1 1.0 r1 1.0 a2 1.0 r2 1.0} 64]
    expr {abs([dict get $b ntf] / $hand - 1) < 1e-6}
} -result 1

# Runs the ideal model for record I of the project's requirements (N
# decisions, the columns kept) with cell gains G (or none).
proc model_record {i {g {}}} {
    set p [L::ideal_params $::req [L::phase_of $::req $i]]
    dict set p keep 1
    if {$g ne ""} {
        dict set p ideal 0
        foreach c {a1 r1 a2 r2} { dict set p cell $c g $g }
    }
    L::simulate $p
}

test shape-1 {the ideal model's noise shape: q = y + x[n-2] (the output less STF x) in fs/4 +- fs/256 and in its four quarters, against the analytic |1+z^-2|^4 = 16 cos^4 w applied bin by bin to the spectrum of e = y - r2 (the quantization error of a unit-gain quantizer, measured: a 1-bit quantizer's error is not white near fs/4, since its gain is not 1), 4 records of 16384; within 1 dB} -body {
    set n [dict get $req n]
    set pi [expr {acos(-1)}]
    foreach part {all 0 1 2 3} { set shm($part) 0.0; set shh($part) 0.0 }
    for {set i 0} {$i < 4} {incr i} {
        set r [model_record $i]
        set y [dict get $r y]
        set x [dict get $r x]
        set u [dict get $r u]
        set q {}
        set e {}
        for {set m 0} {$m < $n} {incr m} {
            # q's first two samples lack x[n-2]; the Hann window holds them at zero
            set xm2 [expr {$m >= 2 ? [lindex $x [expr {$m - 2}]] : 0.0}]
            lappend q [expr {[lindex $y $m] + $xm2}]
            lappend e [expr {[lindex $y $m] - [lindex $u $m]}]
        }
        set pq [::sucsize::fft::power $q]
        set pe [::sucsize::fft::power $e]
        set lo [expr {$n / 4 - $n / 256}]
        set hi [expr {$n / 4 + $n / 256}]
        for {set m $lo} {$m <= $hi} {incr m} {
            set part [expr {min(3, 4 * ($m - $lo) / ($hi - $lo + 1))}]
            set h [expr {16 * cos(2 * $pi * $m / $n) ** 4 * [lindex $pe $m]}]
            foreach k [list all $part] {
                set shm($k) [expr {$shm($k) + [lindex $pq $m]}]
                set shh($k) [expr {$shh($k) + $h}]
            }
        }
    }
    set out {}
    foreach part {all 0 1 2 3} {
        lappend out [expr {abs(10 * log10($shm($part) / $shh($part))) <= 1.0}]
        puts "shape-1: $part [format %+.2f [expr {10 * log10($shm($part) / $shh($part))}]] dB"
    }
    set out
} -result {1 1 1 1 1}

test shape-white-1 {the first draft of shape-1, kept as a listed miss (tests/misses): q = y + x[n-2] in fs/4 +- fs/256 and its quarters against var(e) x |1+z^-2|^4 with e = y - r2 taken as white, 4 records of 16384; within 1 dB} -body {
    set n [dict get $req n]
    set pi [expr {acos(-1)}]
    foreach part {all 0 1 2 3} { set swm($part) 0.0; set swh($part) 0.0 }
    for {set i 0} {$i < 4} {incr i} {
        set r [model_record $i]
        set y [dict get $r y]; set x [dict get $r x]; set u [dict get $r u]
        set q {}
        set ev 0.0
        for {set m 0} {$m < $n} {incr m} {
            set xm2 [expr {$m >= 2 ? [lindex $x [expr {$m - 2}]] : 0.0}]
            lappend q [expr {[lindex $y $m] + $xm2}]
            set ev [expr {$ev + ([lindex $y $m] - [lindex $u $m]) ** 2}]
        }
        set ev [expr {$ev / $n}]
        set pq [::sucsize::fft::power $q]
        set lo [expr {$n / 4 - $n / 256}]
        set hi [expr {$n / 4 + $n / 256}]
        for {set m $lo} {$m <= $hi} {incr m} {
            set part [expr {min(3, 4 * ($m - $lo) / ($hi - $lo + 1))}]
            # white e: var / (n/2) a bin
            set h [expr {16 * cos(2 * $pi * $m / $n) ** 4 * $ev / ($n / 2.0)}]
            foreach k [list all $part] {
                set swm($k) [expr {$swm($k) + [lindex $pq $m]}]
                set swh($k) [expr {$swh($k) + $h}]
            }
        }
    }
    set out {}
    foreach part {all 0 1 2 3} {
        lappend out [expr {abs(10 * log10($swm($part) / $swh($part))) <= 1.0}]
        puts "shape-white-1: $part [format %+.2f [expr {10 * log10($swm($part) / $swh($part))}]] dB"
    }
    set out
} -result {1 1 1 1 1}

test notch-white-1 {the first draft of notch-1, kept as a listed miss (tests/misses): at the same 40 dB, the mean power of y in bins n/4 +- 16 below its mean over the Nyquist band (tone left out), 8 records, against 10 log10((1 + 4 G^2 + G^4) / (1 - G)^4) for a white error; within 1 dB} -body {
    set n [dict get $req n]
    set g [expr {1.0 / (1.0 + 1.0 / (100 * 0.3))}]
    set G [expr {$g * $g}]
    set nwh [expr {10 * log10((1 + 4 * $G ** 2 + $G ** 4) / (1 - $G) ** 4)}]
    set tone [::sucsize::fft::ToneBins [L::tone_bin $req]]
    set centre 0.0; set nc 0; set all 0.0; set na 0
    for {set i 0} {$i < 8} {incr i} {
        set p [::sucsize::fft::power [dict get [model_record $i $g] y]]
        for {set m 0} {$m <= $n / 2} {incr m} {
            if {$m in $tone} continue
            set all [expr {$all + [lindex $p $m]}]; incr na
            if {abs($m - $n / 4) <= 16} { set centre [expr {$centre + [lindex $p $m]}]; incr nc }
        }
    }
    set nwm [expr {10 * log10(($all / $na) / ($centre / $nc))}]
    puts "notch-white-1: measured [format %.2f $nwm] dB, white error [format %.2f $nwh] dB"
    expr {abs($nwm - $nwh) <= 1.0}
} -result 1

test notch-1 {the notch floor at 40 dB of DC gain: every cell's gain g = 1/(1 + 1/(100 x 0.3)), so both resonators' poles lie at radius g and |NTF(fs/4)|^2 = (1 - G)^4, G = g^2 (36.3 dB below 1 at G = 0.937); measured as the power of q = y + G x[n-2] (= NTF e) over that of e = y - r2 in the bins n/4 +- 16, 4 records of 16384; within 1 dB} -body {
    set n [dict get $req n]
    set g [expr {1.0 / (1.0 + 1.0 / (100 * 0.3))}]
    set G [expr {$g * $g}]
    set nh [expr {40 * log10(1 - $G)}]
    set sq 0.0; set se 0.0
    for {set i 0} {$i < 4} {incr i} {
        set r [model_record $i $g]
        set y [dict get $r y]; set x [dict get $r x]; set u [dict get $r u]
        set q {}; set e {}
        for {set m 0} {$m < $n} {incr m} {
            set xm2 [expr {$m >= 2 ? [lindex $x [expr {$m - 2}]] : 0.0}]
            lappend q [expr {[lindex $y $m] + $G * $xm2}]
            lappend e [expr {[lindex $y $m] - [lindex $u $m]}]
        }
        set pq [::sucsize::fft::power $q]
        set pe [::sucsize::fft::power $e]
        for {set m [expr {$n / 4 - 16}]} {$m <= $n / 4 + 16} {incr m} {
            set sq [expr {$sq + [lindex $pq $m]}]
            set se [expr {$se + [lindex $pe $m]}]
        }
    }
    set nm [expr {10 * log10($sq / $se)}]
    puts "notch-1: measured [format %.2f $nm] dB, hand [format %.2f $nh] dB"
    list [expr {abs($nm - $nh) <= 1.0}] [format %.1f $nh]
} -result {1 -47.9}

test ktc-3 {kT/C, second calculation: the model's linearised loop in the time domain (unit-gain quantizer, no tone, no quantization error) with the kT/C noise of every cell at C_u1 = 1 pF and C_u2 = 0.2 pF, 4 records of 16384 with their own seeds: the in-band power of y against the analysis alpha_1 / C_u1 + alpha_2 / C_u2, within 0.5 dB} -body {
    set cu [dict create 1 1e-12 2 0.2e-12]
    set alpha [L::ktc_alpha $req]
    set want [expr {[dict get $alpha 1] / 1e-12 + [dict get $alpha 2] / 0.2e-12}]
    set kt [expr {1.380649e-23 * [dict get $req temp_k]}]
    set n [dict get $req n]
    set got 0.0
    for {set i 0} {$i < 4} {incr i} {
        set p [L::ideal_params $req 0.0]
        dict set p amp 0.0
        dict set p ideal 0
        dict set p linear 1
        dict set p seed [expr {100 + $i}]
        foreach c {a1 r1 a2 r2} {
            set c2 [dict get $cu [string index $c 1]]
            dict set p cell $c sigma [expr {sqrt(2 * $kt * ([L::csum $req $c] + 1) / $c2) / [dict get $req dac_fs]}]
        }
        set pw [::sucsize::fft::power [dict get [L::simulate $p] y]]
        for {set m [expr {$n / 4 - $n / 256}]} {$m <= $n / 4 + $n / 256} {incr m} { set got [expr {$got + [lindex $pw $m]}] }
    }
    set got [expr {$got / 4}]
    puts "ktc-3: simulated [format %.4g $got], analysis [format %.4g $want] FS^2: [format %+.2f [expr {10 * log10($got / $want)}]] dB"
    expr {abs(10 * log10($got / $want)) <= 0.5}
} -result 1

test fftcheck-1 {tools/fftcheck.py (numpy) on a record of the ideal model (16384 decisions, k 4073) gives notch_db and sqnr_db within 0.1 dB of sucsize fft} -body {
    set r [model_record 3]
    set path [file join $::work model.rec]
    L::write_record $path [dict get $req n] [L::tone_bin $req] [dict get $req tone_amp] $r
    set tcl [exec [info nameofexecutable] [file join $::root bin sucsize] fft $path]
    set py [exec python3 [file join $::root tools fftcheck.py] $path]
    set out {}
    foreach key {notch_db sqnr_db} {
        regexp -line "^$key = (\\S+)" $tcl -> a
        regexp -line "^$key = (\\S+)" $py -> b
        lappend out [expr {abs($a - $b) <= 0.1}]
    }
    set out
} -result {1 1}

file delete -force $work
cleanupTests
