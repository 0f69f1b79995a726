# Gate capacitance from an AC run: the second simulation of the tables' cgg_total
# The tables read Cgg from ngspice's operating-point parameters (@m[cgg],
# plus @m[cgso] and @m[cgdo] for cgg_total). This module measures it another
# way: a 1 V AC source on each gate, every other terminal on an ideal DC
# source, and C = Im(Ig) / (2 pi f x 1 V) from the source's AC current.
# That is what a driver sees, overlap included, so it judges whether
# cgg_total holds everything the gate presents (design review R3).
package require Tcl 8.6

namespace eval ::sucsize::acgate {
    namespace export deck measure compare worst least within
    variable pi [expr {acos(-1)}]
    # The AC amplitude on each gate source, V; C = Im(Ig) / (2 pi f Vac).
    variable vac 1.0
}

proc ::sucsize::acgate::finite {v} {
    expr {[string is double -strict $v] && $v == $v && abs($v) < Inf}
}

proc ::sucsize::acgate::Fail {code msg} {
    return -code error -errorcode [list SUCSIZE ACGATE $code] $msg
}

# Checks POINTS, a list of dicts {w UM l UM vgs V vds V vsb V} (magnitudes;
# the deck negates them for a PMOS).
proc ::sucsize::acgate::check_points {points} {
    if {![llength $points]} { Fail usage "no operating points" }
    foreach p $points {
        if {[catch {dict size $p}]} { Fail usage "operating point \"$p\" is not a dict" }
        foreach k {w l vgs vds vsb} {
            if {![dict exists $p $k] || ![finite [dict get $p $k]]} {
                Fail usage "operating point \"$p\" has no number for $k"
            }
        }
        foreach k {w l} {
            if {[dict get $p $k] <= 0} { Fail usage "operating point \"$p\": $k must be above 0 um" }
        }
    }
}

# The deck: instance k is device DEVICE at POINTS k, with its own gate, drain
# and body sources (the source terminal is ground), so one AC run measures
# every point and no two instances share an AC node. FREQ in Hz.
proc ::sucsize::acgate::deck {device corner temp points freq {kit sky130A}} {
    variable vac
    set pol [::sucsize::characterise::polarity $device]
    check_points $points
    if {![string is double -strict $freq] || $freq <= 0} { Fail usage "frequency \"$freq\" Hz must be above 0" }
    if {![string is double -strict $temp]} { Fail usage "temperature \"$temp\" is not a number" }
    set lines [list "* sucsize acgate: gate admittance of sky130_fd_pr__$device at $corner, $temp C, $freq Hz"]
    lappend lines {*}[::sucsize::ngspice::model_lines $corner -kit $kit] ".temp $temp"
    set k 0
    foreach p $points {
        dict with p {
            lappend lines "* point $k: W $w um, L $l um, |VGS| $vgs V, |VDS| $vds V, |VSB| $vsb V" \
                "vgate_$k gate_$k 0 dc [expr {$pol * $vgs}] ac $vac" \
                "vdrain_$k drain_$k 0 dc [expr {$pol * $vds}]" \
                "vbody_$k body_$k 0 dc [expr {-$pol * $vsb}]" \
                "xdut_$k drain_$k gate_$k 0 body_$k sky130_fd_pr__$device w=$w l=$l nf=1"
        }
        incr k
    }
    lappend lines .control "ac lin 1 $freq $freq"
    for {set i 0} {$i < $k} {incr i} {
        lappend lines "let ig_im_$i = imag(i(vgate_$i))" "echo \"gate_ig_im $i \$&ig_im_$i\""
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# Gate capacitances (F) from the text of an ngspice log of DECK's run, for
# NPOINTS points at FREQ Hz. Every point must appear once with a number.
# The current of a voltage source runs from its + node through the source,
# so a capacitance C on the gate draws i(vgate) = -j 2 pi f C Vac.
proc ::sucsize::acgate::parse {log npoints freq} {
    variable pi
    variable vac
    set im {}
    foreach line [split $log \n] {
        if {![string match gate_ig_im* $line]} continue
        if {![regexp {^gate_ig_im (\d+) (\S+)\s*$} $line -> k v] || ![finite $v]} {
            Fail parse "unparsed line \"$line\""
        }
        if {[dict exists $im $k]} { Fail parse "point $k appears twice" }
        if {$k >= $npoints} { Fail parse "point $k is not in the deck's $npoints points" }
        dict set im $k $v
    }
    set c {}
    for {set k 0} {$k < $npoints} {incr k} {
        if {![dict exists $im $k]} { Fail parse "no gate current for point $k" }
        lappend c [expr {-[dict get $im $k] / (2 * $pi * $freq * $vac)}]
    }
    return $c
}

# Runs DECK's AC measurement in run folder DIR; returns the gate
# capacitances (F), one per point.
proc ::sucsize::acgate::measure {dir device corner temp points freq {kit sky130A}} {
    set text [deck $device $corner $temp $points $freq $kit]
    ::sucsize::ngspice::run $dir $text
    set fh [open [file join $dir run.log]]
    set log [read $fh]
    close $fh
    parse $log [llength $points] $freq
}

# Grid index of VALUE on AXIS of TABLE; an error when VALUE is not a grid
# point (these checks compare at grid points only, never interpolated).
proc ::sucsize::acgate::grid_index {table axis value} {
    set i 0
    foreach v [dict get $table "axis $axis"] {
        if {abs($v - $value) <= 1e-9 + 1e-6 * abs($value)} { return $i }
        incr i
    }
    Fail grid "$axis $value is not on the table's grid ([dict get $table "axis $axis"])"
}

# The table's value of quantity Q at operating point P (grid values).
proc ::sucsize::acgate::table_value {table q p} {
    set idx {}
    foreach a {w l vsb vds vgs} { dict set idx $a [grid_index $table $a [dict get $p $a]] }
    ::sucsize::table::value $table $q $idx
}

# Relative errors (table - measured) / measured of quantity Q at each point.
proc ::sucsize::acgate::compare {table q points measured} {
    if {[llength $points] != [llength $measured]} {
        Fail usage "[llength $points] points but [llength $measured] measured values"
    }
    lmap p $points c $measured {
        if {![finite $c] || $c <= 0} {
            Fail measure "measured gate capacitance \"$c\" F at \"$p\" is not above 0"
        }
        expr {([table_value $table $q $p] - $c) / $c}
    }
}

# Index and value of the error of greatest magnitude in ERRS; the first
# such on a tie.
proc ::sucsize::acgate::worst {errs} {
    if {![llength $errs]} { Fail usage "no errors to pick from" }
    foreach e $errs { if {![finite $e]} { Fail usage "error \"$e\" is not a finite number" } }
    set best 0
    for {set i 1} {$i < [llength $errs]} {incr i} {
        if {abs([lindex $errs $i]) > abs([lindex $errs $best])} { set best $i }
    }
    list $best [lindex $errs $best]
}

# Index and value of the error of least magnitude in ERRS.
proc ::sucsize::acgate::least {errs} {
    if {![llength $errs]} { Fail usage "no errors to pick from" }
    foreach e $errs { if {![finite $e]} { Fail usage "error \"$e\" is not a finite number" } }
    set best 0
    for {set i 1} {$i < [llength $errs]} {incr i} {
        if {abs([lindex $errs $i]) < abs([lindex $errs $best])} { set best $i }
    }
    list $best [lindex $errs $best]
}

# 1 when |ERR| is at most LIMIT (both fractions), else 0.
proc ::sucsize::acgate::within {err limit} {
    foreach x [list $err $limit] {
        if {![finite $x]} { Fail usage "\"$x\" is not a finite number" }
    }
    expr {abs($err) <= $limit}
}
