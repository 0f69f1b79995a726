# Test runner: every tests/*.test file, side by side
# Runs every tests/*.test in its own tclsh, up to nproc of them at once
# (nproc honours the process's CPU affinity, so `taskset -c 0,1` gives two;
# TEST_JOBS, when set, may lower it), and adds up the counts that tcltest's
# cleanupTests prints. Each file's output is printed whole, in file-name
# order, once that file and every file before it have ended, so outputs are
# never interleaved and the log reads as a serial run's would. Own loop
# rather than tcltest runAllTests: runAllTests resets its totals when it
# prints them, and this file must end with one "N passed, N failed" line and
# exit 1 on any failure.
# tests/misses lists failing cases that are kept as known weaknesses, a line
# each: FILE TEST reason. Such a case still runs and is printed as a listed
# miss; it does not fail the run. A listed case that passes is printed so
# that its line can be removed.
# Test files that run side by side must not share a scratch path: each
# writes under a folder named with its own pid (build/test/NAME_PID, or
# $TMPDIR or tcltest's temporaryDirectory with the pid in the name).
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

# Files at once: the cores this process may use, as nproc reports them.
# Without a count the files still all run, one at a time, and the run says
# so; a TEST_JOBS that is not a whole number of 1 or more is a failure.
if {[catch {exec nproc} cores] || ![regexp {^[1-9][0-9]*$} $cores]} {
    puts "nproc gave no core count ([string trim $cores]): the test files run one at a time"
    set cores 1
}
set jobs $cores
if {[info exists env(TEST_JOBS)] && $env(TEST_JOBS) ne ""} {
    if {![regexp {^[1-9][0-9]*$} $env(TEST_JOBS)]} {
        puts "TEST_JOBS \"$env(TEST_JOBS)\" is not a whole number of 1 or more (counted as one failure)"
        incr failed
    } elseif {$env(TEST_JOBS) < $jobs} {
        set jobs $env(TEST_JOBS)
    }
}
set files [lsort [glob -nocomplain -directory $here *.test]]
puts "[llength $files] test files, up to $jobs at once (nproc $cores[expr {[info exists env(TEST_JOBS)] && $env(TEST_JOBS) ne "" ? ", TEST_JOBS $env(TEST_JOBS)" : ""}])"
flush stdout

# A file's process: tclsh FILE with stderr on the same pipe as stdout, so
# that an error while sourcing the file reaches the log. Its output is
# gathered as it comes; at end of file the pipe is closed in blocking mode,
# which reaps the process and gives its exit status.
proc start {i} {
    if {[catch {open |[list $::shell [lindex $::files $i] 2>@1] r} fh]} {
        # Not started: counted as a file that stopped before its summary.
        set ::out($i) "tests/all.tcl: [lindex $::files $i] did not start: $fh"
        set ::code($i) 1
        set ::done($i) 1
        incr ::running -1
        return
    }
    fconfigure $fh -blocking 0
    set ::out($i) ""
    fileevent $fh readable [list collect $i $fh]
}
proc collect {i fh} {
    append ::out($i) [read $fh]
    if {![eof $fh]} return
    fileevent $fh readable {}
    fconfigure $fh -blocking 1
    set ::code($i) [catch {close $fh} msg]
    # As exec gives it: one trailing newline dropped, and the reason for a
    # non-zero exit ("child process exited abnormally", "child killed: ...")
    # after the output.
    regsub {\n$} $::out($i) {} ::out($i)
    if {$::code($i)} { append ::out($i) \n$msg }
    set ::done($i) 1
    incr ::running -1
    set ::ended $i
}
# An error inside the event loop would leave this loop waiting for good:
# say it and fail instead.
interp bgerror {} [list apply {{msg opts} {
    puts "tests/all.tcl: $msg (counted as one failure)"
    puts "$::passed passed, [expr {$::failed + 1}] failed"
    exit 1
}}]

# Counts file I's output as the serial loop did, and prints it.
proc report {i} {
    global listed misses broken passed failed skipped
    set tail [file tail [lindex $::files $i]]
    set out $::out($i)
    set code $::code($i)
    puts $out
    set pattern "^$tail:\tTotal\t(\\d+)\tPassed\t(\\d+)\tSkipped\t(\\d+)\tFailed\t(\\d+)$"
    if {![regexp -line $pattern $out -> total p s f]} {
        # No summary: the file died before cleanupTests. Count it as one
        # failure so that a broken file cannot pass by running nothing.
        lappend broken $tail
        incr failed
        return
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

# Up to $jobs files running; whenever the next file in name order has
# ended, it and any ended files after it are counted and printed.
set running 0
set started 0
set next 0
while {$next < [llength $files]} {
    while {$running < $jobs && $started < [llength $files]} {
        start $started
        incr started
        incr running
    }
    if {![info exists done($next)]} { vwait ended }
    while {[info exists done($next)]} {
        report $next
        flush stdout
        unset out($next)
        incr next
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
