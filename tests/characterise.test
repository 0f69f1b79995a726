# Tests of the characteriser, the table files and the worker pool
# Small real sets (one instance, a few sweep points) run through ngspice;
# broken model files, raw files and table files must each stop with an
# error and leave no table behind.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
# The kit's place comes from PDK_ROOT, as in the Makefile; unset, the file
# stops here and counts as a failure.
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: it names the folder that holds sky130A" }
if {![info exists ::env(TMPDIR)]} { set ::env(TMPDIR) /tmp }

set scratch [file join $::env(TMPDIR) sucsize-characterise.[pid]]
file delete -force $scratch
file mkdir $scratch

# A grid of one instance and six sweep points: about 0.3 s of ngspice.
set small {w {1} l {0.35} vsb {0 0.2} vds {0 0.9} vgs {0 0.4 0.8}}

proc near {got want rel} { expr {abs($got - $want) <= $rel * abs($want)} }

# The operating point of one device, straight from ngspice (a second run,
# not the characteriser's deck): {id gm gds cgg cgso cgdo vth}.
proc direct_op {device w l vgs vds vsb dir} {
    set pol [expr {[string match p* $device] ? -1 : 1}]
    set m "@m.xm1.msky130_fd_pr__$device"
    set deck [join [list "* direct operating point" \
        {*}[::sucsize::ngspice::model_lines tt] .temp\ 27 \
        "xm1 d g 0 b sky130_fd_pr__$device w=$w l=$l nf=1" \
        "vg g 0 [expr {$pol * $vgs}]" "vd d 0 [expr {$pol * $vds}]" "vb b 0 [expr {-$pol * $vsb}]" \
        .control op \
        "echo RESULT \$&$m\[id\] \$&$m\[gm\] \$&$m\[gds\] \$&$m\[cgg\] \$&$m\[cgso\] \$&$m\[cgdo\] \$&$m\[vth\]" \
        .endc .end] \n]
    ::sucsize::ngspice::run $dir $deck\n
    set fh [open [file join $dir run.log]]
    set log [read $fh]
    close $fh
    if {![regexp -line {^RESULT (.*)$} $log -> values]} { error "no RESULT line in $dir/run.log" }
    return $values
}

# ---- grid checks
test grid-1 {the default grid is the plan's: 5 W (0.42 to 10 um), 8 L, 7 VSB, 22 VDS, 73 VGS} -body {
    set g [::sucsize::characterise::grid]
    list {*}[lmap a {w l vsb vds vgs} { llength [dict get $g $a] }] [dict get $g w]
} -result {5 8 7 22 73 {0.42 1 2 5 10}}

test grid-2 {VDS starts at 0 with 10, 25 and 50 mV points (design review R1)} -body {
    lrange [dict get [::sucsize::characterise::grid] vds] 0 4
} -result {0 0.01 0.025 0.05 0.1}

test grid-3 {a VGS axis that does not start at 0 is refused} -body {
    ::sucsize::characterise::check_grid [dict replace $small vgs {0.1 0.2}]
} -returnCodes error -result {grid axis vgs must start at 0 with two points or more}

test grid-4 {a VGS axis in unequal steps is refused} -body {
    ::sucsize::characterise::check_grid [dict replace $small vgs {0 0.1 0.25}]
} -returnCodes error -result {grid axis vgs is not in equal steps of 0.1 V at 0.25}

test grid-5 {a falling axis is refused} -body {
    ::sucsize::characterise::check_grid [dict replace $small l {0.5 0.35}]
} -returnCodes error -result {grid axis l does not rise at 0.35}

test grid-6 {a missing axis is refused} -body {
    ::sucsize::characterise::check_grid [dict remove $small vsb]
} -returnCodes error -result {grid has no vsb axis}

test grid-7 {a negative VDS axis is refused} -body {
    ::sucsize::characterise::check_grid [dict replace $small vds {-0.1 0.9}]
} -returnCodes error -result {grid axis vds must not be negative}

# ---- names the tool does not know
test names-1 {an unknown device is refused} -body {
    ::sucsize::characterise::deck nfet_99v9 tt 27 $small out.raw
} -returnCodes error -result {unknown device "nfet_99v9"; expected one of nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}

test names-2 {an unknown corner is refused} -body {
    ::sucsize::characterise::deck nfet_01v8 tf 27 $small out.raw
} -returnCodes error -result {unknown corner "tf"; expected one of tt ss ff sf fs}

test names-3 {an unknown kit is refused} -body {
    ::sucsize::characterise::deck nfet_01v8 tt 27 $small out.raw nokit
} -returnCodes error -result {unknown kit "nokit"; this tool knows sky130A}

test names-4 {PDK_ROOT unset is an error, not a guess} -body {
    set keep $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    catch {::sucsize::ngspice::model_lines tt} msg
    set ::env(PDK_ROOT) $keep
    set msg
} -result {PDK_ROOT is not set: it names the folder that holds sky130A}

# ---- the deck
test deck-0 {NMOS: body below the source} -body {
    regexp -all -line {^alter vb dc = -0.2$} [::sucsize::characterise::deck nfet_01v8 tt 27 $small /x/out.raw]
} -result 1

test deck-1 {the deck loads the continuous models, one instance a W x L, and sweeps VGS once per (VSB, VDS)} -body {
    set d [::sucsize::characterise::deck nfet_01v8 ss 125 [dict replace $small w {1 2}] /x/out.raw]
    list [regexp -all -line {^\.include .*/combined/continuous/} $d] \
        [regexp -all -line {^xt\d+ d g 0 b sky130_fd_pr__nfet_01v8 } $d] \
        [regexp -all -line {^dc vg 0 0.8 0.4$} $d] [regexp -line {^\.temp 125$} $d] \
        [regexp -line {parameters_fet_ss\.spice$} $d]
} -result {5 2 4 1 1}

test deck-2 {PMOS: gate and drain below the source, body above it (reverse body bias for either type)} -body {
    set d [::sucsize::characterise::deck pfet_01v8 tt 27 $small /x/out.raw]
    list [regexp -all -line {^alter vb dc = 0.2$} $d] [regexp -all -line {^alter vd dc = -0.9$} $d] \
        [regexp -all -line {^dc vg 0 -0.8 -0.4$} $d]
} -result {1 2 4}

# ---- a real small set, against a direct operating point
test set-1 {NMOS set: stored values equal a direct .op at a grid point} -body {
    lassign [::sucsize::characterise::run_set nfet_01v8 tt 27 $small $scratch/out $scratch/run-n] file
    set t [::sucsize::table::read $file]
    lassign [direct_op nfet_01v8 1 0.35 0.8 0.9 0.2 $scratch/op-n] id gm gds cgg cgso cgdo vth
    set idx {w 0 l 0 vsb 1 vds 1 vgs 2}
    list [near [::sucsize::table::value $t id $idx] $id 1e-5] \
        [near [::sucsize::table::value $t gm $idx] $gm 1e-5] \
        [near [::sucsize::table::value $t gds $idx] $gds 1e-5] \
        [near [::sucsize::table::value $t vth $idx] $vth 1e-5] \
        [near [::sucsize::table::value $t cgg_total $idx] [expr {$cgg + $cgso + $cgdo}] 1e-5] \
        [file exists $scratch/run-n/sweeps.raw]
} -result {1 1 1 1 1 0}

test set-2 {PMOS set: ngspice reports id and vth of a conducting PMOS above zero, and the table keeps them} -body {
    lassign [::sucsize::characterise::run_set pfet_01v8 tt 27 $small $scratch/out $scratch/run-p] file
    set t [::sucsize::table::read $file]
    lassign [direct_op pfet_01v8 1 0.35 0.8 0.9 0.2 $scratch/op-p] id gm gds cgg cgso cgdo vth
    set idx {w 0 l 0 vsb 1 vds 1 vgs 2}
    list [expr {$id > 0 && $vth > 0}] \
        [near [::sucsize::table::value $t id $idx] $id 1e-5] \
        [near [::sucsize::table::value $t vth $idx] $vth 1e-5] \
        [near [::sucsize::table::value $t gm $idx] $gm 1e-5] \
        [expr {[::sucsize::table::value $t gm $idx] > 0}]
} -result {1 1 1 1 1}

test set-3 {at VDS = 0 the drain current and gm are zero and gds is not} -body {
    set t [::sucsize::table::read [file join $scratch out nfet_01v8 tt_27.tbl]]
    set idx {w 0 l 0 vsb 0 vds 0 vgs 2}
    list [::sucsize::table::value $t id $idx] [::sucsize::table::value $t gm $idx] \
        [expr {[::sucsize::table::value $t gds $idx] > 1e-6}]
} -result {0.0 0.0 1}

test set-4 {the header names kit, device, corner, temperature, grid and generator} -body {
    set t [::sucsize::table::read [file join $scratch out nfet_01v8 tt_27.tbl]]
    list [dict get $t kit] [dict get $t device] [dict get $t corner] [dict get $t temp] \
        [dict get $t generator] [dict get $t "axis vds"] [dict get $t layout]
} -result {sky130A nfet_01v8 tt 27 {sucsize characterise 0.1} {0 0.9} {vsb vds vgs quantity w l}}

# ---- failures leave no table
# A kit folder whose FET models are garbage: ngspice stops with an error.
proc broken_kit {dir} {
    set models [file join $dir sky130A libs.tech combined continuous]
    file mkdir $models
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    foreach f [glob -directory $kit -tails *.spice] {
        file copy -force [file join $kit $f] $models
    }
    set fh [open [file join $models models_fet.spice] w]
    puts $fh "* deliberately broken copy for a test\n.model nshort_model.0 nmos level = 54 version = 4.5 +++"
    close $fh
}

test fail-1 {a failed ngspice run is an error and deletes the old table, leaving none} -setup {
    broken_kit $scratch/kit
    set stale [file join $scratch out-f nfet_01v8 tt_27.tbl]
    file mkdir [file dirname $stale]
    set fh [open $stale w]; puts $fh "old table"; close $fh
    set keep $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $scratch/kit
} -body {
    set code [catch {::sucsize::characterise::run_set nfet_01v8 tt 27 $small $scratch/out-f $scratch/run-f} msg]
    list $code [string match {ngspice*} $msg] [file exists $stale] [glob -nocomplain -directory [file dirname $stale] *]
} -cleanup {
    set ::env(PDK_ROOT) $keep
} -result {1 1 0 {}}

test fail-2 {a raw file cut short is an error} -body {
    set raw [file join $scratch cut.raw]
    set fh [open [file join $scratch run-n2.sp] w]; close $fh
    ::sucsize::characterise::run_set nfet_01v8 tt 27 $small $scratch/out-c $scratch/run-c
    # Rebuild the raw file of that set and cut its last 100 bytes.
    set deck [::sucsize::characterise::deck nfet_01v8 tt 27 $small $raw]
    ::sucsize::ngspice::run $scratch/run-c2 $deck
    set fh [open $raw rb]; set bytes [read $fh]; close $fh
    set fh [open $raw wb]; puts -nonewline $fh [string range $bytes 0 end-100]; close $fh
    ::sucsize::characterise::convert nfet_01v8 $small $raw
} -returnCodes error -match glob -result {raw file * data cut off (*)}

test fail-3 {a raw file with fewer sweeps than the grid asks is an error} -body {
    set raw [file join $scratch whole.raw]
    ::sucsize::ngspice::run $scratch/run-w [::sucsize::characterise::deck nfet_01v8 tt 27 $small $raw]
    ::sucsize::characterise::convert nfet_01v8 [dict replace $small vsb {0 0.2 0.4}] $raw
} -returnCodes error -match glob -result {raw file * sweeps, the grid asks 6}

test fail-4 {an empty raw file is an error} -body {
    set fh [open [file join $scratch empty.raw] w]; close $fh
    ::sucsize::characterise::convert nfet_01v8 $small [file join $scratch empty.raw]
} -returnCodes error -match glob -result {raw file * is empty}

test fail-5 {a raw file with a garbled header line is an error} -body {
    set fh [open [file join $scratch garbled.raw] w]
    puts $fh "Title: x\nPlotname: DC\n%%%% garbled\nBinary:"
    close $fh
    ::sucsize::characterise::convert nfet_01v8 $small [file join $scratch garbled.raw]
} -returnCodes error -match glob -result {raw file * unparsed header line "%%%% garbled"}

test fail-6 {a sweep at the wrong gate voltages is an error} -body {
    set raw [file join $scratch wrongvgs.raw]
    set deck [::sucsize::characterise::deck nfet_01v8 tt 27 [dict replace $small vgs {0 0.3 0.6}] $raw]
    ::sucsize::ngspice::run $scratch/run-v $deck
    ::sucsize::characterise::convert nfet_01v8 $small $raw
} -returnCodes error -match glob -result {raw file * sweep point 1 is at 0.3 V, the grid asks 0.4 V}

# ---- table files
set tfile [file join $scratch out nfet_01v8 tt_27.tbl]
proc cut_copy {from to keep} {
    set fh [open $from rb]; set bytes [read $fh]; close $fh
    set fh [open $to wb]; puts -nonewline $fh [string range $bytes 0 [expr {$keep - 1}]]; close $fh
    return $to
}
proc file_size {f} { file size $f }

test table-1 {a table cut by one byte is refused} -body {
    ::sucsize::table::read [cut_copy $tfile $scratch/cut.tbl [expr {[file_size $tfile] - 1}]]
} -returnCodes error -match glob -result {table * data holds * bytes, header asks *}

test table-2 {a table with one byte too many is refused} -body {
    file copy -force $tfile $scratch/long.tbl
    set fh [open $scratch/long.tbl ab]; puts -nonewline $fh x; close $fh
    ::sucsize::table::read $scratch/long.tbl
} -returnCodes error -match glob -result {table * data holds * bytes, header asks *}

test table-3 {an empty table file is refused} -body {
    set fh [open $scratch/empty.tbl w]; close $fh
    ::sucsize::table::read $scratch/empty.tbl
} -returnCodes error -match glob -result {table * is empty}

test table-4 {a file that is not a table is refused} -body {
    set fh [open $scratch/other.tbl w]; puts $fh "hello"; close $fh
    ::sucsize::table::read $scratch/other.tbl
} -returnCodes error -match glob -result {table * is not a table file (first line "hello")}

test table-5 {a header without its "end" line is refused} -body {
    ::sucsize::table::read [cut_copy $tfile $scratch/head.tbl 200]
} -returnCodes error -match glob -result {table * header has no "end" line}

test table-6 {a header line that is not a key and a value is refused} -body {
    set fh [open $tfile rb]; set bytes [read $fh]; close $fh
    set fh [open $scratch/garbled.tbl wb]
    puts -nonewline $fh [string map {"corner tt\n" "corner tt extra\n"} $bytes]
    close $fh
    ::sucsize::table::read $scratch/garbled.tbl
} -returnCodes error -match glob -result {table * unparsed header line "corner tt extra"}

test table-7 {a missing table file is refused} -body {
    ::sucsize::table::read $scratch/none.tbl
} -returnCodes error -match glob -result {table * cannot be opened}

test table-8 {write refuses data that does not fill the axes} -body {
    ::sucsize::table::write $scratch/x.tbl {kit sky130A device d corner tt temp 27 generator g
        axes {a} layout {a quantity} quantities {q} units {q A} {axis a} {1 2}} [binary format r 1.0]
} -returnCodes error -match glob -result {table * 4 bytes of data for 2 values}

test table-9 {values come back at the offsets the layout gives} -body {
    ::sucsize::table::write $scratch/y.tbl {kit sky130A device d corner tt temp 27 generator g
        axes {a b} layout {b quantity a} quantities {p q} units {p A q A} {axis a} {1 2 3} {axis b} {10 20}} \
        [binary format r* {1 2 3 4 5 6 7 8 9 10 11 12}]
    set t [::sucsize::table::read $scratch/y.tbl]
    list [::sucsize::table::value $t p {a 0 b 0}] [::sucsize::table::value $t q {a 2 b 0}] \
        [::sucsize::table::value $t p {a 1 b 1}] [::sucsize::table::value $t q {a 2 b 1}]
} -result {1.0 6.0 8.0 12.0}

# ---- the worker pool
test pool-1 {every job runs, a failed one does not stop the others, exits come back in job order} -body {
    set jobs {}
    foreach code {0 3 0 5} { lappend jobs [dict create dir $scratch/pool/$code argv [list sh -c "exit $code"]] }
    lmap r [::sucsize::ngspice::pool $jobs 2] { dict get $r exit }
} -result {0 3 0 5}

test pool-2 {no more than the given number of jobs run at once} -body {
    # Each job notes its start in a shared file, waits for a marker that the
    # test never writes within a count of checks, then notes its end; with two
    # at a time no start may come after a third start without an end between.
    set log $scratch/pool2.txt
    file delete -force $log
    set jobs {}
    for {set i 0} {$i < 5} {incr i} {
        lappend jobs [dict create dir $scratch/pool2/$i argv [list sh -c \
            "echo s >> $log; i=0; while \[ \$i -lt 20000 \]; do i=\$((i+1)); done; echo e >> $log"]]
    }
    ::sucsize::ngspice::pool $jobs 2
    set fh [open $log]; set seq [split [string trim [read $fh]] \n]; close $fh
    set running 0; set most 0
    foreach x $seq { incr running [expr {$x eq "s" ? 1 : -1}]; set most [expr {max($most, $running)}] }
    list [llength $seq] $most
} -result {10 2}

test pool-3 {a core count that is not a positive integer is refused} -body {
    ::sucsize::ngspice::pool {} 0
} -returnCodes error -result {pool: core count "0" is not a positive integer}

test pool-4 {a job that cannot start comes back with its reason} -body {
    set r [::sucsize::ngspice::pool [list [dict create dir $scratch/pool4 argv {/no/such/program}]] 1]
    string match {cannot start*} [dict get [lindex $r 0] exit]
} -result 1

# ---- the command line
proc cli {args} {
    set code [catch {exec [file join $::root bin sucsize] {*}$args 2>@1} out opts]
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $code $out
}

test cli-1 {an unknown option exits 1 and names the options} -body {
    cli characterise -bogus 1
} -match glob -result {1 {sucsize: characterise: unknown option "-bogus"; expected *}}

test cli-2 {two sets through the pool: a summary and bench.tsv with a row each} -body {
    lassign [cli characterise -devices {nfet_01v8 pfet_01v8} -corners tt -temps 27 -jobs 2 \
        -out $scratch/cli -w 1 -l 0.35 -vsb 0 -vds {0 0.9} -vgs {0 0.9}] code out
    set fh [open $scratch/cli/bench.tsv]; set rows [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    list $code [regexp -line {^sets 2, processes 2, points 4 a set \(8 in all\), 2 at once$} $out] \
        [llength $rows] [lmap r $rows { lindex [split $r \t] 1 }] \
        [file exists $scratch/cli/pfet_01v8/tt_27.tbl]
} -result {0 1 2 {0 0} 1}

test cli-3 {a set that fails makes the run exit 1 and names it} -setup {
    broken_kit $scratch/kit
} -body {
    set keep $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $scratch/kit
    set r [cli characterise -devices nfet_01v8 -corners tt -temps 27 -jobs 1 \
        -out $scratch/cli-f -w 1 -l 0.35 -vsb 0 -vds {0 0.9} -vgs {0 0.9}]
    set ::env(PDK_ROOT) $keep
    list [lindex $r 0] [regexp -line {^FAILED: nfet_01v8_tt_27 } [lindex $r 1]] \
        [file exists $scratch/cli-f/nfet_01v8/tt_27.tbl]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
