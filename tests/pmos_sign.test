# The PMOS magnitude rule of the tables: id and vth stored positive
# Plan: architecture section 3.1 (PMOS tables hold magnitudes). Each case
# characterises one small set (W 1 um, L 0.35 um, VSB 0 and 0.6 V, VDS 0.9
# V, VGS 0, 0.5, 1.0 V; tt, 27 C) with the characteriser's own deck and
# converter, then compares it with a second simulation: an ngspice .op of
# the same instance at VGS 1.0 V, VDS 0.9 V (negated for the PMOS), where
# the drain current is read from the drain source's current, i(vd), not
# from the model's @m[id]. One ngspice process at a time.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
# The kit's place comes from PDK_ROOT, as in the Makefile; unset, the file
# stops here and counts as a failure.
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: it names the folder that holds sky130A" }

set work [file join $root build test pmos_sign_[pid]]
file delete -force $work
file mkdir $work
set grid [dict create w 1 l 0.35 vsb {0 0.6} vds 0.9 vgs {0 0.5 1.0}]

# The small set of DEVICE, read back: a table dict.
proc small_set {device} {
    global work grid
    if {![info exists ::T($device)]} {
        lassign [::sucsize::characterise::run_set $device tt 27 $grid [file join $work tables] \
            [file join $work run_$device]] file
        set ::T($device) [::sucsize::table::read $file]
    }
    return $::T($device)
}
# Stored value of Q at VGS 1.0 V, VDS 0.9 V and VSB index IVSB.
proc stored {device q {ivsb 0}} {
    ::sucsize::table::value [small_set $device] $q [dict create w 0 l 0 vsb $ivsb vds 0 vgs 2]
}
# The .op of DEVICE at |VGS| 1.0 V, |VDS| 0.9 V, VSB 0: {i_vd A vth V}.
proc op {device} {
    global work
    set pol [::sucsize::characterise::polarity $device]
    set m "@m.xdut.msky130_fd_pr__$device"
    set lines [list "* pmos_sign check: .op of $device" \
        {*}[::sucsize::ngspice::model_lines tt] ".temp 27" \
        "vg gate 0 [expr {$pol * 1.0}]" "vd drain 0 [expr {$pol * 0.9}]" \
        "xdut drain gate 0 0 sky130_fd_pr__$device w=1 l=0.35 nf=1" \
        .control "save all $m\[vth\]" op \
        "echo \"op_i_vd \$&i(vd)\"" "echo \"op_vth \$&$m\[vth\]\"" .endc .end]
    ::sucsize::ngspice::run [file join $work op_$device] "[join $lines \n]\n"
    set fh [open [file join $work op_$device run.log]]; set log [read $fh]; close $fh
    set r {}
    foreach k {op_i_vd op_vth} {
        if {![regexp -line "^$k (\\S+)\$" $log -> v] || ![string is double -strict $v]} {
            error "no $k line in the .op log of $device"
        }
        dict set r $k $v
    }
    return $r
}
proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

foreach device {nfet_01v8 pfet_01v8} {
    # The drain current leaves the drain source of an NMOS at its + node
    # (i(vd) < 0) and enters it in a PMOS (i(vd) > 0); either way the table
    # holds |i(vd)|.
    test id-$device "$device: stored id is +|i(vd)| of the .op" -body {
        set o [op $device]
        set id [stored $device id]
        list [expr {$id > 0}] [near $id [expr {abs([dict get $o op_i_vd])}] 1e-4] \
            [expr {[dict get $o op_i_vd] * [::sucsize::characterise::polarity $device] < 0}]
    } -result {1 1 1}

    test vth-$device "$device: stored vth is positive and equals the .op's vth" -body {
        set o [op $device]
        set vth [stored $device vth]
        list [expr {$vth > 0}] [near $vth [dict get $o op_vth] 1e-4]
    } -result {1 1}

    # Body effect: a reverse body bias raises the threshold magnitude of both
    # types; a body source of the wrong sign would lower it.
    test body-$device "$device: |vth| rises from VSB 0 to 0.6 V" -body {
        expr {[stored $device vth 1] > [stored $device vth 0] + 0.02}
    } -result 1
}

file delete -force $work
cleanupTests
