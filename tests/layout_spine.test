# Layout library: the spine's width and the check for shorted nets
# layoutlib::spine_width gives the least block width at which the spine's
# outermost met3 column keeps spine_gap (1 um) from every edge column;
# layoutlib::check_shorts stops where metal of two nets overlaps or touches
# on one layer. Both work on the generator's records only, so this file
# sources layout/lib.tcl in tclsh, without Magic, and sets the records by
# hand. Figures are in Magic internal units (200 to the um): a spine
# column is 80 wide, an edge column 240, a ring 120; the n-tap rings'
# vdd column sits over the ring (centre 60 inside the half-width), the
# p-tap rings' vss column 200 outside it (centre 320 outside).
package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib.tcl]

# Sets the records: COLX as for array set, BANDS a list of ring kinds.
proc spine {colx kinds} {
    array unset layoutlib::colx
    array set layoutlib::colx $colx
    set layoutlib::bands {}
    foreach k $kinds {lappend layoutlib::bands [list $k x 0 0]}
}

# Clearance from the outermost column (OUT, its outer edge) to the inner
# edge of a KIND edge column in a block WIDTH wide.
proc clearance {kind width out} {
    set hw [expr {$width / 2}]
    return [expr {[layoutlib::edge_x $kind $hw] - [layoutlib::rule pwr_col] / 2 - $out}]
}

# -------------------------------------------------------- spine_width

test spine-ntap-exact {n-tap rings: the vdd column's inner edge 1 um (200) from xa's column} -body {
    spine {xa -2160 xb 2160 lat_b {-160 160}} ntap
    set w [layoutlib::spine_width]
    list $w [clearance ntap $w 2200]
} -result {5160 200}

test spine-ptap-exact {p-tap rings only: the vss column outside the ring, so a narrower block} -body {
    spine {xa -2160 xb 2160} ptap
    set w [layoutlib::spine_width]
    list $w [clearance ptap $w 2200]
} -result {4400 200}

# the greatest need over the ring kinds, in both orders of the bands
test spine-kinds-ntap-last {ptap then ntap bands: the n-tap rings set the width} -body {
    spine {xa -2160 xb 2160} {ptap ntap}
    layoutlib::spine_width
} -result 5160

test spine-kinds-ntap-first {ntap then ptap bands: the n-tap rings set the width} -body {
    spine {xa -2160 xb 2160} {ntap ptap}
    layoutlib::spine_width
} -result 5160

# the outermost column over all nets, whether a pair column or one of a
# shared net's two, in both orders
test spine-outer-shared-last {a shared net's column at +-2400 beyond a pair's at 2160} -body {
    spine {xa -2160 xb 2160 trk {-2400 2400}} ntap
    layoutlib::spine_width
} -result 5640

test spine-outer-shared-first {a shared net's column at +-800 inside a pair's at -2400} -body {
    spine {trk {-800 800} xa -2400 xb 2400} ntap
    layoutlib::spine_width
} -result 5640

test spine-left-only {the outermost column on the left alone counts by its distance} -body {
    spine {xa -3000 xb 100} ntap
    layoutlib::spine_width
} -result 6840

test spine-none {no spine column: no width needed} -body {
    spine {} ntap
    layoutlib::spine_width
} -result 0

test spine-no-rings {columns but no ring recorded: fails} -body {
    spine {xa -2160 xb 2160} {}
    layoutlib::spine_width
} -returnCodes error -match glob -result {*no ring recorded*}

test spine-garbled {a column x that is not a number: fails} -body {
    spine {xa left xb 2160} ntap
    layoutlib::spine_width
} -returnCodes error -match glob -result {*"left"*}

# -------------------------------------------------------- check_shorts

proc shorts {rects} {
    set layoutlib::drawn $rects
    layoutlib::check_shorts
}

test shorts-overlap {xa's met3 column across vdd's edge column: the 50-finger tail's short} -body {
    shorts {{m3 vdd -2304 0 -2064 30000} {m3 xa -2200 25000 -2120 29000}}
} -returnCodes error -match glob -result {*vdd/xa on m3 at (-11.000, 125.000)*}

test shorts-overlap-reversed {the same two records in the other order} -body {
    shorts {{m3 xa -2200 25000 -2120 29000} {m3 vdd -2304 0 -2064 30000}}
} -returnCodes error -match glob -result {*vdd/xa on m3 at (-11.000, 125.000)*}

test shorts-touch-x {edges meeting in x merge in Magic: a short} -body {
    shorts {{m2 a 0 0 100 30} {m2 b 100 0 200 30}}
} -returnCodes error -match glob -result {*a/b on m2*}

test shorts-gap-x {one unit (5 nm) apart in x: no short (spacing is DRC's)} -body {
    shorts {{m2 a 0 0 100 30} {m2 b 101 0 200 30}}
} -result {}

test shorts-touch-y {edges meeting in y: a short} -body {
    shorts {{m1 a 0 0 26 500} {m1 b 0 500 26 900}}
} -returnCodes error -match glob -result {*a/b on m1*}

test shorts-gap-y {one unit apart in y: no short} -body {
    shorts {{m1 a 0 0 26 500} {m1 b 0 501 26 900}}
} -result {}

test shorts-same-net {one net's shapes overlapping: no short} -body {
    shorts {{m3 vdd 0 0 240 9000} {m3 vdd -40 100 280 200}}
} -result {}

test shorts-other-layer {two nets overlapping on different layers: no short} -body {
    shorts {{m2 a 0 0 1000 30} {m3 b 400 -500 480 500}}
} -result {}

test shorts-past-a-narrow-one {a long shape overlaps a third one beyond a narrow one between them in x} -body {
    shorts {{m2 a 0 0 1000 30} {m2 b 100 100 200 130} {m2 c 500 0 600 30}}
} -returnCodes error -match glob -result {*a/c on m2 at (2.500, 0.000)}

test shorts-count {six shorts: five named and the count of the rest} -body {
    set r {{m1 vss 0 0 10000 100}}
    foreach i {0 1 2 3 4 5} {lappend r [list m1 n$i [expr {$i * 1000}] 50 [expr {$i * 1000 + 26}] 500]}
    shorts $r
} -returnCodes error -match glob -result {*and 1 more}

test shorts-none {no records: nothing to find} -body {
    shorts {}
} -result {}

test shorts-garbled-coord {a coordinate that is not a number: fails} -body {
    shorts {{m2 a 0 0 x1 30} {m2 b 50 0 200 30}}
} -returnCodes error -match glob -result {*garbled metal record "m2 a 0 0 x1 30"}

test shorts-missing-field {a record short of a coordinate: fails} -body {
    shorts {{m2 a 0 0 100} {m2 b 50 0 200 30}}
} -returnCodes error -match glob -result {*garbled metal record "m2 a 0 0 100"}

cleanupTests
