# MOS characterisation: device x corner x temperature sweeps -> table files
# One ngspice process per set (device, corner, temperature): every finger
# width and length of the grid is an instance on the same gate, drain and
# body sources, and the deck sweeps VGS inside one `dc` per (VSB, VDS) pair,
# so the model load (0.2 s with the continuous FET files alone) is paid once
# a set. Plan: architecture section 3.1; grid: design review R1 (VDS from 0,
# VSB to 1.2 V), R2 (finger-width axis) and B8 (a 10 um point: the kit's
# models are binned in width at 7 um, so 10 um is characterised, not
# scaled from 5 um); cgg_total: design review R3.
package require Tcl 8.6

namespace eval ::sucsize::characterise {
    namespace export grid deck convert run_set run_all
    variable version 0.1
    variable devices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    # Stored quantities, their units and the ngspice instance parameter each
    # comes from. cgg_total = cgg + cgso + cgdo: BSIM4's cgg is the intrinsic
    # gate capacitance only, and the overlap terms are what the gate also
    # presents to its driver (R3).
    variable quantities {id gm gds gmb vth cgg cgg_total cgs cgd cdd}
    variable units {id A gm S gds S gmb S vth V cgg F cgg_total F cgs F cgd F cdd F}
    variable saved {id gm gds gmbs vth cgg cgso cgdo cgs cgd cdd}
}

proc ::sucsize::characterise::Fail {code msg} {
    return -code error -errorcode [list SUCSIZE CHARACTERISE $code] $msg
}

# The default grid (architecture section 3.1), as a dict axis -> values, in
# volts and micrometres. VGS is swept by ngspice from 0 in equal steps.
proc ::sucsize::characterise::grid {} {
    set vgs {}
    for {set i 0} {$i <= 72} {incr i} { lappend vgs [format %.3f [expr {$i * 0.025}]] }
    set vds {0 0.01 0.025 0.05}
    for {set i 1} {$i <= 18} {incr i} { lappend vds [format %.1f [expr {$i * 0.1}]] }
    dict create w {0.42 1 2 5 10} l {0.35 0.5 0.75 1 1.5 2 3 4} \
        vsb {0 0.2 0.4 0.6 0.8 1.0 1.2} vds $vds vgs $vgs
}

# Checks a grid dict: every axis present, numbers, rising; VGS from 0 in
# equal steps (ngspice's dc sweep makes it).
proc ::sucsize::characterise::check_grid {g} {
    foreach a {w l vsb vds vgs} {
        if {![dict exists $g $a] || ![llength [dict get $g $a]]} { Fail grid "grid has no $a axis" }
        set prev {}
        foreach v [dict get $g $a] {
            if {![string is double -strict $v]} { Fail grid "grid axis $a holds \"$v\", not a number" }
            if {$prev ne "" && $v <= $prev} { Fail grid "grid axis $a does not rise at $v" }
            set prev $v
        }
    }
    foreach a {w l} {
        if {[lindex [dict get $g $a] 0] <= 0} { Fail grid "grid axis $a must be above zero" }
    }
    foreach a {vsb vds} {
        if {[lindex [dict get $g $a] 0] < 0} { Fail grid "grid axis $a must not be negative" }
    }
    set vgs [dict get $g vgs]
    if {[llength $vgs] < 2 || [lindex $vgs 0] != 0} { Fail grid "grid axis vgs must start at 0 with two points or more" }
    set step [expr {[lindex $vgs 1] - [lindex $vgs 0]}]
    set i 0
    foreach v $vgs {
        if {abs($v - $i * $step) > 1e-9} { Fail grid "grid axis vgs is not in equal steps of $step V at $v" }
        incr i
    }
}

proc ::sucsize::characterise::polarity {device} {
    variable devices
    if {$device ni $devices} { Fail device "unknown device \"$device\"; expected one of $devices" }
    expr {[string match p* $device] ? -1 : 1}
}

proc ::sucsize::characterise::instance {device k} { return "@m.xt$k.msky130_fd_pr__$device" }

# The ngspice deck of one set, writing its sweeps to RAW (binary raw file,
# one plot per (VSB, VDS) pair, VSB outer).
proc ::sucsize::characterise::deck {device corner temp g raw {kit sky130A}} {
    variable saved
    check_grid $g
    set pol [polarity $device]
    if {![string is double -strict $temp]} { Fail temp "temperature \"$temp\" is not a number" }
    set lines [list "* sucsize characterise: sky130_fd_pr__$device at $corner, $temp C"]
    lappend lines {*}[::sucsize::ngspice::model_lines $corner -kit $kit]
    lappend lines ".temp $temp"
    # PMOS: the same magnitudes with every source negated (source at 0).
    lappend lines "vg g 0 0" "vd d 0 0" "vb b 0 0"
    set saves {}
    set k 0
    foreach w [dict get $g w] {
        foreach l [dict get $g l] {
            lappend lines "xt$k d g 0 b sky130_fd_pr__$device w=$w l=$l nf=1"
            foreach q $saved { lappend saves "[instance $device $k]\[$q\]" }
            incr k
        }
    }
    set vgs [dict get $g vgs]
    set step [expr {[lindex $vgs 1] - [lindex $vgs 0]}]
    set stop [lindex $vgs end]
    lappend lines .control "set filetype=binary" "set appendwrite" "save [join $saves]"
    foreach vsb [dict get $g vsb] {
        lappend lines "alter vb dc = [expr {-$pol * $vsb}]"
        foreach vds [dict get $g vds] {
            lappend lines "alter vd dc = [expr {$pol * $vds}]" \
                "dc vg 0 [expr {$pol * $stop}] [expr {$pol * $step}]" \
                "write $raw" "destroy all"
        }
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# Turns the raw file of one set into table data: packed floats in the
# order vsb, vds, vgs, quantity, w, l (the last fastest), which is the
# order ngspice writes them, one row of every instance per sweep point, so
# the conversion moves each row once. Errors when a sweep is missing, holds
# the wrong points, or lacks a vector.
proc ::sucsize::characterise::convert {device g raw} {
    variable saved
    set pol [polarity $device]
    set plots [::sucsize::ngspice::read_raw $raw]
    set ninst [expr {[llength [dict get $g w]] * [llength [dict get $g l]]}]
    set want [expr {[llength [dict get $g vsb]] * [llength [dict get $g vds]]}]
    if {[llength $plots] != $want} { Fail raw "raw file $raw holds [llength $plots] sweeps, the grid asks $want" }
    set vgs [dict get $g vgs]
    set npts [llength $vgs]
    set vars [dict get [lindex $plots 0] vars]
    set nv [llength $vars]
    if {[lindex $vars 0] ne "v(v-sweep)"} { Fail raw "raw file $raw: first vector is [lindex $vars 0], not the sweep" }
    # Column of each saved parameter of each instance in a row.
    foreach q $saved {
        set cols($q) {}
        for {set k 0} {$k < $ninst} {incr k} {
            set name "[instance $device $k]\[$q\]"
            set i [lsearch -exact $vars $name]
            if {$i < 0} { set i [lsearch -exact $vars "i($name)"] }
            if {$i < 0} { set i [lsearch -exact $vars "v($name)"] }
            if {$i < 0} { Fail raw "raw file $raw lacks $name" }
            lappend cols($q) $i
        }
    }
    # PMOS needs no sign change: ngspice's BSIM4 reports a PMOS's id and vth
    # in the device's own frame, positive for a PMOS that conducts with
    # VGS, VDS < 0 (tests/characterise.test, set-2, reads one against a
    # direct operating point). Conductances and capacitances (dQ/dV) are
    # the same for either polarity.
    set head [concat $cols(id) $cols(gm) $cols(gds) $cols(gmbs) $cols(vth) $cols(cgg)]
    set tail [concat $cols(cgs) $cols(cgd) $cols(cdd)]
    set data {}
    foreach plot $plots {
        if {[dict get $plot vars] ne $vars} { Fail raw "raw file $raw: the sweeps save different vectors" }
        if {[dict get $plot npoints] != $npts} {
            Fail raw "raw file $raw: a sweep has [dict get $plot npoints] points, the grid asks $npts"
        }
        binary scan [dict get $plot data] q* all
        set rows {}
        for {set p 0} {$p < $npts} {incr p} {
            set row [lrange $all [expr {$p * $nv}] [expr {($p + 1) * $nv - 1}]]
            if {abs($pol * [lindex $row 0] - [lindex $vgs $p]) > 1e-6} {
                Fail raw [format "raw file %s: sweep point %d is at %.6g V, the grid asks %.6g V" \
                    $raw $p [lindex $row 0] [lindex $vgs $p]]
            }
            set h [lmap i $head {lindex $row $i}]
            lappend rows {*}$h {*}[lmap a $cols(cgg) b $cols(cgso) c $cols(cgdo) {
                    expr {[lindex $row $a] + [lindex $row $b] + [lindex $row $c]}}] \
                {*}[lmap i $tail {lindex $row $i}]
        }
        append data [binary format r* $rows]
    }
    return $data
}

# Table file of one set under OUT.
proc ::sucsize::characterise::table_file {out device corner temp} {
    file join $out $device ${corner}_${temp}.tbl
}

# Runs one set in run folder RUN and writes its table under OUT. The old
# table is deleted first, so a failed run leaves no table rather than a
# stale one, and the new one appears whole (table::write renames it in).
proc ::sucsize::characterise::run_set {device corner temp g out run {kit sky130A}} {
    variable quantities
    variable units
    variable version
    set file [table_file $out $device $corner $temp]
    file delete -force $file
    set raw [file join [file normalize $run] sweeps.raw]
    file delete -force $raw
    set deck [deck $device $corner $temp $g $raw $kit]
    set t [::sucsize::ngspice::run $run $deck]
    set data [convert $device $g $raw]
    set header [dict create kit $kit device $device corner $corner temp $temp \
        generator "sucsize characterise $version" \
        models [::sucsize::ngspice::model_dir $kit] \
        axes {w l vsb vds vgs} layout {vsb vds vgs quantity w l} \
        quantities $quantities units $units]
    foreach a {w l vsb vds vgs} { dict set header "axis $a" [dict get $g $a] }
    ::sucsize::table::write $file $header $data
    # The raw file is twice the table's size: gone once converted.
    file delete -force $raw
    return [list $file $t]
}

# Runs every set of DEVICES x CORNERS x TEMPS, one process each, at most
# CORES at once, through SELF (the argv that runs `sucsize characterise
# -set`). Returns a list of dicts {set NAME exit E wall W core C}, in order.
proc ::sucsize::characterise::run_all {self devices corners temps gridopts out rundir cores} {
    set jobs {}
    set names {}
    foreach device $devices {
        polarity $device
        foreach corner $corners {
            foreach temp $temps {
                set name ${device}_${corner}_$temp
                set dir [file join [file normalize $rundir] $name]
                file mkdir $dir
                file delete -force [file join $dir set.time]
                lappend jobs [dict create dir $dir argv [list /usr/bin/time -f "%e %U %S" -o set.time \
                    {*}$self -set $device $corner $temp -out [file normalize $out] \
                    -run [file normalize $rundir] {*}$gridopts]]
                lappend names $name
            }
        }
    }
    set results {}
    foreach name $names r [::sucsize::ngspice::pool $jobs $cores] {
        set core {}
        set f [file join [dict get $r dir] set.time]
        if {![catch {open $f} fh]} {
            set last [lindex [split [string trim [read $fh]] \n] end]
            close $fh
            if {[llength $last] == 3} { set core [expr {[lindex $last 1] + [lindex $last 2]}] }
        }
        lappend results [dict create set $name exit [dict get $r exit] wall [dict get $r wall] core $core dir [dict get $r dir]]
    }
    return $results
}

# Command line: sucsize characterise [options]
#   -devices L -corners L -temps L   the sets (default: all 60)
#   -out DIR                         table folder (default build/tables)
#   -jobs N                          processes at once (default: nproc)
#   -w L -l L -vsb L -vds L -vgs L   grid axes (default: architecture 3.1)
#   -run DIR                         run folders (default OUT/run)
#   -set DEVICE CORNER TEMP          one set, in this process
# SELF is the argv that runs the tool, for the worker processes.
proc ::sucsize::characterise::main {argv self} {
    variable devices
    variable corners
    variable temps
    set o [dict create -devices $devices -corners $corners -temps $temps \
        -out build/tables -jobs {} -kit sky130A -run {}]
    set g [grid]
    set one {}
    while {[llength $argv]} {
        set argv [lassign $argv opt]
        if {$opt eq "-set"} {
            if {[llength $argv] < 3} { Fail usage "-set takes DEVICE CORNER TEMP" }
            set one [lrange $argv 0 2]
            set argv [lrange $argv 3 end]
            continue
        }
        if {![llength $argv]} { Fail usage "option $opt has no value" }
        set argv [lassign $argv value]
        switch -- $opt {
            -devices - -corners - -temps - -out - -jobs - -kit - -run { dict set o $opt $value }
            -w - -l - -vsb - -vds - -vgs { dict set g [string range $opt 1 end] $value }
            default { Fail usage "unknown option \"$opt\"; expected -devices -corners -temps\
                -out -jobs -kit -run -w -l -vsb -vds -vgs -set" }
        }
    }
    check_grid $g
    set gridopts {}
    foreach a {w l vsb vds vgs} { lappend gridopts -$a [dict get $g $a] }
    set out [dict get $o -out]
    set rundir [dict get $o -run]
    if {$rundir eq ""} { set rundir [file join $out run] }
    if {[llength $one]} {
        lassign $one device corner temp
        set run [file join $rundir ${device}_${corner}_$temp]
        lassign [run_set $device $corner $temp $g $out $run [dict get $o -kit]] file t
        puts "$file: ngspice [lindex $t 0] s wall, [expr {[lindex $t 1] + [lindex $t 2]}] core-s"
        return 0
    }
    foreach d [dict get $o -devices] { polarity $d }
    foreach c [dict get $o -corners] {
        if {$c ni $corners} { Fail corner "unknown corner \"$c\"; expected one of $corners" }
    }
    foreach t [dict get $o -temps] {
        if {![string is double -strict $t]} { Fail temp "temperature \"$t\" is not a number" }
    }
    set jobs [dict get $o -jobs]
    if {$jobs eq ""} { set jobs [::sucsize::ngspice::cores] }
    # Model files are checked here, before any process starts.
    ::sucsize::ngspice::model_lines tt -kit [dict get $o -kit]
    set t0 [clock milliseconds]
    set results [run_all [list {*}$self -kit [dict get $o -kit]] [dict get $o -devices] \
        [dict get $o -corners] [dict get $o -temps] $gridopts $out $rundir $jobs]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [summary $results $g $wall $jobs $out]
}

# Prints one line per set and the totals, writes OUT/bench.tsv, and returns
# the number of sets that failed.
proc ::sucsize::characterise::summary {results g wall jobs out} {
    set points [expr {[llength [dict get $g w]] * [llength [dict get $g l]] * [llength [dict get $g vsb]]
                      * [llength [dict get $g vds]] * [llength [dict get $g vgs]]}]
    set failed {}
    set core 0.0
    set slowest 0.0
    set fh [open [file join $out bench.tsv] w]
    puts $fh "# set\texit\twall_s\tcore_s (sucsize characterise; one row per process)"
    foreach r $results {
        puts $fh [join [list [dict get $r set] [dict get $r exit] [dict get $r wall] [dict get $r core]] \t]
        if {[dict get $r exit] ne "0" || [dict get $r core] eq ""} {
            lappend failed "[dict get $r set] (exit [dict get $r exit]; see [file join [dict get $r dir] job.log])"
            continue
        }
        set core [expr {$core + [dict get $r core]}]
        set slowest [expr {max($slowest, [dict get $r wall])}]
    }
    close $fh
    set n [llength $results]
    puts [format "sets %d, processes %d, points %d a set (%d in all), %d at once" \
        $n $n $points [expr {$n * $points}] $jobs]
    puts [format "core-s %.1f, wall-s %.1f, slowest set %.1f s wall" $core $wall $slowest]
    if {$slowest > 0} {
        set floor [expr {$slowest * $n / double($jobs)}]
        puts [format "floor (slowest set x sets / processes at once) %.1f s; wall / floor %.2f" \
            $floor [expr {$wall / $floor}]]
    }
    foreach f $failed { puts "FAILED: $f" }
    return [llength $failed]
}
