# Tests of the tool check (sucsize check tool; architecture section 3.4)
# The compare rule, the worst pick and the R1 rules as procs; then the
# command line on the small cells of tests/cases/check_tool at tt, 27 C only
# (the full 15-run check on the quantizer is `make check-tool`, run by CI
# in its own stage). Real ngspice runs here: 5 (rules cell with intent: 2;
# intent miss: 1; balance: 1; outside the grid: 1), at most 2 at once.
# Needs ngspice, PDK_ROOT and build/tables (nfet_01v8 and pfet_01v8_lvt at
# tt, 27 C): a missing one fails the cases, it does not skip them.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
namespace import ::sucsize::check::*

set cases [file join $root tests cases check_tool]
set tables [file join $root build tables]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sucsize-check-tool-test-[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f text} { set fh [open $f w]; puts -nonewline $fh $text; close $fh }
# Runs bin/sucsize with ARGS in the project root; PATH replaced by PATHDIR
# when given. Returns {exit output}.
proc cli {args} {
    set path {}
    if {[lindex $args 0] eq "-path"} { set args [lassign $args - path] }
    set saved $::env(PATH)
    if {$path ne ""} { set ::env(PATH) $path }
    set here [pwd]
    cd $::root
    set code [catch {exec [info nameofexecutable] [file join $::root bin sucsize] {*}$args 2>@1} out opts]
    cd $here
    set ::env(PATH) $saved
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $code $out
}
# The error code and message of SCRIPT, or "no error: RESULT".
proc err {script} {
    if {[catch {uplevel 1 $script} msg opts]} { return [list [dict get $opts -errorcode] $msg] }
    return "no error: $msg"
}
# Rows of report.tsv in DIR as dicts keyed by its header.
proc report {dir} {
    set rows {}
    set head {}
    foreach line [split [string trim [slurp [file join $dir report.tsv]]] \n] {
        if {[string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {![llength $head]} { set head $f; continue }
        set r {}
        foreach k $head v $f { dict set r $k $v }
        lappend rows $r
    }
    return $rows
}
proc row {rows device quantity} {
    foreach r $rows {
        if {[dict get $r device] eq $device && [dict get $r quantity] eq $quantity} { return $r }
    }
    return "no row for $device $quantity"
}
# A folder for PATH holding python3 (the limits file reader) and, when
# given, the stand-in ngspice of folder FAKE: the machine's ngspice is not
# on it.
proc bindir {name {fake {}}} {
    set d [file join $::tmp $name]
    file mkdir $d
    # The interpreter itself, not a shim that needs more of PATH.
    set py [exec python3 -c {import sys; print(sys.executable)}]
    file link -symbolic [file join $d python3] $py
    if {$fake ne ""} { file link -symbolic [file join $d ngspice] [file join $::cases $fake ngspice] }
    return $d
}
# Common options of the command-line cases on the rules cell.
set rules [list -schematic tests/cases/check_tool/rules.spice -tables $tables -jobs 2]
set rules_sizes [slurp [file join $cases rules_sizes.tcl]]
proc sizes_with {name lines} {
    set f [file join $::tmp $name.tcl]
    spit $f "$::rules_sizes\n$lines\n"
    return $f
}

# ---------------------------------------------------------------------------
# The compare rule: |predicted / simulated - 1| > 15 % misses; 15 % exactly
# passes, including where the division rounds above 0.15.

test compare-exact-1 {15 % above exactly passes} -body {
    list [compare 1.15 1.0] [passes [compare 1.15 1.0]]
} -match glob -result {0.149999* 1}
test compare-exact-2 {15 % below exactly passes} -body {
    passes [compare 0.85 1.0]
} -result 1
test compare-exact-3 {15 % exactly where the division rounds above 0.15 (8.05 / 7 - 1 = 0.15000000000000013) passes} -body {
    list [expr {[compare 8.05 7] > 0.15}] [passes [compare 8.05 7]]
} -result {1 1}
test compare-past-1 {just past 15 % above (15.01 %) misses} -body {
    passes [compare 1.1501 1.0]
} -result 0
test compare-past-2 {just past 15 % below (-15.01 %) misses} -body {
    passes [compare 0.8499 1.0]
} -result 0
test compare-sign {the error is predicted / simulated - 1, signed} -body {
    list [format %.4f [compare 2.0 1.0]] [format %.4f [compare 0.5 1.0]]
} -result {1.0000 -0.5000}
test compare-zero {a simulated value of 0 gives no ratio: an error, not a pass} -body {
    err { compare 1e-6 0 }
} -match glob -result {{SUCSIZE CHECK value} *not above zero*}
test compare-garbled {a value that is not a number is an error} -body {
    err { compare 1e-6 nan(0x1) }
} -match glob -result {{SUCSIZE CHECK value} *not a number*}

# ---------------------------------------------------------------------------
# The worst pick (max |error| over devices) and the miss order, in both
# orders of unequal errors.

set rowsA [list {device a error 0.05} {device b error -0.30} {device c error 0.20}]
test worst-order-1 {the greatest |error| is picked, a negative one included} -body {
    dict get [worst $rowsA] device
} -result b
test worst-order-2 {the same in the reverse order} -body {
    dict get [worst [lreverse $rowsA]] device
} -result b
test worst-order-3 {greatest first and last: picked in both orders} -body {
    set r [list {device x error 0.16} {device y error 0.15}]
    list [dict get [worst $r] device] [dict get [worst [lreverse $r]] device]
} -result {x x}
test worst-tie {a tie in |error| goes to the first listed} -body {
    list [dict get [worst {{device p error 0.2} {device q error -0.2}}] device] \
        [dict get [worst {{device q error -0.2} {device p error 0.2}}] device]
} -result {p q}
test worst-none {no rows: no worst} -body { worst {} } -result {}
test sort-order-1 {misses sorted worst first} -body {
    lmap r [by_error $rowsA] { dict get $r device }
} -result {b c a}
test sort-order-2 {the same in the reverse order} -body {
    lmap r [by_error [lreverse $rowsA]] { dict get $r device }
} -result {b c a}

# ---------------------------------------------------------------------------
# Rules of design review R1 (ID in A, VDS in V, finger W in um, m fingers).

test rule-switch {a switch at VDS = 0: gds and cgg only} -body {
    lindex [rule 0.0 0.0 2 3] 1
} -result {gds cgg}
test rule-switch-neg {a switch at VDS = -1e-9 V: gds and cgg only} -body {
    lindex [rule 1e-12 -1e-9 2 3] 1
} -result {gds cgg}
test rule-vds-edge {|VDS| 9.99 mV: gds and cgg only; 10 mV: all three} -body {
    list [lindex [rule 1e-4 0.00999 1 1] 1] [lindex [rule 1e-4 0.01 1 1] 1] [lindex [rule 1e-4 -0.01 1 1] 1]
} -result {{gds cgg} {gm gds cgg} {gm gds cgg}}
test rule-cutoff-edge {cutoff below 1 nA per um of total width: W 1 um x 1 at 1 nA is not cutoff, 0.999 nA is} -body {
    list [lindex [rule 1e-9 0.9 1 1] 1] [lindex [rule 0.999e-9 0.9 1 1] 1] [lindex [rule -0.999e-9 -0.9 1 1] 1]
} -result {{gm gds cgg} cgg cgg}
test rule-cutoff-width {the cutoff current scales with total width (W 2 um x 3 = 6 nA): 5.99 nA cgg only, 6.01 nA all} -body {
    list [lindex [rule 5.99e-9 0.9 2 3] 1] [lindex [rule 6.01e-9 0.9 2 3] 1]
} -result {cgg {gm gds cgg}}
test rule-order {VDS near 0 is judged first: an open switch at VDS 0 is not called cutoff} -body {
    lindex [rule 0.0 0.0 1 1] 0
} -result {|VDS| < 10 mV: gds and cgg only}

# Held off where the tables cannot read a device: gate below source, or
# past the VSB axis's end (1.2 V) in cutoff or below strong inversion
# (gm/ID 10 /V or more); ID 1 uA with W 2 um x 4 (cutoff below 8 nA).
test heldoff-gate {gate 10 mV below its source: held off, at any VSB} -body {
    list [::sucsize::check::held_off -0.01 0.5 1e-6 1e-6 2 4] [::sucsize::check::held_off -0.01 1.3 1e-3 1e-3 2 4]
} -result {{held off} {held off}}
test heldoff-weak-edge {past the VSB axis (1.25 V): gm/ID 10.1 /V is below strong inversion, 9.9 /V is not (the lookup then refuses it)} -body {
    list [::sucsize::check::held_off 0.2 1.25 1e-6 10.1e-6 2 4] [::sucsize::check::held_off 0.2 1.25 1e-6 9.9e-6 2 4]
} -result {{below strong inversion} {}}
test heldoff-vsb-edge {gm/ID 25 /V at VSB' 1.20 V (on the axis) is not held off; at 1.21 V it is} -body {
    list [::sucsize::check::held_off 0.2 1.20 1e-6 25e-6 2 4] [::sucsize::check::held_off 0.2 1.21 1e-6 25e-6 2 4]
} -result {{} {below strong inversion}}
test heldoff-cutoff {past the VSB axis at gm/ID 0.1 /V: 7.9 nA is cutoff (held off), 8.1 nA is not} -body {
    list [::sucsize::check::held_off 0.2 1.25 7.9e-9 0.79e-9 2 4] [::sucsize::check::held_off 0.2 1.25 8.1e-9 0.81e-9 2 4]
} -result {{held off} {}}
test heldoff-garbled {a value that is not a number is an error, never held off or not} -body {
    list [catch {::sucsize::check::held_off 0.2 x 1e-6 1e-5 2 4} m] $m [catch {::sucsize::check::held_off 0.2 1.25 {} 1e-5 2 4}]
} -result {1 {held_off: VSB' is "x", not a number} 1}

# ---------------------------------------------------------------------------
# Inputs: the .op print-out, the schematic, the passive pairing.

test read-op-garbled {a garbled .op line is an error naming the line} -body {
    err { read_op [file join $cases garbled_op.txt] {v(inp) v(xq.la) v(xq.lb)} }
} -match glob -result {{SUCSIZE CHECK parse} *line 3: unparsed line*}
test read-op-missing {a value missing from the .op output is an error} -body {
    set f [file join $tmp op_short.txt]
    spit $f "v(inp) = 9.000000e-01\n"
    err { read_op $f {v(inp) @m.xq.xm_a.msky130_fd_pr__nfet_01v8\[gm\]} }
} -match glob -result {{SUCSIZE CHECK parse} *lacks 1 of 2 values*xm_a*}
test read-op-twice {a value given twice is an error} -body {
    set f [file join $tmp op_twice.txt]
    spit $f "v(inp) = 9.000000e-01\nv(inp) = 9.100000e-01\n"
    err { read_op $f {v(inp)} }
} -match glob -result {{SUCSIZE CHECK parse} *given twice*}
test read-op-nan {a value that is not a number is an unparsed line} -body {
    set f [file join $tmp op_nan.txt]
    spit $f "v(inp) = nan\n"
    err { read_op $f {v(inp)} }
} -match glob -result {{SUCSIZE CHECK parse} *unparsed line*}
test read-op-none {no .op output file is an error} -body {
    err { read_op [file join $tmp no_such_op.txt] {v(inp)} }
} -match glob -result {{SUCSIZE CHECK run} *no operating-point file*}
test read-op-good {a clean print-out is read} -body {
    set f [file join $tmp op_good.txt]
    spit $f "v(inp) = 9.000000e-01\n\n@m.xq.xm_a.msky130_fd_pr__nfet_01v8\[gm\] = -4.40484e-01\n"
    set op [read_op $f {v(inp)}]
    list [dict size $op] [dict get $op v(inp)] [dict get $op {@m.xq.xm_a.msky130_fd_pr__nfet_01v8[gm]}]
} -result {2 9.000000e-01 -4.40484e-01}

test schematic-quantizer {the quantizer schematic: 44 devices, 38 of them MOS, the nine pins, the buffer pair as many fingers as sizes.tcl gives} -body {
    set s [read_schematic [file join $root designs quantizer quantizer.spice] quantizer]
    set kinds {}
    dict for {n d} [dict get $s devices] { dict incr kinds [dict get $d kind] }
    list [dict get $s pins] [dict size [dict get $s devices]] [dict get $kinds mos] \
        [dict get $s devices xm_buf_a nodes] \
        [expr {[dict get $s devices xm_buf_a m] == [dict get [::sucsize::sizes::read [file join $root designs quantizer sizes.tcl]] devices xm_buf_a m]}]
} -result {{inp inn outp outn trk lat ibias vdd vss} 44 38 {buf_a inp buf_src vdd} 1}
test schematic-unparsed {a line the check does not read (a plain resistor) is an error} -body {
    set f [file join $tmp sch_unparsed.spice]
    spit $f ".subckt quantizer inp inn outp outn trk lat ibias vdd vss\nr1 inp inn 1k\n.ends\n"
    err { read_schematic $f quantizer }
} -match glob -result {{SUCSIZE CHECK input} *line 2: unparsed line*}
test schematic-offtable {a MOS the tables do not hold is an error} -body {
    set f [file join $tmp sch_offtable.spice]
    spit $f ".subckt quantizer inp inn outp outn trk lat ibias vdd vss\nxm_a inp inn vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5\n.ends\n"
    err { read_schematic $f quantizer }
} -match glob -result {{SUCSIZE CHECK input} *nfet_03v3_nvt; the tables hold*}
test schematic-nocell {a schematic without the cell is an error} -body {
    err { read_schematic [file join $cases rules.spice] nokit_cell }
} -match glob -result {{SUCSIZE CHECK input} *has no subcircuit nokit_cell*}

test pairs-limits {the limits file pairs ss with high, ff with low, the others with nom} -body {
    set p [::sucsize::check::passive_pairs [::sucsize::passive::spec_corners [file join $root signoff quantizer.limits.toml]]]
    lmap k {tt ss ff sf fs} { list $k [dict get $p $k res] [dict get $p $k cap] }
} -result {{tt nom nom} {ss high high} {ff low low} {sf nom nom} {fs nom nom}}
test pairs-conflict {one process paired with two passive corners is an error} -body {
    err { ::sucsize::check::passive_pairs {a {process ss temp 125 res high cap high} b {process ss temp -40 res nom cap nom}} }
} -match glob -result {{SUCSIZE CHECK limits} *pairs process ss with two*}

# ---------------------------------------------------------------------------
# Command line on the rules cell at tt, 27 C (design review R1 and R2), with
# two intent lines that hold: the bias diode carries the 50 uA drawn out of
# ibias in both phases, and its gm (314 uS in the track phase of this run's
# first try) is asked at 300 uS.

set pass_out [file join $tmp pass]
set pass [cli check tool {*}$rules -out $pass_out -corners tt -temps 27 \
    -sizes [sizes_with pass "intent xm_bias tt track id 50e-6 gm 300e-6\nintent xm_bias tt decide id 50e-6"]]
set pass_rows [expr {[file exists [file join $pass_out report.tsv]] ? [report $pass_out] : {}}]

test cli-pass {rules cell and two intent lines at tt: exit 0, 2 ngspice runs} -body {
    list [lindex $pass 0] [regexp {tool check: PASS, no miss beyond 15.0 % in 73 device comparisons \(1 run\), 3 intent comparisons \(2 intent lines\)} [lindex $pass 1]] \
        [regexp {ngspice: 2 runs} [lindex $pass 1]]
} -result {0 1 1}
test cli-rule-switch {R1: the switch at VDS = 0 is printed with its rule and compared on gds and cgg only} -body {
    list [regexp -line {^  xm_sw: \|VDS\| < 10 mV: gds and cgg only: in every run \(1\)$} [lindex $pass 1]] \
        [lmap q {gm gds cgg} { dict get [row $pass_rows xm_sw $q] verdict }]
} -result {1 {- pass pass}}
test cli-rule-inverter {R1: inverters at a rail: the NMOS and PMOS at VDS = 0 on gds and cgg, the NMOS off on cgg only} -body {
    list [regexp -line {^  xm_inh_n: \|VDS\| < 10 mV: gds and cgg only} [lindex $pass 1]] \
        [regexp -line {^  xm_inl_p: \|VDS\| < 10 mV: gds and cgg only} [lindex $pass 1]] \
        [regexp -line {^  xm_inl_n: cutoff \(\|ID\| below 1 nA per um\): cgg only} [lindex $pass 1]] \
        [lmap d {xm_inh_n xm_inl_p xm_inl_n} { lmap q {gm gds cgg} { dict get [row $pass_rows $d $q] verdict } }]
} -result {1 1 1 {{- pass pass} {- pass pass} {- - pass}}}
test cli-widths {R2: NMOS diodes at each table width (0.42, 1, 2, 5 um) and one between (1.5 um) pass on gm, gds and cgg} -body {
    lmap d {xm_dio_042 xm_dio_la xm_dio_2 xm_dio_5 xm_dio_15} {
        lmap q {gm gds cgg} {
            set r [row $pass_rows $d $q]
            expr {[dict get $r verdict] eq "pass" && abs([dict get $r error_pct]) <= 15.0}
        }
    }
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1} {1 1 1}}
test cli-widths-10 {B8: a 10 um finger of each device type (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt) passes on gm, gds and cgg} -body {
    lmap d {xm_dio_10 xm_dio_10l xm_pdi_10 xm_leg_w10} {
        lmap q {gm gds cgg} {
            set r [row $pass_rows $d $q]
            expr {[dict get $r verdict] eq "pass" && abs([dict get $r error_pct]) <= 15.0}
        }
    }
} -result {{1 1 1} {1 1 1} {1 1 1} {1 1 1}}
test cli-report {report.tsv: a row per device, corner, temperature and quantity, and one per intent figure} -body {
    set dev [lmap r $pass_rows { if {[dict get $r check] ne "device"} continue; set r }]
    set int [lmap r $pass_rows { if {[dict get $r check] ne "intent"} continue; set r }]
    list [llength $dev] [llength $int] [lsort -unique [lmap r $int { dict get $r phase }]]
} -result {78 3 {decide track}}

test cli-intent-miss {an intent figure 20 % off misses: exit 1, printed with corner and phase} -body {
    set r [cli check tool {*}$rules -out [file join $tmp imiss] -corners "" \
        -sizes [sizes_with imiss "intent xm_bias tt track id 40e-6"]]
    list [lindex $r 0] [regexp -line {^MISS\s+xm_bias\s+tt \(27 C\) track\s+id\s+4e-05\s+5e-05\s+-20.00%$} [lindex $r 1]] \
        [regexp {tool check: FAIL, 1 miss beyond 15.0 %} [lindex $r 1]]
} -result {1 1 1}
test cli-intent-corner {an intent line at a corner the limits file lacks: exit 2 before any run} -body {
    set r [cli check tool {*}$rules -out [file join $tmp icorner] -corners "" \
        -sizes [sizes_with icorner "intent xm_bias nokit_hot track id 50e-6"]]
    list [lindex $r 0] [regexp {corner nokit_hot, which the limits file .* lacks} [lindex $r 1]] \
        [file exists [file join $tmp icorner]]
} -result {2 1 0}
test cli-intent-res {an intent line for a resistor: exit 2 before any run} -body {
    set r [cli check tool {*}$rules -out [file join $tmp ires] -corners "" \
        -sizes [sizes_with ires "intent xc_held tt track id 1e-6"]]
    list [lindex $r 0] [regexp {intent for xc_held, which is not a MOS} [lindex $r 1]]
} -result {2 1}
test cli-balance {decide phase: a latch pair more than 1 mV apart stops the check (exit 2)} -body {
    set r [cli check tool {*}$rules -out [file join $tmp balance] -corners "" -balance {n_042 n_5} \
        -sizes [sizes_with balance "intent xm_bias tt decide id 50e-6"]]
    list [lindex $r 0] [regexp {not at its balanced point in the decide-phase .op: n_042 [0-9.]+ V, n_5 [0-9.]+ V} [lindex $r 1]]
} -result {2 1}

# ---------------------------------------------------------------------------
# What stops the check: exit 2, never a pass.

test cli-outside {a device outside the tables' grid that no rule covers (W 12 um, past the W axis's 10 um): exit 2, the device named} -body {
    set r [cli check tool -schematic tests/cases/check_tool/outside_w.spice -sizes tests/cases/check_tool/outside_w_sizes.tcl \
        -tables $tables -jobs 2 -out [file join $tmp outside_w] -corners tt -temps 27]
    list [lindex $r 0] [regexp -line {^OUTSIDE xm_wide \(nfet_01v8, W 12 um, L 0.35 um\): W' 12 .. 12 um, outside the tables' w axis} [lindex $r 1]] \
        [regexp {tool check: cannot run} [lindex $r 1]] [regexp {PASS} [lindex $r 1]]
} -result {2 1 1 0}
test cli-heldoff {a device held off past the grid (VGS -0.9 V): its rule printed, cgg read at VGS 0 and compared; it misses (-29 %), exit 1} -body {
    set r [cli check tool -schematic tests/cases/check_tool/outside.spice -sizes tests/cases/check_tool/outside_sizes.tcl \
        -tables $tables -jobs 2 -out [file join $tmp outside] -corners tt -temps 27]
    list [lindex $r 0] [regexp -line {^  xm_off: held off past the grid \(VGS' -0.900 V} [lindex $r 1]] \
        [regexp -line {^MISS +xm_off +tt 27 C +cgg } [lindex $r 1]] [regexp {tool check: FAIL, 1 miss} [lindex $r 1]]
} -result {1 1 1 1}
test cli-listed {the same miss listed in a misses file: printed as LISTED, exit 0} -body {
    set f [file join $tmp listed.misses]
    set fh [open $f w]; puts $fh "# test\nxm_off cgg held off below VGS 0 (test)"; close $fh
    set r [cli check tool -schematic tests/cases/check_tool/outside.spice -sizes tests/cases/check_tool/outside_sizes.tcl \
        -tables $tables -jobs 2 -out [file join $tmp listed] -corners tt -temps 27 -misses $f]
    list [lindex $r 0] [regexp -line {^LISTED +xm_off +tt 27 C +cgg .*\(held off below VGS 0 \(test\)\)$} [lindex $r 1]] \
        [regexp {tool check: PASS, .*1 listed misses} [lindex $r 1]]
} -result {0 1 1}
test cli-listed-other {a listed miss covers its device and quantity only: another quantity's miss still fails, and the unused line is named} -body {
    set f [file join $tmp other.misses]
    set fh [open $f w]; puts $fh "xm_off gds not the quantity that misses"; close $fh
    set r [cli check tool -schematic tests/cases/check_tool/outside.spice -sizes tests/cases/check_tool/outside_sizes.tcl \
        -tables $tables -jobs 2 -out [file join $tmp other] -corners tt -temps 27 -misses $f]
    list [lindex $r 0] [regexp -line {^MISS +xm_off +tt 27 C +cgg } [lindex $r 1]] \
        [regexp {listed in .* but no miss: xm_off gds \(remove its line\)} [lindex $r 1]]
} -result {1 1 1}
test cli-listed-garbled {a misses file line that does not parse: exit 2} -body {
    set f [file join $tmp garbled.misses]
    set fh [open $f w]; puts $fh "xm_off vth no such quantity"; close $fh
    set r [cli check tool -schematic tests/cases/check_tool/outside.spice -sizes tests/cases/check_tool/outside_sizes.tcl \
        -tables $tables -jobs 2 -out [file join $tmp garbled_m] -corners tt -temps 27 -misses $f]
    list [lindex $r 0] [regexp {line 1: "xm_off vth no such quantity" is not DEVICE gm\|gds\|cgg\|id REASON} [lindex $r 1]]
} -result {2 1}
test cli-listed-missing {a misses file that is named and missing: exit 2} -body {
    set r [cli check tool -schematic tests/cases/check_tool/outside.spice -sizes tests/cases/check_tool/outside_sizes.tcl \
        -tables $tables -jobs 2 -out [file join $tmp missing_m] -corners tt -temps 27 -misses [file join $tmp no.misses]]
    list [lindex $r 0] [regexp {listed-miss file .* cannot be read} [lindex $r 1]]
} -result {2 1}
test cli-missing-table {missing tables (the rules cell holds all four device types; only nfet_01v8 is given): exit 2 before any run, each named} -body {
    set t [file join $tmp tables_part nfet_01v8]
    file mkdir $t
    file link -symbolic [file join $t tt_27.tbl] [file join $tables nfet_01v8 tt_27.tbl]
    set r [cli check tool {*}[lreplace $rules 3 3 [file dirname $t]] -sizes tests/cases/check_tool/rules_sizes.tcl \
        -out [file join $tmp mtable] -corners tt -temps 27]
    list [lindex $r 0] [regexp {3 table files missing under .*nfet_01v8_lvt/tt_27.tbl, .*pfet_01v8/tt_27.tbl, .*pfet_01v8_lvt/tt_27.tbl} [lindex $r 1]] \
        [file exists [file join $tmp mtable]]
} -result {2 1 0}
test cli-no-ngspice {no ngspice on PATH: exit 2} -body {
    set r [cli -path [bindir bin_none] check tool {*}$rules -sizes tests/cases/check_tool/rules_sizes.tcl \
        -out [file join $tmp nongspice] -corners tt -temps 27]
    list [lindex $r 0] [regexp {ngspice is not on this machine} [lindex $r 1]]
} -result {2 1}
test cli-garbled {a garbled .op print-out (stand-in ngspice): exit 2} -body {
    set r [cli -path [bindir bin_garbled ngspice_garbled] check tool {*}$rules -sizes tests/cases/check_tool/rules_sizes.tcl \
        -out [file join $tmp garbled] -corners tt -temps 27]
    list [lindex $r 0] [regexp {op.txt line 2: unparsed line "v\(xq.la\) 8.1e-01 garbled"} [lindex $r 1]] [regexp {PASS} [lindex $r 1]]
} -result {2 1 0}
test cli-failed-run {a failed ngspice run (stand-in ngspice, exit 1): exit 2} -body {
    set r [cli -path [bindir bin_failed ngspice_failed] check tool {*}$rules -sizes tests/cases/check_tool/rules_sizes.tcl \
        -out [file join $tmp failed] -corners tt -temps 27]
    list [lindex $r 0] [regexp {run tt_27_resnom_capnom_track: ngspice exited 1} [lindex $r 1]]
} -result {2 1}
test cli-disagree {schematic and sizes file that disagree on a width: exit 2 before any run} -body {
    set f [file join $tmp disagree.tcl]
    spit $f [string map {"xm_dio_2 nfet_01v8 w 2" "xm_dio_2 nfet_01v8 w 1"} $rules_sizes]
    set r [cli check tool {*}$rules -sizes $f -out [file join $tmp disagree] -corners tt -temps 27]
    list [lindex $r 0] [regexp {disagree: xm_dio_2: w 2 in the schematic, 1 in the sizes file} [lindex $r 1]]
} -result {2 1}
test cli-usage {an unknown corner is a usage error: exit 2} -body {
    lindex [cli check tool -corners nokit] 0
} -result 2

file delete -force $tmp
cleanupTests
