# Layout check tests: layout/check.py on small layouts drawn for it
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout_check]
set check [file join $root layout check.py]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set base [expr {[info exists env(TMPDIR)] && $env(TMPDIR) ne "" ? $env(TMPDIR) : [file join $root build test]}]
set work [file join $base layout_check_[pid]]
file delete -force $work
file mkdir $work

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f text} { set fh [open $f w]; puts -nonewline $fh $text; close $fh }

# Draws layout NAME (tests/cases/layout_check/NAME.tcl) once; returns its
# GDS. Magic runs in the layout's own folder, where its script writes.
proc draw {name} {
    if {[info exists ::drawn($name)]} {return $::drawn($name)}
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set: no sky130A Magic rc file to draw $name"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set dir [file join $::work $name]
    file mkdir $dir
    set log [file join $dir magic.out]
    set gds [file join $dir $name.gds]
    set old [pwd]
    cd $dir
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc \
        [file join $::cases $name.tcl] >$log 2>@1} msg]
    cd $old
    if {$failed || ![file exists $gds]} {
        set tail [expr {[file exists $log] ? [join [lrange [split [slurp $log] \n] end-10 end] \n] : ""}]
        error "magic did not draw $name.gds: $msg\n$tail"
    }
    set ::drawn($name) $gds
    return $gds
}

# Runs the check on GDS with MATCH (a file name in tests/cases/layout_check
# or a full path). Returns a dict: code (exit status), out (its output),
# last (its last non-blank line), findings (the "finding: " lines).
proc run_check {gds match} {
    if {![file exists $::check]} {error "no layout check: [file tail $::check] is missing"}
    if {[file pathtype $match] ne "absolute"} {set match [file join $::cases $match]}
    set outf [file join $::work out_[incr ::runs].txt]
    set code 0
    if {[catch {exec $::python $::check $gds $match >$outf 2>@1} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} {error "the check did not run: $msg"}
        set code [lindex $ec 2]
    }
    set out [slurp $outf]
    set lines {}
    foreach l [split $out \n] {if {[string trim $l] ne ""} {lappend lines $l}}
    set findings {}
    foreach l $lines {if {[string match "finding: *" $l]} {lappend findings $l}}
    return [dict create code $code out $out last [lindex $lines end] findings $findings]
}

# The run's exit status and verdict: {CODE PASS}, {CODE ERROR}, or
# {CODE FAIL N D PAIR} from "layout check: FAIL (N findings; worst centroid
# difference D um, pair PAIR)" with D to 4 places; N must equal the
# finding lines printed. Any other last line is returned as it is.
proc verdict {r} {
    set code [dict get $r code]
    set last [dict get $r last]
    if {[regexp {^layout check: PASS\M} $last]} {return [list $code PASS]}
    if {[regexp {^layout check: ERROR: \S} $last]} {return [list $code ERROR]}
    if {[regexp {^layout check: FAIL \((\d+) findings?; worst centroid difference ([-+0-9.eE]+) um, pair (\S+)\)$} \
            $last -> n d pair]} {
        set nf [llength [dict get $r findings]]
        if {$nf != $n} {return [list $code "FAIL with $n findings in its summary but $nf finding lines"]}
        return [list $code FAIL $n [format %.4f $d] $pair]
    }
    return [list $code "unparsed last line: $last"]
}

# |dx| |dy| to 4 places from the line "pair NAME ... centroid difference
# dx=... dy=... um"; none if there is no such line.
proc pair_d {r name} {
    foreach l [split [dict get $r out] \n] {
        if {[regexp "^pair [string map {. \\.} $name]\\M.*centroid difference dx=(\\S+) dy=(\\S+) um" $l -> dx dy]} {
            return [list [format %.4f [expr {abs($dx)}]] [format %.4f [expr {abs($dy)}]]]
        }
    }
    return none
}

# The finding lines of pair NAME.
proc pair_findings {r name} {
    set out {}
    foreach l [dict get $r findings] {
        if {[string match "finding: pair $name: *" $l]} {lappend out $l}
    }
    return $out
}

# 1 if a number in LINE lies within TOL of VALUE.
proc has_number {line value tol} {
    foreach n [regexp -all -inline {[-+]?\d+(?:\.\d+)?} $line] {
        if {abs($n - $value) <= $tol} {return 1}
    }
    return 0
}

# ------------------------------------------------------ centroids (pmos)

test layout-check-pmos-pass {pmos pair D A B B A D in a closed n-tap ring on vdd, centroids 0.005 um apart in x: passes} -body {
    set r [run_check [draw pmos_pass] pmos.match]
    list [verdict $r] [pair_d $r p1] [llength [dict get $r findings]]
} -result {{0 PASS} {0.0050 0.0000} 0}

test layout-check-pmos-limit {centroids 0.010 um apart in x, on the limit: passes} -body {
    set r [run_check [draw pmos_limit] pmos.match]
    list [verdict $r] [pair_d $r p1]
} -result {{0 PASS} {0.0100 0.0000}}

test layout-check-pmos-past {centroids 0.0125 um apart in x, just past the limit: fails} -body {
    set r [run_check [draw pmos_past] pmos.match]
    list [verdict $r] [pair_d $r p1]
} -result {{1 FAIL 1 0.0125 p1} {0.0125 0.0000}}

test layout-check-pmos-off {centroids 0.02 um apart in x: fails, the finding names the pair and the difference} -body {
    set r [run_check [draw pmos_off] pmos.match]
    set f [pair_findings $r p1]
    list [verdict $r] [pair_d $r p1] [llength $f] [has_number [lindex $f 0] 0.02 0.00005]
} -result {{1 FAIL 1 0.0200 p1} {0.0200 0.0000} 1 1}

test layout-check-pmos-off-y {centroids 0.02 um apart in y, none in x: fails} -body {
    set r [run_check [draw pmos_offy] pmos.match]
    set f [pair_findings $r p1]
    list [verdict $r] [pair_d $r p1] [llength $f] [has_number [lindex $f 0] 0.02 0.00005]
} -result {{1 FAIL 1 0.0200 p1} {0.0000 0.0200} 1 1}

# ------------------------------------------------------------ dummies

# The finding's place: the end gate's centre x (0.075 um for the first
# gate, +0.7 um a gate), within 0.1 um.
test layout-check-no-right-dummy {row D A B B A, a pair gate at the right end: fails at that gate} -body {
    set r [run_check [draw pmos_noright] pmos.match]
    set f [pair_findings $r p1]
    list [verdict $r] [llength $f] [has_number [lindex $f 0] 2.875 0.1]
} -result {{1 FAIL 1 0.0000 p1} 1 1}

test layout-check-no-left-dummy {row A B B A D, a pair gate at the left end: fails at that gate} -body {
    set r [run_check [draw pmos_noleft] pmos.match]
    set f [pair_findings $r p1]
    list [verdict $r] [llength $f] [has_number [lindex $f 0] 0.075 0.1]
} -result {{1 FAIL 1 0.0000 p1} 1 1}

test layout-check-pmos-dummy-on-vss {pmos row whose right dummy's gate is on vss, not vdd: fails at that gate} -body {
    set r [run_check [draw pmos_wrongrail] pmos.match]
    set f [pair_findings $r p1]
    list [verdict $r] [llength $f] [has_number [lindex $f 0] 3.575 0.1]
} -result {{1 FAIL 1 0.0000 p1} 1 1}

# --------------------------------------------------------------- rings

test layout-check-ring-gap {n-tap ring on vdd with a 0.5 um gap: fails, no closed ring} -body {
    set r [run_check [draw pmos_gap] pmos.match]
    set f [pair_findings $r p1]
    list [verdict $r] [llength $f] [regexp -nocase {no closed\M.*\mring} [lindex $f 0]]
} -result {{1 FAIL 1 0.0000 p1} 1 1}

test layout-check-ntap-ring-on-vss {closed n-tap ring on vss around the pmos pair: fails, the finding names vss} -body {
    set r [run_check [draw pmos_ringvss] pmos.match]
    set f [pair_findings $r p1]
    list [verdict $r] [llength $f] [regexp {\mvss\M} [lindex $f 0]]
} -result {{1 FAIL 1 0.0000 p1} 1 1}

test layout-check-ptap-ring-around-pmos {closed p-tap ring (on vdd) around the pmos pair: fails, the finding names the p-tap} -body {
    set r [run_check [draw pmos_ptapring] pmos.match]
    set f [pair_findings $r p1]
    list [verdict $r] [llength $f] [regexp -nocase {p-?tap|psdm} [lindex $f 0]]
} -result {{1 FAIL 1 0.0000 p1} 1 1}

# ------------------------------------------- two pairs: the worst of two

# two_pairs_a: ina/inb 0.02 um apart, inc/ind 0.04 um; two_pairs_b the
# other way round. The match files list pab (ina/inb) first or second.
test layout-check-worst-a-second {pcd (0.04 um) listed second: the summary names pcd} -body {
    set r [run_check [draw two_pairs_a] two_pairs_ab.match]
    list [verdict $r] [pair_d $r pab] [pair_d $r pcd] [llength [pair_findings $r pab]] [llength [pair_findings $r pcd]]
} -result {{1 FAIL 2 0.0400 pcd} {0.0200 0.0000} {0.0400 0.0000} 1 1}

test layout-check-worst-a-first {pcd (0.04 um) listed first: the summary names pcd} -body {
    set r [run_check [draw two_pairs_a] two_pairs_cd.match]
    list [verdict $r] [pair_d $r pab] [pair_d $r pcd]
} -result {{1 FAIL 2 0.0400 pcd} {0.0200 0.0000} {0.0400 0.0000}}

test layout-check-worst-b-first {pab (0.04 um) listed first: the summary names pab} -body {
    set r [run_check [draw two_pairs_b] two_pairs_ab.match]
    list [verdict $r] [pair_d $r pab] [pair_d $r pcd]
} -result {{1 FAIL 2 0.0400 pab} {0.0400 0.0000} {0.0200 0.0000}}

test layout-check-worst-b-second {pab (0.04 um) listed second: the summary names pab} -body {
    set r [run_check [draw two_pairs_b] two_pairs_cd.match]
    list [verdict $r] [pair_d $r pab] [pair_d $r pcd]
} -result {{1 FAIL 2 0.0400 pab} {0.0400 0.0000} {0.0200 0.0000}}

# ---------------------------------------------------------------- nmos

test layout-check-nmos-pass {nmos pair D A B B A D, dummies on vss, closed p-tap ring on vss, centroids 0.005 um apart: passes} -body {
    set r [run_check [draw nmos_pass] nmos.match]
    list [verdict $r] [pair_d $r n1] [llength [dict get $r findings]]
} -result {{0 PASS} {0.0050 0.0000} 0}

test layout-check-nmos-dummy-on-vdd {nmos row whose right dummy's gate is on vdd, not vss: fails at that gate} -body {
    set r [run_check [draw nmos_wrongrail] nmos.match]
    set f [pair_findings $r n1]
    list [verdict $r] [llength $f] [has_number [lindex $f 0] 3.575 0.1]
} -result {{1 FAIL 1 0.0000 n1} 1 1}

# --------------------------------------------------- the kit's own cells

test layout-check-kit-cells {pmos pair of kit cells in two rows (D A B D over D B A D), drawn by layout/lib.tcl: passes} -body {
    set r [run_check [draw kit_pair] kit_pair.match]
    list [verdict $r] [pair_d $r pin] [llength [dict get $r findings]]
} -result {{0 PASS} {0.0000 0.0000} 0}

# -------------------------------------------------- inputs it cannot use

test layout-check-missing-gds {a GDS that does not exist: error, exit 2, naming the file} -body {
    set r [run_check [file join $work none.gds] pmos.match]
    list [verdict $r] [string match *none.gds* [dict get $r last]]
} -result {{2 ERROR} 1}

test layout-check-garbled-gds {a text file named .gds: error, exit 2, naming the file} -body {
    set g [file join $work garbled.gds]
    spit $g "not a layout: a text file under a GDS name\n"
    set r [run_check $g pmos.match]
    list [verdict $r] [string match *garbled.gds* [dict get $r last]]
} -result {{2 ERROR} 1}

test layout-check-missing-match {a match file that does not exist: error, exit 2, naming the file} -body {
    set r [run_check [draw pmos_pass] [file join $work none.match]]
    list [verdict $r] [string match *none.match* [dict get $r last]]
} -result {{2 ERROR} 1}

# garbled.match's fourth line, "pair p2 pmos ina", lacks its second net
test layout-check-unparsed-match-line {a match file with a line it cannot parse (a pair with one net): error, exit 2, naming the line} -body {
    set r [run_check [draw pmos_pass] garbled.match]
    set last [dict get $r last]
    list [verdict $r] [expr {[regexp {\mline 4\M} $last] || [string match "*pair p2 pmos ina*" $last]}]
} -result {{2 ERROR} 1}

test layout-check-net-without-label {a pair net that no label names (inc): error, exit 2, naming the net} -body {
    set r [run_check [draw pmos_pass] nolabel.match]
    list [verdict $r] [regexp {\minc\M} [dict get $r last]]
} -result {{2 ERROR} 1}

test layout-check-net-without-fingers {a pair net that is labelled but gates nothing (vss, the ring of pmos_ringvss): error, exit 2, naming the net} -body {
    set r [run_check [draw pmos_ringvss] nofingers.match]
    list [verdict $r] [regexp {\mvss\M} [dict get $r last]]
} -result {{2 ERROR} 1}

file delete -force $work
cleanupTests
