# Noise hand check, part 2: groups the per-device .noise contributions that
# tools/noise_hand.sp prints, by each device's role, and makes the
# hand sum of the noise bench's terms (benches/noise.sp, step 1).
#
#   tclsh tools/noise_hand_groups.tcl CELLS LOG ?-gact V/V? ?-bench MV ...?
#   tclsh tools/noise_hand_groups.tcl -selftest
#
# CELLS is the netlist the deck ran on (the cells.spice of its run folder:
# the committed schematic or an extracted netlist), LOG the deck's ngspice
# log. A device's role is read from its nets, not its name, since extraction
# numbers the devices anew (X0, X1, ...). Printed, in mV rms at each run's
# output node: the groups of each run; then the hold node's capacitance
# (the netlist's capacitors at hold_a and the device capacitances of the
# deck's operating point) and its kT/C; then, with -gact (the bench's
# transient gain to the latch difference, V/V), the hand sum:
#   kT/C of the hold node (standing for the switch, dummy and buffer-load
#   groups) and the buffer pair of run 1, through run 1's gain; the
#   preamplifier's own groups of run 2, through run 2's gain; the latch's
#   own groups (latch, phase buffers and output inverters) of run 4, through
#   g_act; root-sum-square, and its ratio to each -bench figure (mV).
# Exit 1, with the reason, on a netlist line it cannot parse, a device it
# cannot place in a group, a device of the netlist missing from a run or one
# in a run that the netlist lacks, a missing run or log section, or a latch
# that left its balanced point.

set groups {
    bufpair {buffer pair (gate inp/inn)}
    bufload {buffer loads (res on buf_a/buf_b)}
    bias    {bias diode and buffer tail (gate ibias)}
    switch  {switches (gate trk_d, on hold_a/hold_b)}
    dummy   {dummies (gate trk_x, on hold_a/hold_b)}
    prepair {preamp pair (gate hold_a/hold_b)}
    preload {preamp loads (res on pre_a/pre_b)}
    pretail {preamp tail (gate ibias, on pre_src)}
    latch   {latch (on xa, xb, la, lb, lat_src)}
    clkout  {phase buffers and output inverters}
    fill    {tied off (drain, gate and source one net)}
    holdcap {hold capacitors (MIM, no noise)}
}
set hold {hold_a hold_b}

# dict getdef of Tcl 8.7, for Tcl 8.6
proc dget {d k def} {
    if {[dict exists $d $k]} { return [dict get $d $k] }
    return $def
}

proc any_in {list set} {
    foreach x $list { if {$x in $set} { return 1 } }
    return 0
}

# The group of a device from its kind and nets; an error if none fits.
proc place {name kind nets} {
    global hold
    switch $kind {
        mos {
            lassign $nets d g s
            set ds [list $d $s]
            if {$d eq $g && $g eq $s} { return fill }
            if {$g in {inp inn}} { return bufpair }
            if {$g eq "trk_d" && [any_in $ds $hold]} { return switch }
            if {$g eq "trk_x" && [any_in $ds $hold]} { return dummy }
            if {$g in $hold} { return prepair }
            if {$g eq "ibias" && "pre_src" in $ds} { return pretail }
            if {$g eq "ibias" && [any_in $ds {buf_src ibias}]} { return bias }
            set out {la_n lb_n outp outn}
            if {[any_in $ds $out]} { return clkout }
            if {[any_in [list $d $g $s] {xa xb la lb lat_src}]} { return latch }
            if {[any_in [list $d $g $s] {trk trk_b trk_d trk_x lat lat_b}]} {
                return clkout
            }
        }
        res {
            set rr [lrange $nets 0 1]
            if {[any_in $rr {buf_a buf_b}]} { return bufload }
            if {[any_in $rr {pre_a pre_b}]} { return preload }
        }
        mim {
            if {[any_in $nets $hold]} { return holdcap }
        }
    }
    error "cannot place device $name ($kind on $nets) in a group"
}

# The netlist: dict dev -> {kind nets group}, and the list of capacitor
# lines {name n1 n2 farad}. Device names are lower case, as ngspice's.
proc parse_cells {text} {
    set devs {}
    set caps {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} { continue }
        set f [regexp -all -inline {\S+} [string tolower $t]]
        set w0 [lindex $f 0]
        if {[lindex $f 0] in {.subckt .ends}} { continue }
        if {[string index $w0 0] eq "x"} {
            set mi [lsearch -regexp $f {^sky130_fd_pr__}]
            if {$mi < 2} { error "line $n: unparsed device line: $t" }
            set model [lindex $f $mi]
            set nets [lrange $f 1 [expr {$mi - 1}]]
            switch -regexp -- $model {
                {fet} { set kind mos; set nn 4 }
                {__res_} { set kind res; set nn 3 }
                {__cap_mim} { set kind mim; set nn 2 }
                default { error "line $n: unparsed device line (model $model): $t" }
            }
            if {[llength $nets] != $nn} {
                error "line $n: unparsed device line ($kind with [llength $nets] nets): $t"
            }
            if {[dict exists $devs $w0]} { error "line $n: device $w0 twice" }
            dict set devs $w0 [list $kind $nets [place $w0 $kind $nets]]
        } elseif {[string index $w0 0] eq "c" && [llength $f] == 4 &&
                  [string is double -strict [lindex $f 3]]} {
            lappend caps [lrange $f 0 3]
        } else {
            error "line $n: unparsed line: $t"
        }
    }
    if {[dict size $devs] == 0} { error "no device in the netlist" }
    return [list $devs $caps]
}

# The log's sections between "==== KEY" and "==== ... end" lines.
proc section {log start stop} {
    set i [string first $start $log]
    if {$i < 0} { error "log: no line \"$start\"" }
    set j [string first $stop $log $i]
    if {$j < 0} { error "log: \"$start\" has no \"$stop\" after it" }
    return [string range $log $i $j]
}

# One noise run: dict with total (V), gain, and dev -> V^2 at the output.
proc parse_run {text devs} {
    set r [dict create sq {}]
    foreach line [split $text \n] {
        if {![regexp {^(\S+) = (\S+)$} [string trim $line] -> key v]} { continue }
        if {![string is double -strict $v]} { error "run: unparsed value: $line" }
        if {$key in {gain_1mhz onoise_total_mv onoise_trap_mv}} {
            dict set r $key $v
        } elseif {$key eq "onoise_total"} {
            dict set r total $v
        } elseif {[regexp {^onoise_total\.m\.xdut\.([^.]+)\.m[a-z0-9_]+$} $key -> d]
                  || [regexp {^onoise_total_r\.xdut\.([^.]+)(?:\.x0)?\.r(?:body|head)$} $key -> d]} {
            if {![dict exists $devs $d]} { error "run: device $d is not in the netlist: $key" }
            dict set r sq $d [expr {[dget [dict get $r sq] $d 0.0] + $v*$v}]
        } elseif {[regexp {^onoise_total\.m\.xdut\.[^.]+\.m[a-z0-9_]+\.[a-z0-9]+$} $key]
                  || [regexp {^onoise_total_r\.xdut\.\S+\.r(?:body|head)_(?:thermal|1overf)$} $key]
                  || [string match inoise_* $key]} {
            # one noise source of a device (its total is read above), or the
            # input-referred figures
        } else {
            error "run: unparsed line: $line"
        }
    }
    foreach k {total gain_1mhz} {
        if {![dict exists $r $k]} { error "run: no $k" }
    }
    dict for {d v} $devs {
        if {[lindex $v 0] in {mos res} && ![dict exists $r sq $d]} {
            error "run: device $d of the netlist has no contribution"
        }
    }
    return $r
}

# The operating point's `show` tables: dict dev -> param -> value. A device
# name that `show` cut short before the instance name ended is an error.
proc parse_show {text} {
    set op {}
    set cols {}
    foreach line [split $text \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[lindex $f 0] eq "device"} {
            set cols {}
            foreach nm [lrange $f 1 end] {
                set p [split $nm .]
                if {[lindex $p 1] ne "xdut"} { lappend cols -; continue }
                if {[llength $p] < 4 && [string length $nm] >= 20} {
                    error "op: device name cut short: $nm"
                }
                lappend cols [lindex $p 2]:[lindex $p 0]
            }
        } elseif {[lindex $f 0] in {cgg cgs cgd cgb capbs capbd capacitance}} {
            if {[llength $f] != [llength $cols] + 1} { error "op: unparsed line: $line" }
            foreach c $cols v [lrange $f 1 end] {
                if {$c eq "-"} { continue }
                if {![string is double -strict $v]} { error "op: unparsed line: $line" }
                dict set op $c [lindex $f 0] $v
            }
        }
    }
    return $op
}

proc opget {op key par} {
    if {![dict exists $op $key $par]} { error "op: no $par for $key" }
    return [dict get $op $key $par]
}

# The capacitance at hold_a (F): dict of parts and the total.
proc hold_cap {devs caps op} {
    set c [dict create mim 0.0 wire 0.0 wire_pre_a 0.0 switch 0.0 dummy 0.0 \
        pre_cgg 0.0 pre_cgd 0.0]
    foreach cl $caps {
        lassign $cl nm a b v
        if {"hold_a" ni [list $a $b]} { continue }
        set other [expr {$a eq "hold_a" ? $b : $a}]
        # a capacitor to hold_b carries twice the half-difference
        dict set c wire [expr {[dict get $c wire] + ($other eq "hold_b" ? 2*$v : $v)}]
        if {$other eq "pre_a"} { dict set c wire_pre_a [expr {[dict get $c wire_pre_a] + $v}] }
    }
    dict for {d v} $devs {
        lassign $v kind nets grp
        if {"hold_a" ni $nets} { continue }
        switch $kind {
            mim {
                dict set c mim [expr {[dict get $c mim] + [opget $op $d:c capacitance]}]
            }
            mos {
                lassign $nets dn g s
                if {$g eq "hold_a"} {
                    dict set c pre_cgg [expr {[dict get $c pre_cgg] + [opget $op $d:m cgg]}]
                    dict set c pre_cgd [expr {[dict get $c pre_cgd] + abs([opget $op $d:m cgd])}]
                    continue
                }
                set x 0.0
                if {$dn eq "hold_a"} { set x [expr {$x + abs([opget $op $d:m cgd]) + [opget $op $d:m capbd]}] }
                if {$s eq "hold_a"} { set x [expr {$x + abs([opget $op $d:m cgs]) + [opget $op $d:m capbs]}] }
                if {$grp ni {switch dummy}} { error "hold_a: device $d of group $grp" }
                dict set c $grp [expr {[dict get $c $grp] + $x}]
            }
            default { error "hold_a: device $d ($kind) not counted" }
        }
    }
    dict set c total [expr {[dict get $c mim] + [dict get $c wire] + [dict get $c switch] \
        + [dict get $c dummy] + [dict get $c pre_cgg]}]
    return $c
}

proc main {argv} {
    global groups
    if {[llength $argv] < 2} {
        error "usage: tclsh noise_hand_groups.tcl CELLS LOG ?-gact V/V? ?-bench MV ...?"
    }
    lassign $argv cfile lfile
    set gact {}
    set bench {}
    foreach {k v} [lrange $argv 2 end] {
        switch -- $k {
            -gact { set gact $v }
            -bench { lappend bench $v }
            default { error "unknown option $k" }
        }
    }
    foreach fn [list $cfile $lfile] { if {![file readable $fn]} { error "cannot read $fn" } }
    set fh [open $cfile]; set ctext [read $fh]; close $fh
    set fh [open $lfile]; set log [read $fh]; close $fh
    lassign [parse_cells $ctext] devs caps
    if {[string first "the latch left its balanced point" $log] >= 0} {
        error "log: the latch left its balanced point: runs 3 and 4 are not the bench's"
    }
    set counts {}
    dict for {d v} $devs { dict incr counts [lindex $v 2] }
    puts "netlist $cfile: [dict size $devs] devices, [llength $caps] capacitor lines"
    foreach {g label} $groups {
        puts [format "  %-8s %3d  %s" $g [dget $counts $g 0] $label]
    }
    set runs {}
    foreach k {1 2 3 4} {
        set r [parse_run [section $log "==== run $k " "==== run end"] $devs]
        set s {}
        dict for {d q} [dict get $r sq] {
            dict set s [lindex [dict get $devs $d] 2] \
                [expr {[dget $s [lindex [dict get $devs $d] 2] 0.0] + $q}]
        }
        dict set r groups $s
        dict set runs $k $r
    }
    puts "\nrms at each run's output (mV); runs: 1 hold trk high, 2 pre lat low,\n3 pre lat high (balanced), 4 la - lb lat high (balanced)"
    puts [format "%-44s %9s %9s %9s %9s" group run1 run2 run3 run4]
    foreach {g label} $groups {
        if {$g eq "holdcap"} { continue }
        set row [format "%-44s" $label]
        foreach k {1 2 3 4} {
            append row [format " %9.4f" [expr {1000*sqrt([dget [dict get $runs $k groups] $g 0.0])}]]
        }
        puts $row
    }
    foreach {lbl what} {"onoise_total" tot "devices summed (rss)" sum "rest (total^2 - sum, mV^2)" rest "gain at 1 MHz (V/V)" gain} {
        set row [format "%-44s" $lbl]
        foreach k {1 2 3 4} {
            set r [dict get $runs $k]
            set ssum 0.0
            dict for {g q} [dict get $r groups] { set ssum [expr {$ssum + $q}] }
            set t [dict get $r total]
            switch $what {
                tot { append row [format " %9.4f" [expr {1000*$t}]] }
                sum { append row [format " %9.4f" [expr {1000*sqrt($ssum)}]] }
                rest { append row [format " %9.2e" [expr {1e6*($t*$t - $ssum)}]] }
                gain { append row [format " %9.4f" [dict get $r gain_1mhz]] }
            }
        }
        puts $row
    }

    # ---- the hold node
    set op [parse_show [section $log "==== op trk high" "==== op end"]]
    set c [hold_cap $devs $caps $op]
    set g1 [dict get $runs 1 gain_1mhz]
    set g2 [dict get $runs 2 gain_1mhz]
    set ahp [expr {$g2/$g1}]
    set kt [expr {1.380649e-23*300.15}]
    puts "\nhold_a capacitance (fF), trk high, lat low"
    foreach {k lbl} {mim "MIM capacitor" wire "netlist capacitors at hold_a (to hold_b twice)" \
        wire_pre_a "  of which hold_a to pre_a (once)" switch "switch: cgs/cgd + junction on hold_a" \
        dummy "dummy: cgs + cgd + junctions" pre_cgg "preamp cgg (all of it)" \
        pre_cgd "  of which preamp cgd (to pre_a)" total "C_hold"} {
        puts [format "  %-48s %8.3f" $lbl [expr {1e15*[dict get $c $k]}]]
    }
    set ch [dict get $c total]
    # hold_a to pre_a (wire and cgd) once in C_hold; with the Miller factor
    # of the hold-to-preamplifier gain as a second figure
    set chm [expr {$ch + $ahp*([dict get $c wire_pre_a] + [dict get $c pre_cgd])}]
    set ktc [expr {1000*sqrt(2*$kt/$ch)}]
    set ktcm [expr {1000*sqrt(2*$kt/$chm)}]
    puts [format "  %-48s %8.3f" "C_hold, hold_a-pre_a (wire, cgd) x (1 + [format %.3f $ahp])" [expr {1e15*$chm}]]
    puts [format "kT/C of the difference: %.4f mV at hold, %.4f mV at the input (/ %.4f)" \
        $ktc [expr {$ktc/$g1}] $g1]
    puts [format "  with the Miller factor: %.4f mV at hold, %.4f mV at the input" \
        $ktcm [expr {$ktcm/$g1}]]
    set s1 [dict get $runs 1 groups]
    set r1 [expr {1000*sqrt([dget $s1 switch 0.0] + [dget $s1 dummy 0.0] \
        + [dget $s1 bufload 0.0])}]
    puts [format "run 1 switches + dummies + buffer loads: %.4f mV at hold (kT/C %.4f)" $r1 $ktc]

    # ---- the hand sum
    if {$gact eq ""} { return }
    if {![string is double -strict $gact] || $gact <= 0} { error "-gact: not a gain: $gact" }
    set s2 [dict get $runs 2 groups]
    set s4 [dict get $runs 4 groups]
    set terms [list \
        "kT/C of the hold node (run 1 op)" [expr {$ktc/$g1}] "/ g_trk [format %.4f $g1]" \
        "buffer pair (run 1)" [expr {1000*sqrt([dget $s1 bufpair 0.0])/$g1}] "/ g_trk" \
        "preamp pair (run 2)" [expr {1000*sqrt([dget $s2 prepair 0.0])/$g2}] "/ g_pre [format %.4f $g2]" \
        "preamp loads (run 2)" [expr {1000*sqrt([dget $s2 preload 0.0])/$g2}] "/ g_pre" \
        "preamp tail (run 2)" [expr {1000*sqrt([dget $s2 pretail 0.0])/$g2}] "/ g_pre" \
        "latch (run 4)" [expr {1000*sqrt([dget $s4 latch 0.0])/$gact}] "/ g_act $gact" \
        "phase buffers, inverters (run 4)" [expr {1000*sqrt([dget $s4 clkout 0.0])/$gact}] "/ g_act"]
    puts "\nhand sum, mV rms at the input pins"
    set sq 0.0
    foreach {lbl v how} $terms {
        puts [format "  %-36s %8.4f  %s" $lbl $v $how]
        set sq [expr {$sq + $v*$v}]
    }
    set hs [expr {sqrt($sq)}]
    puts [format "  %-36s %8.4f" "hand sum (rss)" $hs]
    foreach b $bench {
        if {![string is double -strict $b] || $b <= 0} { error "-bench: not a figure: $b" }
        puts [format "  hand sum / %s mV = %.3f" $b [expr {$hs/$b}]]
    }
}

# Short cases: a good netlist and run are read; a garbled device line, a
# device in no group, a device missing from a run, a run device missing
# from the netlist and a cut device name each stop with an error.
proc selftest {} {
    set cells "* t\n.subckt q\nX1 buf_a inp buf_src vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1\n\
X2 buf_a vss vss sky130_fd_pr__res_high_po_2p85 l=3.9\nCw0 hold_a hold_b 1e-15\n.ends q\n"
    set run "onoise_total = 2e-3\ngain_1mhz = 2\n\
onoise_total.m.xdut.x1.msky130_fd_pr__pfet_01v8_lvt = 1e-3\n\
onoise_total.m.xdut.x1.msky130_fd_pr__pfet_01v8_lvt.id = 1e-3\n\
onoise_total_r.xdut.x2.x0.rbody = 1e-3\nonoise_total_r.xdut.x2.x0.rhead_thermal = 1e-4\n"
    set fails 0
    set check {{name script want} {
        upvar fails fails
        set rc [catch {uplevel 1 $script} msg]
        set ok [expr {$want eq "ok" ? $rc == 0 : ($rc == 1 && [string match $want $msg])}]
        puts "[expr {$ok ? "pass" : "FAIL"}] $name: [expr {$rc ? $msg : "read"}]"
        if {!$ok} { incr fails }
    }}
    apply $check good {
        lassign [parse_cells $cells] devs caps
        set r [parse_run $run $devs]
        if {abs([dict get $r sq x2] - 1e-6) > 1e-12} { error "res sum" }
    } ok
    apply $check garbled {parse_cells "X9 a b c\n"} "*unparsed device line*"
    apply $check unplaced {parse_cells "X9 q r s vdd sky130_fd_pr__nfet_01v8 w=1 l=1\n"} "*cannot place*"
    apply $check mimoff {parse_cells "X9 pre_a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n"} "*cannot place*"
    apply $check rline {parse_cells "R1 hold_a hold_b 10\n"} "*unparsed line*"
    apply $check missing {
        lassign [parse_cells "$cells\nX3 la lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"] devs
        parse_run $run $devs
    } "*x3*no contribution*"
    apply $check extra {
        lassign [parse_cells $cells] devs
        parse_run "$run\nonoise_total.m.xdut.x7.msky130_fd_pr__nfet_01v8 = 1e-3\n" $devs
    } "*x7 is not in the netlist*"
    apply $check garbledrun {
        lassign [parse_cells $cells] devs
        parse_run "$run\nonoise_x1 = 1e-3\n" $devs
    } "*unparsed line*"
    apply $check cutname {parse_show "     device m.xdut.xm_buf_tail_long\n cgg 1e-15\n"} "*cut short*"
    if {$fails} { exit 1 }
}

if {[lindex $argv 0] eq "-selftest"} {
    selftest
    exit 0
}
if {[catch {main $argv} msg]} {
    puts stderr "noise_hand_groups: $msg"
    exit 1
}
