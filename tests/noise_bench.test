# Noise bench tests: benches/noise.sp under the header that signoff writes
#
# Each case runs the bench through `signoff sim ... noise --schematic
# --corner tt --samples 0` on a scratch copy of the project, so the deck
# runs under signoff's own header (its `.option ... klu` line) and its
# post, `sucsize noise`, runs as in the sign-off. About 25 s a case.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

source [file join [file dirname [file normalize [info script]]] edit_file.tcl]

# Runs the noise bench on a copy with the deck edited by EDITS, with signoff
# sim's further arguments ARGS. Returns a dict: deck (the run's deck), log
# (its log), post (the post's output), and values {name value ...} of every
# "name = number" line of log and post.
proc run_noise {edits args} {
    set work [file join $::root build test noise_bench_[incr ::runs]_[pid]]
    file delete -force $work
    file mkdir $work
    foreach part {signoff benches designs bin lib} {
        file copy [file join $::root $part] $work
    }
    edit_file [file join $work benches noise.sp] $edits
    # the schematic's edits, when the caller sets ::schematic_edits
    if {[info exists ::schematic_edits]} {
        edit_file [file join $work designs quantizer quantizer.spice] $::schematic_edits
        unset ::schematic_edits
    }
    exec sh -c "cd '$work' && signoff sim signoff/quantizer.toml noise --schematic --corner tt --samples 0 $args --out build/noise >sim.out 2>&1 || true"
    set dir [lindex [glob -nocomplain -type d [file join $work build noise spec noise tt*]] 0]
    set out [dict create deck {} log {} post {} values {}]
    foreach {key name} {deck run.sp log run.log post post.log} {
        set p [file join $dir $name]
        if {[file exists $p]} {
            set f [open $p]; dict set out $key [read $f]; close $f
        }
    }
    # the run folder's deck and netlist, for the grid tool's tests, when
    # the caller names a folder in ::keep_in
    if {[info exists ::keep_in] && [file exists [file join $dir cells.spice]]} {
        file mkdir $::keep_in
        file copy -force [file join $dir run.sp] [file join $dir cells.spice] $::keep_in
    }
    if {[dict get $out log] eq ""} {
        set f [open [file join $work sim.out]]; set text [read $f]; close $f
        file delete -force $work
        error "no run log: $text"
    }
    foreach text [list [dict get $out log] [dict get $out post]] {
        foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+([-+0-9.eE]+)(?:\s|$)} $text] {
            dict set out values $name $value
        }
    }
    file delete -force $work
    return $out
}

proc value {r name} {
    if {[dict exists $r values $name]} { return [dict get $r values $name] }
    return none
}

set keep [file join $root build test noise_bench_run_[pid]]
file delete -force $keep
test noise-bench-1 {under signoff's KLU header the noise analyses run with Sparse, the transients with KLU, and the figure is near the summed sizes} -body {
    set ::keep_in $::keep
    set r [run_noise {}]
    unset ::keep_in
    set ::run1 $r
    set log [dict get $r log]
    set sparse [string first "Using SPARSE 1.3" $log]
    set klu [string first "Using KLU" $log]
    list [regexp -line {^\.option .*\mklu\M} [dict get $r deck]] \
        [expr {$sparse >= 0 && $klu > $sparse}] \
        [regexp {not \(yet\) supported} $log] \
        [expr {[value $r vn_trk_mv] > 0 && [value $r vn_pre_mv] > 0 && [value $r vn_lat_mv] > 0}] \
        [value $r vn_decisions] \
        [expr {abs([value $r vn_rms_mv] / [value $r vn_sized_mv] - 1) < 0.25}] \
        [llength [regexp -all -inline -line {^noise_dec } $log]] [value $r p1_n_hi] [value $r p1_n_lo]
} -result {1 1 0 1 100 1 100 0 0}

test noise-bench-4 {with p1_pairs = 2 (the P(1) study's parameter, set as make noise-p1 sets it) the run adds 2 decisions each side of the trip after the 100, and the figure is the one without them} -body {
    set r [run_noise {} --at p1_pairs=2]
    set r0 [run_noise {}]
    set log [dict get $r log]
    set decs [regexp -all -inline -line {^noise_dec .*$} $log]
    list [llength $decs] [value $r p1_n_hi] [value $r p1_n_lo] [value $r vn_decisions] \
        [lrange [lindex $decs 100] 0 1] [lrange [lindex $decs 103] 0 1] \
        [expr {[value $r vn_rms_mv] > 0 && [value $r vn_rms_mv] == [value $r0 vn_rms_mv]}]
} -result {104 2 2 100 {noise_dec 102} {noise_dec 105} 1}

test noise-bench-2 {a latch that the operating point leaves latched (its .nodeset at la high, lb low): no noise figure} -body {
    set r [run_noise {{^\.nodeset .*$} {.nodeset v(xdut.la)=1.8 v(xdut.lb)=0}}]
    list [regexp {did not stay at its balanced point} [dict get $r log]] \
        [regexp -line {^noise_dec } [dict get $r log]] [value $r vn_rms_mv]
} -result {1 0 none}

test noise-bench-2b {a latch whose operating point with lat high is not balanced (one cross-coupled NMOS of 12 fingers, its twin of 3: la and lb 0.135 V apart at tt): no noise figure} -body {
    set ::schematic_edits {{^(xm_lat_na .* )m=3 mult=3$} {\1m=12 mult=12}}
    set r [run_noise {}]
    list [regexp {did not stay at its balanced point} [dict get $r log]] \
        [regexp -line {^noise_dec } [dict get $r log]] [value $r vn_rms_mv]
} -result {1 0 none}

test noise-bench-3 {without the deck's switch to Sparse, ngspice refuses the noise analyses under KLU and no figure is printed} -body {
    set r [run_noise {{^option sparse$} {}}]
    list [regexp {not \(yet\) supported} [dict get $r log]] [value $r vn_rms_mv]
} -result {1 none}

# ---- tools/noise_grid.sh, on the run folder of noise-bench-1

proc grid {args} {
    set code [catch {exec [file join $::root tools noise_grid.sh] {*}$args 2>@1} out opts]
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
    }
    list $code $out
}

test noise-grid-1 {on the deck's own grid (10 a decade, 1 MHz to 1 THz) the tool prints the three terms that the run printed} -body {
    lassign [grid $keep "dec 10 1e6 1e12"] code out
    set got [lrange [regexp -all -inline {[0-9.]+(?:e[-+][0-9]+)?} [lindex [split $out =] end]] 0 2]
    set want [list [value $run1 vn_trk_mv] [value $run1 vn_pre_mv] [value $run1 onoise_lat_mv]]
    list $code [expr {[llength $got] == 3 && [llength $want] == 3 && [lsearch $want none] < 0}] \
        [lmap g $got w $want { expr {abs($g / $w - 1) < 1e-4} }]
} -result {0 1 {1 1 1}}

test noise-grid-2 {a coarser grid moves the terms, and each grid gets its line} -body {
    lassign [grid $keep "dec 10 1e6 1e12" "dec 5 1e6 1e12"] code out
    set lines [split [string trim $out] \n]
    set a [lrange [regexp -all -inline {[0-9.]+(?:e[-+][0-9]+)?} [lindex [split [lindex $lines 0] =] end]] 0 0]
    set b [lrange [regexp -all -inline {[0-9.]+(?:e[-+][0-9]+)?} [lindex [split [lindex $lines 1] =] end]] 0 0]
    list $code [llength $lines] [expr {$a != $b}]
} -result {0 2 1}

test noise-grid-2b {a deck whose noise analyses ngspice refuses (no switch to Sparse under the header's KLU) gives no terms and fails} -body {
    set nosparse [file join $root build test noise_grid_nosparse_[pid]]
    file delete -force $nosparse
    file mkdir $nosparse
    file copy [file join $keep cells.spice] $nosparse
    set f [open [file join $keep run.sp]]; set text [read $f]; close $f
    set f [open [file join $nosparse run.sp] w]
    puts -nonewline $f [regsub -all -line {^option sparse$} $text {}]
    close $f
    lassign [grid $nosparse "dec 10 1e6 1e12"] code out
    file delete -force $nosparse
    list $code [regexp {no terms} $out]
} -result {1 1}

test noise-grid-3 {a folder without the run's files fails} -body {
    lassign [grid [file join $root build test no_such_run] "dec 10 1e6 1e12"] code out
    list $code [regexp {no .*run.sp} $out]
} -result {1 1}

test noise-grid-4 {a garbled grid fails} -body {
    lassign [grid $keep "dec ten 1e6 1e12"] code out
    list $code [regexp {not a grid} $out]
} -result {2 1}

test noise-grid-5 {no grid at all fails with the usage line} -body {
    lassign [grid $keep] code out
    list $code [regexp {usage} $out]
} -result {2 1}

file delete -force $keep
cleanupTests
