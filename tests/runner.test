# The test runner (tests/all.tcl): its count of listed misses (tests/misses)
# and its files run side by side
# A copy of all.tcl runs made-up test files in a scratch folder (written
# here, in build/test/): a case that tests/misses lists moves from the
# failures to the listed misses once, and never hides a case it does not list;
# two files that end in the other order than their names' are counted right
# and printed whole in name order; TEST_JOBS lowers the files at once.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build test runner_[pid]]

# A scratch folder with all.tcl, a misses file of MISSES lines and one test
# file, fake.test, of CASES (each {name result}, the body giving 1); runs it:
# {exit-code last-line listed-miss-lines}.
proc run_fake {cases misses} {
    global work root
    file delete -force $work
    file mkdir $work
    file copy [file join $root tests all.tcl] $work
    set fh [open [file join $work misses] w]; puts $fh [join $misses \n]; close $fh
    set fh [open [file join $work fake.test] w]
    puts $fh "package require tcltest 2.5\nnamespace import ::tcltest::*"
    foreach c $cases {
        lassign $c name result
        puts $fh [list test $name "made-up case $name" -body {expr 1} -result $result]
    }
    puts $fh cleanupTests
    close $fh
    set code [catch {exec [info nameofexecutable] [file join $work all.tcl] 2>@1} out opts]
    if {$code} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "exec: $out"}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    set lines [split [string trim $out] \n]
    list $code [lindex $lines end] [lsearch -all -inline -glob $lines {listed miss: *}]
}

test runner-1 {a listed failing case does not hide an unlisted one} -body {
    run_fake {{listed-1 2} {unlisted-1 2} {pass-1 1}} {{fake.test listed-1 made-up weakness}}
} -result {1 {1 passed, 1 failed} {{listed miss: fake.test listed-1: made-up weakness}}}
test runner-2 {the unlisted failing case first: the same counts} -body {
    run_fake {{unlisted-1 2} {listed-1 2} {pass-1 1}} {{fake.test listed-1 made-up weakness}}
} -result {1 {1 passed, 1 failed} {{listed miss: fake.test listed-1: made-up weakness}}}
test runner-3 {only listed failing cases: the run passes} -body {
    run_fake {{listed-1 2} {pass-1 1}} {{fake.test listed-1 made-up weakness}}
} -result {0 {1 passed, 0 failed} {{listed miss: fake.test listed-1: made-up weakness}}}
test runner-4 {an unparsed misses line counts as a failure} -body {
    lrange [run_fake {{pass-1 1}} {{fake.test}}] 0 1
} -result {1 {1 passed, 1 failed}}

# ---- files side by side

# A scratch folder with all.tcl, a misses file of MISSES lines and the test
# files of FILES (a dict: file name, its text); runs all.tcl with TEST_JOBS
# set to JOBS ("" leaves it unset, whatever this process has): {exit-code
# output}.
proc run_files {files misses {jobs {}}} {
    global work root
    file delete -force $work
    file mkdir $work
    file copy [file join $root tests all.tcl] $work
    set fh [open [file join $work misses] w]; puts $fh [join $misses \n]; close $fh
    dict for {name text} $files {
        set fh [open [file join $work $name] w]; puts -nonewline $fh $text; close $fh
    }
    set saved [array get ::env TEST_JOBS]
    unset -nocomplain ::env(TEST_JOBS)
    if {$jobs ne ""} { set ::env(TEST_JOBS) $jobs }
    set code [catch {exec [info nameofexecutable] [file join $work all.tcl] 2>@1} out opts]
    unset -nocomplain ::env(TEST_JOBS)
    array set ::env $saved
    if {$code} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "exec: $out"}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $code $out
}

set head "package require tcltest 2.5\nnamespace import ::tcltest::*\n"
# a.test, first by name, ends last: it waits until b.test has ended and the
# runner has reaped it (b.test's pid, which b.test writes as its last act
# into b.ended, is gone from /proc; a process not yet reaped stays there),
# at most 500 polls 20 ms apart, and says whether that happened. Its cases:
# two that pass and a-3, which fails. TAIL ends the file.
proc slow_a {{tail cleanupTests}} {
    return "$::head[string map [list @TAIL@ $tail] {puts "a.test begins"
set marker [file join [file dirname [info script]] b.ended]
set seen 0
for {set n 0} {$n < 500} {incr n} {
    if {[file exists $marker]} {
        set f [open $marker]; set bpid [string trim [read $f]]; close $f
        if {$bpid ne ""} {
            for {set m 0} {$m < 500 && [file exists /proc/$bpid]} {incr m} { after 20 }
            set seen [expr {![file exists /proc/$bpid]}]
            break
        }
    }
    after 20
}
puts "a.test: b.test had ended and was reaped first: $seen"
test a-1 {b.test ended first} -body {set seen} -result 1
test a-2 {made-up case} -body {expr 1} -result 1
test a-3 {made-up case that fails} -body {expr 1} -result 2
@TAIL@
}]"
}
# b.test, second by name, ends first: one case that passes.
set fast_b "$head[string map {@ $} {puts "b.test begins"
test b-1 {made-up case} -body {expr 1} -result 1
cleanupTests
set f [open [file join [file dirname [info script]] b.ended.part] w]; puts @f [pid]; close @f
file rename [file join [file dirname [info script]] b.ended.part] [file join [file dirname [info script]] b.ended]
}]"

# the index of the first line of OUT that matches PATTERN, or -1
proc line_at {out pattern} {
    lsearch -regexp [split $out \n] $pattern
}

# Two files at once need two cores: nproc as all.tcl reads it.
testConstraint twoCores [expr {![catch {exec nproc} n] && $n >= 2}]

test runner-5 {the file first by name ends last: counts 3 passed (a-1, a-2, b-1), 1 failed (a-3)} -constraints twoCores -body {
    lassign [run_files [dict create a.test [slow_a] b.test $fast_b] {}] code out
    list $code [lindex [split $out \n] end] \
        [expr {[line_at $out {^a.test: b.test had ended and was reaped first: 1$}] >= 0}]
} -result {1 {3 passed, 1 failed} 1}

test runner-6 {the file first by name ends last: its output is printed whole, before the other's} -constraints twoCores -body {
    lassign [run_files [dict create a.test [slow_a] b.test $fast_b] {}] code out
    set a0 [line_at $out {^a.test begins$}]
    set a1 [line_at $out "^a.test:\tTotal\t3\tPassed\t2\tSkipped\t0\tFailed\t1$"]
    set b0 [line_at $out {^b.test begins$}]
    set b1 [line_at $out "^b.test:\tTotal\t1\tPassed\t1\tSkipped\t0\tFailed\t0$"]
    list [expr {$a0 >= 0 && $a0 < $a1 && $a1 < $b0 && $b0 < $b1}] $a0 $a1 $b0 $b1
} -match glob -result {1 *}

test runner-7 {the file that ends last has a listed miss: moved to the misses once, the run passes} -constraints twoCores -body {
    lassign [run_files [dict create a.test [slow_a] b.test $fast_b] {{a.test a-3 made-up weakness}}] code out
    set lines [split $out \n]
    list $code [lindex $lines end] [lsearch -all -inline -glob $lines {listed miss: *}]
} -result {0 {3 passed, 0 failed} {{listed miss: a.test a-3: made-up weakness}}}

test runner-8 {the file that ends last dies before its summary (exit 3): one failure, b.test still counted} -constraints twoCores -body {
    lassign [run_files [dict create a.test [slow_a {exit 3}] b.test $fast_b] {}] code out
    set lines [split $out \n]
    list $code [lindex $lines end] \
        [lsearch -inline -glob $lines {test files that stopped early*}] \
        [expr {[line_at $out {^child process exited abnormally$}] < [line_at $out {^b.test begins$}]}]
} -result {1 {1 passed, 1 failed} {test files that stopped early or exited non-zero (each counted as one failure): a.test} 1}

test runner-9 {TEST_JOBS 1: one file at a time, said in the first line} -body {
    lassign [run_files [dict create a.test "${head}test a-1 {} -body {expr 1} -result 1\ncleanupTests\n" \
        b.test "${head}test b-1 {} -body {expr 1} -result 1\ncleanupTests\n"] {} 1] code out
    list $code [lindex [split $out \n] 0] [lindex [split $out \n] end]
} -match glob -result {0 {2 test files, up to 1 at once (nproc *, TEST_JOBS 1)} {2 passed, 0 failed}}

test runner-10 {TEST_JOBS above nproc does not raise it} -body {
    set n [exec nproc]
    lassign [run_files [dict create a.test "${head}test a-1 {} -body {expr 1} -result 1\ncleanupTests\n"] {} [expr {$n + 5}]] code out
    list $code [expr {[lindex [split $out \n] 0] eq "1 test files, up to $n at once (nproc $n, TEST_JOBS [expr {$n + 5}])"}]
} -result {0 1}

test runner-11 {a TEST_JOBS that is not a whole number of 1 or more counts as a failure} -body {
    set r {}
    foreach jobs {0 two -1 08} {
        lassign [run_files [dict create a.test "${head}test a-1 {} -body {expr 1} -result 1\ncleanupTests\n"] {} $jobs] code out
        lappend r $code [lindex [split $out \n] end]
    }
    set r
} -result {1 {1 passed, 1 failed} 1 {1 passed, 1 failed} 1 {1 passed, 1 failed} 1 {1 passed, 1 failed}}

file delete -force $work
cleanupTests
