# Tests of the track-and-hold bound
# Thesis "Undersampling bandpass modulator architectures", section 5.2,
# equation 5-10. Fixed inputs; no time-outs.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
namespace import ::sucsize::size::*

# Relative closeness, so one tolerance serves Hz, seconds and ohms.
proc near {got want {rel 1e-4}} {
    expr {abs($got - $want) <= $rel * abs($want)}
}
# bin/sucsize as a user runs it: exit code, then stdout and stderr merged.
proc cli {args} {
    set code [catch {exec [file join $::root bin sucsize] {*}$args 2>@1} out opts]
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
        # exec adds this line of its own on a non-zero exit
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $code $out
}

# Hand calculation of the thesis example (f = 2 GHz, C = 150 fF, 20 deg):
#   tan(20 deg)  = 0.363970
#   BW / 2 pi    = 2e9 Hz / 0.363970     = 5.49495e9 Hz
#   tau          = 1 / (2 pi x 5.49495e9 Hz) = 1 / 3.45258e10 rad/s = 28.9638 ps
#   R_max        = 28.9638 ps / 150 fF   = 193.092 ohm
#   thesis gap   = (193.092 - 190) / 193.092 = 1.601 %
set hand {bw_hz 5.49495e9 bw_rad 3.45258e10 tau_s 28.9638e-12 rmax_ohm 193.092}

test thesis-1 {thesis example against the hand calculation} -body {
    set b [trackhold_bound -f 2e9 -c 150e-15 -theta 20]
    lmap k {bw_hz bw_rad tau_s rmax_ohm} {
        list $k [near [dict get $b $k] [dict get $hand $k]]
    }
} -result {{bw_hz 1} {bw_rad 1} {tau_s 1} {rmax_ohm 1}}

test thesis-2 {the thesis rounding: 190 ohm is 1.6 % below 193.1 ohm} -body {
    set t [trackhold_thesis]
    list [near [dict get $t rmax_gap_pct] 1.601 1e-3] \
        [dict get $t thesis_rmax_ohm] [format %.1f [dict get $t rmax_gap_pct]]
} -result {1 190 1.6}

test thesis-3 {thesis report quotes the thesis and prints the tool's figures} -body {
    set r [trackhold_thesis_report]
    lmap s {"5.495 GHz" "28.96 ps" "193.1 ohm" {"RC smaller than 29 ps"}
            {"less than 190 ohm"} {190 ohm is 1.6 % lower than 193.1 ohm}} {
        expr {[string first $s $r] >= 0}
    }
} -result {1 1 1 1 1 1}

# Inverse, by hand: 1e9 Hz x tan(20 deg) = 1e9 x 0.363970 = 363.970 MHz,
# above the 7 fs/4 = 7 x 200 MHz / 4 = 350 MHz IF.
test fmax-1 {1 GHz at 20 degrees carries 364 MHz} -body {
    set f [trackhold_fmax -bw 1e9 -theta 20]
    list [near $f 363.970e6] [expr {$f > 7 * 200e6 / 4}]
} -result {1 1}

test fmax-2 {the inverse undoes the bound} -body {
    set b [trackhold_bound -f 1.3e9 -c 1e-12 -theta 35]
    near [trackhold_fmax -bw [dict get $b bw_hz] -theta 35] 1.3e9 1e-12
} -result 1

test fmax-3 {inverse: zero bandwidth fails} -body {
    trackhold_fmax -bw 0 -theta 20
} -returnCodes error -result {-bw 0 must be greater than zero (Hz)}

# Bounds: a case just inside each one works, the bound itself fails.
test theta-1 {theta 89.999 degrees works} -body {
    # 2e9 Hz / tan(89.999 deg) = 2e9 x tan(0.001 deg) = 2e9 x 1.74533e-5 = 34.907 kHz
    near [dict get [trackhold_bound -f 2e9 -c 150e-15 -theta 89.999] bw_hz] 34906.6
} -result 1
test theta-2 {theta 90 degrees fails} -body {
    trackhold_bound -f 2e9 -c 150e-15 -theta 90
} -returnCodes error -result {-theta 90 must lie between 0 and 90 degrees, ends excluded}
test theta-3 {theta 0.001 degrees works} -body {
    # 2e9 Hz / tan(0.001 deg) = 2e9 / 1.74533e-5 = 1.14592e14 Hz
    near [dict get [trackhold_bound -f 2e9 -c 150e-15 -theta 0.001] bw_hz] 1.14592e14
} -result 1
test theta-4 {theta 0 degrees fails} -body {
    trackhold_bound -f 2e9 -c 150e-15 -theta 0
} -returnCodes error -result {-theta 0 must lie between 0 and 90 degrees, ends excluded}
test theta-5 {negative theta fails} -body {
    trackhold_bound -f 2e9 -c 150e-15 -theta -20
} -returnCodes error -result {-theta -20 must lie between 0 and 90 degrees, ends excluded}

test cap-1 {C = 1e-18 F works} -body {
    # 28.9638 ps / 1e-18 F = 2.89638e7 ohm
    near [dict get [trackhold_bound -f 2e9 -c 1e-18 -theta 20] rmax_ohm] 2.89638e7
} -result 1
test cap-2 {C = 0 fails} -body {
    trackhold_bound -f 2e9 -c 0 -theta 20
} -returnCodes error -result {-c 0 must be greater than zero (F)}
test cap-3 {C = -1e-15 F fails} -body {
    trackhold_bound -f 2e9 -c -1e-15 -theta 20
} -returnCodes error -result {-c -1e-15 must be greater than zero (F)}
test cap-4 {missing C fails} -body {
    trackhold_bound -f 2e9 -theta 20
} -returnCodes error -result {missing -c (hold capacitance, F)}

test freq-1 {f = 0 fails} -body {
    trackhold_bound -f 0 -c 150e-15 -theta 20
} -returnCodes error -result {-f 0 must be greater than zero (Hz)}
test freq-2 {negative f fails} -body {
    trackhold_bound -f -2e9 -c 150e-15 -theta 20
} -returnCodes error -result {-f -2e9 must be greater than zero (Hz)}
test freq-3 {missing f fails} -body {
    trackhold_bound -c 150e-15 -theta 20
} -returnCodes error -result {missing -f (input frequency, Hz)}

test garbled-1 {"1e-x" is not a number} -body {
    trackhold_bound -f 2e9 -c 1e-x -theta 20
} -returnCodes error -result {-c "1e-x" is not a number (F)}
test garbled-2 {"abc" is not a number} -body {
    trackhold_bound -f abc -c 150e-15 -theta 20
} -returnCodes error -result {-f "abc" is not a number (Hz)}
test garbled-3 {an empty value is not a number} -body {
    trackhold_bound -f 2e9 -c 150e-15 -theta {}
} -returnCodes error -result {-theta "" is not a number (degrees)}
test garbled-4 {Tcl reads 0x10 and Inf as numbers; a datasheet figure is neither} -body {
    list [catch {trackhold_bound -f 0x10 -c 150e-15 -theta 20} m1] $m1 \
        [catch {trackhold_bound -f Inf -c 150e-15 -theta 20} m2] $m2
} -result {1 {-f "0x10" is not a number (Hz)} 1 {-f "Inf" is not a number (Hz)}}
test garbled-5 {an option without its value fails} -body {
    trackhold_bound -f 2e9 -c 150e-15 -theta
} -returnCodes error -result {option -theta has no value}

test option-1 {unknown option fails and names it} -body {
    trackhold_bound -f 2e9 -c 150e-15 -theta 20 -r 100
} -returnCodes error -result {unknown option "-r"; expected -f, -c, -theta}
test option-2 {a prefix is not taken for the option} -body {
    trackhold_bound -f 2e9 -c 150e-15 -t 20
} -returnCodes error -result {unknown option "-t"; expected -f, -c, -theta}
test option-3 {argument errors carry an error code naming the option} -body {
    catch {trackhold_bound -f 2e9 -c 0 -theta 20} -> opts
    dict get $opts -errorcode
} -result {SUCSIZE ARG c}

# The CLI: exit 0 with the figures, 2 on any usage or argument error.
test cli-1 {sucsize trackhold prints the bound} -body {
    lassign [cli trackhold -f 2e9 -c 150e-15 -theta 20] code out
    list $code [regexp {tau += 1 / BW += 28\.96 ps} $out] \
        [regexp {R_max += tau / C_hold += 193\.1 ohm} $out]
} -result {0 1 1}
test cli-2 {sucsize trackhold --thesis notes the rounding} -body {
    lassign [cli trackhold --thesis] code out
    list $code [string match {*190 ohm is 1.6 % lower than 193.1 ohm*} $out]
} -result {0 1}
test cli-3 {sucsize trackhold --fmax} -body {
    lassign [cli trackhold --fmax -bw 1e9 -theta 20] code out
    list $code [string match {*f_max = 364 MHz*} $out]
} -result {0 1}
test cli-4 {sucsize help} -body {
    lassign [cli help] code out
    list $code [string match {usage: sucsize*} $out]
} -result {0 1}
test cli-5 {unknown subcommand exits 2} -body {
    cli frobnicate
} -result {2 {sucsize: unknown subcommand 'frobnicate'
run 'sucsize help' for usage}}
# characterise is built: with no options it rebuilds all 60 sets into
# build/tables at nproc processes, so it is not called here. netlist is
# built: with no options it writes build/size/quantizer.spice, so it is not
# called here either (tests/netlist.test runs it). lookup without its
# arguments is a usage error.
test cli-6 {subcommands not built yet, and lookup without arguments, exit 2} -body {
    lmap sub {lookup size check report} {
        lindex [cli $sub] 0
    }
} -result {2 2 2 2}
test cli-7 {no subcommand exits 2} -body {
    lindex [cli] 0
} -result 2
test cli-8 {bad argument exits 2 and names it} -body {
    cli trackhold -f 2e9 -c 0 -theta 20
} -result {2 {sucsize: trackhold: -c 0 must be greater than zero (F)
run 'sucsize help' for usage}}
test cli-9 {--thesis takes no options} -body {
    lindex [cli trackhold --thesis -f 1e9] 0
} -result 2
test cli-10 {--fmax with a missing theta exits 2} -body {
    cli trackhold --fmax -bw 1e9
} -result {2 {sucsize: trackhold: missing -theta (excess-loop phase, degrees)
run 'sucsize help' for usage}}

cleanupTests
