# Second simulation of the lookup: ngspice .op off the grid in every axis
# The full tables (build/tables, tt, 27 C) are interpolated at W 1.5 um
# (grid 1, 2), L 0.6 um (0.5, 0.75), VGS 0.8125 V (0.8, 0.825), VDS 0.65 V
# (0.6, 0.7), VSB 0.3 V (0.2, 0.4), PMOS with every voltage negated, and
# compared with ngspice's operating point of that very device, from the
# same continuous model files. Needs ngspice, PDK_ROOT and build/tables: a
# missing one fails the cases, it does not skip them.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
source [file join [file dirname [file normalize [info script]]] ngspice_op.tcl]
namespace import ::sucsize::lookup::*

set tables [file join $root build tables]
set run [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sucsize-lookup-midpoint-[pid]]

# The off-grid point, as the NMOS shows it; the PMOS has every sign turned.
# "lonly" is L alone off the grid (W 1 um, VGS 0.8 V, VDS 0.6 V, VSB 0.2 V
# on it), kept because it shows the coarsest cell (see below).
set points {
    all   {w 1.5 l 0.6 vgs 0.8125 vds 0.65 vsb 0.3}
    lonly {w 1 l 0.6 vgs 0.8 vds 0.6 vsb 0.2}
}

# Relative error a quantity may have. Set against these errors, measured
# by this file (tclsh tests/lookup_midpoint.test, branch lookup on main 554efe3)
# on build/tables as rebuilt on 20 Dec 2026 with PMOS id and vth stored
# positive, tt, 27 C:
#   nfet_01v8: id -4.19 %, gm -3.61 %, gds +3.63 %, vth +0.32 %, cgg_total -0.18 %
#   pfet_01v8: id +10.40 %, gm +10.51 %, gds +6.34 %, vth -0.99 %, cgg_total +0.95 %
# 15 % is the tool check's tolerance (design review R2); it catches a factor
# of 2 (-50 % or +100 %) and a swapped sign (-200 %). The PMOS point sits in
# weak inversion (|VGS| 0.81 V below its 1.03 V threshold with 0.3 V of body
# bias), where the W and L cells' threshold shifts act exponentially: that
# is where its 10 % come from (a one-off run of the same deck with one axis
# off the grid at a time: W alone +5.2 % in id, L alone +5.0 % in id and
# +27.6 % in gds). The L-alone point is kept below: pfet_01v8's gds there
# is beyond 15 % and stays a failing case (tests/misses): L 0.5 to 0.75 um
# is too coarse a cell for gds in weak inversion.
set tolerance 0.15

# ngspice's operating point of DEVICE at point NAME: a dict of id gm gds
# vth cgg_total (cgg_total = cgg + cgso + cgdo, as the characteriser stores
# it). Run once a device and point.
proc op_point {device name} {
    global run
    set point [dict get $::points $name]
    if {[info exists ::op($device,$name)]} { return $::op($device,$name) }
    set pol [expr {[string match p* $device] ? -1 : 1}]
    set inst "@m.xm1.msky130_fd_pr__$device"
    set lines [list "* lookup midpoint: sky130_fd_pr__$device at tt, 27 C, off the grid in every axis"]
    lappend lines {*}[::sucsize::ngspice::model_lines tt]
    # Sources as in the characteriser's deck: source at 0, every source
    # negated for a PMOS; the body at -VSB.
    lappend lines ".temp 27" \
        "vg g 0 [expr {$pol * [dict get $point vgs]}]" \
        "vd d 0 [expr {$pol * [dict get $point vds]}]" \
        "vb b 0 [expr {-$pol * [dict get $point vsb]}]" \
        "xm1 d g 0 b sky130_fd_pr__$device w=[dict get $point w] l=[dict get $point l] nf=1" \
        .control op
    set saved {id gm gds vth cgg cgso cgdo}
    foreach q $saved { lappend lines "print $inst\[$q\]" }
    lappend lines .endc .end
    set dir [file join $run ${device}_$name]
    ::sucsize::ngspice::run $dir "[join $lines \n]\n"
    set op [read_op [file join $dir run.log] $device $saved]
    dict set op cgg_total [expr {[dict get $op cgg] + [dict get $op cgso] + [dict get $op cgdo]}]
    set ::op($device,$name) $op
}

# The lookup at point NAME, in the device's own signs.
proc looked_up {device name q} {
    global tables
    set point [dict get $::points $name]
    set pol [expr {[string match p* $device] ? -1 : 1}]
    lookup $device $q -tables $tables -corner tt -temp 27 -w [dict get $point w] -L [dict get $point l] \
        -vgs [expr {$pol * [dict get $point vgs]}] -vds [expr {$pol * [dict get $point vds]}] \
        -vsb [expr {$pol * [dict get $point vsb]}]
}

# BSIM4 reports id and vth of both types in the NMOS frame, as the lookup
# does: both are compared as they come, sign included.
foreach {name qs} {all {id gm gds vth cgg_total} lonly {id gm gds}} {
    foreach device {nfet_01v8 pfet_01v8} {
        foreach q $qs {
            set tname [expr {$name eq "all" ? "mid-sim-$device-$q" : "mid-sim-$name-$device-$q"}]
            test $tname "$device $q at point $name against ngspice .op, within [expr {100 * $tolerance}] %" -body {
                set sim [dict get [op_point $device $name] $q]
                set got [looked_up $device $name $q]
                set err [expr {($got - $sim) / $sim}]
                puts [format "midpoint %-5s %s %-9s ngspice %12.5g  lookup %12.5g  error %+7.2f %%" \
                    $name $device $q $sim $got [expr {100 * $err}]]
                expr {abs($err) <= $tolerance}
            } -result 1
        }
    }
}

# Design review R1 on the full tables, PMOS: a switch at VDS = 0 and one
# that ngspice shows at VDS = +1e-9 V (drain a hair above source; swapped
# by orientation). gds and cgg_total are the stored values at VDS = 0.
proc stored {device q idx} {
    set t [::sucsize::table::read [::sucsize::lookup::table_file $::tables $device tt 27]]
    ::sucsize::table::value $t $q $idx
}
test r1-pmos-1 {full tables, pfet_01v8 at VDS = 0 and at VDS = +1e-9 V: on the grid, gds as stored} -body {
    # W 1 um (index 1), L 0.5 um (index 1), VSB 0, VDS 0, VGS 1.8 V (index 72)
    set want [stored pfet_01v8 gds {w 1 l 1 vsb 0 vds 0 vgs 72}]
    set c [stored pfet_01v8 cgg_total {w 1 l 1 vsb 0 vds 0 vgs 72}]
    set at [list -tables $tables -corner tt -temp 27 -w 1 -L 0.5 -vsb 0 -vgs -1.8]
    list [expr {abs([lookup pfet_01v8 gds {*}$at -vds 0] - $want) <= 1e-12 * $want}] \
         [expr {abs([lookup pfet_01v8 gds {*}$at -vds 1e-9] - $want) <= 1e-6 * $want}] \
         [expr {abs([lookup pfet_01v8 cgg_total {*}$at -vds 1e-9] - $c) <= 1e-6 * $c}] \
         [lookup pfet_01v8 id {*}$at -vds 0]
} -result {1 1 1 0.0}

file delete -force $run
cleanupTests
