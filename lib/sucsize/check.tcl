# Tool check: the tables' predictions against ngspice operating points
# Plan: architecture section 3.4. Rules: design review R1 (|VDS| near 0 and
# cutoff), R2 (finger widths on and between the table's W axis), R3 (the
# intrinsic cgg is what is compared, not cgg_total), R9 (sizing intent at
# the corner it was sized at).
#
# Device check. For each MOS corner and table temperature, one ngspice .op
# of the schematic's subcircuit with the track phase held (trk 1.8 V, lat
# 0 V), vdd 1.8 V, inp = inn = 0.9 V and 50 uA drawn out of the ibias pin.
# The resistors and capacitors take the res/cap corner that the limits file
# pairs with that process. For every MOS, gm, gds and cgg are predicted from
# the tables at its finger W, L and terminal voltages (one finger, times m)
# and compared with the .op.
#
# Terminal voltages are node voltages of the device's drain, gate, source
# and body nets in the same .op, not ngspice's @m[vgs], [vds], [vbs]: those
# are taken at the device's inner nodes, behind the source and drain series
# resistance (1.2 mV apart from the nodes on the buffer pair at tt, 27 C),
# and in the NMOS frame for a PMOS, while the tables' axes are the voltages
# applied to the kit's subcircuit terminals.
#
# Sizing intent. Each intent line of the sizes file (device, specification
# corner, phase, id/gm/gds it asked for) is compared with the .op at that
# corner (process, temperature, res, cap from the limits file) and phase.
# In the decide phase (trk 0 V, lat 1.8 V, inp = inn) the latch sits at its
# balanced point; the check refuses an .op where the latch's two nodes are
# more than 1 mV apart, since the intent figures belong to that point.
#
# error = predicted / simulated - 1; a miss is |error| > 15 %. Exit 0 when
# nothing misses, 1 on any miss, 2 when the check cannot reach a verdict:
# no ngspice, a missing table, a failed run, an unparsed or short .op
# print-out, a schematic or sizes file it cannot read, or a device
# operating point outside the tables' grid with no miss elsewhere (a miss
# is a verdict, so misses give 1 even then; the devices outside are
# listed either way).
package require Tcl 8.6

namespace eval ::sucsize::check {
    namespace export compare passes worst by_error read_op read_schematic rule
    variable tolerance 0.15
    # Division rounds: 8.05 / 7 - 1 is 0.15000000000000013. An error
    # within this relative allowance of the tolerance counts as on it.
    variable rounding 1e-9
    # Design review R1: below this |VDS| gm/ID is undefined (switches,
    # inverters at a rail); below this current per um of total width a
    # device is in cutoff.
    variable vds_floor 0.01
    variable cutoff_a_per_um 1e-9
    # the tables' VSB axis end (V): architecture section 3.1
    variable vsb_max 1.2
    # gm/ID (1/V) at and above which a device is below strong inversion
    # (moderate or weak; weak inversion's 1/(n U_T) is about 19 /V at
    # 125 C and 29 /V at -40 C with n 1.5)
    variable below_strong_gmid 10
    variable processes {tt ss ff sf fs}
    variable temps {-40 27 125}
    variable mos_models {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable passive_models {res_high_po 3 cap_mim_m3_1 2}
    variable prefix sky130_fd_pr__
    # What every run applies to the cell's pins.
    variable vdd 1.8
    variable vcm 0.9
    variable ibias 50e-6
    variable phases {track {trk 1.8 lat 0} decide {trk 0 lat 1.8}}
    variable balance_tol 1e-3
}

proc ::sucsize::check::Fail {code msg} {
    return -code error -errorcode [list SUCSIZE CHECK $code] $msg
}

# ---------------------------------------------------------------------------
# The compare rule and the worst pick

# Signed relative error of PREDICTED against SIMULATED.
proc ::sucsize::check::compare {predicted simulated} {
    foreach v [list $predicted $simulated] {
        if {![string is double -strict $v]} { Fail value "\"$v\" is not a number" }
    }
    if {$simulated <= 0} { Fail value "simulated value $simulated is not above zero: no ratio to form" }
    expr {double($predicted) / $simulated - 1.0}
}

# 1 when relative error ERR is within the tolerance (15 % exactly passes).
proc ::sucsize::check::passes {err {tol {}}} {
    variable tolerance
    variable rounding
    if {$tol eq ""} { set tol $tolerance }
    expr {abs($err) <= $tol * (1.0 + $rounding)}
}

# Rows (dicts with an "error" key) sorted by |error|, greatest first; rows
# of equal |error| keep their order (lsort is a merge sort, stable).
proc ::sucsize::check::by_error {rows} {
    set keyed [lmap r $rows { list [expr {abs([dict get $r error])}] $r }]
    lmap k [lsort -real -decreasing -index 0 $keyed] { lindex $k 1 }
}

# The row of ROWS with the greatest |error| (the first listed wins a tie),
# or {} for no rows.
proc ::sucsize::check::worst {rows} {
    set best {}
    foreach r $rows {
        if {$best eq "" || abs([dict get $r error]) > abs([dict get $best error])} { set best $r }
    }
    return $best
}

# Design review R1: which quantities of a device are compared. ID (A) and
# VDS (V) as simulated, W the finger width (um), M the finger count.
# Returns {RULE QUANTITIES}: RULE "" when all three are compared. The VDS
# rule comes first: a device at VDS near 0 carries next to no current
# whether its channel is on (a switch) or off, so the current says nothing
# about cutoff there.
proc ::sucsize::check::rule {id vds w m} {
    variable vds_floor
    variable cutoff_a_per_um
    if {abs($vds) < $vds_floor} {
        return [list "|VDS| < 10 mV: gds and cgg only" {gds cgg}]
    }
    if {abs($id) < $cutoff_a_per_um * $w * $m} {
        return [list "cutoff (|ID| below 1 nA per um): cgg only" {cgg}]
    }
    list "" {gm gds cgg}
}

# Is a device at oriented VGS' OVGS and VSB' OVSB (V), carrying ID (A) with
# gm GM (S), W um fingers M times, held off where the tables cannot read
# it? "held off" when its gate is below its source; past the VSB axis's
# end, "held off" in cutoff (|ID| below cutoff_a_per_um per um) and "below
# strong inversion" where gm/ID is below_strong_gmid or more (as the
# latch's input pair in track, which carries the off tail's leakage: gm/ID
# 13 to 31 /V over the corners at v_pre 0.30 V): the grid's edge does not
# give its gm and gds, which fall steeply with VSB there, and its cgg is
# compared there. "" otherwise. A value that is not a number is an error.
proc ::sucsize::check::held_off {ovgs ovsb id gm w m} {
    variable vsb_max
    variable cutoff_a_per_um
    variable below_strong_gmid
    foreach {n v} [list VGS' $ovgs VSB' $ovsb ID $id gm $gm W $w m $m] {
        if {![string is double -strict $v]} {
            return -code error -errorcode {SUCSIZE CHECK value} "held_off: $n is \"$v\", not a number"
        }
    }
    if {$ovgs < 0} { return "held off" }
    if {$ovsb <= $vsb_max} { return "" }
    if {abs($id) < $cutoff_a_per_um * $w * $m} { return "held off" }
    if {abs($gm) >= $below_strong_gmid * abs($id)} { return "below strong inversion" }
    return ""
}

# ---------------------------------------------------------------------------
# Inputs

# The subcircuit CELL of schematic FILE: a dict {pins LIST devices DICT},
# devices in file order, name -> {kind mos|res|cap model M nodes LIST
# w W l L m M}; a MOS's nodes are drain gate source body. Only instances of
# the kit's MOS, res_high_po and cap_mim_m3_1 subcircuits are read; any
# other line in the cell is an error.
proc ::sucsize::check::read_schematic {file cell} {
    variable mos_models
    variable passive_models
    variable prefix
    if {![file readable $file]} { Fail input "schematic $file cannot be read" }
    set fh [open $file]
    set text [read $fh]
    close $fh
    # Join continuation lines; drop comment lines.
    set lines {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { Fail input "$file line $n: continuation with nothing before it" }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $n $line]
    }
    set inside 0
    set found 0
    set pins {}
    set devices [dict create]
    foreach entry $lines {
        lassign $entry n line
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
                if {$found} { Fail input "$file line $n: subcircuit $cell is defined twice" }
                set found 1
                set inside 1
                set pins [lrange $words 2 end]
                if {[lsearch -glob $pins *=*] >= 0} { Fail input "$file line $n: parameters on the .subckt line of $cell are not read" }
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} { set inside 0; continue }
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} {
            Fail input "$file line $n: unparsed line in $cell (only instances of the kit's MOS, res_high_po and cap_mim_m3_1 are read): $line"
        }
        set params [dict create]
        set plain {}
        foreach w [lrange $words 1 end] {
            if {[regexp {^([a-z_]+)=(.+)$} $w -> k v]} {
                if {[dict exists $params $k]} { Fail input "$file line $n: $name gives $k twice" }
                dict set params $k $v
            } elseif {[dict size $params]} {
                Fail input "$file line $n: unparsed word \"$w\" after the parameters of $name"
            } else {
                lappend plain $w
            }
        }
        set model [lindex $plain end]
        set nodes [lrange $plain 0 end-1]
        if {![string match $prefix* $model]} {
            Fail input "$file line $n: $name is an instance of $model, not of a kit device that the check reads"
        }
        set model [string range $model [string length $prefix] end]
        if {$model in $mos_models} {
            set kind mos
            set want 4
            set keys {w l m mult nf}
        } elseif {[dict exists $passive_models $model]} {
            set kind [expr {$model eq "res_high_po" ? "res" : "cap"}]
            set want [dict get $passive_models $model]
            set keys {w l m mult}
        } else {
            Fail input "$file line $n: $name is a $model; the tables hold [join $mos_models {, }] (and the check reads res_high_po and cap_mim_m3_1)"
        }
        if {[llength $nodes] != $want} {
            Fail input "$file line $n: $name ($model) has [llength $nodes] nodes, expected $want"
        }
        dict for {k v} $params {
            if {$k ni $keys} { Fail input "$file line $n: $name: parameter $k is not read by the check" }
            if {![regexp {^(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$} $v]} {
                Fail input "$file line $n: $name: $k=$v is not a plain number"
            }
        }
        foreach k {w l} {
            if {![dict exists $params $k]} { Fail input "$file line $n: $name has no $k" }
        }
        if {[dict exists $params nf] && [dict get $params nf] != 1} {
            Fail input "$file line $n: $name has nf=[dict get $params nf]; the tables are of one finger (nf 1), fingers are m"
        }
        set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        if {![string is integer -strict $m] || $m < 1} { Fail input "$file line $n: $name: m=$m is not a whole number of fingers" }
        if {[dict exists $devices $name]} { Fail input "$file line $n: device $name is given twice" }
        dict set devices $name [dict create kind $kind model $model nodes $nodes \
            w [dict get $params w] l [dict get $params l] m $m]
    }
    if {!$found} { Fail input "schematic $file has no subcircuit $cell" }
    if {$inside} { Fail input "schematic $file: subcircuit $cell has no .ends" }
    if {![dict size $devices]} { Fail input "schematic $file: subcircuit $cell holds no device" }
    dict create pins $pins devices $devices
}

# Errors unless schematic SCH and sizes SIZES (sizes::read) name the same
# devices with the same model, w, l and m.
proc ::sucsize::check::agree {sch sizes schfile sizesfile} {
    set sd [dict get $sch devices]
    set zd [dict get $sizes devices]
    set bad {}
    dict for {name d} $sd {
        if {![dict exists $zd $name]} { lappend bad "$name is in the schematic, not in the sizes file"; continue }
        set z [dict get $zd $name]
        if {[dict get $z model] ne [dict get $d model]} {
            lappend bad "$name is a [dict get $d model] in the schematic, a [dict get $z model] in the sizes file"
            continue
        }
        foreach k {w l m} {
            set a [dict get $d $k]
            set b [expr {$k eq "m" && ![dict exists $z m] ? 1 : [dict get $z $k]}]
            if {$a != $b} { lappend bad "$name: $k $a in the schematic, $b in the sizes file" }
        }
    }
    dict for {name z} $zd {
        if {![dict exists $sd $name]} { lappend bad "$name is in the sizes file, not in the schematic" }
    }
    if {[llength $bad]} {
        Fail input "schematic $schfile and sizes file $sizesfile disagree: [join $bad {; }]"
    }
}

# The res/cap corner the limits file pairs with each MOS process: a dict
# process -> {res R cap C}; nom for a process no corner names. Two corners
# of one process with different pairs are an error.
proc ::sucsize::check::passive_pairs {corners} {
    variable processes
    set out [dict create]
    dict for {name c} $corners {
        set p [dict get $c process]
        set pair [list res [dict get $c res] cap [dict get $c cap]]
        if {[dict exists $out $p] && [dict get $out $p] ne $pair} {
            Fail limits "the limits file pairs process $p with two passive corners ([dict get $out $p]; $pair at $name)"
        }
        dict set out $p $pair
    }
    foreach p $processes {
        if {![dict exists $out $p]} { dict set out $p {res nom cap nom} }
    }
    return $out
}

# Reads the .op print-out FILE: lines "NAME = VALUE". Returns a dict NAME
# -> VALUE. Every name of WANT must be there once; any other line, a
# value that is not a number, or a name given twice is an error.
proc ::sucsize::check::read_op {file want} {
    if {![file readable $file]} { Fail run "no operating-point file $file" }
    set fh [open $file]
    set text [read $fh]
    close $fh
    set got [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]
            || ![regexp {^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$} $value]} {
            Fail parse "$file line $n: unparsed line \"[string range $line 0 80]\""
        }
        if {[dict exists $got $name]} { Fail parse "$file line $n: $name is given twice" }
        dict set got $name $value
    }
    set missing [lmap w $want { expr {[dict exists $got $w] ? [continue] : $w} }]
    if {[llength $missing]} {
        Fail parse "$file lacks [llength $missing] of [llength $want] values: [join [lrange $missing 0 4] {, }][expr {[llength $missing] > 5 ? ", ..." : ""}]"
    }
    return $got
}

# ---------------------------------------------------------------------------
# Decks

# ngspice's name of a net of the cell: a pin is the top-level net of the
# same name, an inner net lives under instance xq; ground is 0 V.
proc ::sucsize::check::Net {pins net} {
    if {$net in {0 gnd}} { return "" }
    if {$net in $pins} { return "v($net)" }
    return "v(xq.$net)"
}

proc ::sucsize::check::Param {name model q} {
    variable prefix
    return "@m.xq.$name.m$prefix$model\[$q\]"
}

# Names that a run prints for schematic SCH: node voltages first (they
# exist only after a converged .op), the latch nodes BALANCE too in the
# decide PHASE, then each MOS's id, gm, gds and cgg.
proc ::sucsize::check::Printed {sch balance phase} {
    set pins [dict get $sch pins]
    set nodes {}
    set params {}
    dict for {name d} [dict get $sch devices] {
        if {[dict get $d kind] ne "mos"} continue
        foreach net [dict get $d nodes] { lappend nodes [Net $pins $net] }
        lappend params [lmap q {id gm gds cgg} { Param $name [dict get $d model] $q }]
    }
    if {$phase eq "decide"} {
        foreach net $balance { lappend nodes [Net $pins $net] }
    }
    set nodes [lsearch -all -inline -not -exact [lsort -unique $nodes] ""]
    list $nodes $params
}

# The deck of one run: the cell of SCHFILE at MOS corner PROCESS, TEMP,
# passive corners RES and CAP, clock phase PHASE held.
proc ::sucsize::check::deck {sch schfile cell process temp res cap phase balance} {
    variable vdd
    variable vcm
    variable ibias
    variable phases
    set pins [dict get $sch pins]
    foreach p {vdd vss inp inn trk lat ibias} {
        if {$p ni $pins} { Fail input "subcircuit $cell has no pin $p, which the check drives" }
    }
    set clk [dict get $phases $phase]
    set lines [list "* sucsize check tool: $cell at $process, $temp C, res $res, cap $cap, $phase phase held"]
    lappend lines {*}[::sucsize::ngspice::model_lines $process -res $res -cap $cap -passives 1]
    lappend lines ".include [file normalize $schfile]" ".temp $temp" \
        "* supplies, inputs at the common mode, clocks held, the bias current drawn out of ibias" \
        "v_vdd vdd 0 $vdd" "v_vss vss 0 0" "v_inp inp 0 $vcm" "v_inn inn 0 $vcm" \
        "v_trk trk 0 [dict get $clk trk]" "v_lat lat 0 [dict get $clk lat]" \
        "i_bias ibias vss dc $ibias" \
        "xq [join $pins] $cell" \
        .control \
        "* a failed .op exits non-zero and leaves no node vector to print" \
        op
    lassign [Printed $sch $balance $phase] nodes params
    set redirect >
    foreach v $nodes {
        lappend lines "print $v $redirect op.txt"
        set redirect >>
    }
    foreach group $params { lappend lines "print [join $group] >> op.txt" }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# ---------------------------------------------------------------------------
# Runs and comparisons

# Runs RUNS (dict key -> {process temp res cap phase}) in folders under OUT,
# JOBS at once. Returns dict key -> {op DICT time {wall user system}}.
proc ::sucsize::check::run_all {runs sch schfile cell balance out jobs} {
    set jobsl {}
    set keys {}
    dict for {key r} $runs {
        set dir [file join $out $key]
        file mkdir $dir
        file delete -force [file join $dir op.txt] [file join $dir job.log]
        set text [deck $sch $schfile $cell {*}[dict values $r] $balance]
        lappend jobsl [dict create dir $dir argv [::sucsize::ngspice::prepare $dir $text]]
        lappend keys $key
    }
    set results [::sucsize::ngspice::pool $jobsl $jobs]
    set out {}
    foreach key $keys res $results {
        lassign [Printed $sch $balance [dict get $runs $key phase]] nodes params
        set want [concat $nodes {*}$params]
        if {[catch {::sucsize::ngspice::finished $res} t]} {
            Fail run "run $key: $t (deck and log in [dict get $res dir])"
        }
        set op [read_op [file join [dict get $res dir] op.txt] $want]
        dict set out $key [dict create op $op time $t]
    }
    return $out
}

proc ::sucsize::check::V {op pins net} {
    set n [Net $pins $net]
    expr {$n eq "" ? 0.0 : [dict get $op $n]}
}

# Listed misses of the tool check: a line each, DEVICE QUANTITY REASON;
# # comments. A dict {DEVICE QUANTITY} -> REASON. A missing file is an
# empty list unless it was named (-misses); an unparsed line stops the check.
proc ::sucsize::check::read_misses {file named} {
    if {![file exists $file]} {
        if {$named} { Fail input "listed-miss file $file cannot be read" }
        return {}
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(gm|gds|cgg|id)\s+(\S.*)$} $line -> dev q why]} {
            Fail input "$file line $n: \"$line\" is not DEVICE gm|gds|cgg|id REASON"
        }
        dict set out [list $dev $q] $why
    }
    return $out
}

# Terminal voltages in the tables' oriented NMOS frame (as the lookup turns
# them): {pol VGS' VDS' VSB'}, pol -1 for a PMOS.
proc ::sucsize::check::Oriented {model vgs vds vsb} {
    set pol [expr {[string match p* $model] ? -1 : 1}]
    set g [expr {$pol * $vgs}]
    set d [expr {$pol * $vds}]
    set b [expr {$pol * $vsb}]
    if {$d < 0} {
        set g [expr {$g - $d}]
        set b [expr {$b + $d}]
        set d [expr {-$d}]
    }
    list $pol $g $d $b
}

# Device check rows of one run: for each MOS, one row per quantity.
proc ::sucsize::check::device_rows {sch op process temp tables} {
    variable vsb_max
    variable cutoff_a_per_um
    set pins [dict get $sch pins]
    set rows {}
    # Grouped by model, so that the lookup's one resident table set is
    # loaded once per model and run.
    set names [lsort -index 1 [lmap {n d} [dict get $sch devices] {
        if {[dict get $d kind] ne "mos"} continue
        list $n [dict get $d model]
    }]]
    foreach pair $names {
        lassign $pair name model
        set d [dict get $sch devices $name]
        lassign [lmap net [dict get $d nodes] { V $op $pins $net }] vd vg vs vb
        set vgs [expr {$vg - $vs}]
        set vds [expr {$vd - $vs}]
        set vsb [expr {$vs - $vb}]
        set w [dict get $d w]
        set l [dict get $d l]
        set m [dict get $d m]
        set id [dict get $op [Param $name $model id]]
        lassign [rule $id $vds $w $m] why compared
        # A device held off past the tables' ends (gate below its source,
        # as a dummy switch in track; or a latch PMOS whose source is reset
        # to vss, 1.8 V under its body; or the latch's input pair in track,
        # which carries only the off tail's leakage with its source 1.3 V
        # under its body) is compared on cgg alone, read at the nearest grid
        # point: VGS' 0, VSB' 1.2 V. Its gm and gds are those of an off
        # device and are not compared.
        lassign [Oriented $model $vgs $vds $vsb] pol ovgs ovds ovsb
        set off [held_off $ovgs $ovsb $id [dict get $op [Param $name $model gm]] $w $m]
        if {$off ne ""} {
            set why [format "%s past the grid (VGS' %.3f V, VSB' %.3f V): cgg only, read at VGS' %.3f V, VSB' %.3f V" \
                $off $ovgs $ovsb [expr {max($ovgs, 0.0)}] [expr {min($ovsb, $vsb_max)}]]
            set compared {cgg}
            set vgs [expr {$pol * max($ovgs, 0.0)}]
            set vds [expr {$pol * $ovds}]
            set vsb [expr {$pol * min($ovsb, $vsb_max)}]
        }
        foreach q {gm gds cgg} {
            set sim [dict get $op [Param $name $model $q]]
            set row [dict create check device device $name model $model corner $process temp $temp \
                phase track quantity $q simulated $sim w $w l $l m $m \
                vgs $vgs vds $vds vsb $vsb id $id rule $why]
            if {$q ni $compared} {
                dict set row compared 0
                lappend rows $row
                continue
            }
            # A request the lookup refuses (off the grid) is kept as a row
            # that stops the verdict: the check goes on so that one run
            # shows every such device, then exits 2.
            if {[catch {::sucsize::lookup::lookup $model $q -corner $process -temp $temp \
                    -w $w -L $l -vgs $vgs -vds $vds -vsb $vsb -nf 1 -tables $tables} one opts]} {
                # Only an off-grid request; any other refusal (a table
                # that does not match its request) stops the check here.
                if {[lrange [dict get $opts -errorcode] 0 2] ne {SUCSIZE LOOKUP range}} {
                    return -options $opts $one
                }
                dict set row compared 0
                dict set row refused [format "VGS %.4f V, VDS %.4f V, VSB %.4f V: %s" $vgs $vds $vsb $one]
                lappend rows $row
                continue
            }
            set pred [expr {$m * $one}]
            set err [compare $pred $sim]
            dict set row compared 1
            dict set row predicted $pred
            dict set row error $err
            dict set row pass [passes $err]
            lappend rows $row
        }
    }
    return $rows
}

# Intent rows: each intent entry of SIZES against the .op of its run.
proc ::sucsize::check::intent_rows {sizes ops keys corners} {
    set rows {}
    foreach e [dict get $sizes intent] {
        set name [dict get $e device]
        set model [dict get $sizes devices $name model]
        set key [dict get $keys [list [dict get $e corner] [dict get $e phase]]]
        set op [dict get $ops $key op]
        foreach q {id gm gds} {
            if {![dict exists $e $q]} continue
            set sim [expr {abs([dict get $op [Param $name $model $q]])}]
            set err [compare [dict get $e $q] $sim]
            lappend rows [dict create check intent device $name model $model \
                corner [dict get $e corner] temp [dict get $corners [dict get $e corner] temp] \
                phase [dict get $e phase] quantity $q predicted [dict get $e $q] simulated $sim \
                rule "intent (R9)" compared 1 error $err pass [passes $err]]
        }
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Report

proc ::sucsize::check::Eng {v} { format %.4g $v }
proc ::sucsize::check::Runs {n} { expr {$n == 1 ? "1 run" : "$n runs"} }
proc ::sucsize::check::Misses {n} { expr {$n == 1 ? "1 miss" : "$n misses"} }
proc ::sucsize::check::Pct {e} { format %+.2f [expr {100.0 * $e}] }

proc ::sucsize::check::Where {r} {
    if {[dict get $r check] eq "intent"} {
        return "[dict get $r corner] ([dict get $r temp] C) [dict get $r phase]"
    }
    return "[dict get $r corner] [dict get $r temp] C"
}

proc ::sucsize::check::write_report {file rows header} {
    set fh [open $file.new w]
    foreach h $header { puts $fh "# $h" }
    puts $fh [join {check device model corner temp_C phase quantity predicted simulated error_pct rule verdict} \t]
    foreach r $rows {
        set c [dict get $r compared]
        set rule [dict get $r rule]
        if {[dict exists $r refused]} {
            set rule "cannot run: the lookup refused it: [dict get $r refused]"
        } elseif {$rule eq ""} { set rule compared } elseif {!$c} { set rule "not compared: $rule" }
        # (if, not expr's ?: which would turn "+0.08" back into 0.08)
        set pred -
        set err -
        if {$c} {
            set pred [Eng [dict get $r predicted]]
            set err [Pct [dict get $r error]]
        }
        if {[dict exists $r refused]} {
            set verdict "cannot run"
        } elseif {!$c} {
            set verdict -
        } elseif {[dict get $r pass]} {
            set verdict pass
        } else {
            set verdict miss
        }
        puts $fh [join [list [dict get $r check] [dict get $r device] [dict get $r model] \
            [dict get $r corner] [dict get $r temp] [dict get $r phase] [dict get $r quantity] \
            $pred [Eng [dict get $r simulated]] $err $rule $verdict] \t]
    }
    close $fh
    file rename -force $file.new $file
}

# ---------------------------------------------------------------------------
# Command line: sucsize check tool [options]. Returns the exit code (0 no
# miss, 1 a miss); errors when the check cannot run.
proc ::sucsize::check::main {argv} {
    variable processes
    variable temps
    variable tolerance
    if {[lindex $argv 0] ne "tool"} {
        Fail usage "check takes the check's name first: 'check tool' (the only one built)"
    }
    set argv [lrange $argv 1 end]
    set o [dict create -schematic designs/quantizer/quantizer.spice -sizes designs/quantizer/sizes.tcl \
        -tables build/tables -out build/check-tool -jobs {} -corners $processes -temps $temps \
        -limits signoff/quantizer.limits.toml -cell quantizer -balance {la lb} \
        -misses designs/quantizer/check_tool.misses]
    if {[llength $argv] % 2} { Fail usage "options come in pairs, got: $argv" }
    foreach {k v} $argv {
        if {![dict exists $o $k]} { Fail usage "unknown option \"$k\"; expected [join [dict keys $o] {, }]" }
        dict set o $k $v
    }
    set jobs [dict get $o -jobs]
    if {$jobs eq ""} { set jobs [::sucsize::ngspice::cores] }
    if {![string is integer -strict $jobs] || $jobs < 1} { Fail usage "-jobs \"$jobs\" is not a whole number above 0" }
    foreach p [dict get $o -corners] {
        if {$p ni $processes} { Fail usage "unknown corner \"$p\"; expected some of $processes" }
    }
    foreach t [dict get $o -temps] {
        if {$t ni $temps} { Fail usage "temperature \"$t\" is not a table temperature ([join $temps {, }] C)" }
    }
    if {[llength [dict get $o -balance]] != 2} { Fail usage "-balance takes two nets" }
    set t0 [clock milliseconds]
    foreach tool {ngspice /usr/bin/time} {
        if {[auto_execok $tool] eq ""} { Fail tool "$tool is not on this machine" }
    }
    set schfile [dict get $o -schematic]
    set cell [dict get $o -cell]
    set sch [read_schematic $schfile $cell]
    if {[catch {::sucsize::sizes::read [dict get $o -sizes]} sizes]} { Fail input $sizes }
    agree $sch $sizes $schfile [dict get $o -sizes]
    set corners [::sucsize::passive::spec_corners [file normalize [dict get $o -limits]]]
    set pairs [passive_pairs $corners]
    set tables [dict get $o -tables]
    set out [dict get $o -out]

    # Runs: the device check's, then the intent's; a run shared by both
    # (same process, temperature, passives and phase) is run once.
    set runs [dict create]
    set dev_runs {}
    foreach p [dict get $o -corners] {
        foreach t [dict get $o -temps] {
            set pr [dict get $pairs $p]
            set key [format %s_%s_res%s_cap%s_track $p $t [dict get $pr res] [dict get $pr cap]]
            dict set runs $key [dict create process $p temp $t res [dict get $pr res] cap [dict get $pr cap] phase track]
            lappend dev_runs [list $key $p $t]
        }
    }
    set ikeys [dict create]
    foreach e [dict get $sizes intent] {
        set c [dict get $e corner]
        if {[dict get $sch devices [dict get $e device] kind] ne "mos"} {
            Fail input "intent for [dict get $e device], which is not a MOS: the check reads id, gm and gds of MOS only"
        }
        if {![dict exists $corners $c]} {
            Fail input "intent for [dict get $e device] at corner $c, which the limits file [dict get $o -limits] lacks (it has [join [dict keys $corners] {, }])"
        }
        set sc [dict get $corners $c]
        set temp [dict get $sc temp]
        if {$temp ni $temps} { Fail input "corner $c is at $temp C, not at a table temperature" }
        set key [format %s_%s_res%s_cap%s_%s [dict get $sc process] $temp [dict get $sc res] [dict get $sc cap] [dict get $e phase]]
        dict set runs $key [dict create process [dict get $sc process] temp $temp \
            res [dict get $sc res] cap [dict get $sc cap] phase [dict get $e phase]]
        dict set ikeys [list $c [dict get $e phase]] $key
    }

    # Every table the device check reads, before any run.
    set models [lsort -unique [lmap {n d} [dict get $sch devices] {
        if {[dict get $d kind] ne "mos"} continue
        dict get $d model
    }]]
    set missing {}
    foreach m $models {
        foreach {key p t} [concat {*}$dev_runs] {
            set f [::sucsize::lookup::table_file $tables $m $p $t]
            if {![file isfile $f]} { lappend missing $f }
        }
    }
    if {[llength $missing]} {
        Fail tables "[llength $missing] table files missing under $tables (make tables builds them): [join [lrange $missing 0 3] {, }][expr {[llength $missing] > 4 ? ", ..." : ""}]"
    }

    set commit [::sucsize::table::source_commit]
    set nmos [llength [lmap {n d} [dict get $sch devices] { if {[dict get $d kind] ne "mos"} continue; set n }]]
    puts "tool check: $cell of $schfile ($nmos MOS), sizes [dict get $o -sizes], tables $tables, commit $commit"
    puts "stimulus: vdd 1.8 V, inp = inn = 0.9 V, 50 uA drawn out of ibias; device check in the track phase (trk 1.8 V, lat 0 V)"
    set plines {}
    foreach p [dict get $o -corners] {
        lappend plines "$p with res [dict get $pairs $p res], cap [dict get $pairs $p cap]"
    }
    if {[llength $plines]} {
        puts "device check passives, as the limits file [dict get $o -limits] pairs them with the process: [join $plines {; }]"
    }
    dict for {c k} $ikeys {
        set r [dict get $runs $k]
        puts "intent run [join $c { }]: [dict get $r process], [dict get $r temp] C, res [dict get $r res], cap [dict get $r cap] (limits file corner [lindex $c 0]), [lindex $c 1] phase"
    }
    puts "compared: gm, gds, cgg (intrinsic, not cgg_total) predicted from the tables at finger W, L and terminal voltages, one finger times m; miss when |predicted/simulated - 1| > [expr {100 * $tolerance}] %"

    file mkdir $out
    file delete -force [file join $out report.tsv]
    set ops [run_all $runs $sch $schfile $cell [dict get $o -balance] $out $jobs]

    # Decide-phase runs: the latch must sit at its balanced point.
    dict for {key r} $runs {
        if {[dict get $r phase] ne "decide"} continue
        set op [dict get $ops $key op]
        lassign [lmap n [dict get $o -balance] { V $op [dict get $sch pins] $n }] a b
        if {abs($a - $b) > $::sucsize::check::balance_tol} {
            lassign [dict get $o -balance] na nb
            Fail balance [format "run %s: the latch is not at its balanced point in the decide-phase .op: %s %.6f V, %s %.6f V (%.3f mV apart, limit 1 mV)" \
                $key $na $a $nb $b [expr {1e3 * abs($a - $b)}]]
        }
    }

    set rows {}
    foreach run $dev_runs {
        lassign $run key p t
        lappend rows {*}[device_rows $sch [dict get $ops $key op] $p $t $tables]
    }
    lappend rows {*}[intent_rows $sizes $ops $ikeys $corners]

    # Rules applied (design review R1), a line per device and rule.
    set ruled [dict create]
    foreach r $rows {
        if {[dict get $r check] ne "device" || [dict get $r rule] eq "" || [dict get $r quantity] ne "cgg"} continue
        dict lappend ruled [list [dict get $r device] [dict get $r rule]] "[dict get $r corner] [dict get $r temp]"
    }
    if {![llength $dev_runs]} { puts "device check: not run (-corners or -temps is empty)" }
    if {[dict size $ruled]} { puts "rules (design review R1), device: rule: where it applied" }
    dict for {k where} $ruled {
        lassign $k dev why
        set all [expr {[llength $where] == [llength $dev_runs] ? "in every run ([llength $where])" : "in [llength $where] of [llength $dev_runs] runs: [join $where {, }] C"}]
        puts "  $dev: $why: $all"
    }

    set compared [lmap r $rows { if {![dict get $r compared]} continue; set r }]
    set misses [by_error [lmap r $compared { if {[dict get $r pass]} continue; set r }]]
    # Listed misses: known weaknesses of the prediction, each with its
    # reason, printed as LISTED and not failing; every other miss fails.
    set listed [read_misses [dict get $o -misses] [expr {"-misses" in $argv}]]
    set known {}
    set unlisted {}
    foreach r $misses {
        set k [list [dict get $r device] [dict get $r quantity]]
        if {[dict exists $listed $k]} { lappend known $r } else { lappend unlisted $r }
    }
    foreach r $known {
        puts [format "%-6s %-14s %-22s %-8s %12s %12s %8s%%  (%s)" LISTED [dict get $r device] [Where $r] \
            [dict get $r quantity] [Eng [dict get $r predicted]] [Eng [dict get $r simulated]] [Pct [dict get $r error]] \
            [dict get $listed [list [dict get $r device] [dict get $r quantity]]]]
    }
    dict for {k why} $listed {
        if {![llength [lmap r $known { if {[list [dict get $r device] [dict get $r quantity]] ne $k} continue; set r }]]} {
            puts "listed in [dict get $o -misses] but no miss: [join $k { }] (remove its line)"
        }
    }
    set misses $unlisted
    if {[llength $misses]} {
        puts [format "%-6s %-14s %-22s %-8s %12s %12s %9s" MISS device corner quantity predicted simulated error]
        foreach r $misses {
            puts [format "%-6s %-14s %-22s %-8s %12s %12s %8s%%" MISS [dict get $r device] [Where $r] \
                [dict get $r quantity] [Eng [dict get $r predicted]] [Eng [dict get $r simulated]] [Pct [dict get $r error]]]
        }
    }
    foreach check {device intent} {
        foreach q {gm gds cgg id} {
            set sel [lmap r $compared {
                if {[dict get $r check] ne $check || [dict get $r quantity] ne $q} continue
                set r
            }]
            if {![llength $sel]} continue
            set w [worst $sel]
            puts [format "worst %s %s: %s%% (%s, %s; predicted %s, simulated %s) over %d comparisons" $check $q \
                [Pct [dict get $w error]] [dict get $w device] [Where $w] [Eng [dict get $w predicted]] \
                [Eng [dict get $w simulated]] [llength $sel]]
        }
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set core 0.0
    dict for {key r} $ops {
        lassign [dict get $r time] w u s
        set core [expr {$core + $u + $s}]
    }
    set nintent [llength [dict get $sizes intent]]
    set header [list "sucsize check tool $argv" "commit $commit; schematic $schfile; sizes [dict get $o -sizes]; tables $tables" \
        "error_pct = 100 (predicted / simulated - 1); miss when |error| > [expr {100 * $tolerance}] %; rule: design review R1 and R9"]
    write_report [file join $out report.tsv] $rows $header
    puts [format "ngspice: %s, %d at once, %.1f core-s (ngspice user + system); check %.1f s wall in all; rows in %s" \
        [Runs [dict size $ops]] $jobs $core $wall [file join $out report.tsv]]
    set ndc [llength [lmap r $compared { if {[dict get $r check] ne "device"} continue; set r }]]
    set what [format "%d device comparisons (%s), %d intent comparisons (%d intent lines)" \
        $ndc [Runs [llength $dev_runs]] [expr {[llength $compared] - $ndc}] $nintent]
    set refused [lmap r $rows { if {![dict exists $r refused]} continue; set r }]
    if {[llength $refused]} {
        # One line per device and refused axis: the runs and the range of
        # the oriented value (report.tsv has each request).
        set seen {}
        set groups [dict create]
        foreach r $refused {
            set k [list [dict get $r device] [dict get $r corner] [dict get $r temp]]
            if {$k ni $seen} { lappend seen $k }
            if {![regexp {: (\w+) = (\S+) \S+ .*outside the table's \w+ axis (\S+ \.\. \S+ \S+)} [dict get $r refused] -> axis v range]} {
                # Not the lookup's range message: printed as it came.
                puts "OUTSIDE [dict get $r device] ([dict get $r model]) [Where $r]: [dict get $r refused]"
                continue
            }
            set g [list [dict get $r device] $axis]
            set where "[dict get $r corner] [dict get $r temp]"
            if {![dict exists $groups $g]} {
                dict set groups $g [dict create row $r lo $v hi $v range $range where {}]
            }
            set e [dict get $groups $g]
            dict set e lo [expr {min([dict get $e lo], $v)}]
            dict set e hi [expr {max([dict get $e hi], $v)}]
            if {$where ni [dict get $e where]} { dict lappend e where $where }
            dict set groups $g $e
        }
        dict for {g e} $groups {
            lassign $g dev axis
            set r [dict get $e row]
            set n [llength [dict get $e where]]
            puts [format "OUTSIDE %s (%s, W %s um, L %s um): %s' %.4g .. %.4g %s, outside the tables' %s axis %s, in %s" \
                $dev [dict get $r model] [dict get $r w] [dict get $r l] [string toupper $axis 0 end] \
                [dict get $e lo] [dict get $e hi] [expr {$axis in {w l} ? "um" : "V"}] $axis [dict get $e range] \
                [expr {$n == [llength $dev_runs] ? "every run ($n)" : "$n of [llength $dev_runs] runs: [join [dict get $e where] {, }] C"}]]
        }
        set outside "[llength $seen] device operating points (of [llength [lsort -unique [lmap k $seen {lindex $k 0}]]] devices) lie outside the tables' grid and were not compared (lines OUTSIDE above; report.tsv has each)"
        # A miss is a verdict whatever else could not be compared: exit 1.
        # Without one, the check has no verdict: exit 2.
        if {[llength $misses]} {
            puts "tool check: FAIL, [Misses [llength $misses]] beyond [expr {100 * $tolerance}] % in $what; incomplete: $outside"
            return 1
        }
        Fail grid "$outside; no miss beyond [expr {100 * $tolerance}] % among the $what that could be made"
    }
    if {[llength $misses]} {
        puts "tool check: FAIL, [Misses [llength $misses]] beyond [expr {100 * $tolerance}] % in $what"
        return 1
    }
    puts "tool check: PASS, no miss beyond [expr {100 * $tolerance}] % in $what[expr {[llength $known] ? ", [llength $known] listed misses ([dict get $o -misses])" : ""}]"
    return 0
}
