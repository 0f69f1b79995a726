# Test runner: every tests/*.test file
# Runs every tests/*.test in its own tclsh and adds up the counts that
# tcltest's cleanupTests prints. Own loop rather than tcltest runAllTests:
# runAllTests resets its totals when it prints them, and this file must end
# with one "N passed, N failed" line and exit 1 on any failure.
# tests/misses lists failing cases that are kept as known weaknesses, a line
# each: FILE TEST reason. Such a case still runs and is printed as a listed
# miss; it does not fail the run. A listed case that passes is printed so
# that its line can be removed.
set here [file dirname [file normalize [info script]]]
set shell [info nameofexecutable]
set passed 0
set failed 0
set skipped 0
set broken {}
set misses {}
set listed {}
if {[file exists [file join $here misses]]} {
    set fh [open [file join $here misses]]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(\S+)\s+(.+)$} $line -> f t why]} {
            puts "tests/misses: unparsed line \"$line\" (counted as one failure)"
            incr failed
            continue
        }
        dict set listed $f $t $why
    }
    close $fh
}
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
    # Failed cases that tests/misses lists are moved to the misses.
    # tcltest prints two lines for a failed case, "==== NAME DESCRIPTION
    # FAILED" and "==== NAME FAILED": each name is taken once, or a listed
    # case would be subtracted twice and hide an unlisted failure.
    set names {}
    foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $out] { lappend names $name }
    foreach name [lsort -unique $names] {
        if {[dict exists $listed $tail $name]} {
            lappend misses "$tail $name: [dict get $listed $tail $name]"
            incr f -1
            incr total -1
        }
    }
    if {[dict exists $listed $tail]} {
        dict for {name why} [dict get $listed $tail] {
            if {![regexp -line "^==== $name .*FAILED\$" $out]} {
                puts "listed miss $tail $name did not fail (it passed or did not run): remove its line from tests/misses"
            }
        }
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
foreach m $misses { puts "listed miss: $m" }
if {[llength $misses]} { puts "[llength $misses] listed misses (tests/misses)" }
if {$skipped} { puts "$skipped skipped" }
if {$passed + $failed == 0} { puts "no test ran" }
puts "$passed passed, $failed failed"
exit [expr {($failed > 0 || $passed + $failed == 0) ? 1 : 0}]
