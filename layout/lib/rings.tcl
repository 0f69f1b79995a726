# Layout library: tap rings and supply columns

# Centre x of the right edge column of a ring of KIND (ntap or ptap) in
# a block of half-width HW: the n-tap rings' supply on met3 over the
# rings' sides, the p-tap rings' supply EDGE_GAP outside them.
proc layoutlib::edge_x {kind hw} {
    if {$kind eq "ntap"} {
        return [expr {$hw - [layoutlib::rule ring_w] / 2}]
    }
    return [expr {$hw + [layoutlib::rule edge_gap] + [layoutlib::rule pwr_col] / 2}]
}

# Supply columns at both edges of the block, mirror images, at
# layoutlib::edge_x; the p-tap rings reach theirs by short met1 pieces;
# each ring joins them at both sides in every row band (where no met2
# track runs).
proc layoutlib::edge_columns {} {
    variable bands
    variable edgex
    variable edgelo
    variable edgehi
    set rw [layoutlib::rule ring_w]
    set pw [layoutlib::rule pwr_col]
    set sh [layoutlib::internal_units 0.20]
    foreach b $bands {
        lassign $b kind net y hw
        set x [layoutlib::edge_x $kind $hw]
        if {[info exists edgex($net)] && $edgex($net) != $x} {
            error "quantizer layout: $net rings of unequal width"
        }
        set edgex($net) $x
        foreach s {-1 1} {
            if {$kind ne "ntap"} {
                layoutlib::wire m1 $net [expr {$s * ($hw - $rw / 2)}] [expr {$y - $sh}] \
                    [expr {$s * ($x + [layoutlib::internal_units 0.25])}] [expr {$y + $sh}]
            }
            layoutlib::stack_m1_m3 $net [expr {$s * $x}] $y
        }
        if {![info exists edgelo($net)] || $y < $edgelo($net)} {set edgelo($net) $y}
        if {![info exists edgehi($net)] || $y > $edgehi($net)} {set edgehi($net) $y}
    }
    foreach net [array names edgex] {
        foreach s {-1 1} {
            set x [expr {$s * $edgex($net)}]
            layoutlib::wire m3 $net \
                [expr {$x - $pw / 2}] [expr {$edgelo($net) - [layoutlib::internal_units 0.30]}] \
                [expr {$x + $pw / 2}] [expr {$edgehi($net) + [layoutlib::internal_units 0.30]}]
        }
    }
}

# Closed tap ring on the outer box, with li and met1 over its whole length
# so that it also serves as the group's supply rail.
proc layoutlib::tap_ring {kind net box} {
    variable rings
    lappend rings [list $net $box]
    lassign $box x0 y0 x1 y1
    set rw [layoutlib::rule ring_w]
    if {$kind eq "ntap"} {
        set diff nsd
        set cont nsc
        set ne [layoutlib::rule nwell_ext]
        layoutlib::rect nwell [expr {$x0 - $ne}] [expr {$y0 - $ne}] \
            [expr {$x1 + $ne}] [expr {$y1 + $ne}]
    } else {
        set diff psd
        set cont psc
    }
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $rw}]] \
        [list $x0 [expr {$y1 - $rw}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $rw}] $y1] \
        [list [expr {$x1 - $rw}] $y0 $x1 $y1]]
    foreach s $sides {
        layoutlib::rect $diff {*}$s
        layoutlib::rect li {*}$s
        layoutlib::wire m1 $net {*}$s
    }
    # contacts down the middle of the ring
    set c [expr {($rw - [layoutlib::rule licon]) / 2}]
    foreach s $sides {
        lassign $s a b cc d
        layoutlib::rect $cont [expr {$a + $c}] [expr {$b + $c}] [expr {$cc - $c}] [expr {$d - $c}]
        layoutlib::rect mcon [expr {$a + $c}] [expr {$b + $c}] [expr {$cc - $c}] [expr {$d - $c}]
    }
}


# Via stack met1 -> met3 of net NET centred on X,Y (the met1 is the
# caller's).
proc layoutlib::stack_m1_m3 {net x y} {
    set h1 [expr {[layoutlib::rule via1] / 2}]
    set h2 [expr {[layoutlib::rule via2] / 2}]
    set m [expr {[layoutlib::rule via2] / 2 + [layoutlib::internal_units 0.06]}]
    # the met2 pad covers via1 by 0.085 um on all sides (m2.5)
    set m2 [expr {max($m, $h1 + [layoutlib::internal_units 0.085])}]
    layoutlib::rect via1 [expr {$x - $h1}] [expr {$y - $h1}] [expr {$x + $h1}] [expr {$y + $h1}]
    layoutlib::wire m2 $net [expr {$x - $m2}] [expr {$y - $m2}] [expr {$x + $m2}] [expr {$y + $m2}]
    layoutlib::rect via2 [expr {$x - $h2}] [expr {$y - $h2}] [expr {$x + $h2}] [expr {$y + $h2}]
    layoutlib::wire m3 $net [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
}

# The parts of LO..HI that no interval of CUTS ({a b} each) covers.
proc layoutlib::interval_minus {lo hi cuts} {
    set out [list [list $lo $hi]]
    foreach cut $cuts {
        lassign $cut a b
        set next {}
        foreach iv $out {
            lassign $iv p q
            if {$b <= $p || $a >= $q} {lappend next $iv; continue}
            if {$a > $p} {lappend next [list $p $a]}
            if {$b < $q} {lappend next [list $b $q]}
        }
        set out $next
    }
    return [lsort -integer -index 0 $out]
}

# Extents along AXIS (x or y), grown by CLEAR, of the recorded metal on
# LAYER of nets other than NET (of every net where NET is "": metal of
# one net, too, keeps its spacing or touches; of the nets ONLY alone when
# ONLY is given) that comes nearer than CLEAR to the band LO..HI across
# AXIS; along x mirrored about the axis too, so that what is cut from a
# mirrored strap stays mirrored.
proc layoutlib::blocked {layer net axis lo hi clear {only {}}} {
    variable drawn
    set out {}
    foreach r $drawn {
        lassign $r l n x0 y0 x1 y1
        if {$l ne $layer || $n eq $net} continue
        if {[llength $only] && $n ni $only} continue
        if {$axis eq "x"} {
            if {$y1 <= $lo - $clear || $y0 >= $hi + $clear} continue
            lappend out [list [expr {$x0 - $clear}] [expr {$x1 + $clear}]] \
                [list [expr {-$x1 - $clear}] [expr {-$x0 + $clear}]]
        } else {
            if {$x1 <= $lo - $clear || $x0 >= $hi + $clear} continue
            lappend out [list [expr {$y0 - $clear}] [expr {$y1 + $clear}]]
        }
    }
    return $out
}

# Via stack met1 -> met4 of net NET over the body XA..XB centred on Y:
# via1, via2 and via3 as wide as the body (Magic fills each with as many
# cuts as fit), met2 and met3 pads around them; the met1 and met4 are the
# caller's.
proc layoutlib::stack_m1_m4 {net xa xb y} {
    set h1 [expr {[layoutlib::rule via1] / 2}]
    set h2 [expr {[layoutlib::rule via2] / 2}]
    set h3 [expr {[layoutlib::rule via3] / 2}]
    # met2 covers via1 by 0.085 um on all sides (m2.5), met3 via2 by 0.06
    set e2 [layoutlib::internal_units 0.085]
    set e3 [layoutlib::internal_units 0.06]
    set m2 [expr {max($h2 + $e3, $h1 + $e2)}]
    layoutlib::rect via1 $xa [expr {$y - $h1}] $xb [expr {$y + $h1}]
    layoutlib::wire m2 $net [expr {$xa - $e2}] [expr {$y - $m2}] [expr {$xb + $e2}] [expr {$y + $m2}]
    layoutlib::rect via2 $xa [expr {$y - $h2}] $xb [expr {$y + $h2}]
    layoutlib::wire m3 $net [expr {$xa - $e3}] [expr {$y - $h2 - $e3}] \
        [expr {$xb + $e3}] [expr {$y + $h2 + $e3}]
    layoutlib::rect via3 $xa [expr {$y - $h3}] $xb [expr {$y + $h3}]
}

# Met4 supply straps (doc/layout.md, section Floorplan), so that the
# supply current does not run through the 1.2 um met3 edge columns and
# single-cut ring ties alone: over every ring's top and bottom side a
# strap from its net's edge column to the mirror one, tied to the ring by
# via stacks wherever the spine's met3 leaves room, and to the column by
# via3; over each edge column a strap along it, tied by via3 along its
# length, reaching the outermost straps of its net. A strap keeps twice
# met4.2 (0.6 um) from met4 of other nets (the hold wires, the
# capacitors, the other supply's straps) and is cut where it cannot; its
# stacks keep twice met3.2 from the spine columns. A ring side's strap
# crosses no met3 of the nets in AVOID: over a column it would add to the
# node's capacitance, which the latch's decision time follows.
proc layoutlib::supply_straps {{avoid {}}} {
    variable rings
    variable edgex
    variable edgelo
    variable edgehi
    set pw [layoutlib::rule pwr_col]
    set rw [layoutlib::rule ring_w]
    set sw [layoutlib::internal_units 1.0]
    set c4 [layoutlib::internal_units 0.6]
    set c3 [layoutlib::internal_units 0.6]
    set c2 [layoutlib::internal_units 0.3]
    # from the columns of AVOID: at 0.6 um the straps' fringe still added
    # 0.05 fF more to xa and la than at 1.2 um
    set ca [layoutlib::internal_units 1.2]
    set inset [layoutlib::internal_units 0.04]
    set lmin [layoutlib::rule via3]
    set lmax [layoutlib::internal_units 1.2]
    set pitch [layoutlib::internal_units 3.0]
    set h2 [expr {[layoutlib::rule via2] / 2}]
    set m2 [expr {max($h2 + [layoutlib::internal_units 0.06], \
        [layoutlib::rule via1] / 2 + [layoutlib::internal_units 0.085])}]
    set m3 [expr {$h2 + [layoutlib::internal_units 0.06]}]
    set e2 [layoutlib::internal_units 0.085]
    set e3 [layoutlib::internal_units 0.06]
    # a column's met3 runs 0.3 um past its last via (layoutlib::edge_columns)
    set cext [layoutlib::internal_units 0.30]
    if {![llength $rings]} {error "quantizer layout: supply straps but no ring drawn"}
    set ylo [dict create]
    set yhi [dict create]
    # ring sides first, so that the column straps make way for the other
    # supply's
    foreach r $rings {
        lassign $r net box
        if {![info exists edgex($net)]} {
            error "quantizer layout: $net ring has no edge column for its straps"
        }
        lassign $box bx0 by0 bx1 by1
        set hw [expr {$bx1 - $rw}]
        set xe [expr {$edgex($net) + $pw / 2}]
        set col0 [expr {$edgelo($net) - $cext}]
        set col1 [expr {$edgehi($net) + $cext}]
        # strap over the side and inward from it, so that the block grows
        # no taller; stacks on the side's centre line
        foreach {s0 s1 yc} [list $by0 [expr {$by0 + $sw}] [expr {$by0 + $rw / 2}] \
                [expr {$by1 - $sw}] $by1 [expr {$by1 - $rw / 2}]] {
            set cuts [layoutlib::blocked m4 $net x $s0 $s1 $c4]
            if {[llength $avoid]} {
                lappend cuts {*}[layoutlib::blocked m3 "" x $s0 $s1 $ca $avoid]
            }
            set pieces [layoutlib::interval_minus [expr {-$xe}] $xe $cuts]
            set body {}
            foreach iv [layoutlib::blocked m2 "" x [expr {$yc - $m2}] [expr {$yc + $m2}] $c2] {
                lassign $iv a b
                lappend body [list [expr {$a - $e2}] [expr {$b + $e2}]]
            }
            foreach iv [layoutlib::blocked m3 "" x [expr {$yc - $m3}] [expr {$yc + $m3}] $c3] {
                lassign $iv a b
                lappend body [list [expr {$a - $e3}] [expr {$b + $e3}]]
            }
            # the right half and the pieces across the axis; each mirrored
            foreach pc $pieces {
                lassign $pc p0 p1
                if {$p1 <= 0 || $p1 - $p0 < $sw} continue
                set vias {}
                # via3 onto the right edge column under the piece
                set v0 [expr {max($s0, $col0) + $inset}]
                set v1 [expr {min($s1, $col1) - $inset}]
                set a [expr {max($p0, $edgex($net) - $pw / 2) + $inset}]
                set b [expr {min($p1, $edgex($net) + $pw / 2) - $inset}]
                if {$b - $a >= $lmin && $v1 - $v0 >= $lmin} {lappend vias [list $a $v0 $b $v1]}
                # stacks to the ring where the met2 and met3 leave room
                set stacks {}
                set from [expr {max(0, $p0 + [layoutlib::internal_units 0.1])}]
                set lim [expr {min($hw, $p1 - [layoutlib::internal_units 0.1])}]
                if {$lim > $from} {
                    foreach iv [layoutlib::interval_minus $from $lim $body] {
                        lassign $iv a b
                        set len [expr {$b - $a}]
                        if {$len < $lmin} continue
                        set l [expr {min($len, $lmax)}]
                        set n [expr {$len > $lmax ? 1 + ($len - $lmax) / $pitch : 1}]
                        for {set k 0} {$k < $n} {incr k} {
                            # a room on the axis starts its first stack
                            # there, where it joins its mirror image
                            if {$n > 1} {
                                set xa [expr {$a + $k * ($len - $l) / ($n - 1)}]
                            } elseif {$a == 0} {
                                set xa 0
                            } else {
                                set xa [expr {$a + ($len - $l) / 2}]
                            }
                            lappend stacks [list $xa [expr {$xa + $l}]]
                        }
                    }
                }
                # a piece with neither would float
                if {![llength $vias] && ![llength $stacks]} continue
                layoutlib::wire m4 $net $p0 $s0 $p1 $s1
                if {$p0 > 0} {layoutlib::wire m4 $net [expr {-$p1}] $s0 [expr {-$p0}] $s1}
                foreach v $vias {
                    lassign $v a v0 b v1
                    layoutlib::rect via3 $a $v0 $b $v1
                    layoutlib::rect via3 [expr {-$b}] $v0 [expr {-$a}] $v1
                }
                foreach st $stacks {
                    lassign $st xa xb
                    layoutlib::stack_m1_m4 $net $xa $xb $yc
                    layoutlib::stack_m1_m4 $net [expr {-$xb}] [expr {-$xa}] $yc
                }
                if {![dict exists $ylo $net] || $s0 < [dict get $ylo $net]} {dict set ylo $net $s0}
                if {![dict exists $yhi $net] || $s1 > [dict get $yhi $net]} {dict set yhi $net $s1}
            }
        }
    }
    # the column straps, cut around other nets' met4
    foreach net [lsort [array names edgex]] {
        if {![dict exists $ylo $net]} continue
        set x $edgex($net)
        set col0 [expr {$edgelo($net) - $cext}]
        set col1 [expr {$edgehi($net) + $cext}]
        set y0 [expr {min([dict get $ylo $net], $col0)}]
        set y1 [expr {max([dict get $yhi $net], $col1)}]
        set cuts [concat \
            [layoutlib::blocked m4 $net y [expr {$x - $pw / 2}] [expr {$x + $pw / 2}] $c4] \
            [layoutlib::blocked m4 $net y [expr {-$x - $pw / 2}] [expr {-$x + $pw / 2}] $c4]]
        foreach pc [layoutlib::interval_minus $y0 $y1 $cuts] {
            lassign $pc p0 p1
            set v0 [expr {max($p0, $col0) + $inset}]
            set v1 [expr {min($p1, $col1) - $inset}]
            # a piece with no via3 and no strap of its net would float
            if {$v1 - $v0 < $lmin && $p0 > [dict get $ylo $net]
                && $p1 < [dict get $yhi $net]} continue
            foreach sx {-1 1} {
                set cx [expr {$sx * $x}]
                layoutlib::wire m4 $net [expr {$cx - $pw / 2}] $p0 [expr {$cx + $pw / 2}] $p1
                if {$v1 - $v0 >= $lmin} {
                    layoutlib::rect via3 [expr {$cx - $pw / 2 + $inset}] $v0 \
                        [expr {$cx + $pw / 2 - $inset}] $v1
                }
            }
        }
    }
}
