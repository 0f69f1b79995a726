# Tests of the mismatch coefficients (A_VT, A_beta)
# Runs the full characterisation once with the command line (12 ngspice
# processes of 100 pairs, two at once, about 28 core-s), compares each sigma
# and each fitted A_VT with a hand calculation from the kit's own mismatch
# formula, checks the geometry scaling exactly on small decks that share a
# seed, and checks the refusals (pair counts, signs, garbled tables, kit
# nokit, a failed ngspice run) on synthetic raw files and fake tools.
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
set M ::sucsize::mismatch

proc near {got want rel} { expr {abs($got - $want) <= $rel * abs($want)} }
proc cli {args} {
    set code [catch {exec [file join $::root bin sucsize] {*}$args 2>@1} out opts]
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $code $out
}
proc err {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return "no error: $msg"
}
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f text} { set fh [open $f w]; puts -nonewline $fh $text; close $fh }

set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sucsize-mismatch-test-[pid]]
file delete -force $tmp
file mkdir $tmp

# ---- the full characterisation, as a user runs it
set full [file join $tmp full]
set built [cli characterise -mismatch -out $full -jobs 2]
puts "characterise -mismatch: exit [lindex $built 0]"
puts [lindex $built 1]
set table {}
catch { set table [${M}::load [file join $full mismatch.tsv]] }

test cli-1 {characterise -mismatch: 12 processes of 100 pairs, a table of 4 devices x 3 sizes} -body {
    lassign $built code text
    list $code [regexp {mismatch decks 12, processes 12, 2 at once} $text] [lsort [dict keys $table]] \
        [lmap d [lsort [dict keys $table]] { lmap s [dict get $table $d sizes] { dict get $s pairs } }]
} -result {0 1 {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {{100 100 100} {100 100 100} {100 100 100} {100 100 100}}}

# ---- hand calculation from the kit's formula (models_fet, models_global).
# A device's threshold draw is sw_mm_vth0_<device> x AGAUSS(0,1,1) /
# sqrt(l w mult) (mult = 1, mismatch_factor = 1, l and w in um), times, for
# nfet_01v8 only, G = (0.008*8/l+0.992)(0.035*7/w+0.965)(0.001*56/(w l)+0.999).
# A pair's difference has sqrt(2) times one device's sigma:
#   sigma_dVT = sqrt(2) sw_mm G / sqrt(W L)
# sw_mm (V um): nfet_01v8 3.356e-3, nfet_01v8_lvt 5.456e-3, pfet_01v8
# 5.856e-3, pfet_01v8_lvt 1.089e-2; sqrt(2) sw_mm = 4.74610, 7.71595,
# 8.28163, 15.4008 mV um.
# nfet_01v8 G: 1/0.5 um 1.120 x 1.210 x 1.1110 = 1.505627; 2/1 um 1.056 x
# 1.0875 x 1.0270 = 1.179407; 5/2 um 1.024 x 1.014 x 1.0046 = 1.043112.
#   nfet_01v8:     1/0.5 4.74610 x 1.505627 / 0.707107 = 10.1058 mV,
#                  2/1   4.74610 x 1.179407 / 1.414214 = 3.95809 mV,
#                  5/2   4.74610 x 1.043112 / 3.162278 = 1.56555 mV
#   nfet_01v8_lvt: 10.9120, 5.45600, 2.44000 mV
#   pfet_01v8:     11.7120, 5.85600, 2.61888 mV
#   pfet_01v8_lvt: 21.7800, 10.8900, 4.87016 mV
# The fit of these through the three sizes (least squares on relative
# residuals, A = sum(1/A_i) / sum(1/A_i^2) with A_i = sigma_i sqrt(W L)):
#   nfet_01v8: A_i = 7.14586, 5.59758, 4.95072 -> 0.520581 / 0.0922992 = 5.6401 mV um;
#   the others have no geometry factor: A = sqrt(2) sw_mm.
# Spread of a sigma from N pairs: about 1 / sqrt(2 (N - 1)) = 7.1 % at 100
# pairs, 4.1 % for a fit over 300; the limits, 25 % a size and 15 % a fit,
# are 3.5 and 3.6 of those spreads, and a factor of sqrt(2) (41 %) or 2
# fails both.
set hand_sigma {
    nfet_01v8     {10.1058 3.95809 1.56555}
    nfet_01v8_lvt {10.9120 5.45600 2.44000}
    pfet_01v8     {11.7120 5.85600 2.61888}
    pfet_01v8_lvt {21.7800 10.8900 4.87016}
}
set hand_a {nfet_01v8 5.6401 nfet_01v8_lvt 7.71595 pfet_01v8 8.28163 pfet_01v8_lvt 15.4008}

test hand-0 {the hand calculation's constants are the kit's} -body {
    set glob [slurp [file join [::sucsize::ngspice::model_dir] models_global.spice]]
    set fet [slurp [file join [::sucsize::ngspice::model_dir] models_fet.spice]]
    set r {}
    foreach {d v} {nfet_01v8 3.356e-03 nfet_01v8_lvt 5.456e-03 pfet_01v8 5.856e-03 pfet_01v8_lvt 1.089e-02} {
        lappend r [regexp "sw_mm_vth0_sky130_fd_pr__$d = $v " $glob]
    }
    lappend r [string match {*swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)*} \
        [lindex [regexp -inline {\+ delvto = \{swx_vth\*\(0\.008[^\n]*} $fet] 0]]
    # The hand fit of nfet_01v8 from its three hand sigmas, through the product's fit
    lappend r [near [lindex [${M}::fit {{1 0.5 10.1058} {2 1 3.95809} {5 2 1.56555}}] 0] 5.6401 1e-4]
} -result {1 1 1 1 1 1}

test hand-1 {each sigma(dVT) within 25 % of the kit's formula (100 pairs a size)} -body {
    set r {}
    dict for {d hs} $hand_sigma {
        foreach s [dict get $table $d sizes] h $hs {
            set got [dict get $s sigma_dvt_mV]
            puts [format "hand-1: %-14s %s/%s um: sigma_dVT %.3f mV, hand %.3f mV, %+.1f %%" $d \
                [dict get $s w_um] [dict get $s l_um] $got $h [expr {100.0 * ($got - $h) / $h}]]
            lappend r [near $got $h 0.25]
        }
    }
    set r
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test hand-2 {each fitted A_VT within 15 % of the kit's formula} -body {
    set r {}
    dict for {d h} $hand_a {
        set got [${M}::a_vt $d [file join $full mismatch.tsv]]
        puts [format "hand-2: %-14s A_VT %.3f mV um, hand %.3f mV um, %+.1f %%; A_beta %.4f %% um" $d $got $h \
            [expr {100.0 * ($got - $h) / $h}] [${M}::a_beta $d [file join $full mismatch.tsv]]]
        lappend r [near $got $h 0.15]
    }
    set r
} -result {1 1 1 1}

# The models' dbeta/beta comes from the threshold draw (no mobility draw):
# in every deck it follows dVT, correlation magnitude above 0.99.
test beta-1 {dbeta/beta follows dVT in every deck: the models hold no beta draw of their own} -body {
    set r {}
    dict for {d e} $table {
        foreach s [dict get $e sizes] { lappend r [expr {abs([dict get $s corr_dbeta_dvt]) > 0.99}] }
    }
    set r
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

# ---- geometry scaling, exactly: two decks with one seed draw the same
# numbers, so each pair's dVT at 1/0.5 um over its dVT at 5/2 um is the
# formula's ratio of delvto draws, pair by pair:
#   nfet_01v8:     (1.505627 / 0.707107) / (1.043112 / 3.162278) = 2.129278 / 0.329861 = 6.45508
#   nfet_01v8_lvt: sqrt(10 / 0.5) = 4.47214
# times the ratio of the two sizes' slopes d(vth)/d(delvto): BSIM4's vth
# moves a little less than its delvto, more so at short L (read with
# `alter ... [delvto] = 10 mV` below: nfet_01v8_lvt 0.9951 V/V at 1/0.5 um,
# 0.9982 at 5/2 um, so 4.47214 x 0.99695 = 4.4585). A first version of this
# test took the slope as 1 and missed by 0.3 %; the slope now comes from a
# second simulation of its own, and the slope-1 comparison is kept as
# ratio-2 (within 1 %, and not within 0.1 %).
proc ratio_deck {device size} {
    set dir [file join $::tmp ratio_${device}_[join $size x]]
    set raw [file join $dir pairs.raw]
    ::sucsize::ngspice::run $dir [${::M}::deck $device 10 $size 7 $raw]
    dict get [${::M}::analyse $device 10 $size $raw] dvt_mV
}
# d(vth)/d(delvto) of DEVICE at each size of SIZES, mismatch off, at the
# characterisation's bias: vth before and after a 10 mV delvto.
proc delvto_slope {device sizes} {
    set pol [${::M}::polarity $device]
    set lines [list "* vth per delvto of sky130_fd_pr__$device" \
        {*}[::sucsize::ngspice::model_lines tt] ".temp 27" \
        "vg g 0 [expr {$pol * $::sucsize::mismatch::vgs}]" "vd d 0 [expr {$pol * $::sucsize::mismatch::vds}]"]
    set v {}
    foreach size $sizes k [lsearch -all $sizes *] {
        lassign $size w l
        lappend lines "xs$k d g 0 0 sky130_fd_pr__$device w=$w l=$l nf=1"
        lappend v "@m.xs$k.msky130_fd_pr__$device\[vth\]"
    }
    lappend lines .control op "print [join $v]"
    foreach n $v { lappend lines "alter [string map {{[vth]} {[delvto]}} $n] = 0.01" }
    lappend lines op "print [join $v]" .endc .end
    set dir [file join $::tmp slope_$device]
    ::sucsize::ngspice::run $dir "[join $lines \n]\n"
    set log [slurp [file join $dir run.log]]
    set num {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    lmap n $v {
        set vals [regexp -all -inline "[string map {[ \\[ ] \\] . \\.} $n] = ($num)" $log]
        if {[llength $vals] != 4} { error "no two values of $n in $dir/run.log" }
        expr {([lindex $vals 3] - [lindex $vals 1]) / 0.01}
    }
}
set slopes {}
foreach d {nfet_01v8 nfet_01v8_lvt} {
    if {[catch {dict set slopes $d [delvto_slope $d {{1 0.5} {5 2}}]} msg]} { dict set slopes $d $msg }
}
test slope-1 {vth moves with delvto at 0.99 to 1 V/V, less at the shorter L} -body {
    set r {}
    dict for {d s} $slopes {
        lassign $s short long
        puts [format "slope-1: %-14s d(vth)/d(delvto) %.5f at 1/0.5 um, %.5f at 5/2 um" $d $short $long]
        lappend r [expr {$short > 0.99 && $short < 1 && $long > 0.99 && $long < 1 && $short < $long}]
    }
    set r
} -result {1 1}

test ratio-1 {pair by pair, dVT(1/0.5) / dVT(5/2) is the formula's ratio times the slope ratio, within 0.1 %} -body {
    set r {}
    foreach {d formula} {nfet_01v8 6.45508 nfet_01v8_lvt 4.47214} {
        lassign [dict get $slopes $d] short long
        set want [expr {$formula * $short / $long}]
        set ok 1
        foreach a [ratio_deck $d {1 0.5}] b [ratio_deck $d {5 2}] {
            if {![near [expr {$a / $b}] $want 1e-3]} { set ok "pair ratio [expr {$a / $b}], want $want" }
        }
        lappend r $ok
    }
    set r
} -result {1 1}

test ratio-2 {the same ratio with slope 1 is within 1 %, not within 0.1 % (the slope is what is left)} -body {
    set r {}
    foreach {d formula} {nfet_01v8 6.45508 nfet_01v8_lvt 4.47214} {
        set a [lindex [ratio_deck $d {1 0.5}] 0]
        set b [lindex [ratio_deck $d {5 2}] 0]
        lappend r [near [expr {$a / $b}] $formula 0.01] [near [expr {$a / $b}] $formula 0.001]
    }
    set r
} -result {1 0 1 0}

# ---- synthetic raw files: counts and signs
# ngspice binary raw, one .op point: names as ngspice writes them.
proc make_raw {file names values} {
    set fh [open $file wb]
    puts -nonewline $fh "Title: synthetic\nDate: none\nPlotname: Operating Point\nFlags: real\n"
    puts -nonewline $fh "No. Variables: [llength $names]\nNo. Points: 1\nVariables:\n"
    set i 0
    foreach n $names { puts -nonewline $fh "\t$i\t$n\tvoltage\n"; incr i }
    puts -nonewline $fh "Binary:\n[binary format q* $values]"
    close $fh
}
# Three nfet_01v8 pairs, with the hand calculation: dVT = 1, -2, 4 mV (sigma 3 mV);
# id = 100 uA (1 +- r/2) with r = -10 dVT + e, e = +0.5, 0, -0.5 %;
# gm = 1 mS, so gm/id = 10 /V and dbeta/beta = r + 10 dVT = e
# (sigma 0.5 %; the sign the other way round would give sigma 7.3 %);
# corr(dbeta, dVT) = -1.5 / sqrt(18 x 0.5) = -0.5.
proc synthetic {file {pairs 3} {vth0 0.6} {id0 100e-6}} {
    set d {1e-3 -2e-3 4e-3 3e-3}
    set e {0.005 0 -0.005 0.001}
    set names {}
    set values {}
    for {set p 0} {$p < $pairs} {incr p} {
        set dp [lindex $d $p]
        set r [expr {-10 * $dp + [lindex $e $p]}]
        foreach side {a b} sg {1 -1} {
            set base "@m.xp${p}_$side.msky130_fd_pr__nfet_01v8"
            lappend names "v($base\[vth\])" "i($base\[id\])" "$base\[gm\]"
            lappend values [expr {$vth0 + $sg * $dp / 2}] [expr {$id0 * (1 + $sg * $r / 2)}] 1e-3
        }
    }
    make_raw $file $names $values
}
test analyse-1 {three synthetic pairs against the hand calculation} -body {
    set f [file join $tmp syn.raw]
    synthetic $f
    set s [${M}::analyse nfet_01v8 3 {1 0.5} $f]
    list [format %.6f [dict get $s sigma_dvt_mV]] [format %.6f [dict get $s sigma_dbeta_pct]] \
        [format %.6f [dict get $s corr_dbeta_dvt]] [format %.3f [dict get $s mean_gm_id_per_V]] \
        [lmap x [dict get $s dvt_mV] { format %.6f $x }]
} -result {3.000000 0.500000 -0.500000 10.000 {1.000000 -2.000000 4.000000}}

test count-1 {a raw file with one pair more or fewer than asked is refused} -body {
    set f [file join $tmp syn3.raw]
    synthetic $f 3
    set g [file join $tmp syn4.raw]
    synthetic $g 4
    list [err { ${M}::analyse nfet_01v8 2 {1 0.5} $f }] [err { ${M}::analyse nfet_01v8 3 {1 0.5} $g }]
} -result [list "raw file [file join $tmp syn3.raw] holds 18 instance vectors, 2 pairs ask 12" \
               "raw file [file join $tmp syn4.raw] holds 24 instance vectors, 3 pairs ask 18"]

test count-2 {fewer than two pairs, or a count that is not an integer, is refused} -body {
    list [err { ${M}::check_counts 1 {{1 0.5}} }] [err { ${M}::check_counts 10.5 {{1 0.5}} }] \
        [err { ${M}::check_counts 10 {{1 0}} }] [lindex [cli characterise -mismatch -out [file join $tmp c2] -pairs 1] 0]
} -result {{pairs "1" must be an integer of 2 or more (a sigma needs two pairs)} {pairs "10.5" must be an integer of 2 or more (a sigma needs two pairs)} {size "1 0" holds "0", not a positive number of um} 1}

test sign-1 {a threshold at or below 0 V, or a device that is off, is refused} -body {
    set f [file join $tmp neg.raw]
    synthetic $f 3 -0.6
    set g [file join $tmp off.raw]
    synthetic $g 3 0.6 0.0
    list [string match {xp0_a: vth -0.5995 V is not above 0 V*} [err { ${M}::analyse nfet_01v8 3 {1 0.5} $f }]] \
         [string match {xp0_a: id 0.0 A, gm 0.001 S: the device is not on} [err { ${M}::analyse nfet_01v8 3 {1 0.5} $g }]]
} -result {1 1}

test raw-1 {a missing or cut raw file, or one that lacks an instance, is refused} -body {
    set f [file join $tmp syn.raw]
    synthetic $f
    set cut [file join $tmp cut.raw]
    set t [slurp $f]
    set fh [open $f rb]; set bytes [read $fh]; close $fh
    set fh [open $cut wb]; puts -nonewline $fh [string range $bytes 0 end-8]; close $fh
    list [string match {cannot open raw file *} [err { ${M}::analyse nfet_01v8 3 {1 0.5} [file join $tmp none.raw] }]] \
         [string match {*data cut off*} [err { ${M}::analyse nfet_01v8 3 {1 0.5} $cut }]] \
         [string match {*lacks @m.xp0_a.msky130_fd_pr__pfet_01v8*} [err { ${M}::analyse pfet_01v8 3 {1 0.5} $f }]]
} -result {1 1 1}

# ---- statistics and the fit: hand cases, both orders
test stdev-1 {sample sigma of 1 2 3 4 is sqrt(5/3) = 1.290994; one value is refused} -body {
    list [format %.6f [${M}::stdev {1 2 3 4}]] [format %.6f [${M}::stdev {4 3 2 1}]] [err { ${M}::stdev {1} }]
} -result {1.290994 1.290994 {a sigma needs two values or more, got 1}}

test corr-1 {correlation of a rising and a falling line, and of a constant} -body {
    list [${M}::corr {1 2 3} {2 4 6}] [${M}::corr {1 2 3} {6 4 2}] [err { ${M}::corr {1 2 3} {5 5 5} }]
} -result {1.0 -1.0 {a correlation of values that do not vary}}

test fit-1 {exact Pelgrom data gives A back with zero residuals, in either order of the sizes} -body {
    # sigma = 5 mV um / sqrt(W L): 1/0.5 7.071068, 2/1 3.535534, 5/2 1.581139
    set pts {{1 0.5 7.0710678} {2 1 3.5355339} {5 2 1.5811388}}
    lassign [${M}::fit $pts] a res
    lassign [${M}::fit [lreverse $pts]] b res2
    list [format %.5f $a] [format %.5f $b] [lmap x $res { expr {abs($x) < 1e-5} }] [lmap x $res2 { expr {abs($x) < 1e-5} }]
} -result {5.00000 5.00000 {1 1 1} {1 1 1}}

test fit-2 {unequal points in both orders: the same A and each point keeps its residual} -body {
    # A_i = 4 and 6 mV um: A = (1/4 + 1/6) / (1/16 + 1/36) = 0.416667 / 0.0902778 = 4.615385;
    # residuals (4.615385 - 4) / 4 = +15.38 %, (4.615385 - 6) / 6 = -23.08 %
    lassign [${M}::fit {{1 1 4} {4 1 3}}] a r1
    lassign [${M}::fit {{4 1 3} {1 1 4}}] b r2
    list [format %.6f $a] [format %.6f $b] [lmap x $r1 { format %.2f $x }] [lmap x $r2 { format %.2f $x }]
} -result {4.615385 4.615385 {15.38 -23.08} {-23.08 15.38}}

test fit-3 {a zero sigma or a single size is refused} -body {
    list [err { ${M}::fit {{1 1 0} {2 1 3}} }] [err { ${M}::fit {{1 1 4}} }]
} -result {{sigma "0" at 1/1 um is not above zero} {a fit needs two sizes or more, got 1}}

test seed-1 {every deck has its own seed, and a deck's seed does not depend on the devices asked} -body {
    set seeds {}
    foreach d {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} { foreach k {0 1 2} { lappend seeds [${M}::seed_for 1 $d $k] } }
    list [llength [lsort -unique $seeds]] [${M}::seed_for 1 pfet_01v8 0] [${M}::seed_for 10 pfet_01v8 0]
} -result {12 7 16}

# ---- the table
test lookup-1 {sigma_dvt of a pair from A_VT: A / sqrt(W L)} -body {
    set a [${M}::a_vt nfet_01v8 [file join $full mismatch.tsv]]
    near [${M}::sigma_dvt nfet_01v8 2 1 [file join $full mismatch.tsv]] [expr {1e-3 * $a / sqrt(2)}] 1e-12
} -result 1

proc garble {name edit} {
    set f [file join $::tmp garble-$name.tsv]
    spit $f [apply [list text $edit] [slurp [file join $::full mismatch.tsv]]]
    err { ${::M}::load $f }
}
test file-1 {missing, empty, foreign, garbled and cut tables are refused} -body {
    list [string match {mismatch table * cannot be read*} [err { ${M}::load [file join $tmp none.tsv] }]] \
         [string match {mismatch table * is empty} [garble empty { return "" }]] \
         [string match {*first line "device*" is not "# sucsize mismatch table 1"} [garble magic { regsub {^(#[^\n]*\n)+} $text {} }]] \
         [string match {*sigma_dvt_mV of nfet_01v8 is "x*", not a number} [garble word { regsub {(\nnfet_01v8\t1\t0.5\t100\t)} $text {\1x} }]] \
         [string match {*has 12 fields, not 13} [garble fields { regsub {(\nnfet_01v8\t1\t0.5\t100)\t[^\t]+} $text {\1} }]] \
         [string match {*holds no rows} [garble cut { regsub {\ndevice\t.*$} $text "\ndevice\tw_um\tl_um\tpairs\tsigma_dvt_mV\tsigma_dbeta_pct\tmean_id_uA\tmean_gm_id_per_V\tA_vt_mVum\tA_beta_pctum\tresid_vt_pct\tresid_beta_pct\tcorr_dbeta_dvt\n" }]] \
         [string match {*unknown device "nokit_fet"*} [garble dev { regsub {\nnfet_01v8_lvt\t} $text "\nnokit_fet\t" }]] \
         [string match {*header has no "seed" line} [garble seed { regsub {# seed: [^\n]*\n} $text {} }]]
} -result {1 1 1 1 1 1 1 1}

test file-2 {a row with another pair count than the header, or two A values for one device, is refused} -body {
    list [string match {*a nfet_01v8 row has 99 pairs, the header says 100} [garble pairs { regsub {(\nnfet_01v8\t2\t1\t)100} $text {\199} }]] \
         [string match {*nfet_01v8 rows give two values of A_vt_mVum} [garble twoA {
             set l [split $text \n]
             set k [lsearch -glob $l "nfet_01v8\t5\t2\t*"]
             set f [split [lindex $l $k] \t]
             lset f 8 1.0
             join [lreplace $l $k $k [join $f \t]] \n }]] \
         [err { ${M}::a_vt nokit_fet [file join $full mismatch.tsv] }]
} -result [list 1 1 "mismatch table [file join $full mismatch.tsv] has no nokit_fet; it has nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt"]

# ---- the kit and failed runs
test kit-1 {characterise -mismatch -kit nokit fails before any run and writes no table} -body {
    set o [file join $tmp nokit]
    lassign [cli characterise -mismatch -out $o -kit nokit] code text
    list $code [string match {*unknown kit "nokit"*} $text] [file exists [file join $o mismatch.tsv]]
} -result {1 1 0}

proc fake_ngspice {dir body} {
    file mkdir $dir
    spit [file join $dir ngspice] "#!/bin/sh\n$body\n"
    file attributes [file join $dir ngspice] -permissions 0755
}
test fail-1 {a failed ngspice run leaves no table, not even the old one, and exits 1} -body {
    set o [file join $tmp fail]
    file mkdir $o
    file copy -force [file join $full mismatch.tsv] [file join $o mismatch.tsv]
    fake_ngspice [file join $tmp fake] {echo "fake ngspice: exits 1"; exit 1}
    set old $env(PATH)
    set env(PATH) "[file join $tmp fake]:$old"
    try {
        lassign [cli characterise -mismatch -out $o -pairs 2 -devices nfet_01v8 -jobs 2] code text
    } finally { set env(PATH) $old }
    list $code [regexp {no mismatch table written: 3 of 3 decks failed} $text] [file exists [file join $o mismatch.tsv]]
} -result {1 1 0}

test cli-2 {unknown device, unknown option and a seed below 1 are errors} -body {
    list [cli characterise -mismatch -out [file join $tmp u] -devices nokit_fet] \
         [lindex [cli characterise -mismatch -out [file join $tmp u] -area 1] 0] \
         [cli characterise -mismatch -out [file join $tmp u] -seed 0]
} -result {{1 {sucsize: characterise: unknown device "nokit_fet"; expected one of nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}} 1 {1 {sucsize: characterise: seed "0" is not a positive integer}}}

file delete -force $tmp
cleanupTests
