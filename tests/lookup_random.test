# Third simulation of the lookup: two points of a random draw, against ngspice .op
# A draw of 84 random points (ngspice .op against `sucsize lookup`, id, gm
# and gds at each: 252 comparisons) found two beyond 15 %, both gds at a
# long L between grid lengths. Those two points are kept here, each
# compared as tests/lookup_midpoint.test compares its points: the full
# tables (build/tables, one finger, W and L as drawn) against ngspice's
# operating point of that very device, from the same continuous model
# files (::sucsize::ngspice::model_lines). The deck is the template
# tests/cases/lookup_random/op.sp, filled in this file's run folder. Needs
# ngspice, PDK_ROOT and build/tables: a missing one fails the cases, it
# does not skip them.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
namespace import ::sucsize::lookup::*

set tables [file join $root build tables]
set cases [file join $root tests cases lookup_random]
set run [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sucsize-lookup-random-[pid]]

# The two points, one a device, voltages signed as a simulation shows the
# device (the PMOS's negative; the lookup orients them), W and L in um.
set points {
    pfet_01v8     {corner tt temp 125 w 2 l 1.7   vgs -0.846 vds -0.176 vsb -0.631}
    nfet_01v8_lvt {corner ff temp 125 w 1 l 2.363 vgs 1.21   vds 1.136  vsb 0.66}
}

# Relative error a quantity may have: 15 %, the tool check's tolerance
# (doc/design_review.rst, R2), as in tests/lookup_midpoint.test. Set
# against these errors, measured by this file (tclsh tests/lookup_random.test,
# main e99bb2b and the working tree's W axis to 10 um) on build/tables as
# rebuilt on 20 Dec 2026:
#   pfet_01v8 (tt, 125 C):      id -0.27 %, gm -0.27 %, gds +23.45 %
#   nfet_01v8_lvt (ff, 125 C):  id -9.22 %, gm -14.38 %, gds -16.95 %
# Both gds cases fail and stay in as listed misses (tests/misses). Where
# the errors come from, from a one-off run of this file's deck and the
# lookup near the same points, one axis at a time on or off the grid:
# - pfet_01v8: not L. With L on the grid (1.5 or 2 um) gds is still +23 %;
#   with VDS alone off the grid (L 2 um, VGS -0.85 V, VSB -0.6 V, VDS
#   -0.176 V) it is +22.3 %, and with VDS on the grid 0.2 % or less. The
#   device is in weak inversion, and over the VDS cell 0.1 to 0.2 V its gds
#   falls ninefold (ngspice: 20.8 nS at -0.1 V, 3.17 nS at -0.176 V,
#   2.29 nS at -0.2 V), too steep a knee for one cell.
# - nfet_01v8_lvt: the L cell 2 to 3 um. On the grid (L 2 and 3 um) every
#   quantity is within 0.7 %. The kit's model is binned in L with a bin
#   edge at 2 um (models_fet.spice, nlowvt_model bins 1 to 2 um and 2 to
#   4 um), and ngspice's id steps up 3.7 % between L 2.01 and 2.05 um
#   (gds 7.3 %), so the cell blends its L 2 um end from the lower bin with
#   an interior in the upper one: from L 2.1 to 2.4 um gds is 15 to 19 %
#   low and gm 12 to 15 % low.
set tolerance 0.15

source [file join [file dirname [file normalize [info script]]] ngspice_op.tcl]

# The verdict on PREDICTED against SIMULATED: "within 15 %" when the
# relative error |p - s| / |s| is at most the tolerance, else a line with
# both values and the signed error, which tcltest prints as the case's
# result. Values come signed (a sign swap is a -200 % error). An error,
# never a verdict, when either value is not a finite number or the
# simulated one is zero.
proc compare {predicted simulated} {
    set p [finite $predicted "predicted value"]
    set s [finite $simulated "simulated value"]
    if {$s == 0} { error "simulated value is zero: no relative error" }
    set err [expr {($p - $s) / abs($s)}]
    set limit [format %g [expr {100 * $::tolerance}]]
    if {abs($err) <= $::tolerance} { return "within $limit %" }
    format "predicted %.5g, simulated %.5g, error %+.2f %% (beyond %s %%)" $p $s [expr {100 * $err}] $limit
}

# ngspice's operating point of DEVICE at its point: a dict of id gm gds.
# Run once a device.
proc op_point {device} {
    global run cases
    if {[info exists ::op($device)]} { return $::op($device) }
    set point [dict get $::points $device]
    set fh [open [file join $cases op.sp]]
    set template [read $fh]
    close $fh
    # Source at 0, so the body sits at -VSB.
    set fields [list @MODELS@ [join [::sucsize::ngspice::model_lines [dict get $point corner]] \n] \
        @DEVICE@ $device @CORNER@ [dict get $point corner] @TEMP@ [dict get $point temp] \
        @VG@ [dict get $point vgs] @VD@ [dict get $point vds] @VB@ [expr {-[dict get $point vsb]}] \
        @W@ [dict get $point w] @L@ [dict get $point l]]
    set deck [string map $fields $template]
    if {[regexp {@[A-Z]+@} $deck field]} { error "template op.sp: field $field left unfilled" }
    set dir [file join $run $device]
    ::sucsize::ngspice::run $dir $deck
    set ::op($device) [read_op [file join $dir run.log] $device]
}

# The lookup at DEVICE's point.
proc looked_up {device q} {
    set point [dict get $::points $device]
    lookup $device $q -tables $::tables -corner [dict get $point corner] -temp [dict get $point temp] \
        -w [dict get $point w] -L [dict get $point l] -nf 1 \
        -vgs [dict get $point vgs] -vds [dict get $point vds] -vsb [dict get $point vsb]
}

# ---- the comparison and the log reader on written inputs

test compare-inside {14.9 % above the simulated value is within 15 %} -body {
    compare 1.149 1.0
} -result {within 15 %}
test compare-past-above {15.1 % above is beyond 15 %} -body {
    compare 1.151 1.0
} -result {predicted 1.151, simulated 1, error +15.10 % (beyond 15 %)}
test compare-past-below {15.1 % below is beyond 15 %} -body {
    compare 0.849 1.0
} -result {predicted 0.849, simulated 1, error -15.10 % (beyond 15 %)}
test compare-inside-below {14.9 % below is within 15 %} -body {
    compare 0.851 1.0
} -result {within 15 %}
test compare-negative {negative values: 14.9 % within, 15.1 % beyond in both directions} -body {
    list [compare -1.149 -1.0] [compare -1.151 -1.0] [compare -0.849 -1.0]
} -result {{within 15 %} {predicted -1.151, simulated -1, error -15.10 % (beyond 15 %)} {predicted -0.849, simulated -1, error +15.10 % (beyond 15 %)}}
test compare-sign-swap {a swapped sign is a -200 % error} -body {
    compare -1.0 1.0
} -result {predicted -1, simulated 1, error -200.00 % (beyond 15 %)}
foreach {name predicted simulated want} {
    garbled-sim   1.0  3.16800g-09 {simulated value "3.16800g-09" is not a finite number}
    nan-sim       1.0  nan         {simulated value "nan" is not a finite number}
    inf-sim       1.0  -inf        {simulated value "-inf" is not a finite number}
    hex-sim       1.0  0x10        {simulated value "0x10" is not a finite number}
    empty-sim     1.0  {}          {simulated value "" is not a finite number}
    zero-sim      1.0  0           {simulated value is zero: no relative error}
    garbled-pred  abc  1.0         {predicted value "abc" is not a finite number}
} {
    test compare-$name "the comparison is an error, not a verdict, on $name" -body [list compare $predicted $simulated] \
        -returnCodes error -result $want
}

test read-op-good {the log of a finished run gives its three values} -body {
    read_op [file join $cases good.log] pfet_01v8
} -result {id 1.977044e-08 gm 3.068305e-07 gds 3.168009e-09}
test read-op-garbled {a garbled gds value is an error} -body {
    read_op [file join $cases garbled.log] pfet_01v8
} -returnCodes error -match glob -result {garbled value of @m.xm1.msky130_fd_pr__pfet_01v8\[gds\] in *garbled.log: "3.16800g-09"}
test read-op-nan {gds printed as nan is an error} -body {
    read_op [file join $cases nan.log] pfet_01v8
} -returnCodes error -match glob -result {garbled value of @m.xm1.msky130_fd_pr__pfet_01v8\[gds\] in *nan.log: "nan"}
test read-op-cut {a log cut off before the gds line is an error} -body {
    read_op [file join $cases cut.log] pfet_01v8
} -returnCodes error -match glob -result {no value of @m.xm1.msky130_fd_pr__pfet_01v8\[gds\] in *cut.log}
test read-op-other-device {a log of another device gives no value} -body {
    read_op [file join $cases good.log] nfet_01v8_lvt
} -returnCodes error -match glob -result {no value of @m.xm1.msky130_fd_pr__nfet_01v8_lvt\[id\] in *good.log}
test read-op-missing {no log at all is an error} -body {
    read_op [file join $cases absent.log] pfet_01v8
} -returnCodes error -match glob -result {no ngspice log *absent.log}

# ---- the two points: lookup against ngspice .op

# BSIM4 reports a PMOS's id in its own frame, positive when it conducts,
# as the lookup does: values are compared as they come, sign included.
foreach device {pfet_01v8 nfet_01v8_lvt} {
    set point [dict get $points $device]
    foreach q {id gm gds} {
        test random-$device-$q "$device $q at W [dict get $point w] um, L [dict get $point l] um,\
                VGS [dict get $point vgs] V, VDS [dict get $point vds] V, VSB [dict get $point vsb] V,\
                [dict get $point corner], [dict get $point temp] C against ngspice .op" -body {
            set sim [dict get [op_point $device] $q]
            set got [looked_up $device $q]
            set verdict [compare $got $sim]
            puts [format "random %-13s %-3s ngspice %12.5g  lookup %12.5g  error %+7.2f %%" \
                $device $q $sim $got [expr {100 * ($got - $sim) / abs($sim)}]]
            set verdict
        } -result "within [format %g [expr {100 * $tolerance}]] %"
    }
}

file delete -force $run
cleanupTests
