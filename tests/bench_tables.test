# The table benchmark target (make bench-tables) on one small set
# The target rebuilds the sets into a scratch folder, prints the
# characteriser's summary and removes the folder; it must fail when a set
# fails. The full benchmark (60 sets) is not run here: each case runs one
# set, nfet_01v8 tt 27 C, on a three-point grid (W 1 um, L 0.35 um, VSB 0,
# VDS 0.9 V, VGS 0, 0.9, 1.8 V), one process, in build/test/.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
# The kit's place comes from PDK_ROOT, as in the Makefile; unset, the file
# stops here and counts as a failure.
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: it names the folder that holds sky130A" }
set work [file join $root build test bench_tables_[pid]]
file delete -force $work
file mkdir $work
set small "-devices nfet_01v8 -corners tt -temps 27 -jobs 1 -w 1 -l 0.35 -vsb 0 -vds 0.9 -vgs '0 0.9 1.8'"

# make bench-tables with scratch folder DIR and options OPTS, PATH set to
# PATHVAR when given: {exit-code output}.
proc bench {dir opts {pathvar {}}} {
    set env {}
    if {$pathvar ne ""} { set env [list /usr/bin/env PATH=$pathvar] }
    set make [auto_execok make]
    if {$make eq ""} { error "make is not on PATH" }
    set code [catch {exec {*}$env {*}$make -s -C $::root bench-tables \
        BENCH_TABLES_DIR=$dir BENCH_TABLES_OPTS=$opts 2>@1} out opts]
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $code $out
}

test bench-1 {one set: summary printed, per-set row kept, scratch folder removed} -body {
    set dir [file join $work ok]
    lassign [bench $dir $small] code out
    set fh [open $dir.tsv]; set tsv [read $fh]; close $fh
    list $code [regexp -line {^sets 1, processes 1, points 3 a set \(3 in all\), 1 at once$} $out] \
        [regexp -line {^core-s [0-9.]+, wall-s [0-9.]+, slowest set [0-9.]+ s wall$} $out] \
        [regexp -line {; wall / floor [0-9.]+$} $out] \
        [regexp -line {^nfet_01v8_tt_27\t0\t} $tsv] [file exists $dir]
} -result {0 1 1 1 1 0}

# No ngspice on PATH: the set's worker fails, the characteriser exits 1 and
# make with it. PATH holds only what the recipe and the worker call.
test bench-2 {a set that fails fails the target; the scratch folder is removed} -body {
    set bin [file join $work bin]
    file mkdir $bin
    foreach tool {tclsh rm cp} {
        file link -symbolic [file join $bin $tool] [auto_execok $tool]
    }
    set dir [file join $work failing]
    lassign [bench $dir $small $bin] code out
    list [expr {$code != 0}] [regexp -line {^FAILED: nfet_01v8_tt_27 \(exit 1;} $out] [file exists $dir]
} -result {1 1 0}

test bench-3 {a made-up kit fails the target before any set runs} -body {
    set dir [file join $work nokit]
    lassign [bench $dir "$small -kit nokit"] code out
    list [expr {$code != 0}] [string match "*unknown kit \"nokit\"*" $out] [file exists $dir]
} -result {1 1 0}

file delete -force $work
cleanupTests
