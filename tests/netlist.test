# Tests of the schematic writer (sucsize netlist, lib/sucsize/netlist.tcl)
# Inputs: tests/cases/netlist/ (written here). A good topology and sizes
# file give the expected device lines, written with the command line; the
# output is byte-stable over two runs; each mismatch between the files and
# each garbled or missing input fails, through the command line with exit 1
# and a message that names the device (or the line), and leaves no output.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1

set cases [file join $root tests cases netlist]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sucsize-netlist-test-[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# Runs bin/sucsize with ARGS from the repository root: {exit-status output}.
proc cli {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root bin sucsize] {*}$args 2>@1} out opts]
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $code $out
}
# The writer on topology T and sizes S (names in tests/cases/netlist) into
# OUT: {exit-status output out-exists}.
proc run {t s out} {
    file delete -force $out
    set r [cli netlist -topology [file join $::cases $t] -sizes [file join $::cases $s] -out $out]
    lappend r [file exists $out]
}
set good [file join $tmp written_once.spice]
set good2 [file join $tmp written_twice.spice]
set goodrun [run topo_good.spice sizes_good.tcl $good]

# ---- the good case

test good-1 {a good topology and sizes file write the schematic, exit 0} -body {
    set goodrun
} -result {0 {} 1}

test good-2 {MOS lines get w l m mult, mult = m, in the sizes file's numbers} -body {
    set t [slurp $good]
    list [regexp -line {^xm_n out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=2 mult=2$} $t] \
        [regexp -line {^\+ vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=3 mult=3$} $t]
} -result {1 1}

test good-3 {res_high_po and cap_mim_m3_1 lines get w and l only} -body {
    set t [slurp $good]
    list [regexp -line {^xr_load out vss vss sky130_fd_pr__res_high_po w=0.35 l=9.1$} $t] \
        [regexp -line {^xc_hold out vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2$} $t]
} -result {1 1}

test good-4 {a '+' continued device keeps its first line and gets the sizes on its last} -body {
    set t [slurp $good]
    regexp -line {^xm_p out  in vdd$} $t
} -result 1

test good-5 {the header says generated, by which command, from which files, not to edit} -body {
    set head [lrange [split [slurp $good] \n] 0 5]
    list [string match "* Schematic netlist of subckt tiny: GENERATED, do not edit." [lindex $head 0]] \
        [string match "*`sucsize netlist`*" [lindex $head 1]] \
        [string match "*tests/cases/netlist/topo_good.spice*" [lindex $head 2]] \
        [string match "*tests/cases/netlist/sizes_good.tcl*" [lindex $head 3]] \
        [string match "*bin/sucsize netlist -topology tests/cases/netlist/topo_good.spice -sizes tests/cases/netlist/sizes_good.tcl*" [lindex $head 5]]
} -result {1 1 1 1 1}

test good-6 {the topology's own leading comment block is left out, the comments below it kept} -body {
    set t [slurp $good]
    list [string first "must not reach the schematic" $t] \
        [expr {[string first "* ---- the inverter" $t] > 0}] \
        [expr {[string first "* A two-device inverter" $t] > 0}]
} -result {-1 1 1}

test good-7 {no date, host, user, commit or output path in the file} -body {
    set t [slurp $good]
    set found {}
    set words [list [clock format [clock seconds] -format %Y-%m-%d] [info hostname] \
        $::tcl_platform(user) [file tail $tmp] written_once]
    # the commit, when the tests run in a git checkout
    if {![catch {exec git -C $root rev-parse --short=7 HEAD 2>/dev/null} head]} { lappend words $head }
    foreach w $words {
        if {[string first $w $t] >= 0} { lappend found $w }
    }
    set found
} -result {}

test good-8 {every line of the file is a comment, blank, a card or a sized device} -body {
    set bad {}
    foreach line [split [string trimright [slurp $good] \n] \n] {
        if {![regexp {^(\*.*|\s*|\.subckt .*|\.ends.*|x\S+ .*|\+ .*)$} $line]} { lappend bad $line }
    }
    set bad
} -result {}

test stable-1 {two runs write the same bytes} -body {
    lassign [run topo_good.spice sizes_good.tcl $good2] code out exists
    list $code $exists [expr {[slurp $good] eq [slurp $good2]}]
} -result {0 1 1}

test stable-2 {an absolute and a relative path to the same inputs write the same bytes} -body {
    set here [pwd]
    cd $root
    try {
        set r [cli netlist -topology tests/cases/netlist/topo_good.spice \
            -sizes tests/cases/netlist/sizes_good.tcl -out $good2]
    } finally {
        cd $here
    }
    list [lindex $r 0] [expr {[slurp $good] eq [slurp $good2]}]
} -result {0 1}

test stable-3 {the library's text equals the file the command line wrote} -body {
    expr {[::sucsize::netlist::text [file join $cases topo_good.spice] \
        [file join $cases sizes_good.tcl]] eq [slurp $good]}
} -result 1

# ---- mismatches between the two files: exit 1, the device named, no file

test mismatch-1 {a topology device with no size fails and names it} -body {
    run topo_good.spice sizes_missing.tcl [file join $tmp m1.spice]
} -match regexp -result {^1 {sucsize: netlist: device xm_p \(\S+topo_good.spice line 10\) has no size in \S+sizes_missing.tcl} 0$}

test mismatch-2 {a size with no topology device fails and names it} -body {
    run topo_good.spice sizes_extra.tcl [file join $tmp m2.spice]
} -match regexp -result {^1 {sucsize: netlist: device xm_ghost is sized in \S+sizes_extra.tcl but is not in \S+topo_good.spice} 0$}

test mismatch-3 {a model that differs between the files fails and names the device and both models} -body {
    run topo_good.spice sizes_model.tcl [file join $tmp m3.spice]
} -match regexp -result {^1 {sucsize: netlist: device xm_n: model nfet_01v8 in \S+topo_good.spice, nfet_01v8_lvt in \S+sizes_model.tcl} 0$}

test mismatch-4 {a failing run leaves an existing output file as it was} -body {
    set out [file join $tmp keep.spice]
    set fh [open $out w]; puts $fh "old"; close $fh
    set r [cli netlist -topology [file join $cases topo_good.spice] \
        -sizes [file join $cases sizes_missing.tcl] -out $out]
    list [lindex $r 0] [slurp $out] [file exists $out.tmp]
} -result {1 {old
} 0}

# ---- garbled or missing inputs: exit 1, the line or device named, no file

foreach {name topo want} {
    param     topo_param.spice     {line 4: device xm_n carries "w=1"; sizes and parameters live only in the sizes file}
    nodes     topo_nodes.spice     {line 5: device xm_p has 3 nodes; a MOS has 4 (drain, gate, source, body)}
    model     topo_model.spice     {line 4: device xm_n has model "sky130_fd_pr__nfet_05v0_nvt"; expected sky130_fd_pr__ and one of}
    dup       topo_dup.spice       {line 6: device xm_n is given twice (first on line 4)}
    outside   topo_outside.spice   {line 3: device xm_n is outside a .subckt}
    noends    topo_noends.spice    {: .subckt tiny has no .ends}
    inline    topo_inline.spice    {line 4: device xm_n has an inline comment}
    unparsed  topo_unparsed.spice  {line 5: unparsed line "=== merge left here ==="}
    card      topo_card.spice      {line 3: ".param" is not read here}
    nodevice  topo_nodevice.spice  {has no device}
    empty     topo_empty.spice     {has no device}
} {
    test topo-$name "topology $topo fails: $want" -body {
        lassign [run $topo sizes_good.tcl [file join $tmp t.spice]] code out exists
        list $code [expr {[string first $want $out] >= 0}] $exists $out
    } -match glob -result [list 1 1 0 *]
}

test topo-missing {a missing topology file fails and names it} -body {
    run no_such_topology.spice sizes_good.tcl [file join $tmp t.spice]
} -match regexp -result {^1 {sucsize: netlist: topology file \S+no_such_topology.spice cannot be read} 0$}

test sizes-garbled {a garbled sizes file fails with the reader's message naming the device} -body {
    run topo_good.spice sizes_garbled.tcl [file join $tmp t.spice]
} -match regexp -result {^1 {sucsize: netlist: \S+sizes_garbled.tcl: device xm_n l "0,35" is not a number} 0$}

test sizes-missing {a missing sizes file fails and names it} -body {
    run topo_good.spice no_such_sizes.tcl [file join $tmp t.spice]
} -match regexp -result {^1 {sucsize: netlist: sizes file \S+no_such_sizes.tcl cannot be read} 0$}

# ---- command line

test cli-1 {an unknown option is a usage error, exit 2} -body {
    cli netlist -bogus x
} -result {2 {sucsize: netlist: unknown option "-bogus"; expected -topology, -sizes, -out
run 'sucsize help' for usage}}

test cli-2 {an option without its value is a usage error, exit 2} -body {
    lindex [cli netlist -out] 0
} -result 2

test cli-3 {help lists netlist and no longer calls it not built} -body {
    set h [lindex [cli help] 1]
    list [regexp -line {^  netlist \[-topology F\] \[-sizes F\] \[-out F\]} $h] \
        [regexp -line {^not built yet:.*\mnetlist\M} $h]
} -result {1 0}

file delete -force $tmp
cleanupTests
