# Passive tables: sky130_fd_pr__res_high_po and sky130_fd_pr__cap_mim_m3_1
# at the kit's resistor and capacitor corners and the table temperatures
# (design review R8). One ngspice process per passive corner (low, nom,
# high) loads res X and cap X together with the MOS corner that the locked
# specification pairs with X, and runs every temperature in that deck.
#
# Why the MOS corner: the kit's res_high_po body width is
#   weff = w - 0.001 + 2e6 sw_polycd - 0.0672 max(0.69 - w, 0) (+ 2 sw_polycd)
# and sw_polycd comes from the FET parameter file (ss +5.5 nm, ff -5.5 nm,
# tt sf fs 0), so R at w = 0.35 um moves 3.4 % between tt and ss at the same
# res corner (0.4 % at w = 2.85 um). Each table names its process and
# sw_polycd; a lookup by specification corner refuses a table whose
# sw_polycd differs from that corner's process.
#
# The model (kit models_resistors, models_capacitors):
#   R    = rhead + rbody, rhead = 345.8312 sw_poly_head_res / (weff + 0.1558)
#          (no temperature coefficient), rbody = rsh (l + 0.247) / weff with
#          tc1, tc2 about 30 C; so R = head + per_um * L exactly, per width.
#   Cpar = 1.06e-16 F/um^2 sw_fox_poly_cap weff (l + 2.08) from r0 and r1 to b.
#   C    = ca (w + dw) (l + dw) = ca W L + ca dw (W + L) + ca dw^2.
# The tables hold what ngspice gives for these, fitted on two lengths (three
# sizes for the MIM) and checked at the others; the residual is kept.
package require Tcl 8.6
package require json

namespace eval ::sucsize::passive {
    namespace export r_high_po r_high_po_cpar c_mim spec_corner spec_corners
    variable version 0.1
    variable labels {low nom high}
    variable processes {tt ss ff sf fs}
    variable temps {-40 27 125}
    # The kit's drawn widths of res_high_po (0.35 um and the 0.69 .. 5.73 um
    # steps of its contact rows), in um.
    variable widths {0.35 0.69 1.41 2.85 5.73}
    # Body lengths in um: the line is fitted through the first two, and
    # checked at the others (4.6 um is the quantizer's buffer load).
    variable fit_lengths {0.5 50}
    variable check_lengths {4.6 20}
    # MIM sides W L in um: three sizes fix area, edge and offset; the
    # others (2 x 2 um is the quantizer's hold capacitor) check them.
    variable mim_fit {{1 1} {8 8} {30 30}}
    variable mim_check {{2 2} {4 25}}
    variable freq_hz 1e6
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cache {}
    variable corner_cache {}
    variable res_columns {temp_C w_um head_ohm per_um_ohm lin_resid_pct cpar_fixed_F cpar_per_um_F cpar_resid_pct}
    variable cap_columns {temp_C area_F_per_um2 edge_F_per_um offset_F resid_pct}
}

proc ::sucsize::passive::Fail {code msg} {
    return -code error -errorcode [list SUCSIZE PASSIVE $code] $msg
}

proc ::sucsize::passive::default_tables {} {
    variable root
    file join $root build tables passive
}

proc ::sucsize::passive::default_limits {} {
    variable root
    file join $root signoff quantizer.limits.toml
}

# Options ARGS against DEFAULTS (a dict of every allowed option); an error
# names the unknown option or the one without a value.
proc ::sucsize::passive::Options {what defaults args} {
    if {[llength $args] % 2} { Fail usage "$what: option [lindex $args end] has no value" }
    foreach {k v} $args {
        if {![dict exists $defaults $k]} {
            Fail usage "$what: unknown option \"$k\"; expected [join [dict keys $defaults] {, }]"
        }
        dict set defaults $k $v
    }
    return $defaults
}

# ---------------------------------------------------------------------------
# Specification corners (the locked limits file, read as architecture
# section 1 says: Python's tomllib to JSON, then tcllib json).

# All corners of the limits file FILE: a dict name -> {process P temp T res
# R cap C}; res and cap are nom where the file gives none.
proc ::sucsize::passive::spec_corners {{file {}}} {
    variable corner_cache
    variable labels
    variable processes
    if {$file eq ""} { set file [default_limits] }
    if {![file readable $file]} { Fail limits "limits file $file cannot be read" }
    set stamp [list [file mtime $file] [file size $file]]
    if {[dict exists $corner_cache $file] && [lindex [dict get $corner_cache $file] 0] eq $stamp} {
        return [lindex [dict get $corner_cache $file] 1]
    }
    if {[catch {::sucsize::spec::load $file} doc opts]} {
        if {[lindex [dict get $opts -errorcode] 0] eq "SUCSIZE"} {
            Fail [lindex [dict get $opts -errorcode] 2] $doc
        }
        return -options $opts $doc
    }
    if {![dict exists $doc corner] || ![llength [dict get $doc corner]]} {
        Fail limits "limits file $file has no \[\[corner\]\] entries"
    }
    set out {}
    foreach c [dict get $doc corner] {
        foreach k {name process temp} {
            if {![dict exists $c $k]} { Fail limits "limits file $file: a corner has no $k: $c" }
        }
        set name [dict get $c name]
        if {[dict exists $out $name]} { Fail limits "limits file $file: corner $name is given twice" }
        set p [dict get $c process]
        if {$p ni $processes} { Fail limits "limits file $file: corner $name has process \"$p\"; expected one of $processes" }
        set t [dict get $c temp]
        if {![string is double -strict $t]} { Fail limits "limits file $file: corner $name has temperature \"$t\"" }
        set e [dict create process $p temp $t]
        foreach k {res cap} {
            set v [expr {[dict exists $c $k] ? [dict get $c $k] : "nom"}]
            if {$v ni $labels} { Fail limits "limits file $file: corner $name has $k \"$v\"; expected one of $labels" }
            dict set e $k $v
        }
        dict set out $name $e
    }
    dict set corner_cache $file [list $stamp $out]
    return $out
}

# One specification corner: {process P temp T res R cap C}.
proc ::sucsize::passive::spec_corner {name {file {}}} {
    set all [spec_corners $file]
    if {![dict exists $all $name]} {
        Fail corner "unknown corner \"$name\"; the limits file has [join [dict keys $all] {, }]"
    }
    dict get $all $name
}

# The MOS corner that goes with passive corner LABEL: the process of the
# first specification corner whose res is LABEL (tt when none is).
proc ::sucsize::passive::process_for {label {file {}}} {
    dict for {name c} [spec_corners $file] {
        if {[dict get $c res] eq $label} { return [dict get $c process] }
    }
    return tt
}

# sw_polycd (m) of MOS corner PROCESS, read from the kit's FET parameter
# file with corner_factor = 1, as ngspice::model_lines sets it.
proc ::sucsize::passive::polycd {process {kit sky130A}} {
    variable processes
    if {$process ni $processes} { Fail corner "unknown process \"$process\"; expected one of $processes" }
    set f [file join [::sucsize::ngspice::model_dir $kit] parameters_fet_$process.spice]
    if {[catch {open $f} fh]} { Fail kit "cannot read $f" }
    set text [read $fh]
    close $fh
    set num {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\\.param\\s+sw_polycd\\s*=\\s*\\{\\s*($num)\\s*\\+\\s*corner_factor\\s*\\*\\s*($num)\\s*\\}" $text -> a b]} {
        Fail kit "no sw_polycd line in $f"
    }
    expr {$a + $b}
}

# ---------------------------------------------------------------------------
# Deck, run and fit

proc ::sucsize::passive::Tag {t} { string map {- m} $t }

proc ::sucsize::passive::lengths {} {
    variable fit_lengths
    variable check_lengths
    concat $fit_lengths $check_lengths
}

proc ::sucsize::passive::mim_sizes {} {
    variable mim_fit
    variable mim_check
    concat $mim_fit $mim_check
}

# The deck of passive corner LABEL at MOS corner PROCESS. Its results go to
# text files op_TAG.txt and ac_TAG.txt in DIR (ngspice wrdata, one per
# temperature).
proc ::sucsize::passive::deck {label process dir {kit sky130A}} {
    variable temps
    variable widths
    variable freq_hz
    if {[regexp {\s} $dir]} { Fail usage "run folder \"$dir\" holds a space; ngspice's wrdata would split it" }
    set lines [list "* sucsize characterise -passives: res_high_po and cap_mim_m3_1 at res $label, cap $label, MOS $process"]
    lappend lines {*}[::sucsize::ngspice::model_lines $process -res $label -cap $label -passives 1 -kit $kit]
    lappend lines "* res_high_po: R from the .op current at 1 V (r1 and b at ground)"
    set ir {}
    set ip {}
    foreach w $widths i [lseq [llength $widths]] {
        foreach l [lengths] j [lseq [llength [lengths]]] {
            lappend lines "vr_${i}_$j r_${i}_$j 0 dc 1" \
                "xr_${i}_$j r_${i}_$j 0 0 sky130_fd_pr__res_high_po w=$w l=$l"
            lappend ir "ir_${i}_$j"
        }
    }
    lappend lines "* res_high_po to b: both ends on one AC source, so no current flows through R"
    foreach w $widths i [lseq [llength $widths]] {
        foreach l [lengths] j [lseq [llength [lengths]]] {
            lappend lines "vp_${i}_$j p_${i}_$j 0 dc 0 ac 1" \
                "xp_${i}_$j p_${i}_$j p_${i}_$j 0 sky130_fd_pr__res_high_po w=$w l=$l"
            lappend ip "ip_${i}_$j"
        }
    }
    lappend lines "* cap_mim_m3_1: C = -Im(I) / (2 pi f x 1 V)"
    set ic {}
    foreach s [mim_sizes] k [lseq [llength [mim_sizes]]] {
        lassign $s w l
        lappend lines "vc_$k c_$k 0 dc 0 ac 1" "xc_$k c_$k 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
        lappend ic "ic_$k"
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    foreach t $temps {
        lappend lines "option temp=$t" op
        foreach v $ir { lappend lines "let $v = i(v[string range $v 1 end])" }
        lappend lines "wrdata [file join $dir op_[Tag $t].txt] [join $ir]" \
            "ac lin 1 $freq_hz $freq_hz"
        foreach v [concat $ip $ic] {
            lappend lines "let $v = -imag(i(v[string range $v 1 end])) / (2 * pi * $freq_hz)"
        }
        lappend lines "wrdata [file join $dir ac_[Tag $t].txt] [join [concat $ip $ic]]" "destroy all"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

proc ::sucsize::passive::lseq {n} {
    set l {}
    for {set i 0} {$i < $n} {incr i} { lappend l $i }
    return $l
}

# Reads a wrdata file (one header line of names, one row of numbers; the
# first column is the plot's scale) and returns a dict name -> value of the
# vectors NAMES; an error when the file is missing, cut or lacks a name.
proc ::sucsize::passive::read_wrdata {file names} {
    if {[catch {open $file} fh]} { Fail run "no result file $file" }
    set lines [lmap l [split [string trim [read $fh]] \n] { if {[string trim $l] eq ""} continue; set l }]
    close $fh
    if {[llength $lines] != 2} { Fail run "result file $file holds [llength $lines] lines, not a header and one row" }
    lassign $lines head row
    set head [lrange $head 1 end]
    set row [lrange $row 1 end]
    if {[llength $head] != [llength $row]} { Fail run "result file $file: [llength $head] names, [llength $row] values" }
    set out {}
    foreach n $head v $row {
        if {![string is double -strict $v]} { Fail run "result file $file: $n is \"$v\", not a number" }
        dict set out $n $v
    }
    foreach n $names {
        if {![dict exists $out $n]} { Fail run "result file $file lacks $n" }
    }
    return $out
}

# Line through (x1, y1) and (x2, y2): {offset slope}.
proc ::sucsize::passive::line2 {x1 y1 x2 y2} {
    set slope [expr {double($y2 - $y1) / ($x2 - $x1)}]
    list [expr {$y1 - $slope * $x1}] $slope
}

# The value of largest magnitude in VALUES, with its sign (0.0 for none).
proc ::sucsize::passive::worst {values} {
    set w 0.0
    foreach v $values {
        if {abs($v) > abs($w)} { set w $v }
    }
    return $w
}

# The residual (%) of the worst of the check points {x y} against a line
# {offset slope}: (y - line) / y, the one of largest magnitude.
proc ::sucsize::passive::worst_resid {line points} {
    lassign $line a b
    worst [lmap p $points {
        lassign $p x y
        expr {100.0 * ($y - ($a + $b * $x)) / $y}
    }]
}

# Area, edge and offset through three MIM sizes {W L C}: solves
#   C = area W L + edge (W + L) + offset
# by Gaussian elimination with partial pivoting. An error when the sizes
# do not fix the three terms.
proc ::sucsize::passive::mim_fit3 {pts} {
    if {[llength $pts] != 3} { Fail fit "the MIM fit needs three sizes, got [llength $pts]" }
    set m {}
    foreach p $pts {
        lassign $p w l c
        lappend m [list [expr {double($w) * $l}] [expr {double($w) + $l}] 1.0 $c]
    }
    for {set col 0} {$col < 3} {incr col} {
        set piv $col
        for {set r $col} {$r < 3} {incr r} {
            if {abs([lindex $m $r $col]) > abs([lindex $m $piv $col])} { set piv $r }
        }
        if {abs([lindex $m $piv $col]) < 1e-12} { Fail fit "MIM sizes $pts do not fix area, edge and offset" }
        set tmp [lindex $m $col]
        lset m $col [lindex $m $piv]
        lset m $piv $tmp
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $col} continue
            set f [expr {[lindex $m $r $col] / [lindex $m $col $col]}]
            for {set k $col} {$k < 4} {incr k} {
                lset m $r $k [expr {[lindex $m $r $k] - $f * [lindex $m $col $k]}]
            }
        }
    }
    lmap r {0 1 2} { expr {[lindex $m $r 3] / [lindex $m $r $r]} }
}

# Turns the result files of one passive run in DIR into table rows:
# {res ROWS cap ROWS}, each row a list in the order of res_columns and
# cap_columns.
proc ::sucsize::passive::fit_run {dir} {
    variable temps
    variable widths
    variable fit_lengths
    variable mim_fit
    set nl [llength [lengths]]
    set nf [llength $fit_lengths]
    set res {}
    set cap {}
    foreach t $temps {
        set ir {}
        set ip {}
        foreach i [lseq [llength $widths]] {
            foreach j [lseq $nl] { lappend ir ir_${i}_$j; lappend ip ip_${i}_$j }
        }
        set ic [lmap k [lseq [llength [mim_sizes]]] { set _ ic_$k }]
        set op [read_wrdata [file join $dir op_[Tag $t].txt] $ir]
        set ac [read_wrdata [file join $dir ac_[Tag $t].txt] [concat $ip $ic]]
        foreach w $widths i [lseq [llength $widths]] {
            set rpts {}
            set cpts {}
            foreach l [lengths] j [lseq $nl] {
                set cur [dict get $op ir_${i}_$j]
                # The source delivers the current, so ngspice gives it < 0.
                if {$cur >= 0} { Fail run "res_high_po w=$w l=$l at $t C: source current $cur A is not negative" }
                set cp [dict get $ac ip_${i}_$j]
                if {$cp <= 0} { Fail run "res_high_po w=$w l=$l at $t C: capacitance to b $cp F is not positive" }
                lappend rpts [list $l [expr {-1.0 / $cur}]]
                lappend cpts [list $l $cp]
            }
            set rline [line2 {*}[lindex $rpts 0] {*}[lindex $rpts 1]]
            set cline [line2 {*}[lindex $cpts 0] {*}[lindex $cpts 1]]
            lappend res [list $t $w {*}$rline [worst_resid $rline [lrange $rpts $nf end]] \
                {*}$cline [worst_resid $cline [lrange $cpts $nf end]]]
        }
        set pts {}
        foreach s [mim_sizes] k [lseq [llength [mim_sizes]]] {
            set c [dict get $ac ic_$k]
            if {$c <= 0} { Fail run "cap_mim_m3_1 $s at $t C: $c F is not positive" }
            lappend pts [list {*}$s $c]
        }
        lassign [mim_fit3 [lrange $pts 0 [llength $mim_fit]-1]] area edge offset
        set resid [lmap p [lrange $pts [llength $mim_fit] end] {
            lassign $p w l c
            expr {100.0 * ($c - ($area * $w * $l + $edge * ($w + $l) + $offset)) / $c}
        }]
        lappend cap [list $t $area $edge $offset [worst $resid]]
    }
    dict create res $res cap $cap
}

proc ::sucsize::passive::table_file {dir device label} {
    file join $dir ${device}_$label.tsv
}

# Writes the two tables of LABEL under DIR from FIT (fit_run's dict). Both
# are written beside their place and renamed in only when both are whole.
proc ::sucsize::passive::write_tables {dir label process kit fit} {
    variable version
    variable temps
    variable widths
    variable fit_lengths
    variable check_lengths
    variable mim_fit
    variable mim_check
    variable res_columns
    variable cap_columns
    variable freq_hz
    file mkdir $dir
    set common [list \
        "generator: sucsize characterise -passives (passive.tcl $version, source commit [::sucsize::table::source_commit]); do not edit" \
        "kit: $kit" "models: [::sucsize::ngspice::model_dir $kit]" \
        "corner: $label" "res: $label" "cap: $label" "process: $process" \
        "sw_polycd_m: [polycd $process $kit]" "temperatures_C: $temps"]
    set res_head [list "sucsize passive table 1" "device: sky130_fd_pr__res_high_po" {*}$common \
        "widths_um: $widths" "length_range_um: [lindex [lsort -real [lengths]] 0] [lindex [lsort -real [lengths]] end]" \
        "fit_lengths_um: $fit_lengths" "check_lengths_um: $check_lengths" \
        "model: R_ohm = head_ohm + per_um_ohm * L_um; Cpar_F = cpar_fixed_F + cpar_per_um_F * L_um (both ends to b); head_ohm holds the kit's head (no temperature coefficient) and the body's 0.247 um end allowance (with the body's)" \
        "method: ngspice .op at 1 V for R; AC at $freq_hz Hz, both ends on one source, for Cpar; resid_pct = worst of the check lengths, (measured - line) / measured" \
        "units: temp_C C, w_um um, head_ohm ohm, per_um_ohm ohm/um, lin_resid_pct %, cpar_fixed_F F, cpar_per_um_F F/um, cpar_resid_pct %"]
    set sides [concat {*}[mim_sizes]]
    set cap_head [list "sucsize passive table 1" "device: sky130_fd_pr__cap_mim_m3_1" {*}$common \
        "side_range_um: [lindex [lsort -real $sides] 0] [lindex [lsort -real $sides] end]" \
        "fit_sizes_um: $mim_fit" "check_sizes_um: $mim_check" \
        "model: C_F = area_F_per_um2 * W_um * L_um + edge_F_per_um * (W_um + L_um) + offset_F; the kit's MIM model has no temperature term, so the rows at each temperature agree" \
        "method: ngspice AC at $freq_hz Hz, C = -Im(I) / (2 pi f V); resid_pct = worst of the check sizes, (measured - fit) / measured" \
        "units: temp_C C, area_F_per_um2 F/um^2, edge_F_per_um F/um, offset_F F, resid_pct %"]
    set files {}
    foreach device {res_high_po cap_mim_m3_1} head [list $res_head $cap_head] \
            cols [list $res_columns $cap_columns] rows [list [dict get $fit res] [dict get $fit cap]] {
        set f [table_file $dir $device $label]
        set fh [open $f.part[pid] w]
        foreach h $head { puts $fh "# $h" }
        puts $fh [join $cols \t]
        foreach r $rows {
            puts $fh [join [lmap v $r { format %.9g $v }] \t]
        }
        close $fh
        lappend files $f
    }
    foreach f $files { file rename -force $f.part[pid] $f }
    return $files
}

# Command line: sucsize characterise -passives [options]
#   -out DIR       tables root (default build/tables); tables go to DIR/passive
#   -corners L     passive corners (default low nom high)
#   -jobs N        ngspice processes at once (default: nproc)
#   -run DIR       run folders (default OUT/run)
#   -kit K         the kit (default sky130A)
#   -limits FILE   the locked specification that pairs MOS and passive corners
# Returns the number of corners that failed.
proc ::sucsize::passive::main {argv} {
    variable labels
    variable root
    set o [Options "characterise -passives" [dict create -out [file join $root build tables] \
        -corners $labels -jobs {} -run {} -kit sky130A -limits [default_limits]] {*}$argv]
    foreach l [dict get $o -corners] {
        if {$l ni $labels} { Fail corner "unknown passive corner \"$l\"; expected one of $labels" }
    }
    set kit [dict get $o -kit]
    set out [file normalize [dict get $o -out]]
    set dir [file join $out passive]
    set rundir [dict get $o -run]
    if {$rundir eq ""} { set rundir [file join $out run] }
    set rundir [file normalize $rundir]
    set jobs [dict get $o -jobs]
    if {$jobs eq ""} { set jobs [::sucsize::ngspice::cores] }
    # The kit and the limits file are checked before any process starts.
    ::sucsize::ngspice::model_lines tt -passives 1 -kit $kit
    set plan {}
    foreach label [dict get $o -corners] {
        set process [process_for $label [dict get $o -limits]]
        polycd $process $kit
        foreach device {res_high_po cap_mim_m3_1} { file delete -force [table_file $dir $device $label] }
        set run [file join $rundir passive_$label]
        file mkdir $run
        foreach f [glob -nocomplain -directory $run {op_*.txt} {ac_*.txt} job.log] { file delete -force $f }
        set cmd [::sucsize::ngspice::prepare $run [deck $label $process $run $kit]]
        lappend plan [dict create label $label process $process dir $run argv $cmd]
    }
    set t0 [clock milliseconds]
    set results [::sucsize::ngspice::pool $plan $jobs]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set failed {}
    set core 0.0
    foreach p $plan r $results {
        set label [dict get $p label]
        set run [dict get $p dir]
        if {[catch {
            set t [::sucsize::ngspice::finished $r]
            set fit [fit_run $run]
            set files [write_tables $dir $label [dict get $p process] $kit $fit]
        } msg]} {
            lappend failed "$label: $msg (run folder $run)"
            continue
        }
        set c [expr {[lindex $t 1] + [lindex $t 2]}]
        set core [expr {$core + $c}]
        puts [format "passive %s (res %s, cap %s, MOS %s): ngspice %.2f s wall, %.2f core-s" \
            $label $label $label [dict get $p process] [lindex $t 0] $c]
        report $fit
        foreach f $files { puts "  wrote $f" }
    }
    puts [format "passive corners %d, processes %d, %d at once; core-s %.2f, wall-s %.2f" \
        [llength $plan] [llength $plan] $jobs $core $wall]
    foreach f $failed { puts "FAILED: passive $f" }
    return [llength $failed]
}

# Prints the fitted terms and the residuals of one corner.
proc ::sucsize::passive::report {fit} {
    variable check_lengths
    variable mim_check
    puts [format "  %-7s %-6s %-10s %-12s %-14s %-11s %-12s %s" temp_C w_um head_ohm per_um_ohm \
        "lin_resid_%" cpar_fix_fF cpar_aF_um "cpar_resid_%"]
    foreach r [dict get $fit res] {
        lassign $r t w h k res cf ck cres
        puts [format "  %-7s %-6s %-10.3f %-12.4f %-+14.2e %-11.4f %-12.4f %+.2e" $t $w $h $k $res \
            [expr {$cf * 1e15}] [expr {$ck * 1e18}] $cres]
    }
    puts "  (residuals at the check lengths $check_lengths um, the worst printed)"
    puts [format "  %-7s %-16s %-14s %-12s %s" temp_C area_fF_um2 edge_aF_um offset_aF "resid_%"]
    foreach r [dict get $fit cap] {
        lassign $r t a e o res
        puts [format "  %-7s %-16.6f %-14.4f %-12.4f %+.2e" $t [expr {$a * 1e15}] [expr {$e * 1e18}] \
            [expr {$o * 1e18}] $res]
    }
    puts "  (MIM residual at the check sizes [join [lmap s $mim_check {join $s x}] {, }] um, the worst printed)"
}

# ---------------------------------------------------------------------------
# Tables and lookups

# Reads the table of DEVICE (res_high_po or cap_mim_m3_1) at LABEL under
# DIR: a dict {header {key value ...} rows {{col value ...} ...}}. Cached
# while the file's time and size stay the same. Refuses a missing, empty,
# cut or garbled file.
proc ::sucsize::passive::load {dir device label} {
    variable cache
    variable res_columns
    variable cap_columns
    variable labels
    if {$label ni $labels} { Fail corner "unknown passive corner \"$label\"; expected one of $labels" }
    set file [table_file $dir $device $label]
    if {![file readable $file]} {
        Fail table "passive table $file cannot be read (made by sucsize characterise -passives)"
    }
    set stamp [list [file mtime $file] [file size $file]]
    if {[dict exists $cache $file] && [lindex [dict get $cache $file] 0] eq $stamp} {
        return [lindex [dict get $cache $file] 1]
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    if {[catch {::sucsize::table::text_header $text "# sucsize passive table 1" "passive table $file"} got]} {
        Fail table $got
    }
    lassign $got header lines
    set k 0
    set cols [expr {$device eq "res_high_po" ? $res_columns : $cap_columns}]
    set required {generator kit device corner process sw_polycd_m temperatures_C}
    lappend required {*}[expr {$device eq "res_high_po" ? {widths_um length_range_um} : {side_range_um}}]
    foreach key $required {
        if {![dict exists $header $key]} { Fail table "passive table $file: header has no \"$key\" line" }
    }
    if {[dict get $header device] ne "sky130_fd_pr__$device"} {
        Fail table "passive table $file is for [dict get $header device], not sky130_fd_pr__$device"
    }
    if {[dict get $header corner] ne $label} {
        Fail table "passive table $file says corner [dict get $header corner], its name says $label"
    }
    foreach key [concat {sw_polycd_m temperatures_C} [expr {$device eq "res_high_po" ? {widths_um length_range_um} : {side_range_um}}]] {
        foreach v [dict get $header $key] {
            if {![string is double -strict $v]} { Fail table "passive table $file: $key holds \"$v\", not a number" }
        }
    }
    foreach key {length_range_um side_range_um} {
        if {[dict exists $header $key] && [llength [dict get $header $key]] != 2} {
            Fail table "passive table $file: $key is not two numbers"
        }
    }
    if {[lindex $lines $k] ne [join $cols \t]} {
        Fail table "passive table $file: column line \"[string range [lindex $lines $k] 0 60]\" is not \"[join $cols { }]\""
    }
    set rows {}
    set seen {}
    foreach line [lrange $lines [expr {$k + 1}] end] {
        set f [split $line \t]
        if {[llength $f] != [llength $cols]} {
            Fail table "passive table $file: row \"[string range $line 0 60]\" has [llength $f] fields, not [llength $cols]"
        }
        foreach v $f {
            if {![string is double -strict $v]} { Fail table "passive table $file: row \"[string range $line 0 60]\" holds \"$v\", not a number" }
        }
        set row {}
        foreach c $cols v $f { dict set row $c $v }
        set key [expr {$device eq "res_high_po" ? [list [dict get $row temp_C] [dict get $row w_um]] : [dict get $row temp_C]}]
        if {[dict exists $seen $key]} { Fail table "passive table $file: row $key is given twice" }
        dict set seen $key 1
        lappend rows $row
    }
    # Every temperature (and width) of the header has its row.
    set want 0
    foreach t [dict get $header temperatures_C] {
        if {$device eq "res_high_po"} {
            foreach w [dict get $header widths_um] {
                if {![dict exists $seen [list $t $w]]} { Fail table "passive table $file has no row for $t C, w = $w um" }
                incr want
            }
        } else {
            if {![dict exists $seen $t]} { Fail table "passive table $file has no row for $t C" }
            incr want
        }
    }
    if {$want != [llength $rows]} { Fail table "passive table $file holds [llength $rows] rows, its header asks $want" }
    set t [dict create file $file header $header rows $rows]
    dict set cache $file [list $stamp $t]
    return $t
}

# Shared part of the lookups: options, corner, table, temperature row.
# OPT (res or cap) names the corner option and the field of a
# specification corner that picks the table of DEVICE. POLY 1 refuses a
# table made at another sw_polycd than the corner's process (the resistor
# depends on it; the MIM does not). Returns {table TABLE row ROW} for the
# table's temperature (and WIDTH, for the resistor).
proc ::sucsize::passive::Resolve {what device opt poly argv {width {}}} {
    variable labels
    set o [Options $what [dict create -$opt {} -temp {} -corner {} -tables [default_tables] \
        -limits {} -kit sky130A] {*}$argv]
    set process {}
    if {[dict get $o -corner] ne ""} {
        if {[dict get $o -$opt] ne "" || [dict get $o -temp] ne ""} {
            Fail usage "$what: give -corner, or -$opt and -temp, not both"
        }
        set c [spec_corner [dict get $o -corner] [dict get $o -limits]]
        set label [dict get $c $opt]
        set temp [dict get $c temp]
        set process [dict get $c process]
    } else {
        set label [dict get $o -$opt]
        set temp [dict get $o -temp]
        if {$label eq "" || $temp eq ""} { Fail usage "$what: give -corner, or -$opt and -temp" }
    }
    if {$label ni $labels} { Fail corner "$what: unknown $opt corner \"$label\"; expected one of $labels" }
    if {![string is double -strict $temp]} { Fail usage "$what: temperature \"$temp\" is not a number" }
    set t [load [dict get $o -tables] $device $label]
    set h [dict get $t header]
    set file [dict get $t file]
    if {[dict get $h kit] ne [dict get $o -kit]} {
        Fail kit "passive table $file is for kit [dict get $h kit], not [dict get $o -kit]"
    }
    if {$poly && $process ne ""} {
        set want [polycd $process [dict get $o -kit]]
        if {abs($want - [dict get $h sw_polycd_m]) > 1e-12} {
            Fail corner "corner [dict get $o -corner] has MOS corner $process (sw_polycd $want m);\
                passive table $file was made at [dict get $h process] (sw_polycd [dict get $h sw_polycd_m] m)"
        }
    }
    set temps [dict get $h temperatures_C]
    set tt {}
    foreach x $temps {
        if {abs($x - $temp) < 1e-9} { set tt $x }
    }
    if {$tt eq ""} {
        set sorted [lsort -real $temps]
        Fail range "$what: temperature $temp C is not a table temperature ([join $temps {, }] C;\
            table range [lindex $sorted 0] to [lindex $sorted end] C; not interpolated)"
    }
    foreach row [dict get $t rows] {
        if {[dict get $row temp_C] != $tt} continue
        if {$width ne "" && abs([dict get $row w_um] - $width) > 1e-6} continue
        return [dict create table $t row $row]
    }
    Fail range "$what: width $width um is not a table width ([join [dict get $h widths_um] {, }] um)"
}

proc ::sucsize::passive::CheckSize {what name v lo hi} {
    if {![string is double -strict $v] || $v <= 0} { Fail usage "$what: $name \"$v\" is not a positive number of um" }
    if {$v < $lo - 1e-9 || $v > $hi + 1e-9} {
        Fail range "$what: $name $v um is outside the table's range $lo to $hi um"
    }
}

# R (ohm) of sky130_fd_pr__res_high_po, drawn width W and body length L in
# um, at -res CORNER -temp T (C), or at -corner NAME of the specification.
# W must be a table width; L within the table's lengths.
#   r_high_po 2.85 4.6 -corner ss_hot
#   r_high_po 2.85 4.6 -res high -temp 125 ?-tables DIR? ?-kit K? ?-limits FILE?
proc ::sucsize::passive::r_high_po {w l args} {
    set what "r_high_po w=$w l=$l"
    if {![string is double -strict $w]} { Fail usage "$what: width \"$w\" is not a number" }
    set r [Resolve $what res_high_po res 1 $args $w]
    CheckSize $what length $l {*}[dict get $r table header length_range_um]
    set row [dict get $r row]
    expr {[dict get $row head_ohm] + [dict get $row per_um_ohm] * $l}
}

# Capacitance (F) of res_high_po W x L from r0 and r1 to b (both ends
# together), at -cap CORNER -temp T or -corner NAME.
proc ::sucsize::passive::r_high_po_cpar {w l args} {
    set what "r_high_po_cpar w=$w l=$l"
    if {![string is double -strict $w]} { Fail usage "$what: width \"$w\" is not a number" }
    set r [Resolve $what res_high_po cap 1 $args $w]
    CheckSize $what length $l {*}[dict get $r table header length_range_um]
    set row [dict get $r row]
    expr {[dict get $row cpar_fixed_F] + [dict get $row cpar_per_um_F] * $l}
}

# C (F) of sky130_fd_pr__cap_mim_m3_1, sides W and L in um, at -cap CORNER
# -temp T (C), or at -corner NAME.
proc ::sucsize::passive::c_mim {w l args} {
    set what "c_mim w=$w l=$l"
    set r [Resolve $what cap_mim_m3_1 cap 0 $args]
    lassign [dict get $r table header side_range_um] lo hi
    CheckSize $what width $w $lo $hi
    CheckSize $what length $l $lo $hi
    set row [dict get $r row]
    expr {[dict get $row area_F_per_um2] * $w * $l + [dict get $row edge_F_per_um] * ($w + $l)
          + [dict get $row offset_F]}
}
