# The test runner's count of listed misses (tests/all.tcl, tests/misses)
# A copy of all.tcl runs made-up test files in a scratch folder (written
# here, in build/test/): a case that tests/misses lists moves from the
# failures to the listed misses once, and never hides a case it does not list.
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

file delete -force $work
cleanupTests
