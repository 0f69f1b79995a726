# Table plots: gm/ID, gm/gds and fT curves of each device over the corners
# Plan: architecture section 3.1 (derived quantities) and section 2
# (plots by gnuplot). Every plotted point is a grid point of a table, read
# with table::value: W, L, VDS and VSB fixed, VGS over its axis. No lookup
# or interpolation is involved. The ratios:
#   ID/W = id / W (A/um), gm/ID = gm / id (1/V), gm/gds (V/V),
#   fT = gm / (2 pi cgg_total) (Hz): cgg_total, because the overlap terms
#   load the gate as much as the intrinsic charge does (design review R3).
# Data files and gnuplot scripts are written under the output folder (by
# default build/plots); gnuplot draws one PNG per device and figure.
package require Tcl 8.6

namespace eval ::sucsize::plot {
    namespace export ratios curve main
    variable pi [expr {acos(-1)}]
    # The operating point of every curve: the plan's nominal temperature, the
    # mid-rail drain, no body bias, a 1 um finger.
    variable temp 27
    variable w 1
    variable vds 0.9
    variable vsb 0
    variable lengths {0.35 1}
    # Figures: name, x column, y column, axis labels, log axes. Columns are
    # those of the data files (see data_columns).
    variable figures {
        gmid_idw {x idw y gmid xlabel "I_D/W (A/um)" ylabel "g_m/I_D (1/V)" log x
                  title "g_m/I_D against I_D/W"}
        gmgds_gmid {x gmid y gmgds xlabel "g_m/I_D (1/V)" ylabel "g_m/g_{ds} (V/V)" log y
                    title "g_m/g_{ds} against g_m/I_D"}
        ft_gmid {x gmid y ftghz xlabel "g_m/I_D (1/V)" ylabel "f_T = g_m / (2 pi C_{gg,total}) (GHz)" log y
                 title "f_T against g_m/I_D"}
    }
    variable data_columns {vgs id gm gds cgg_total idw gmid gmgds ft ftghz}
    variable colours {tt #000000 ss #1f4fbf ff #c8201e sf #2a8a2a fs #d07a00}
}

proc ::sucsize::plot::Fail {code msg} {
    return -code error -errorcode [list SUCSIZE PLOT $code] $msg
}

# The ratios of one grid point: ID (A), GM (S), GDS (S), CGG (cgg_total, F)
# and the finger width W (um). Returns a dict: {keep 1 idw .. gmid .. gmgds
# .. ft ..} or {keep 0 why REASON} for a point that no ratio can be taken
# of (id, gm, gds or cgg_total zero or negative). A value that is not a
# number is an error: the table is garbled.
proc ::sucsize::plot::ratios {id gm gds cgg w} {
    variable pi
    foreach {name v} [list id $id gm $gm gds $gds cgg_total $cgg w $w] {
        if {![finite $v]} { Fail value "$name \"$v\" is not a finite number" }
    }
    if {$w <= 0} { Fail value "width $w um is not above 0" }
    foreach {name v} [list id $id gm $gm gds $gds cgg_total $cgg] {
        if {$v <= 0} { return [dict create keep 0 why "$name <= 0"] }
    }
    dict create keep 1 idw [expr {$id / $w}] gmid [expr {$gm / $id}] \
        gmgds [expr {$gm / $gds}] ft [expr {$gm / (2 * $pi * $cgg)}]
}

proc ::sucsize::plot::finite {v} {
    expr {[string is double -strict $v] && $v == $v && abs($v) < Inf}
}

# Grid index of VALUE on AXIS of TABLE; an error when it is not a grid point.
proc ::sucsize::plot::grid_index {table axis value} {
    set i 0
    foreach v [dict get $table "axis $axis"] {
        if {abs($v - $value) <= 1e-9 + 1e-6 * abs($value)} { return $i }
        incr i
    }
    Fail grid "$axis $value is not on the grid of [dict get $table device]\
        [dict get $table corner] [dict get $table temp] C ([dict get $table "axis $axis"])"
}

# One curve of TABLE: W (um), L (um), VDS and VSB (V, magnitudes) fixed,
# VGS over its axis. Returns {rows ROWS left {REASON COUNT ...}}, where each
# row is a dict with the keys of data_columns.
proc ::sucsize::plot::curve {table w l vds vsb} {
    set idx [dict create w [grid_index $table w $w] l [grid_index $table l $l] \
        vsb [grid_index $table vsb $vsb] vds [grid_index $table vds $vds]]
    set rows {}
    set left {}
    set i 0
    foreach vgs [dict get $table "axis vgs"] {
        dict set idx vgs $i
        incr i
        foreach q {id gm gds cgg_total} { set v($q) [::sucsize::table::value $table $q $idx] }
        set r [ratios $v(id) $v(gm) $v(gds) $v(cgg_total) $w]
        if {![dict get $r keep]} {
            dict incr left [dict get $r why]
            continue
        }
        lappend rows [dict create vgs $vgs id $v(id) gm $v(gm) gds $v(gds) cgg_total $v(cgg_total) \
            idw [dict get $r idw] gmid [dict get $r gmid] gmgds [dict get $r gmgds] \
            ft [dict get $r ft] ftghz [expr {[dict get $r ft] / 1e9}]]
    }
    dict create rows $rows left $left
}

# Reads the table of DEVICE CORNER TEMP under DIR and checks that its header
# names that set.
proc ::sucsize::plot::load {dir device corner temp} {
    set file [::sucsize::characterise::table_file $dir $device $corner $temp]
    if {![file exists $file]} { Fail table "no table $file (make it with sucsize characterise)" }
    set t [::sucsize::table::read $file]
    foreach {k want} [list device $device corner $corner temp $temp] {
        if {[dict get $t $k] != $want} {
            Fail table "table $file is for $k [dict get $t $k], not $want"
        }
    }
    return $t
}

proc ::sucsize::plot::data_file {out device corner l} {
    file join $out ${device}_${corner}_L$l.dat
}

# Writes ROWS of one curve to FILE, with a header that says what made it.
proc ::sucsize::plot::write_data {file source rows} {
    variable data_columns
    set fh [open $file w]
    puts $fh "# generated by sucsize plot from $source; not committed"
    puts $fh "# columns: vgs_V id_A gm_S gds_S cgg_total_F idw_A_per_um gmid_per_V gmgds_V_per_V ft_Hz ft_GHz"
    foreach r $rows {
        puts $fh [join [lmap c $data_columns {format %.6g [dict get $r $c]}] " "]
    }
    close $fh
}

# The gnuplot script of figure FIG of DEVICE: one curve per corner and
# length, from the data files under OUT, to OUT/DEVICE_FIG.png.
proc ::sucsize::plot::script {out device fig corners} {
    variable figures
    variable data_columns
    variable colours
    variable lengths
    variable temp
    variable w
    variable vds
    variable vsb
    set f [dict get $figures $fig]
    set png [file join $out ${device}_$fig.png]
    set xcol [expr {[lsearch -exact $data_columns [dict get $f x]] + 1}]
    set ycol [expr {[lsearch -exact $data_columns [dict get $f y]] + 1}]
    # Underscores in the device name are escaped: the labels use gnuplot's
    # enhanced text, where _ makes a subscript.
    set lines [list "# generated by sucsize plot: $device, [dict get $f title]; not committed" \
        "set terminal pngcairo size 800,560 font ',10'" \
        "set output '$png'" \
        "set title \"[string map {_ \\\\_} $device]: [dict get $f title]\\n$temp C, |V_{DS}| $vds V, |V_{SB}| $vsb V,\
            W $w um (nf 1); solid L [lindex $lengths 0] um, dashed L [lindex $lengths 1] um\"" \
        "set xlabel \"[dict get $f xlabel]\"" "set ylabel \"[dict get $f ylabel]\"" \
        "set grid" "set key outside right top"]
    foreach a [dict get $f log] { lappend lines "set logscale $a" "set format $a \"10^{%L}\"" }
    set items {}
    foreach corner $corners {
        set dt 1
        foreach l $lengths {
            lappend items "'[data_file $out $device $corner $l]' using $xcol:$ycol with lines\
                lw 1.5 dt $dt lc rgb '[dict get $colours $corner]' title '$corner, L $l um'"
            incr dt
        }
    }
    lappend lines "plot [join $items ", \\\n     "]" "unset output"
    return [list $png "[join $lines \n]\n"]
}

# Runs gnuplot on SCRIPT (a file) in its folder and checks that each of
# PNGS was written. A missing gnuplot, a non-zero exit, a warning or a
# missing or empty PNG is an error.
proc ::sucsize::plot::gnuplot {script pngs} {
    if {[auto_execok gnuplot] eq ""} {
        Fail tool "gnuplot is not on PATH (Debian package gnuplot-nox)"
    }
    foreach p $pngs { file delete -force $p }
    set log [file rootname $script].log
    if {[catch {exec gnuplot $script >& $log} msg]} {
        Fail gnuplot "gnuplot failed on $script (see $log): $msg"
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    # A warning is where gnuplot skips data (an empty file, an unusable
    # column, non-positive values on a log axis): the plot would be short.
    if {[regexp -nocase -line {^.*(warning|error).*$} $text line]} {
        Fail gnuplot "gnuplot on $script: $line"
    }
    foreach p $pngs {
        if {![file exists $p]} { Fail gnuplot "gnuplot did not write $p" }
        set fh [open $p rb]
        set head [::read $fh 8]
        close $fh
        if {$head ne "\x89PNG\r\n\x1a\n"} { Fail gnuplot "$p is not a PNG file" }
    }
    return $pngs
}

# Command line: sucsize plot [-tables DIR] [-out DIR] [-devices L]
# Prints, per device, the points plotted and those left out with the reason,
# and the PNGs written; returns the list of PNGs.
proc ::sucsize::plot::main {argv} {
    variable figures
    variable lengths
    variable temp
    variable w
    variable vds
    variable vsb
    set o [dict create -tables build/tables -out build/plots -devices $::sucsize::characterise::devices]
    while {[llength $argv]} {
        set argv [lassign $argv opt]
        if {![llength $argv]} { Fail usage "option $opt has no value" }
        set argv [lassign $argv value]
        switch -- $opt {
            -tables - -out - -devices { dict set o $opt $value }
            default { Fail usage "unknown option \"$opt\"; expected -tables -out -devices" }
        }
    }
    set devices [dict get $o -devices]
    if {![llength $devices]} { Fail usage "no devices" }
    foreach d $devices { ::sucsize::characterise::polarity $d }
    # Before twenty tables are read, not after.
    if {[auto_execok gnuplot] eq ""} {
        Fail tool "gnuplot is not on PATH (Debian package gnuplot-nox)"
    }
    set corners $::sucsize::characterise::corners
    set out [dict get $o -out]
    file mkdir $out
    set pngs {}
    foreach device $devices {
        set total 0
        set left {}
        # One set in memory at a time (14 MB each).
        foreach corner $corners {
            set t [load [dict get $o -tables] $device $corner $temp]
            set source [::sucsize::characterise::table_file [dict get $o -tables] $device $corner $temp]
            foreach l $lengths {
                set c [curve $t $w $l $vds $vsb]
                incr total [llength [dict get $t "axis vgs"]]
                dict for {why n} [dict get $c left] { dict incr left $why $n }
                if {![llength [dict get $c rows]]} {
                    Fail data "$device $corner L $l um: every point was left out\
                        ([join [lmap {why n} [dict get $c left] {string cat "$n with $why"}] {, }])"
                }
                write_data [data_file $out $device $corner $l] \
                    "$source (W $w um, L $l um, |VDS| $vds V, |VSB| $vsb V)" [dict get $c rows]
            }
            unset t
        }
        set nleft 0
        dict for {why n} $left { incr nleft $n }
        set reasons [join [lmap {why n} $left {string cat "$n with $why"}] {, }]
        puts [format "%s: %d grid points (%d corners x %d L x VGS), %d plotted, %d left out%s" \
            $device $total [llength $corners] [llength $lengths] [expr {$total - $nleft}] $nleft \
            [expr {$nleft ? " ($reasons)" : ""}]]
        foreach fig [dict keys $figures] {
            lassign [script $out $device $fig $corners] png text
            set gp [file join $out ${device}_$fig.gp]
            set fh [open $gp w]
            puts -nonewline $fh $text
            close $fh
            gnuplot $gp [list $png]
            puts "  $png"
            lappend pngs $png
        }
    }
    return $pngs
}
