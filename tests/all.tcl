# Test runner: every tests/*.test file
# Runs every tests/*.test in its own tclsh and adds up the counts that
# tcltest's cleanupTests prints. Own loop rather than tcltest runAllTests:
# runAllTests resets its totals when it prints them, and this file must end
# with one "N passed, N failed" line and exit 1 on any failure.
set here [file dirname [file normalize [info script]]]
set shell [info nameofexecutable]
set passed 0
set failed 0
set skipped 0
set broken {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set tail [file tail $file]
    # 2>@1 so that an error while sourcing the file reaches the log, not exec.
    set code [catch {exec $shell $file 2>@1} out]
    puts $out
    set pattern "^$tail:\tTotal\t(\\d+)\tPassed\t(\\d+)\tSkipped\t(\\d+)\tFailed\t(\\d+)$"
    if {![regexp -line $pattern $out -> total p s f]} {
        # No summary: the file died before cleanupTests. Count it as one
        # failure so that a broken file cannot pass by running nothing.
        lappend broken $tail
        incr failed
        continue
    }
    incr passed $p
    incr skipped $s
    incr failed $f
    if {$code && $f == 0} {
        lappend broken $tail
        incr failed
    }
}
if {[llength $broken]} {
    puts "test files that stopped early or exited non-zero (each counted as one failure): $broken"
}
if {$skipped} { puts "$skipped skipped" }
if {$passed + $failed == 0} { puts "no test ran" }
puts "$passed passed, $failed failed"
exit [expr {($failed > 0 || $passed + $failed == 0) ? 1 : 0}]
