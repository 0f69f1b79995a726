# Cgg of the tables against a second simulation: ngspice AC gate admittance
# Design review R3 (ngspice's cgg leaves out the overlap capacitance): the
# tables store cgg (BSIM4's @m[cgg], intrinsic) and cgg_total (cgg + cgso +
# cgdo). This file measures the gate capacitance another way, C = Im(Ig) /
# (2 pi f x 1 V) from a 1 V AC source on each gate at f = 1 MHz with drain
# and body on ideal DC sources (lib/sucsize/acgate.tcl), and compares:
#   cgg_total within 5 % at every point, and
#   cgg alone off by more than 5 % (so dropping the overlap terms would fail).
# Points: tt, 27 C, L 0.35 um, W 1 and 5 um, VSB 0, VDS 0 and 0.9 V, VGS 0,
# 0.3, 0.5, 0.7, 0.9, 1.2 and 1.8 V (cutoff to strong inversion; all on the
# table grid, so no interpolation), all four devices: 28 instances a deck,
# one ngspice process a device, one at a time. Tables from build/tables.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
# The kit's place comes from PDK_ROOT, as in the Makefile; unset, the file
# stops here and counts as a failure.
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: it names the folder that holds sky130A" }

set work [file join $root build test cgg_[pid]]
file delete -force $work
file mkdir $work
set freq 1e6
set limit 0.05
set devices {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt}
set points {}
foreach w {1 5} {
    foreach vds {0 0.9} {
        foreach vgs {0 0.3 0.5 0.7 0.9 1.2 1.8} {
            lappend points [dict create w $w l 0.35 vgs $vgs vds $vds vsb 0]
        }
    }
}

# Errors of cgg_total and of cgg of DEVICE's table against the AC run, memoised
# so each device's deck runs once. An error (no table, no ngspice, a failed
# run) propagates, so every case that needs it fails.
proc errors {device} {
    global work points freq root
    if {![info exists ::E($device)]} {
        set t [::sucsize::table::read [file join $root build tables $device tt_27.tbl]]
        set c [::sucsize::acgate::measure [file join $work $device] $device tt 27 $points $freq]
        set ::E($device) [dict create total [::sucsize::acgate::compare $t cgg_total $points $c] \
            intrinsic [::sucsize::acgate::compare $t cgg $points $c] measured $c]
    }
    return $::E($device)
}
proc pct {x} { format %+.2f%% [expr {100 * $x}] }
proc point_name {p} {
    dict with p { return "W $w um, L $l um, VGS $vgs V, VDS $vds V, VSB $vsb V" }
}

# ---- hand calculations of the measurement
# A gate current with Im = -6.28319e-9 A at 1 MHz and 1 V is a capacitance
# 6.28319e-9 A / (2 pi x 1e6 Hz x 1 V) = 1.0000e-15 F. Positive: the source
# current of a capacitive load lags (i(v) = -j w C V, see acgate::parse).
test parse-1 {Im(i) -6.28319e-9 A at 1 MHz is +1 fF} -body {
    set c [::sucsize::acgate::parse "x\ngate_ig_im 0 -6.28319E-09\n" 1 1e6]
    format %.5g [lindex $c 0]
} -result 1e-15

# Second simulation of the sign and scale: a plain 1.5 fF capacitor on a
# gate-like source, through the same .control lines as the decks.
test parse-2 {ngspice AC run of a 1.5 fF capacitor reads 1.5 fF} -body {
    set deck "* acgate check: a 1.5 fF capacitor\nvgate_0 gate_0 0 dc 0 ac 1\nc_load gate_0 0 1.5f\n"
    append deck ".control\nac lin 1 1e6 1e6\nlet ig_im_0 = imag(i(vgate_0))\necho \"gate_ig_im 0 \$&ig_im_0\"\n.endc\n.end\n"
    ::sucsize::ngspice::run [file join $work cap] $deck
    set fh [open [file join $work cap run.log]]; set log [read $fh]; close $fh
    set c [lindex [::sucsize::acgate::parse $log 1 1e6] 0]
    expr {abs($c - 1.5e-15) / 1.5e-15 < 1e-4}
} -result 1

test parse-3 {a point with no line fails} -body {
    ::sucsize::acgate::parse "gate_ig_im 0 -1e-9\n" 2 1e6
} -returnCodes error -result {no gate current for point 1}

test parse-4 {a point twice fails} -body {
    ::sucsize::acgate::parse "gate_ig_im 0 -1e-9\ngate_ig_im 0 -1e-9\n" 1 1e6
} -returnCodes error -result {point 0 appears twice}

test parse-5 {a garbled value fails} -body {
    ::sucsize::acgate::parse "gate_ig_im 0 -1e-9x\n" 1 1e6
} -returnCodes error -result {unparsed line "gate_ig_im 0 -1e-9x"}

test parse-6 {a nan value fails} -body {
    ::sucsize::acgate::parse "gate_ig_im 0 nan\n" 1 1e6
} -returnCodes error -result {unparsed line "gate_ig_im 0 nan"}

test parse-7 {a point the deck does not have fails} -body {
    ::sucsize::acgate::parse "gate_ig_im 0 -1e-9\ngate_ig_im 1 -1e-9\n" 1 1e6
} -returnCodes error -result {point 1 is not in the deck's 1 points}

test parse-8 {an empty log fails} -body {
    ::sucsize::acgate::parse "" 1 1e6
} -returnCodes error -result {no gate current for point 0}

# ---- the picks and the limit
test worst-1 {worst picks the larger magnitude, second of two} -body {
    ::sucsize::acgate::worst {0.01 -0.03}
} -result {1 -0.03}
test worst-2 {worst picks the larger magnitude, first of two} -body {
    ::sucsize::acgate::worst {-0.03 0.01}
} -result {0 -0.03}
test least-1 {least picks the smaller magnitude, second of two} -body {
    ::sucsize::acgate::least {0.2 -0.06}
} -result {1 -0.06}
test least-2 {least picks the smaller magnitude, first of two} -body {
    ::sucsize::acgate::least {-0.06 0.2}
} -result {0 -0.06}
test worst-3 {no errors fail} -body {
    ::sucsize::acgate::worst {}
} -returnCodes error -result {no errors to pick from}
test worst-4 {a non-number fails} -body {
    ::sucsize::acgate::worst {0.01 NaN}
} -returnCodes error -result {error "NaN" is not a finite number}
test within-1 {4.99 % and -4.99 % are within 5 %; 5.01 % and -5.01 % are not} -body {
    lmap e {0.0499 -0.0499 0.0501 -0.0501} { ::sucsize::acgate::within $e 0.05 }
} -result {1 1 0 0}

# ---- comparison inputs
test compare-1 {an operating point off the table grid fails} -body {
    set t [::sucsize::table::read [file join $root build tables nfet_01v8 tt_27.tbl]]
    ::sucsize::acgate::compare $t cgg_total [list {w 1 l 0.35 vgs 0.31 vds 0 vsb 0}] {1e-15}
} -returnCodes error -match glob -result {vgs 0.31 is not on the table's grid (*}
test compare-2 {a measured capacitance at or below 0 F fails} -body {
    ::sucsize::acgate::compare $t cgg_total [list {w 1 l 0.35 vgs 0.3 vds 0 vsb 0}] {-1e-15}
} -returnCodes error -match glob -result {measured gate capacitance "-1e-15" F at *}
test compare-3 {counts that disagree fail} -body {
    ::sucsize::acgate::compare $t cgg_total [list {w 1 l 0.35 vgs 0.3 vds 0 vsb 0}] {1e-15 2e-15}
} -returnCodes error -result {1 points but 2 measured values}
test compare-4 {a missing table fails} -body {
    ::sucsize::table::read [file join $work no_such_table.tbl]
} -returnCodes error -match glob -result {table * cannot be opened}
test deck-1 {a made-up kit fails} -body {
    ::sucsize::acgate::deck nfet_01v8 tt 27 $points 1e6 nokit
} -returnCodes error -result {unknown kit "nokit"; this tool knows sky130A}
test deck-2 {a point without a number fails} -body {
    ::sucsize::acgate::deck nfet_01v8 tt 27 {{w 1 l 0.35 vgs x vds 0 vsb 0}} 1e6
} -returnCodes error -result {operating point "w 1 l 0.35 vgs x vds 0 vsb 0" has no number for vgs}

# ---- the second simulation
foreach device $devices {
    test total-$device "$device: cgg_total within 5 % of the AC gate capacitance at every point" -body {
        set e [dict get [errors $device] total]
        lassign [::sucsize::acgate::worst $e] i worst
        puts "$device cgg_total: worst [pct $worst] at [point_name [lindex $points $i]]\
            (AC [format %.4g [lindex [dict get [errors $device] measured] $i]] F)"
        set out {}
        foreach p $points x $e {
            if {![::sucsize::acgate::within $x $limit]} { lappend out "[point_name $p]: [pct $x]" }
        }
        set out
    } -result {}

    # R3: the check must see the overlap. The intrinsic cgg alone fails the
    # same 5 % check at one point or more of each device.
    test intrinsic-$device "$device: cgg alone misses the AC gate capacitance by more than 5 %" -body {
        set e [dict get [errors $device] intrinsic]
        lassign [::sucsize::acgate::worst $e] i worst
        lassign [::sucsize::acgate::least $e] j least
        puts "$device cgg alone: worst [pct $worst] at [point_name [lindex $points $i]];\
            least [pct $least] at [point_name [lindex $points $j]]"
        ::sucsize::acgate::within $worst $limit
    } -result 0
}

# The R3 case as the review measured it (NMOS, L 0.35 um): there the overlap is
# more than 5 % of the gate capacitance at every point, cutoff to strong
# inversion. (For the PMOS devices the overlap is a smaller share; the
# intrinsic-* cases above are what holds for them.)
foreach device {nfet_01v8 nfet_01v8_lvt} {
    test intrinsic-every-$device "$device: cgg alone is more than 5 % low at every point" -body {
        set out {}
        foreach p $points x [dict get [errors $device] intrinsic] {
            if {$x >= -$limit} { lappend out "[point_name $p]: [pct $x]" }
        }
        set out
    } -result {}
}

file delete -force $work
cleanupTests
