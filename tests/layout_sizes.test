# Tests of the layout's size source (layout/quantizer.tcl, layoutlib::take_sizes)
# The layout takes every w, l and m from designs/quantizer/sizes.tcl and
# the connectivity from the schematic, and stops, naming the device, when
# the schematic's size, model or device list differs from sizes.tcl's (a
# stale schematic). Each case copies the layout sources, the sizes reader
# and designs/quantizer/ into a folder of its own, edits one file there as
# the case says, and runs Magic on it as `make layout` does (one Magic
# process at a time; a stopped run takes under a second, a whole drawing
# about two). Needs magic and PDK_ROOT; stops when PDK_ROOT is unset.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib sucsize sizes.tcl]
if {![info exists env(PDK_ROOT)]} {
    puts stderr "layout_sizes.test: PDK_ROOT is not set: it names the directory that holds sky130A"
    exit 1
}
set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sucsize-layout-sizes-test-[pid]]
file delete -force $tmp

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f text} { set fh [open $f w]; puts -nonewline $fh $text; close $fh }

# A fresh copy of what the generator reads, in $tmp/NAME.
proc tree {name} {
    set d [file join $::tmp $name]
    file mkdir [file join $d lib sucsize] [file join $d designs] [file join $d build layout]
    file copy [file join $::root layout] [file join $d layout]
    file copy [file join $::root designs quantizer] [file join $d designs quantizer]
    file copy [file join $::root lib sucsize sizes.tcl] [file join $d lib sucsize sizes.tcl]
    return $d
}
# Replaces the first match of RE in FILE (under tree D) by SUB; the case
# must have changed the file.
proc edit {d file re sub} {
    set f [file join $d {*}[split $file /]]
    set t [slurp $f]
    if {![regsub -line $re $t $sub t2]} { error "test edit: no match for $re in $file" }
    spit $f $t2
}
# Runs the generator in tree D: {exit-status message gds-exists}, where
# message is the text after "FAILED: " (the generator prints it, then the
# Tcl trace, which starts with the same text again).
proc draw {d} {
    set code [catch {
        exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" ../../layout/quantizer.tcl </dev/null} \
            sh [file join $d build layout] $::rc 2>@1
    } out opts]
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
    }
    set msg ""
    set a [string first "FAILED: " $out]
    set b [string first "\n    while executing" $out]
    if {$a >= 0 && $b > $a} {
        set both [string range $out [expr {$a + 8}] [expr {$b - 1}]]
        set msg [string range $both 0 [expr {([string length $both] - 1) / 2 - 1}]]
        if {$both ne "$msg\n$msg"} { set msg "unparsed: $both" }
    }
    list $code $msg [file exists [file join $d build layout quantizer.gds]]
}

# ---- the committed design, and one that writes a size another way

test good-1 {the committed schematic and sizes.tcl draw, exit 0} -body {
    draw [tree good1]
} -result {0 {} 1}

test good-2 {w=2.0 in the schematic for w 2 in sizes.tcl is the same size and draws} -body {
    set d [tree good2]
    edit $d designs/quantizer/quantizer.spice {^(xm_pre_a .* )w=2 } {\1w=2.0 }
    draw $d
} -result {0 {} 1}

# ---- stale schematics: each device named, nothing written

set stale {quantizer layout: the netlist does not match designs/quantizer/sizes.tcl (stale netlist? run sucsize netlist):}

test stale-w {a schematic w that differs from sizes.tcl stops the run, naming the device} -body {
    set d [tree w]
    edit $d designs/quantizer/quantizer.spice {^(xm_pre_a .* )w=2 } {\1w=3 }
    draw $d
} -result [list 1 "$stale\n  device xm_pre_a: w=3 in the netlist, 2 in designs/quantizer/sizes.tcl" 0]

test stale-w-near {a w just past the tolerance (2.0000001 for 2, 5e-8 relative) stops the run} -body {
    set d [tree wnear]
    edit $d designs/quantizer/quantizer.spice {^(xm_pre_a .* )w=2 } {\1w=2.0000001 }
    draw $d
} -result [list 1 "$stale\n  device xm_pre_a: w=2.0000001 in the netlist, 2 in designs/quantizer/sizes.tcl" 0]

test stale-l {a resistor's l that differs stops the run, naming it} -body {
    set d [tree l]
    edit $d designs/quantizer/quantizer.spice {^(xr_buf_b .* )l=[0-9.]+$} {\1l=9.2}
    draw $d
} -result [list 1 "$stale\n  device xr_buf_b: l=9.2 in the netlist, [dict get [::sucsize::sizes::read [file join $root designs quantizer sizes.tcl]] devices xr_buf_b l] in designs/quantizer/sizes.tcl" 0]

test stale-m {a finger count that differs in m and mult stops the run, both named} -body {
    set d [tree m]
    edit $d designs/quantizer/quantizer.spice {^(xm_oa2_n .* )m=2 mult=2$} {\1m=3 mult=3}
    draw $d
} -result [list 1 "$stale\n  device xm_oa2_n: m=3 in the netlist, 2 in designs/quantizer/sizes.tcl\n  device xm_oa2_n: mult=3 in the netlist, 2 in designs/quantizer/sizes.tcl" 0]

test stale-mult {mult alone differing from m stops the run} -body {
    set d [tree mult]
    edit $d designs/quantizer/quantizer.spice {^(xm_ob2_n .* )mult=2$} {\1mult=1}
    draw $d
} -result [list 1 "$stale\n  device xm_ob2_n: mult=1 in the netlist, 2 in designs/quantizer/sizes.tcl" 0]

test stale-model {a model that differs stops the run, naming the device and both models} -body {
    set d [tree model]
    edit $d designs/quantizer/sizes.tcl {^device xm_sw_a nfet_01v8 } {device xm_sw_a nfet_01v8_lvt }
    draw $d
} -result [list 1 "$stale\n  device xm_sw_a: model sky130_fd_pr__nfet_01v8 in the netlist, nfet_01v8_lvt in designs/quantizer/sizes.tcl" 0]

test stale-unsized {a schematic device that sizes.tcl does not size stops the run} -body {
    set d [tree unsized]
    edit $d designs/quantizer/sizes.tcl {^device xm_trkx_n .*\n.*\n.*\n} {}
    draw $d
} -result [list 1 "$stale\n  device xm_trkx_n is in the netlist but has no size in designs/quantizer/sizes.tcl" 0]

test stale-extra {a sizes.tcl device that the schematic lacks stops the run} -body {
    set d [tree extra]
    set f [file join $d designs quantizer sizes.tcl]
    spit $f "[slurp $f]device xm_spare nfet_01v8 w 1 l 0.35 m 1 eq {test} src {test}\n"
    draw $d
} -result [list 1 "$stale\n  device xm_spare is sized in designs/quantizer/sizes.tcl but is not in the netlist" 0]

# the bias diode's finger width as sizes.tcl gives it (the cases follow the
# sizes file, not one sizing's values)
set bias_w [dict get [::sucsize::sizes::read [file join $root designs quantizer sizes.tcl]] devices xm_bias w]

test stale-nosize {a schematic without sizes (the topology in its place) stops the run at its first device} -body {
    set d [tree nosize]
    file copy -force [file join $d designs quantizer topology.spice] [file join $d designs quantizer quantizer.spice]
    lassign [draw $d] code msg gds
    list $code [lindex [split $msg \n] 1] $gds
} -result [list 1 "  device xm_bias: the netlist gives no w (designs/quantizer/sizes.tcl: $bias_w)" 0]

test sizes-garbled {a garbled sizes.tcl stops the run with the reader's message} -body {
    set d [tree garbled]
    edit $d designs/quantizer/sizes.tcl "^device xm_bias pfet_01v8_lvt w $bias_w " "device xm_bias pfet_01v8_lvt w ${bias_w}um "
    lassign [draw $d] code msg gds
    list $code [regexp "sizes.tcl: device xm_bias w \"${bias_w}um\" is not a number\$" $msg] $gds
} -result {1 1 0}

file delete -force $tmp
cleanupTests
