# Mismatch coefficients: A_VT and A_beta of each MOS device from pairs
# (plan: architecture section 3.1, Mismatch; design review R10: pairs in one
# deck, not one process a sample).
# One ngspice process per device and size holds PAIRS pairs of that W x L
# with the kit's per-instance mismatch on (MC_MM_SWITCH = 1): each
# subcircuit instance draws its own AGAUSS, from a fixed seed. One process
# a size, not a device: ngspice's subcircuit and parameter expansion grows
# faster than the instance count (read with `rusage all`, ngspice 45: 200
# instances about 2.4 s, 600 instances 13.7 s of expansion), so three
# decks of 200 cost less than one of 600: 12 processes in all, as the plan
# (architecture section 3.1) counts them. One .op in strong inversion
# gives every instance's vth, id and gm; per pair
#   dVT        = vth_a - vth_b   (ngspice's vth: n-type sense, > 0 for both types)
#   dbeta/beta = d|id| / |id| + (gm / |id|) dVT
# (from |id| = beta/2 (|VGS| - |VT|)^2: d|id|/|id| = dbeta/beta - gm/|id| dVT),
# and sigma = A / sqrt(W L) is fitted through the three sizes.
#
# What the models hold: in the kit's continuous FET models (models_fet,
# models_global) the per-instance mismatch is one term of delvto,
#   sw_mm_vth0_<device> AGAUSS(0,1,1) / sqrt(l w mult)
# (for nfet_01v8 inside swx_vth, so also times the geometry factors
# (0.008*8/l+0.992)(0.035*7/w+0.965)(0.001*56/(w l)+0.999)); the mobility
# mismatch (mulu0) is a comment there. So dVT carries the mismatch and
# dbeta/beta is only what a threshold shift does to the current beyond the
# square law (mobility degradation, velocity saturation): the A_beta that
# this fit gives is a property of the model, not a measured beta mismatch.
package require Tcl 8.6

namespace eval ::sucsize::mismatch {
    namespace export deck analyse fit a_vt a_beta sigma_dvt load
    variable version 0.1
    variable devices {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    # Sizes W L in um (nf = 1): 0.5, 2 and 10 um^2.
    variable areas {{1 0.5} {2 1} {5 2}}
    variable pairs 100
    variable seed 1
    # Bias in strong inversion and saturation for all four devices,
    # magnitudes in V; source and body at 0 V. At |VGS| = 1.2 V pfet_01v8
    # (vth 0.91 to 1.04 V over the three sizes) sat in moderate inversion,
    # gm/id about 6 /V; at 1.5 V its overdrive is about 0.5 V, and 1.2 V of
    # |VDS| keeps nfet_01v8 (overdrive about 0.9 V) saturated.
    variable vgs 1.5
    variable vds 1.2
    variable temp 27
    variable corner tt
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable columns {device w_um l_um pairs sigma_dvt_mV sigma_dbeta_pct mean_id_uA mean_gm_id_per_V
        A_vt_mVum A_beta_pctum resid_vt_pct resid_beta_pct corr_dbeta_dvt}
}

proc ::sucsize::mismatch::Fail {code msg} {
    return -code error -errorcode [list SUCSIZE MISMATCH $code] $msg
}

proc ::sucsize::mismatch::default_file {} {
    variable root
    file join $root build tables mismatch.tsv
}

proc ::sucsize::mismatch::polarity {device} {
    variable devices
    if {$device ni $devices} { Fail device "unknown device \"$device\"; expected one of $devices" }
    expr {[string match p* $device] ? -1 : 1}
}

# Instance name of side SIDE (a or b) of pair P.
proc ::sucsize::mismatch::instance {p side} { return "xp${p}_$side" }

proc ::sucsize::mismatch::vector {device p side q} {
    return "@m.[instance $p $side].msky130_fd_pr__$device\[$q\]"
}

# The seed of DEVICE at size index K from the base seed: each deck draws
# its own numbers (with one seed for all, every size would see the same
# draws and the three sigmas would share one sampling error), and a deck's
# seed does not depend on which devices a run asks for.
proc ::sucsize::mismatch::seed_for {base device k} {
    variable devices
    variable areas
    expr {$base + [llength $areas] * [lsearch -exact $devices $device] + $k}
}

proc ::sucsize::mismatch::check_counts {pairs areas} {
    if {![string is integer -strict $pairs] || $pairs < 2} {
        Fail usage "pairs \"$pairs\" must be an integer of 2 or more (a sigma needs two pairs)"
    }
    if {![llength $areas]} { Fail usage "no sizes" }
    foreach a $areas {
        if {[llength $a] != 2} { Fail usage "size \"$a\" is not W L" }
        foreach v $a {
            if {![string is double -strict $v] || $v <= 0} { Fail usage "size \"$a\" holds \"$v\", not a positive number of um" }
        }
    }
}

# The deck of DEVICE: PAIRS pairs of size SIZE {W L} (um), mismatch on,
# seed SEED, one .op, every instance's vth, id and gm written to RAW.
proc ::sucsize::mismatch::deck {device pairs size seed raw {kit sky130A}} {
    variable vgs
    variable vds
    variable temp
    variable corner
    set pol [polarity $device]
    check_counts $pairs [list $size]
    if {![string is integer -strict $seed] || $seed < 1} { Fail usage "seed \"$seed\" is not a positive integer" }
    lassign $size w l
    set lines [list "* sucsize characterise -mismatch: sky130_fd_pr__$device, $pairs pairs of W/L $w/$l um, seed $seed"]
    # The seed is an option read before the netlist's AGAUSS calls are made.
    lappend lines ".option seed=$seed"
    lappend lines {*}[::sucsize::ngspice::model_lines $corner -mismatch 1 -kit $kit]
    lappend lines ".temp $temp"
    lappend lines "vg g 0 [expr {$pol * $vgs}]" "vd d 0 [expr {$pol * $vds}]"
    set saves {}
    for {set p 0} {$p < $pairs} {incr p} {
        foreach side {a b} {
            lappend lines "[instance $p $side] d g 0 0 sky130_fd_pr__$device w=$w l=$l nf=1"
            foreach q {vth id gm} { lappend saves [vector $device $p $side $q] }
        }
    }
    lappend lines .control "set filetype=binary"
    # ngspice's save takes a limited number of names a line.
    for {set i 0} {$i < [llength $saves]} {incr i 60} {
        lappend lines "save [join [lrange $saves $i [expr {$i + 59}]]]"
    }
    lappend lines op "write $raw" .endc .end
    return "[join $lines \n]\n"
}

proc ::sucsize::mismatch::Seq {n} {
    set l {}
    for {set i 0} {$i < $n} {incr i} { lappend l $i }
    return $l
}

# Sample standard deviation (n - 1) of XS.
proc ::sucsize::mismatch::stdev {xs} {
    set n [llength $xs]
    if {$n < 2} { Fail count "a sigma needs two values or more, got $n" }
    set m [expr {[::tcl::mathop::+ {*}$xs] / double($n)}]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
    expr {sqrt($s / ($n - 1))}
}

# Correlation coefficient of XS and YS; an error when either does not vary.
proc ::sucsize::mismatch::corr {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} { Fail count "a correlation needs two pairs or more of values, got $n and [llength $ys]" }
    set mx [expr {[::tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[::tcl::mathop::+ {*}$ys] / double($n)}]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set syy [expr {$syy + ($y - $my) ** 2}]
    }
    if {$sxx == 0 || $syy == 0} { Fail count "a correlation of values that do not vary" }
    expr {$sxy / sqrt($sxx * $syy)}
}

# Reads the raw file of one deck (DEVICE, PAIRS pairs of SIZE) and returns
# a dict {w W l L pairs N sigma_dvt_mV S sigma_dbeta_pct S mean_id_uA I
# mean_gm_id_per_V G corr_dbeta_dvt R dvt_mV {..} dbeta_pct {..}}. Errors when the file
# holds another number of instances, lacks one, a device is off, or a
# threshold has the wrong sign.
proc ::sucsize::mismatch::analyse {device pairs size raw} {
    set pol [polarity $device]
    check_counts $pairs [list $size]
    lassign $size w l
    set plots [::sucsize::ngspice::read_raw $raw]
    if {[llength $plots] != 1} { Fail raw "raw file $raw holds [llength $plots] plots, not one .op" }
    set plot [lindex $plots 0]
    if {[dict get $plot npoints] != 1} { Fail raw "raw file $raw holds [dict get $plot npoints] points, not one .op" }
    set vars [dict get $plot vars]
    binary scan [dict get $plot data] q* row
    set col {}
    foreach v $vars i [Seq [llength $vars]] { dict set col $v $i }
    # Every instance of the deck, and no more: a deck of another pair count
    # is refused here.
    set want [expr {3 * 2 * $pairs}]
    set have [llength [lsearch -all -glob $vars "*@m.xp*"]]
    if {$have != $want} { Fail count "raw file $raw holds $have instance vectors, $pairs pairs ask $want" }
    set dvt {}
    set dbeta {}
    set ids {}
    set gmid {}
    for {set p 0} {$p < $pairs} {incr p} {
        foreach side {a b} {
            foreach q {vth id gm} {
                # ngspice names a saved current i(...) and a voltage v(...).
                set name [vector $device $p $side $q]
                set found {}
                foreach n [list $name "i($name)" "v($name)"] {
                    if {[dict exists $col $n]} { set found $n }
                }
                if {$found eq ""} { Fail raw "raw file $raw lacks $name" }
                set val($side,$q) [lindex $row [dict get $col $found]]
            }
            # BSIM4 in ngspice gives vth in the n-type sense for both types
            # (pfet_01v8 1/0.5 um at tt, 27 C: +0.91 V), so every device here has
            # vth > 0; a negative one means another device or model.
            if {$val($side,vth) <= 0} {
                Fail sign "[instance $p $side]: vth $val($side,vth) V is not above 0 V (ngspice gives it in the n-type sense for $device too)"
            }
            # id too is in the n-type sense (pfet_01v8: +6 uA at -1.2 V).
            if {$val($side,id) <= 0 || $val($side,gm) <= 0} {
                Fail bias "[instance $p $side]: id $val($side,id) A, gm $val($side,gm) S: the device is not on"
            }
        }
        set ia [expr {abs($val(a,id))}]
        set ib [expr {abs($val(b,id))}]
        set id [expr {($ia + $ib) / 2.0}]
        set gm [expr {($val(a,gm) + $val(b,gm)) / 2.0}]
        set d [expr {$val(a,vth) - $val(b,vth)}]
        lappend dvt [expr {1e3 * $d}]
        lappend dbeta [expr {100.0 * (($ia - $ib) / $id + $gm / $id * $d)}]
        lappend ids $id
        lappend gmid [expr {$gm / $id}]
    }
    dict create w $w l $l pairs $pairs \
        sigma_dvt_mV [stdev $dvt] sigma_dbeta_pct [stdev $dbeta] corr_dbeta_dvt [corr $dbeta $dvt] \
        mean_id_uA [expr {1e6 * [::tcl::mathop::+ {*}$ids] / $pairs}] \
        mean_gm_id_per_V [expr {[::tcl::mathop::+ {*}$gmid] / $pairs}] \
        dvt_mV $dvt dbeta_pct $dbeta
}

# Fits sigma = A / sqrt(W L) to the points {W L sigma}: least squares on the
# relative residuals, so that each size counts alike (each sigma from N
# pairs has the same relative spread, about 1 / sqrt(2 (N - 1))). Returns
# {A {resid_pct ...}}, resid = (A / sqrt(W L) - sigma) / sigma per point.
proc ::sucsize::mismatch::fit {points} {
    if {[llength $points] < 2} { Fail fit "a fit needs two sizes or more, got [llength $points]" }
    set num 0.0
    set den 0.0
    foreach pt $points {
        lassign $pt w l s
        if {![string is double -strict $s] || $s <= 0} { Fail fit "sigma \"$s\" at $w/$l um is not above zero" }
        set u [expr {1.0 / sqrt($w * $l) / $s}]
        set num [expr {$num + $u}]
        set den [expr {$den + $u * $u}]
    }
    set a [expr {$num / $den}]
    set res [lmap pt $points {
        lassign $pt w l s
        expr {100.0 * ($a / sqrt($w * $l) - $s) / $s}
    }]
    list $a $res
}

# Command line: sucsize characterise -mismatch [options]
#   -out DIR      tables root (default build/tables): writes DIR/mismatch.tsv
#   -pairs N      pairs of each size (default 100)
#   -seed N       base seed (default 1); deck K of device D uses seed_for
#   -devices L    devices (default all four)
#   -jobs N       ngspice processes at once (default: nproc)
#   -run DIR      run folders (default OUT/run)
#   -kit K        the kit (default sky130A)
# Returns the number of decks that failed; the table is written only when
# none did.
proc ::sucsize::mismatch::main {argv} {
    variable devices
    variable pairs
    variable seed
    variable areas
    variable root
    set o [dict create -out [file join $root build tables] -pairs $pairs -seed $seed \
        -devices $devices -jobs {} -run {} -kit sky130A]
    if {[llength $argv] % 2} { Fail usage "characterise -mismatch: option [lindex $argv end] has no value" }
    foreach {k v} $argv {
        if {![dict exists $o $k]} { Fail usage "characterise -mismatch: unknown option \"$k\"; expected [join [dict keys $o] {, }]" }
        dict set o $k $v
    }
    set npairs [dict get $o -pairs]
    check_counts $npairs $areas
    set base [dict get $o -seed]
    if {![string is integer -strict $base] || $base < 1} { Fail usage "seed \"$base\" is not a positive integer" }
    if {![llength [dict get $o -devices]]} { Fail usage "characterise -mismatch: no devices" }
    foreach d [dict get $o -devices] { polarity $d }
    set kit [dict get $o -kit]
    set out [file normalize [dict get $o -out]]
    set file [file join $out mismatch.tsv]
    set rundir [dict get $o -run]
    if {$rundir eq ""} { set rundir [file join $out run] }
    set rundir [file normalize $rundir]
    set jobs [dict get $o -jobs]
    if {$jobs eq ""} { set jobs [::sucsize::ngspice::cores] }
    ::sucsize::ngspice::model_lines tt -mismatch 1 -kit $kit
    file delete -force $file
    set plan {}
    foreach d [dict get $o -devices] {
        foreach size $areas k [Seq [llength $areas]] {
            set run [file join $rundir mismatch_${d}_[join $size x]]
            set raw [file join $run pairs.raw]
            file mkdir $run
            file delete -force $raw [file join $run job.log]
            set sd [seed_for $base $d $k]
            set cmd [::sucsize::ngspice::prepare $run [deck $d $npairs $size $sd $raw $kit]]
            lappend plan [dict create device $d size $size seed $sd dir $run raw $raw argv $cmd]
        }
    }
    set t0 [clock milliseconds]
    set results [::sucsize::ngspice::pool $plan $jobs]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set failed {}
    set core 0.0
    set got {}
    foreach p $plan r $results {
        set d [dict get $p device]
        set run [dict get $p dir]
        if {[catch {
            set t [::sucsize::ngspice::finished $r]
            set s [analyse $d $npairs [dict get $p size] [dict get $p raw]]
        } msg]} {
            lappend failed "$d [join [dict get $p size] /] um: $msg (run folder $run)"
            continue
        }
        file delete -force [dict get $p raw]
        set c [expr {[lindex $t 1] + [lindex $t 2]}]
        set core [expr {$core + $c}]
        dict set s seed [dict get $p seed]
        dict set s core_s $c
        dict lappend got $d $s
    }
    set rows {}
    dict for {d sizes} $got {
        if {[llength $sizes] != [llength $areas]} continue
        lassign [fit [lmap s $sizes { list [dict get $s w] [dict get $s l] [dict get $s sigma_dvt_mV] }]] avt rvt
        lassign [fit [lmap s $sizes { list [dict get $s w] [dict get $s l] [dict get $s sigma_dbeta_pct] }]] ab rb
        puts "mismatch $d: $npairs pairs a size, one ngspice process a size"
        puts [format "  %-6s %-6s %-6s %-6s %-8s %-13s %-16s %-10s %-8s %-11s %-13s %s" w_um l_um pairs seed core_s \
            sigma_dVT_mV "sigma_dbeta_%" id_uA gm/id "resid_vt_%" "resid_beta_%" corr(dbeta,dVT)]
        foreach s $sizes x $rvt y $rb {
            puts [format "  %-6s %-6s %-6d %-6d %-8.2f %-13.3f %-16.4f %-10.2f %-8.3f %-+11.1f %-+13.1f %+.4f" \
                [dict get $s w] [dict get $s l] [dict get $s pairs] [dict get $s seed] [dict get $s core_s] \
                [dict get $s sigma_dvt_mV] [dict get $s sigma_dbeta_pct] \
                [dict get $s mean_id_uA] [dict get $s mean_gm_id_per_V] $x $y [dict get $s corr_dbeta_dvt]]
            lappend rows [list $d [dict get $s w] [dict get $s l] [dict get $s pairs] [dict get $s sigma_dvt_mV] \
                [dict get $s sigma_dbeta_pct] [dict get $s mean_id_uA] [dict get $s mean_gm_id_per_V] \
                $avt $ab $x $y [dict get $s corr_dbeta_dvt]]
        }
        puts [format "  fit: A_VT %.3f mV um, A_beta %.4f %% um (sigma of a pair's difference = A / sqrt(W L))" $avt $ab]
    }
    puts [format "mismatch decks %d, processes %d, %d at once; core-s %.2f, wall-s %.2f" \
        [llength $plan] [llength $plan] $jobs $core $wall]
    foreach f $failed { puts "FAILED: mismatch $f" }
    if {[llength $failed]} {
        puts "no mismatch table written: [llength $failed] of [llength $plan] decks failed"
        return [llength $failed]
    }
    write $file $rows $npairs $base $kit
    puts "wrote $file"
    return 0
}

# Writes the table (whole, or not at all: beside its place, then renamed).
proc ::sucsize::mismatch::write {file rows pairs seed kit} {
    variable version
    variable columns
    variable vgs
    variable vds
    variable temp
    variable corner
    variable areas
    file mkdir [file dirname $file]
    set fh [open $file.part[pid] w]
    foreach h [list "sucsize mismatch table 1" \
        "generator: sucsize characterise -mismatch (mismatch.tcl $version, source commit [::sucsize::table::source_commit]); do not edit" \
        "kit: $kit" "models: [::sucsize::ngspice::model_dir $kit]" "corner: $corner" "temp_C: $temp" \
        "bias: |VGS| $vgs V, |VDS| $vds V, source and body at 0 V" \
        "sizes_um: $areas" "pairs: $pairs" "seed: $seed (base; deck K of device D: base + [llength $areas] D + K, D and K from 0 in the orders $::sucsize::mismatch::devices and sizes_um)" \
        "method: one ngspice process a device and size, model_lines $corner -mismatch 1, one .op; dVT = vth_a - vth_b (ngspice gives vth > 0 for both types), dbeta/beta = d|id|/|id| + gm/|id| dVT; sigma over the pairs (n - 1)" \
        "fit: sigma = A / sqrt(W L) through the sizes, least squares on relative residuals; resid = (fit - measured) / measured" \
        "note: the kit's continuous models draw mismatch in delvto only (their mulu0 term is a comment), so dbeta/beta here is what the threshold draw does to the current beyond gm/id dVT (BSIM4 mobmod 0 takes the vertical field from Vgsteff + 2 Vth); corr_dbeta_dvt near +-1 shows it follows dVT and is not a draw of its own" \
        "units: w_um um, l_um um, sigma_dvt_mV mV, sigma_dbeta_pct %, mean_id_uA uA, mean_gm_id_per_V 1/V, A_vt_mVum mV um, A_beta_pctum % um, resid %, corr_dbeta_dvt 1"] {
        puts $fh "# $h"
    }
    puts $fh [join $columns \t]
    foreach r $rows {
        puts $fh [join [lmap v $r { expr {[string is double -strict $v] && ![string is integer -strict $v] ? [format %.6g $v] : $v} }] \t]
    }
    close $fh
    file rename -force $file.part[pid] $file
    return $file
}

# Reads a mismatch table: a dict device -> {A_vt_mVum A A_beta_pctum B
# sizes {{w W l L pairs N sigma_dvt_mV S sigma_dbeta_pct S ...} ...}}.
# Refuses a missing, empty, cut or garbled file.
proc ::sucsize::mismatch::load {{file {}}} {
    variable columns
    if {$file eq ""} { set file [default_file] }
    if {[catch {open $file} fh]} { Fail table "mismatch table $file cannot be read (made by sucsize characterise -mismatch)" }
    set text [::read $fh]
    close $fh
    if {[catch {::sucsize::table::text_header $text "# sucsize mismatch table 1" "mismatch table $file"} got]} {
        Fail table $got
    }
    lassign $got header lines
    set k 0
    foreach key {generator kit corner temp_C pairs seed} {
        if {![dict exists $header $key]} { Fail table "mismatch table $file: header has no \"$key\" line" }
    }
    if {[lindex $lines $k] ne [join $columns \t]} {
        Fail table "mismatch table $file: column line \"[string range [lindex $lines $k] 0 60]\" is not \"[join $columns { }]\""
    }
    set out {}
    foreach line [lrange $lines [expr {$k + 1}] end] {
        set f [split $line \t]
        if {[llength $f] != [llength $columns]} {
            Fail table "mismatch table $file: row \"[string range $line 0 60]\" has [llength $f] fields, not [llength $columns]"
        }
        set row {}
        foreach c $columns v $f { dict set row $c $v }
        set d [dict get $row device]
        polarity $d
        foreach c [lrange $columns 1 end] {
            if {![string is double -strict [dict get $row $c]]} {
                Fail table "mismatch table $file: $c of $d is \"[dict get $row $c]\", not a number"
            }
        }
        if {[dict get $row pairs] != [dict get $header pairs]} {
            Fail table "mismatch table $file: a $d row has [dict get $row pairs] pairs, the header says [dict get $header pairs]"
        }
        if {[dict exists $out $d]} {
            foreach c {A_vt_mVum A_beta_pctum} {
                if {[dict get $out $d $c] != [dict get $row $c]} { Fail table "mismatch table $file: $d rows give two values of $c" }
            }
        } else {
            dict set out $d [dict create A_vt_mVum [dict get $row A_vt_mVum] A_beta_pctum [dict get $row A_beta_pctum] sizes {}]
        }
        dict with out $d { lappend sizes [dict remove $row device A_vt_mVum A_beta_pctum] }
    }
    if {![dict size $out]} { Fail table "mismatch table $file holds no rows" }
    return $out
}

proc ::sucsize::mismatch::Entry {device file} {
    set t [load $file]
    if {![dict exists $t $device]} {
        Fail device "mismatch table [expr {$file eq {} ? [default_file] : $file}] has no $device; it has [join [dict keys $t] {, }]"
    }
    dict get $t $device
}

# A_VT (mV um) and A_beta (% um) of DEVICE: the sigma of a pair's
# difference is A / sqrt(W L).
proc ::sucsize::mismatch::a_vt {device {file {}}} { dict get [Entry $device $file] A_vt_mVum }
proc ::sucsize::mismatch::a_beta {device {file {}}} { dict get [Entry $device $file] A_beta_pctum }

# sigma (V) of the threshold difference of a pair of DEVICE, W x L um each.
proc ::sucsize::mismatch::sigma_dvt {device w l {file {}}} {
    foreach v [list $w $l] {
        if {![string is double -strict $v] || $v <= 0} { Fail usage "sigma_dvt: \"$v\" is not a positive number of um" }
    }
    expr {1e-3 * [a_vt $device $file] / sqrt($w * $l)}
}
