# Tests of .ci/times: stage sums, bench runs and the two-core bound
#
# Each case builds a small sign-off folder in the test's temporary directory
# with run folders whose command and log files carry set modification times
# (touch -d @SECONDS), and a stage file, then runs .ci/times on them.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set t0 1797700000

# RUNS: list of {bench where seconds}; seconds "" leaves the log out.
# STAGES: the stage file's text. Returns {exit-code output}.
proc times {runs stages} {
    set work [file join [tcltest::temporaryDirectory] times_[incr ::cases]_[pid]]
    file delete -force $work
    file mkdir $work/signoff
    foreach run $runs {
        lassign $run bench where seconds
        set d [file join $work signoff spec $bench $where]
        file mkdir $d
        close [open $d/run.log.cmd w]
        exec touch -d @$::t0 $d/run.log.cmd
        if {$seconds ne ""} {
            close [open $d/run.log w]
            exec touch -d @[expr {$::t0 + $seconds}] $d/run.log
        }
    }
    set f [open $work/stages.tsv w]; puts -nonewline $f $stages; close $f
    set code [catch {exec [file join $::root .ci times] $work/signoff $work/stages.tsv 2>@1} out opts]
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
    }
    file delete -force $work
    list $code $out
}
set stages "tables\t600\t310\t0\ntest\t70\t65\t0\nlayout\t1\t1\t0\nsignoff\t2500\t400\t0\n"

# the figures of one output line
proc line_of {out pattern} {
    foreach line [split $out \n] {
        if {[regexp -- $pattern $line]} { return [regexp -all -inline {[0-9.]+} $line] }
    }
    return "no line $pattern"
}

test times-1 {longest run second in folder order: bound = 71 + (600 + 2500)/2 + 30/2 = 1636 s} -body {
    lassign [times {{cycle tt 10} {cycle tt_sample_1 30} {track tt 2}} $stages] code out
    list $code [line_of $out {^cycle }] [line_of $out {^two-core}]
} -result {0 {2 40 30.0} {1636 27.3 71 600 0 2500 2 30.0 2}}

test times-2 {longest run first in folder order: the same bound} -body {
    lassign [times {{cycle tt 30} {cycle tt_sample_1 10} {track tt 2}} $stages] code out
    list $code [line_of $out {^cycle }] [line_of $out {^two-core}]
} -result {0 {2 40 30.0} {1636 27.3 71 600 0 2500 2 30.0 2}}

test times-2b {the sizes stage is serial, the tool check's runs parallel: bound = (70 + 1 + 80) + (600 + 20 + 2500)/2 + 30/2 = 1726 s} -body {
    lassign [times {{cycle tt 10} {cycle tt_sample_1 30}} "tables\t600\t310\t0\ntest\t70\t65\t0\nsizes\t80\t80\t0\ncheck\t20\t6\t0\nlayout\t1\t1\t0\nsignoff\t2500\t400\t0\n"] code out
    list $code [line_of $out {^two-core}]
} -result {0 {1726 28.8 151 600 20 2500 2 30.0 2}}

test times-3 {the longest run in another bench is the one taken} -body {
    lassign [times {{cycle tt 10} {track tt 50}} $stages] code out
    list $code [line_of $out {^track }] [regexp {\(track\)} $out]
} -result {0 {1 50 50.0} 1}

test times-4 {the stage sum} -body {
    lassign [times {{cycle tt 10}} $stages] code out
    list $code [line_of $out {^sum }]
} -result {0 3171}

test times-5 {a run folder with no log fails} -body {
    lassign [times {{cycle tt 10} {cycle ss_hot ""}} $stages] code out
    list $code [regexp {run folders with no log: .*cycle/ss_hot} $out]
} -result {2 1}

test times-6 {no run folder at all fails} -body {
    lassign [times {} $stages] code out
    list $code [regexp {no run folder} $out]
} -result {2 1}

test times-7 {a garbled stage line fails} -body {
    lassign [times {{cycle tt 10}} "tables\t600\t310\t0\ntest\t70\t65\t0\nlayout\tone\t1\t0\nsignoff\t2500\t400\t0\n"] code out
    list $code [regexp {stage line 3 does not parse} $out]
} -result {2 1}

test times-8 {a stage file without the sign-off stage fails} -body {
    lassign [times {{cycle tt 10}} "tables\t600\t310\t0\ntest\t70\t65\t0\nlayout\t1\t1\t0\n"] code out
    list $code [regexp {no signoff stage} $out]
} -result {2 1}

test times-9 {a stage file without the tables stage fails} -body {
    lassign [times {{cycle tt 10}} "test\t70\t65\t0\nlayout\t1\t1\t0\nsignoff\t2500\t400\t0\n"] code out
    list $code [regexp {no tables stage} $out]
} -result {2 1}

cleanupTests
