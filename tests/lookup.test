# Tests of the MOS table lookup
# On the committed slice (tests/cases/slice, made by the characteriser) and
# on small synthetic tables written here with table::write, whose values
# are known functions of the grid. Plan: architecture section 3.2; design
# review R1. No ngspice run and no build/tables here (lookup_midpoint.test
# has those).
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require sucsize 0.1
namespace import ::sucsize::lookup::*

set slice [file join $root tests cases slice]
set sliceFile [file join $slice nfet_01v8 tt_27.tbl]
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sucsize-lookup-test-[pid]]
file delete -force $tmp
file mkdir $tmp

proc near {got want {rel 1e-6}} {
    expr {abs($got - $want) <= $rel * abs($want)}
}
proc cli {args} {
    set code [catch {exec [file join $::root bin sucsize] {*}$args 2>@1} out opts]
    if {$code} {
        lassign [dict get $opts -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "exec: $out"}]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $code $out
}
# Stored value of the slice at axis values (not indices).
proc stored {q w l vsb vds vgs} {
    set t [::sucsize::table::read $::sliceFile]
    set idx {}
    foreach a {w l vsb vds vgs} v [list $w $l $vsb $vds $vgs] {
        set i [lsearch -exact -real [dict get $t "axis $a"] $v]
        if {$i < 0} { error "$v is not on the slice's $a axis" }
        dict set idx $a $i
    }
    ::sucsize::table::value $t $q $idx
}

# Synthetic tables. Grid: W 1, 2 um; L 0.5, 1 um; VSB 0, 0.4 V; VDS 0, 0.1,
# 0.2 V; VGS 0 to 0.3 V in 0.1 V. Values (k = 1 at tt, 0.8 at ss; T in C):
#   id  = k 1e-6 W / L exp(10 VGS - 2 VSB + 3 VDS) exp(0.5 (T - 27) / 98), 0 at VDS = 0
#   gm  = k 1e-5 W L^-0.5 exp(8 VGS - VSB + VDS) exp(0.5 (T - 27) / 98),  0 at VDS = 0
#   gds = k 1e-7 W^0.8 L^-2 exp(5 VGS + VSB - 4 VDS) exp(0.5 (T - 27) / 98)
#   vth = 0.5 + 0.01 W - 0.02 L + 0.1 VSB - 0.05 VDS + 0.001 VGS + 0.003 W L VSB
#         - 0.1 (T - 27) / 98, + 0.05 at ss
#   cgg_total = 1e-15 (W L + 0.4 W + 0.2 VGS W - 0.05 VDS L + 0.01 VSB)
#   the others multilinear too. id, gm and gds are products of powers of W
#   and L and exponentials of the voltages, so the lookup (logarithms, W and
#   L weights in log W and log L) meets them exactly off the grid where no
#   corner is 0; vth and the capacitances are multilinear, met exactly too.
# The layout differs from the characteriser's on purpose: the lookup must
# follow the strides the header gives.
set sgrid {w {1 2} l {0.5 1} vsb {0 0.4} vds {0 0.1 0.2} vgs {0 0.1 0.2 0.3}}
set squant {id gm gds gmb vth cgg cgg_total cgs cgd cdd}
proc truth {q w l vsb vds vgs {temp 27} {corner tt}} {
    set k [expr {$corner eq "ss" ? 0.8 : 1.0}]
    set tf [expr {exp(0.5 * ($temp - 27) / 98.0)}]
    switch -- $q {
        id  { expr {$vds == 0 ? 0.0 : $k * 1e-6 * $w / $l * exp(10 * $vgs - 2 * $vsb + 3 * $vds) * $tf} }
        gm  { expr {$vds == 0 ? 0.0 : $k * 1e-5 * $w * $l ** -0.5 * exp(8 * $vgs - $vsb + $vds) * $tf} }
        gds { expr {$k * 1e-7 * $w ** 0.8 * $l ** -2 * exp(5 * $vgs + $vsb - 4 * $vds) * $tf} }
        gmb { expr {1e-6 * (1 + $w + $vgs + $vds + $vsb + $l)} }
        vth { expr {0.5 + 0.01 * $w - 0.02 * $l + 0.1 * $vsb - 0.05 * $vds + 0.001 * $vgs
                    + 0.003 * $w * $l * $vsb - 0.1 * ($temp - 27) / 98.0 + ($corner eq "ss" ? 0.05 : 0)} }
        cgg { expr {1e-15 * ($w * $l + 0.2 * $vgs * $w - 0.05 * $vds * $l + 0.01 * $vsb)} }
        cgg_total { expr {1e-15 * ($w * $l + 0.4 * $w + 0.2 * $vgs * $w - 0.05 * $vds * $l + 0.01 * $vsb)} }
        cgs { expr {-0.5e-15 * $w * $l * (1 + $vgs)} }
        cgd { expr {0.1e-15 * $w * (1 + $vds)} }
        cdd { expr {0.2e-15 * $w * (1 + $vsb)} }
    }
}
proc synth {dir device corner temp {kit sky130A}} {
    set layout {w vgs l quantity vds vsb}
    set g $::sgrid
    set vals {}
    foreach w [dict get $g w] { foreach vgs [dict get $g vgs] { foreach l [dict get $g l] {
        foreach q $::squant { foreach vds [dict get $g vds] { foreach vsb [dict get $g vsb] {
            lappend vals [truth $q $w $l $vsb $vds $vgs $temp $corner]
        }}}
    }}}
    set header [dict create kit $kit device $device corner $corner temp $temp \
        generator "tests/lookup.test synth" axes {w l vsb vds vgs} layout $layout \
        quantities $::squant units {id A gm S gds S gmb S vth V cgg F cgg_total F cgs F cgd F cdd F}]
    foreach a {w l vsb vds vgs} { dict set header "axis $a" [dict get $g $a] }
    ::sucsize::table::write [::sucsize::lookup::table_file $dir $device $corner $temp] \
        $header [binary format r* $vals]
}
set syn [file join $tmp syn]
foreach dev {nfet_01v8 pfet_01v8} {
    foreach temp {-40 27 125} { synth $syn $dev tt $temp }
    synth $syn $dev ss 27
}
set Y [list -tables $syn -corner tt -temp 27]
set S [list -tables $slice -corner tt -temp 27]

# ---- exact grid values

test grid-1 {slice: every stored quantity at grid points is the stored value} -body {
    set bad {}
    foreach p {{1 0.35 0 0.9 0.8} {2 0.5 0.2 0.01 0.3} {1 0.5 0.2 1.8 1.8} {2 0.35 0 0.05 0.025}} {
        lassign $p w l vsb vds vgs
        foreach q {id gm gds gmb vth cgg cgg_total cgs cgd cdd} {
            set got [lookup nfet_01v8 $q {*}$S -w $w -L $l -vsb $vsb -vds $vds -vgs $vgs]
            set want [stored $q $w $l $vsb $vds $vgs]
            if {![near $got $want 1e-12]} { lappend bad "$q at $p: $got, stored $want" }
        }
    }
    set bad
} -result {}

test grid-2 {slice: derived quantities at a grid point from the stored values} -body {
    set at {-w 2 -L 0.35 -vsb 0 -vds 0.9 -vgs 0.7}
    set gm [stored gm 2 0.35 0 0.9 0.7]
    set id [stored id 2 0.35 0 0.9 0.7]
    set gds [stored gds 2 0.35 0 0.9 0.7]
    set cgt [stored cgg_total 2 0.35 0 0.9 0.7]
    list [near [lookup nfet_01v8 gmid {*}$S {*}$at] [expr {$gm / $id}] 1e-12] \
         [near [lookup nfet_01v8 gmgds {*}$S {*}$at] [expr {$gm / $gds}] 1e-12] \
         [near [lookup nfet_01v8 idw {*}$S {*}$at] [expr {$id / 2.0}] 1e-12] \
         [near [lookup nfet_01v8 cggw {*}$S {*}$at] [expr {$cgt / 2.0}] 1e-12] \
         [near [lookup nfet_01v8 ft {*}$S {*}$at] [expr {$gm / (2 * 3.14159265358979 * $cgt)}] 1e-9]
} -result {1 1 1 1 1}

test grid-3 {synthetic: a grid point in an unusual layout gives the stored value} -body {
    lmap q {id gm gds vth cgg_total cdd} {
        near [lookup nfet_01v8 $q {*}$Y -w 2 -L 0.5 -vsb 0.4 -vds 0.1 -vgs 0.2] [truth $q 2 0.5 0.4 0.1 0.2] 1e-6
    }
} -result {1 1 1 1 1 1}

# ---- midpoints

# Hand calculation from the function (W 1.5, L 0.75, VSB 0.2, VDS 0.15, VGS 0.25 V):
#   id  = 1e-6 x 1.5 / 0.75 x exp(2.5 - 0.4 + 0.45) = 2e-6 x exp(2.55) = 2.5614208e-5 A
#   gm  = 1e-5 x 1.5 / sqrt(0.75) x exp(2 - 0.2 + 0.15)                = 1.2174044e-4 S
#   gds = 1e-7 x 1.5^0.8 / 0.75^2 x exp(1.25 + 0.2 - 0.6)             = 5.753085e-7 S
#   vth = 0.5 + 0.015 - 0.015 + 0.02 - 0.0075 + 0.00025 + 0.000675   = 0.513425 V
#   cgg_total = 1e-15 (1.125 + 0.6 + 0.075 - 0.005625 + 0.002)        = 1.796375e-15 F
#   gm/ID = 4.7528482 1/V; fT = gm / (2 pi cgg_total)                 = 1.078594e10 Hz
test mid-1 {synthetic: midpoint in every axis against the hand calculation} -body {
    set at {-w 1.5 -L 0.75 -vsb 0.2 -vds 0.15 -vgs 0.25}
    lmap {q want} {id 2.5614208e-5 gm 1.2174044e-4 gds 5.753085e-7 vth 0.513425
                   cgg_total 1.796375e-15 gmid 4.7528482 ft 1.078594e10} {
        list $q [near [lookup nfet_01v8 $q {*}$Y {*}$at] $want 1e-6]
    }
} -result {{id 1} {gm 1} {gds 1} {vth 1} {cgg_total 1} {gmid 1} {ft 1}}

# A cell that touches VDS = 0 holds id = 0 at half its corners: id is blended
# linearly (W, L weights linear too). At the cell's centre every weight is
# 1/2, so id = 1/2 x (mean of the 16 corners at VDS = 0.1 V) + 1/2 x 0:
#   mean over W {1 2}, L {0.5 1}, VSB {0 0.4}, VGS {0.2 0.3} of
#   1e-6 W / L exp(10 VGS - 2 VSB + 0.3)  -> id = 1.511747e-5 A
test mid-2 {synthetic: cell at VDS = 0 blended linearly, against the calculation above} -body {
    near [lookup nfet_01v8 id {*}$Y -w 1.5 -L 0.75 -vsb 0.2 -vds 0.05 -vgs 0.25] 1.511747e-5 1e-6
} -result 1

test mid-3 {synthetic: off-centre point, against the function} -body {
    set bad {}
    foreach q {id gm gds vth cgg cgs cgd cdd gmb} {
        set got [lookup nfet_01v8 $q {*}$Y -w 1.2 -L 0.9 -vsb 0.05 -vds 0.17 -vgs 0.03]
        set want [truth $q 1.2 0.9 0.05 0.17 0.03]
        if {![near $got $want 1e-6]} { lappend bad "$q $got, function $want" }
    }
    set bad
} -result {}

# Slice, eight neighbours: W 1 and L 0.35 on the grid; VSB 0.1 (0..0.2),
# VDS 0.45 (0.3..0.6), VGS 0.8125 (0.8..0.825) at their cells' centres, so
# each neighbour weighs 1/8: gm is the geometric mean of the eight stored
# values, cgg_total their arithmetic mean.
test mid-4 {slice: midpoint against the mean of its eight stored neighbours, computed in the test} -body {
    set lg 0.0
    set c 0.0
    foreach vsb {0 0.2} { foreach vds {0.3 0.6} { foreach vgs {0.8 0.825} {
        set lg [expr {$lg + log([stored gm 1 0.35 $vsb $vds $vgs]) / 8}]
        set c [expr {$c + [stored cgg_total 1 0.35 $vsb $vds $vgs] / 8}]
    }}}
    set at {-w 1 -L 0.35 -vsb 0.1 -vds 0.45 -vgs 0.8125}
    list [near [lookup nfet_01v8 gm {*}$S {*}$at] [expr {exp($lg)}] 1e-9] \
         [near [lookup nfet_01v8 cgg_total {*}$S {*}$at] $c 1e-9]
} -result {1 1}

# Slice, 32 neighbours: W 1.5 (1..2), L 0.425 (0.35..0.5), VSB 0.1, VDS 0.45,
# VGS 0.8125. Linear weights are 1/2 on every axis. For id (blended in
# logarithms) the W and L weights are in log W and log L:
#   W: ln(1.5/1) / ln(2/1)        = 0.5849625 on W = 2
#   L: ln(0.425/0.35) / ln(0.5/0.35) = 0.5443500 on L = 0.5
test mid-5 {slice: midpoint against the weighted mean of its 32 stored neighbours, computed in the test} -body {
    set gw 0.5849625
    set gl 0.5443500
    set lg 0.0
    set c 0.0
    foreach w {1 2} ww [list [expr {1 - $gw}] $gw] {
        foreach l {0.35 0.5} wl [list [expr {1 - $gl}] $gl] {
            foreach vsb {0 0.2} { foreach vds {0.3 0.6} { foreach vgs {0.8 0.825} {
                set lg [expr {$lg + $ww * $wl / 8 * log([stored id $w $l $vsb $vds $vgs])}]
                set c [expr {$c + [stored cgg_total $w $l $vsb $vds $vgs] / 32}]
            }}}
        }
    }
    set at {-w 1.5 -L 0.425 -vsb 0.1 -vds 0.45 -vgs 0.8125}
    list [near [lookup nfet_01v8 id {*}$S {*}$at] [expr {exp($lg)}] 1e-6] \
         [near [lookup nfet_01v8 cgg_total {*}$S {*}$at] $c 1e-9]
} -result {1 1}

# Slice, cell VDS 0..10 mV: id is 0 at VDS = 0, so id is blended linearly;
# at VDS = 5 mV with the rest on the grid, id = 1/2 x id(VDS = 10 mV).
test mid-6 {slice: id in the first VDS cell is half the stored value at 10 mV} -body {
    set want [expr {[stored id 1 0.5 0 0.01 0.6] / 2}]
    near [lookup nfet_01v8 id {*}$S -w 1 -L 0.5 -vsb 0 -vds 0.005 -vgs 0.6] $want 1e-9
} -result 1

# ---- temperature

# Hand calculation at the midpoint of mid-1: the tables at 27 and 125 C differ by
# exp(0.5) in id and by -0.1 V in vth; linear in temperature (in logarithms
# for id) at 76 C, half way:
#   id  = 2.5614208e-5 x exp(0.25) = 3.2889294e-5 A;  vth = 0.513425 - 0.05 = 0.463425 V
# and at -6.5 C, half way from -40 to 27 C:
#   id  = 2.5614208e-5 x exp(0.5 x -33.5 / 98) = 2.1589969e-5 A; vth = 0.5476087 V
test temp-1 {temperature half way between table temperatures, against the calculation above} -body {
    set at {-tables $syn -corner tt -w 1.5 -L 0.75 -vsb 0.2 -vds 0.15 -vgs 0.25}
    set at [subst $at]
    list [near [lookup nfet_01v8 id {*}$at -temp 76] 3.2889294e-5] \
         [near [lookup nfet_01v8 vth {*}$at -temp 76] 0.463425] \
         [near [lookup nfet_01v8 id {*}$at -temp -6.5] 2.1589969e-5] \
         [near [lookup nfet_01v8 vth {*}$at -temp -6.5] 0.5476087]
} -result {1 1 1 1}

test temp-2 {table temperatures at the range's ends are read as they are} -body {
    set at [list -tables $syn -corner tt -w 1 -L 1 -vsb 0 -vds 0.2 -vgs 0.3]
    list [near [lookup nfet_01v8 vth {*}$at -temp 125] [truth vth 1 1 0 0.2 0.3 125]] \
         [near [lookup nfet_01v8 vth {*}$at -temp -40] [truth vth 1 1 0 0.2 0.3 -40]]
} -result {1 1}

test temp-3 {just past the hot end: an error naming the range} -body {
    lookup nfet_01v8 id -tables $syn -corner tt -temp 125.001 -w 1 -L 1 -vsb 0 -vds 0.2 -vgs 0.3
} -returnCodes error -result {temperature 125.001 C is outside the tables' range -40 .. 125 C}

test temp-4 {just past the cold end: an error naming the range} -body {
    lookup nfet_01v8 id -tables $syn -corner tt -temp -40.001 -w 1 -L 1 -vsb 0 -vds 0.2 -vgs 0.3
} -returnCodes error -result {temperature -40.001 C is outside the tables' range -40 .. 125 C}

test temp-5 {between temperatures with a neighbour's table missing: an error naming it} -body {
    lookup nfet_01v8 id {*}$S -temp 30 -w 1 -L 0.5 -vsb 0 -vds 0.9 -vgs 0.8
} -returnCodes error -match glob -result {no table file */slice/nfet_01v8/tt_125.tbl}

# ---- off the grid: each axis just past each end, and just inside

# Slice axes: W 1..2 um, L 0.35..0.5 um, VSB 0..0.2 V, VDS 0..1.8 V, VGS
# 0..1.8 V. The allowance is 1e-9 relative on W and L and 1 uV on voltages.
# VDS has no "below 0" of its own: a VDS below 0 is a device with drain and
# source swapped, so its low end is met by orientation (r1 tests) and a
# VDS beyond -1.8 V meets the high end.
set base {w 1.5 l 0.4 vsb 0.1 vds 0.9 vgs 0.8}
proc at {args} {
    set p [dict merge $::base $args]
    list -w [dict get $p w] -L [dict get $p l] -vsb [dict get $p vsb] -vds [dict get $p vds] -vgs [dict get $p vgs]
}
set n 0
# axis, the request just past the end, just inside it, at the end, the range
foreach {axis past inside end range} {
    w   {w 0.99999999}   {w 0.9999999999}   {w 1}   {1 .. 2 um}
    w   {w 2.00000002}   {w 2.0000000002}   {w 2}   {1 .. 2 um}
    l   {l 0.3499999965} {l 0.34999999999} {l 0.35} {0.35 .. 0.5 um}
    l   {l 0.500000005}  {l 0.5000000004}  {l 0.5} {0.35 .. 0.5 um}
    vsb {vsb -2e-6}      {vsb -5e-7}       {vsb 0} {0 .. 0.2 V}
    vsb {vsb 0.200002}   {vsb 0.2000005}   {vsb 0.2} {0 .. 0.2 V}
    vds {vds 1.800002}   {vds 1.8000005}   {vds 1.8} {0 .. 1.8 V}
    vds {vds -1.800002 vgs -1.0 vsb 1.9} {vds -1.8000005 vgs -1.0 vsb 1.9} {vds -1.8 vgs -1.0 vsb 1.9} {0 .. 1.8 V}
    vgs {vgs -2e-6}      {vgs -5e-7}       {vgs 0} {0.000 .. 1.800 V}
    vgs {vgs 1.800002}   {vgs 1.8000005}   {vgs 1.8} {0.000 .. 1.800 V}
} {
    incr n
    test grid-past-$n "$axis: [dict get $past $axis], just past the end: an error naming the axis and its range" -body {
        lookup nfet_01v8 gm {*}$S {*}[at {*}$past]
    } -returnCodes error -match glob -result "$axis = * is outside the table's $axis axis $range *"
    test grid-inside-$n "$axis: [dict get $inside $axis], inside the allowance: the end's value" -body {
        near [lookup nfet_01v8 gm {*}$S {*}[at {*}$inside]] [lookup nfet_01v8 gm {*}$S {*}[at {*}$end]] 1e-4
    } -result 1
}

# ---- design review R1: a switch at VDS = 0 and at VDS = -1e-9 V

test r1-1 {NMOS at VDS = 0: id and gm exactly 0, gds the stored value} -body {
    set at {-w 1 -L 0.35 -vsb 0 -vds 0 -vgs 1.8}
    list [lookup nfet_01v8 id {*}$S {*}$at] [lookup nfet_01v8 gm {*}$S {*}$at] \
        [near [lookup nfet_01v8 gds {*}$S {*}$at] [stored gds 1 0.35 0 0 1.8] 1e-12]
} -result {0.0 0.0 1}

test r1-2 {NMOS switch at VDS = -1e-9 V, VSB 0, VGS 1.8 V: on the grid after orientation} -body {
    # Oriented: VGS' = 1.8 + 1e-9 V and VSB' = -1e-9 V, both inside the
    # 1 uV allowance; VDS' = 1e-9 V.
    set at {-w 1 -L 0.35 -vsb 0 -vds -1e-9 -vgs 1.8}
    list [near [lookup nfet_01v8 gds {*}$S {*}$at] [stored gds 1 0.35 0 0 1.8] 1e-6] \
         [near [lookup nfet_01v8 cgg_total {*}$S {*}$at] [stored cgg_total 1 0.35 0 0 1.8] 1e-6] \
         [expr {abs([lookup nfet_01v8 id {*}$S {*}$at]) <= 1e-6 * [stored id 1 0.35 0 0.01 1.8]}]
} -result {1 1 1}

test r1-3 {PMOS at VDS = 0: id 0, gds the table's} -body {
    set at {-w 1 -L 0.5 -vsb 0 -vds 0 -vgs -0.3}
    list [lookup pfet_01v8 id {*}$Y {*}$at] [near [lookup pfet_01v8 gds {*}$Y {*}$at] [truth gds 1 0.5 0 0 0.3]]
} -result {0.0 1}

test r1-4 {PMOS switch at VDS = +1e-9 V (drain above source), VSB 0, VGS -0.3 V} -body {
    # PMOS frame: VGS 0.3, VDS -1e-9 V; swapped: VGS' = 0.3 + 1e-9 V (the
    # synthetic axis ends at 0.3 V), VSB' = -1e-9 V.
    set at {-w 1 -L 0.5 -vsb 0 -vds 1e-9 -vgs -0.3}
    list [near [lookup pfet_01v8 gds {*}$Y {*}$at] [truth gds 1 0.5 0 0 0.3]] \
         [expr {abs([lookup pfet_01v8 id {*}$Y {*}$at]) < 1e-6 * [truth id 1 0.5 0 0.1 0.3]}]
} -result {1 1}

test orient-1 {PMOS with negative terminal voltages reads the NMOS frame's point} -body {
    lmap q {id gm gds vth cgg_total} {
        near [lookup pfet_01v8 $q {*}$Y -w 1.5 -L 0.7 -vsb -0.1 -vds -0.15 -vgs -0.15] \
             [truth $q 1.5 0.7 0.1 0.15 0.15] 1e-6
    }
} -result {1 1 1 1 1}

test orient-2 {NMOS with VDS < 0: drain and source swapped (VGS' = VGS - VDS, VSB' = VSB + VDS)} -body {
    # VGS 0.05, VDS -0.1, VSB 0.3 -> VGS' 0.15, VDS' 0.1, VSB' 0.2
    lmap q {id gm gds vth} {
        near [lookup nfet_01v8 $q {*}$Y -w 1.5 -L 0.7 -vsb 0.3 -vds -0.1 -vgs 0.05] \
             [truth $q 1.5 0.7 0.2 0.1 0.15] 1e-6
    }
} -result {1 1 1 1}

test orient-3 {PMOS with VDS > 0: negated, then swapped} -body {
    # PMOS frame: VGS 0.05, VDS -0.1, VSB 0.3 -> as orient-2
    lmap q {id gm gds vth} {
        near [lookup pfet_01v8 $q {*}$Y -w 1.5 -L 0.7 -vsb -0.3 -vds 0.1 -vgs -0.05] \
             [truth $q 1.5 0.7 0.2 0.1 0.15] 1e-6
    }
} -result {1 1 1 1}

test orient-4 {swapped source below the body: VSB' = VSB + VDS < 0 is off the grid} -body {
    lookup nfet_01v8 id {*}$Y -w 1.5 -L 0.7 -vsb 0.05 -vds -0.1 -vgs 0.05
} -returnCodes error -match glob -result {vsb = -0.05* V (oriented, from -vgs 0.05 -vds -0.1 -vsb 0.05) is outside the table's vsb axis 0 .. 0.4 V *}

# ---- fingers

test nf-1 {-nf 3: extensive quantities x 3, ratios and per-width figures unchanged} -body {
    set at {-w 1.5 -L 0.75 -vsb 0.2 -vds 0.15 -vgs 0.25}
    set one [lmap q {id gm gds cgg_total cdd vth gmid idw cggw ft} { lookup nfet_01v8 $q {*}$Y {*}$at }]
    set three [lmap q {id gm gds cgg_total cdd vth gmid idw cggw ft} { lookup nfet_01v8 $q {*}$Y {*}$at -nf 3 }]
    lmap a $one b $three k {3 3 3 3 3 1 1 1 1 1} { near $b [expr {$k * $a}] 1e-12 }
} -result {1 1 1 1 1 1 1 1 1 1}

test nf-2 {-nf must be a whole number of fingers} -body {
    lookup nfet_01v8 id {*}$Y -w 1 -L 1 -vsb 0 -vds 0.1 -vgs 0.1 -nf 0
} -returnCodes error -result {-nf must be a whole number of fingers, got "0"}

# ---- inverse lookups

test gmid-1 {slice: gm/ID inverse and forward lookup agree (round trip)} -body {
    set at {-w 1.5 -L 0.4 -vsb 0.1 -vds 0.45}
    set out {}
    set prev 10
    foreach G {6 12 20} {
        set v [lookup_vgs nfet_01v8 -gmid $G {*}$S {*}$at]
        lappend out [near [lookup nfet_01v8 gmid {*}$S {*}$at -vgs $v] $G 1e-9] \
            [near [lookup nfet_01v8 gm {*}$S {*}$at -gmid $G] [lookup nfet_01v8 gm {*}$S {*}$at -vgs $v] 1e-9]
        # Strong to weak inversion: a higher gm/ID sits at a lower VGS.
        lappend out [expr {$v < $prev}]
        set prev $v
    }
    set out
} -result {1 1 1 1 1 1 1 1 1}

test gmid-2 {slice: round trip with drain and source swapped, VGS in the caller's frame} -body {
    set at {-w 1 -L 0.5 -vsb 0.2 -vds -0.1}
    set v [lookup_vgs nfet_01v8 -gmid 15 {*}$S {*}$at]
    near [lookup nfet_01v8 gmid {*}$S {*}$at -vgs $v] 15 1e-9
} -result 1

test gmid-3 {synthetic PMOS: round trip, VGS below zero} -body {
    set at {-w 1.5 -L 0.7 -vsb -0.1 -vds -0.15}
    set v [lookup_vgs pfet_01v8 -gmid 4 {*}$Y {*}$at]
    list [expr {$v < 0}] [near [lookup pfet_01v8 gmid {*}$Y {*}$at -vgs $v] 4 1e-9]
} -result {1 1}

# The synthetic gm/ID = 10 L^0.5 / W^0 exp(-2 VGS + VSB - 2 VDS) falls with
# VGS: at W 1, L 1, VSB 0, VDS 0.1 it runs from 10 exp(-0.2) = 8.187308 at
# VGS 0 to 10 exp(-0.8) = 4.493290 at VGS 0.3 V; gm/ID = 6 is at
# VGS = (ln(10/6) - 0.2) / 2 = 0.1554128 V (closed form, exact in the cell).
test gmid-4 {synthetic: gm/ID inverse against the hand solution} -body {
    near [lookup_vgs nfet_01v8 -gmid 6 {*}$Y -w 1 -L 1 -vsb 0 -vds 0.1] 0.1554128 1e-6
} -result 1

test gmid-5 {gm/ID above the branch's peak: an error naming the range} -body {
    lookup_vgs nfet_01v8 -gmid 8.2 {*}$Y -w 1 -L 1 -vsb 0 -vds 0.1
} -returnCodes error -match glob -result {gm/ID = 8.2 1/V is outside the range 4.4932* .. 8.1873* 1/V of the monotonic branch (VGS' 0 .. 0.3 V) of nfet_01v8*}

test gmid-6 {gm/ID below the branch's end: an error naming the range} -body {
    lookup nfet_01v8 gm -gmid 4.49 {*}$Y -w 1 -L 1 -vsb 0 -vds 0.1
} -returnCodes error -match glob -result {gm/ID = 4.49 1/V is outside the range 4.4932* .. 8.1873* 1/V*}

test gmid-7 {slice: gm/ID past the peak (40 1/V) is an error naming the range} -body {
    lookup_vgs nfet_01v8 -gmid 40 {*}$S -w 1 -L 0.5 -vsb 0 -vds 0.9
} -returnCodes error -match glob -result {gm/ID = 40 1/V is outside the range * .. * 1/V of the monotonic branch*}

test gmid-8 {at VDS = 0 gm/ID is undefined: an error} -body {
    lookup_vgs nfet_01v8 -gmid 10 {*}$S -w 1 -L 0.5 -vsb 0 -vds 0
} -returnCodes error -match glob -result {gm/ID is undefined on the whole VGS axis*}

test idw-1 {slice: ID/W inverse and forward lookup agree (round trip)} -body {
    set at {-w 1.5 -L 0.4 -vsb 0.1 -vds 0.45}
    lmap J {1e-8 1e-6 5e-5} {
        set v [lookup_vgs nfet_01v8 -idw $J {*}$S {*}$at]
        near [lookup nfet_01v8 idw {*}$S {*}$at -vgs $v] $J 1e-9
    }
} -result {1 1 1}

# Synthetic id / W at L 1, VSB 0, VDS 0.1: 1e-6 exp(10 VGS + 0.3); ID/W =
# 1e-5 A/um at VGS = (ln(10) - 0.3) / 10 = 0.2002585 V.
test idw-2 {synthetic: ID/W inverse against the hand solution} -body {
    near [lookup_vgs nfet_01v8 -idw 1e-5 {*}$Y -w 1.3 -L 1 -vsb 0 -vds 0.1] 0.2002585 1e-6
} -result 1

test idw-3 {ID/W beyond the VGS axis: an error naming the range} -body {
    lookup_vgs nfet_01v8 -idw 1 {*}$S -w 1 -L 0.5 -vsb 0 -vds 0.9
} -returnCodes error -match glob -result {ID/W = 1 A/um is outside the range * .. * A/um over VGS' 0.000 .. 1.800 V of nfet_01v8*}

test inv-1 {lookup_vgs refuses -vgs; lookup needs exactly one of -vgs, -gmid, -idw} -body {
    list [catch {lookup_vgs nfet_01v8 -vgs 0.1 {*}$Y -w 1 -L 1 -vsb 0 -vds 0.1} m1] $m1 \
         [catch {lookup nfet_01v8 id -vgs 0.1 -gmid 5 {*}$Y -w 1 -L 1 -vsb 0 -vds 0.1} m2] $m2
} -result {1 {lookup_vgs takes -gmid or -idw, not -vgs} 1 {give one of -vgs, -gmid, -idw (got 2)}}

# ---- worst corner

# Synthetic ss has 0.8 x the gm of tt and vth 50 mV higher.
set W {-w 1.5 -L 0.75 -vsb 0.2 -vds 0.15 -vgs 0.25 -temp 27}
test worst-1 {least gm: ss, whichever order the corners come in} -body {
    list [lindex [lookup_worst nfet_01v8 gm -corners {tt ss} -pick min -tables $syn {*}$W] 0] \
         [lindex [lookup_worst nfet_01v8 gm -corners {ss tt} -pick min -tables $syn {*}$W] 0]
} -result {ss ss}

test worst-2 {greatest gm: tt, whichever order} -body {
    list [lindex [lookup_worst nfet_01v8 gm -corners {tt ss} -pick max -tables $syn {*}$W] 0] \
         [lindex [lookup_worst nfet_01v8 gm -corners {ss tt} -pick max -tables $syn {*}$W] 0]
} -result {tt tt}

test worst-3 {the worst value is the corner's own lookup (0.8 x 1.2174044e-4 S at ss)} -body {
    lassign [lookup_worst nfet_01v8 gm -corners {tt ss} -pick min -tables $syn {*}$W] c v
    near $v [expr {0.8 * 1.2174044e-4}] 1e-6
} -result 1

test worst-4 {greatest vth: ss in both orders} -body {
    list [lindex [lookup_worst nfet_01v8 vth -corners {ss tt} -pick max -tables $syn {*}$W] 0] \
         [lindex [lookup_worst nfet_01v8 vth -corners {tt ss} -pick max -tables $syn {*}$W] 0]
} -result {ss ss}

test worst-5 {-pick other than min or max: an error} -body {
    lookup_worst nfet_01v8 gm -corners {tt ss} -pick worst -tables $syn {*}$W
} -returnCodes error -result {-pick must be min or max, got "worst"}

# ---- unknown names, broken tables

test name-1 {unknown device: an error naming the known ones} -body {
    lookup nfet_99 id {*}$S -w 1 -L 0.5 -vsb 0 -vds 0.9 -vgs 0.8
} -returnCodes error -result {unknown device "nfet_99"; the tables hold nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt}

test name-2 {unknown corner: an error naming the known ones} -body {
    lookup nfet_01v8 id -tables $slice -corner xx -temp 27 -w 1 -L 0.5 -vsb 0 -vds 0.9 -vgs 0.8
} -returnCodes error -result {unknown corner "xx"; the tables hold tt, ss, ff, sf, fs}

test name-3 {unknown quantity: an error naming the stored and derived ones} -body {
    lookup nfet_01v8 foo {*}$S -w 1 -L 0.5 -vsb 0 -vds 0.9 -vgs 0.8
} -returnCodes error -result {unknown quantity "foo"; stored: id, gm, gds, gmb, vth, cgg, cgg_total, cgs, cgd, cdd; derived: gmid, gmgds, idw, cggw, ft}

test name-4 {-kit nokit: an error naming the known kit} -body {
    lookup nfet_01v8 id {*}$S -kit nokit -w 1 -L 0.5 -vsb 0 -vds 0.9 -vgs 0.8
} -returnCodes error -result {unknown kit "nokit"; this tool knows sky130A}

test name-5 {a table whose header names kit nokit: an error naming the known kit} -setup {
    synth [file join $tmp nokit] nfet_01v8 tt 27 nokit
} -body {
    lookup nfet_01v8 id -tables [file join $tmp nokit] -corner tt -temp 27 -w 1 -L 1 -vsb 0 -vds 0.1 -vgs 0.1
} -returnCodes error -match glob -result {table */nokit/nfet_01v8/tt_27.tbl is for kit "nokit"; this tool knows sky130A}

test name-6 {a table of another device under this device's name: an error} -setup {
    set d [file join $tmp swapped]
    synth $d pfet_01v8 tt 27
    file mkdir [file join $d nfet_01v8]
    file rename -force [file join $d pfet_01v8 tt_27.tbl] [file join $d nfet_01v8 tt_27.tbl]
} -body {
    lookup nfet_01v8 id -tables $d -corner tt -temp 27 -w 1 -L 1 -vsb 0 -vds 0.1 -vgs 0.1
} -returnCodes error -match glob -result {table */nfet_01v8/tt_27.tbl holds device pfet_01v8, not nfet_01v8}

# A copy of a good synthetic table, cut, garbled or emptied.
proc broken {name how} {
    set d [file join $::tmp $name]
    set f [::sucsize::lookup::table_file $d nfet_01v8 tt 27]
    file mkdir [file dirname $f]
    set fh [open [::sucsize::lookup::table_file $::syn nfet_01v8 tt 27] rb]
    set bytes [read $fh]
    close $fh
    switch -- $how {
        cut     { set bytes [string range $bytes 0 end-100] }
        garbled { regsub {\{axis vgs\} \{[^\}]*\}} $bytes "{axis vgs} {0 0.1 x 0.3}" bytes }
        noise   { set bytes [binary format r* {1.5 2.5 3.5 4.5}]$bytes }
        empty   { set bytes {} }
    }
    set fh [open $f wb]
    puts -nonewline $fh $bytes
    close $fh
    return $d
}
test broken-1 {a truncated table file: an error naming it} -body {
    lookup nfet_01v8 id -tables [broken cut cut] -corner tt -temp 27 -w 1 -L 1 -vsb 0 -vds 0.1 -vgs 0.1
} -returnCodes error -match glob -result {table */cut/nfet_01v8/tt_27.tbl: data holds * bytes, header asks *}

test broken-2 {a garbled header line: an error naming the file} -body {
    lookup nfet_01v8 id -tables [broken garbled garbled] -corner tt -temp 27 -w 1 -L 1 -vsb 0 -vds 0.1 -vgs 0.1
} -returnCodes error -match glob -result {table */garbled/nfet_01v8/tt_27.tbl: axis vgs holds "x", not a number}

test broken-3 {bytes before the header: not a table file} -body {
    lookup nfet_01v8 id -tables [broken noise noise] -corner tt -temp 27 -w 1 -L 1 -vsb 0 -vds 0.1 -vgs 0.1
} -returnCodes error -match glob -result {table */noise/nfet_01v8/tt_27.tbl: is not a table file*}

test broken-4 {an empty table file: an error naming it} -body {
    lookup nfet_01v8 id -tables [broken empty empty] -corner tt -temp 27 -w 1 -L 1 -vsb 0 -vds 0.1 -vgs 0.1
} -returnCodes error -match glob -result {table */empty/nfet_01v8/tt_27.tbl: is empty}

test broken-5 {a missing table file: an error naming it} -body {
    lookup nfet_01v8 id -tables [file join $tmp none] -corner tt -temp 27 -w 1 -L 1 -vsb 0 -vds 0.1 -vgs 0.1
} -returnCodes error -match glob -result {no table file */none/nfet_01v8/tt_27.tbl}

test usage-1 {a missing option: an error naming it} -body {
    lookup nfet_01v8 id -tables $slice -temp 27 -w 1 -L 0.5 -vsb 0 -vds 0.9 -vgs 0.8
} -returnCodes error -result {option -corner is missing}

test usage-2 {a voltage that is not a number: an error} -body {
    lookup nfet_01v8 id {*}$S -w 1 -L 0.5 -vsb 0 -vds 0.9 -vgs high
} -returnCodes error -result {-vgs "high" is not a number}

# ---- one set resident

test cache-1 {one set resident: a new set replaces the old} -body {
    ::sucsize::lookup::drop
    lookup nfet_01v8 id -tables $syn -corner tt -temp 27 -w 1 -L 1 -vsb 0 -vds 0.1 -vgs 0.1
    set first [file tail [lindex [dict get $::sucsize::lookup::cache key] 0]]
    lookup nfet_01v8 id -tables $syn -corner ss -temp 27 -w 1 -L 1 -vsb 0 -vds 0.1 -vgs 0.1
    list $first [file tail [lindex [dict get $::sucsize::lookup::cache key] 0]] \
        [dict size $::sucsize::lookup::cache]
} -result {tt_27.tbl ss_27.tbl 2}

test cache-2 {a table rewritten in place is read again} -setup {
    set d [file join $tmp rewrite]
    synth $d nfet_01v8 tt 27
} -body {
    set at [list -tables $d -corner tt -temp 27 -w 1 -L 1 -vsb 0 -vds 0.1 -vgs 0.1]
    set a [lookup nfet_01v8 vth {*}$at]
    synth $d nfet_01v8 ss 27
    file rename -force [file join $d nfet_01v8 ss_27.tbl] [file join $d nfet_01v8 tt_27.tbl]
    # The rewritten file holds corner ss: the header check must see it.
    catch {lookup nfet_01v8 vth {*}$at} m
    set m
} -match glob -result {table */rewrite/nfet_01v8/tt_27.tbl holds corner ss, not tt}

# ---- grid-point cache (the values of the grid points a lookup has
# read, kept while the resident set changes)

# A copy of the set of DEVICE CORNER TEMP under FROM, written under TO with
# every value times SCALE (exact in float32 for a power of two).
proc scaled {from to device corner temp scale} {
    set t [::sucsize::table::read [::sucsize::lookup::table_file $from $device $corner $temp]]
    binary scan [dict get $t data] r* vals
    set vals [lmap v $vals { expr {$v * $scale} }]
    ::sucsize::table::write [::sucsize::lookup::table_file $to $device $corner $temp] \
        [dict remove $t data stride encoding values] [binary format r* $vals]
}

test cache-3 {a lookup answered from the grid-point cache equals one read from the set, forward and inverse} -body {
    set at {-w 1.5 -L 0.4 -vsb 0.1 -vds 0.65}
    set ask {
        [lookup nfet_01v8 id {*}$S {*}$at -vgs 0.8125]
        [lookup nfet_01v8 gm {*}$S {*}$at -vgs 0.8125]
        [lookup_vgs nfet_01v8 {*}$S {*}$at -idw 2e-5]
        [lookup_vgs nfet_01v8 {*}$S {*}$at -gmid 8]
        [lookup nfet_01v8 gds {*}$S {*}$at -idw 2e-5]
    }
    ::sucsize::lookup::drop
    set read [subst $ask]
    # the resident set forgotten: the same lookups must not need it
    set ::sucsize::lookup::cache {}
    set cached [subst $ask]
    set resident [dict size $::sucsize::lookup::cache]
    ::sucsize::lookup::drop
    list [expr {$cached eq $read}] $resident [expr {[subst $ask] eq $read}]
} -result {1 0 1}

test cache-4 {another corner is not answered from the cache: ss after tt at the same point} -body {
    set at {-tables $syn -temp 27 -w 1.5 -L 0.75 -vsb 0.2 -vds 0.15 -vgs 0.25}
    ::sucsize::lookup::drop
    set tt [lookup nfet_01v8 id -corner tt {*}[subst $at]]
    set ss [lookup nfet_01v8 id -corner ss {*}[subst $at]]
    list [near $tt [truth id 1.5 0.75 0.2 0.15 0.25] 1e-6] [near $ss [truth id 1.5 0.75 0.2 0.15 0.25 27 ss] 1e-6]
} -result {1 1}

test cache-5 {another VDS is not answered from the cache: each value as from an empty cache} -body {
    set got {}
    foreach vds {0.15 0.12 0.15} {
        lappend got [lookup nfet_01v8 id {*}$Y -w 1.5 -L 0.75 -vsb 0.2 -vds $vds -vgs 0.25]
    }
    ::sucsize::lookup::drop
    set fresh [lookup nfet_01v8 id {*}$Y -w 1.5 -L 0.75 -vsb 0.2 -vds 0.12 -vgs 0.25]
    list [expr {[lindex $got 1] eq $fresh}] [expr {[lindex $got 0] eq [lindex $got 2]}] \
        [near [lindex $got 1] [truth id 1.5 0.75 0.2 0.12 0.25] 1e-6] [expr {[lindex $got 0] != [lindex $got 1]}]
} -result {1 1 1 1}

test cache-6 {another tables folder is not answered from the cache: the same set with every value doubled} -setup {
    set twice [file join $tmp twice]
    scaled $syn $twice nfet_01v8 tt 27 2.0
} -body {
    set at {-corner tt -temp 27 -w 1.5 -L 0.75 -vsb 0.2 -vds 0.15}
    set a [lookup nfet_01v8 id -tables $syn {*}$at -vgs 0.25]
    set b [lookup nfet_01v8 id -tables $twice {*}$at -vgs 0.25]
    set va [lookup_vgs nfet_01v8 -tables $syn {*}$at -idw 1e-5]
    set vb [lookup_vgs nfet_01v8 -tables $twice {*}$at -idw 1e-5]
    list [near $b [expr {2 * $a}] 1e-12] [expr {$vb < $va}]
} -result {1 1}

test cache-7 {a set rewritten in place with other values is read again, not answered from the cache} -setup {
    set d [file join $tmp rewrite_values]
    scaled $syn $d nfet_01v8 tt 27 1.0
} -body {
    set at {-corner tt -temp 27 -w 1.5 -L 0.75 -vsb 0.2 -vds 0.15 -vgs 0.25}
    set a [lookup nfet_01v8 id -tables $d {*}$at]
    scaled $syn $d nfet_01v8 tt 27 4.0
    set b [lookup nfet_01v8 id -tables $d {*}$at]
    near $b [expr {4 * $a}] 1e-12
} -result 1

test memory-1 {resident size of one set: VmRSS before and after, and the file's size} -body {
    set m [resident_size nfet_01v8 tt 27 -tables $slice]
    list [lsort [dict keys $m]] [expr {[dict get $m bytes] == [file size $sliceFile]}] \
        [expr {[dict get $m after_kB] - [dict get $m before_kB] == [dict get $m set_kB]}]
} -result {{after_kB before_kB bytes file set_kB} 1 1}

# ---- command line

test cli-1 {sucsize lookup prints the quantity, its value and unit} -body {
    lassign [cli lookup nfet_01v8 gm -tables $slice -corner tt -temp 27 -w 1 -L 0.5 -vsb 0 -vds 0.9 -vgs 0.8] code out
    list $code [regexp {^gm ([0-9.e+-]+) S$} $out -> v] \
        [near $v [lookup nfet_01v8 gm {*}$S -w 1 -L 0.5 -vsb 0 -vds 0.9 -vgs 0.8] 1e-5]
} -result {0 1 1}

test cli-2 {sucsize lookup: an unknown corner exits 2 with the message} -body {
    cli lookup nfet_01v8 gm -tables $slice -corner xx -temp 27 -w 1 -L 0.5 -vsb 0 -vds 0.9 -vgs 0.8
} -result {2 {sucsize: lookup: unknown corner "xx"; the tables hold tt, ss, ff, sf, fs}}

test cli-3 {sucsize lookup: a broken table exits 1 with the message} -body {
    cli lookup nfet_01v8 gm -tables [file join $tmp empty] -corner tt -temp 27 -w 1 -L 1 -vsb 0 -vds 0.1 -vgs 0.1
} -match glob -result {1 {sucsize: lookup: table */empty/nfet_01v8/tt_27.tbl: is empty}}

test cli-4 {sucsize lookup vgs, worst and --memory} -body {
    set a [cli lookup vgs nfet_01v8 -gmid 6 -tables $syn -corner tt -temp 27 -w 1 -L 1 -vsb 0 -vds 0.1]
    set b [cli lookup worst nfet_01v8 gm -corners {ss tt} -pick max -tables $syn -temp 27 -w 1 -L 1 -vsb 0 -vds 0.1 -vgs 0.1]
    set c [cli lookup --memory nfet_01v8 tt 27 -tables $slice]
    list $a [lindex $b 0] [regexp {^tt gm [0-9.e+-]+ S$} [lindex $b 1]] [lindex $c 0] \
        [regexp {^resident size of one loaded set: -?\d+ kB \(VmRSS \d+ kB before} [lindex $c 1]]
} -result {{0 {vgs 0.155413 V}} 0 1 0 1}

file delete -force $tmp
cleanupTests
