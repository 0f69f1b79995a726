# Layout library: spine, routing and final checks

# Nets seen in more than one channel, or tied to a capacitor, get a spine
# column; supplies have their edge columns instead.
proc layoutlib::spine_nets {} {
    variable tracks
    variable m4wires
    variable supplies
    set count [dict create]
    foreach t $tracks {dict incr count [lindex $t 0]}
    foreach t $m4wires {dict set count [lindex $t 0] 99}
    set nets {}
    foreach n [lsort [dict keys $count]] {
        if {[lsearch -exact $supplies $n] >= 0} continue
        if {[dict get $count $n] > 1} {lappend nets $n}
    }
    return $nets
}

# Packs intervals {name lo hi} into slots; nets whose spans (with 1 um
# clearance) do not overlap share a slot. Returns name -> slot index.
proc layoutlib::slot_pack {spans} {
    set clear [layoutlib::internal_units 1.0]
    set slots {}
    set out [dict create]
    foreach e $spans {
        lassign $e n a b
        set k 0
        set done 0
        foreach s $slots {
            set ok 1
            foreach iv $s {
                lassign $iv a2 b2
                if {$a - $clear < $b2 && $a2 - $clear < $b} {set ok 0; break}
            }
            if {$ok} {
                lset slots $k [concat $s [list [list $a $b]]]
                dict set out $n $k
                set done 1
                break
            }
            incr k
        }
        if {!$done} {
            dict set out $n [llength $slots]
            lappend slots [list [list $a $b]]
        }
    }
    return [list $out [llength $slots]]
}

# Column x (a list: one or two) for each spine net: shared nets on and
# about the axis, the a net of a pair PAIR_GAP further left and its b twin
# at the mirror image.
proc layoutlib::spine_place {nets} {
    variable colx
    variable tracks
    variable m4wires
    array unset colx
    set lo [dict create]
    set hi [dict create]
    foreach t $tracks {layoutlib::span lo hi [lindex $t 0] [lindex $t 1]}
    foreach t $m4wires {layoutlib::span lo hi [lindex $t 0] [lindex $t 2]}
    set shared {}
    set anets {}
    foreach n $nets {
        set tw [layoutlib::twin $n]
        if {$tw ne {} && [lsearch -exact $nets [lindex $tw 1]] >= 0} {
            if {[lindex $tw 0] eq "a"} {
                set b [lindex $tw 1]
                lappend anets [list $n [expr {min([dict get $lo $n], [dict get $lo $b])}] \
                    [expr {max([dict get $hi $n], [dict get $hi $b])}]]
            }
        } else {
            lappend shared [list $n [dict get $lo $n] [dict get $hi $n]]
        }
    }
    set step [layoutlib::rule col_pitch]
    set wcol [layoutlib::rule m3_col]
    # a shared net's column is its own mirror image: one on the axis, or
    # two at +-x, so that it sits as near an a column as the b twin's
    lassign [layoutlib::slot_pack $shared] sslot ns
    dict for {n k} $sslot {
        set colx($n) [expr {$k == 0 ? 0 : [list [expr {-$k * $step}] [expr {$k * $step}]]}]
    }
    set half [expr {$ns > 0 ? ($ns - 1) * $step + $wcol / 2 : 0}]
    lassign [layoutlib::slot_pack $anets] aslot na
    dict for {n k} $aslot {
        # pair columns twice the shared pitch apart: side by side over
        # the latch, la beside la_n or xa beside outn would couple a
        # node to its own inverter's output
        set x [expr {$half + [layoutlib::rule pair_gap] + $wcol / 2
            + $k * [layoutlib::rule pair_pitch]}]
        set colx($n) [expr {-$x}]
        set colx([lindex [layoutlib::twin $n] 1]) $x
    }
}

# The least outer width of the block at which the spine placed by
# layoutlib::spine_place keeps SPINE_GAP of met3 from the inner edge of
# every edge column of the rings in bands; 0 for no spine. The groups'
# width follows their rows, the spine's its slots, which the tracks'
# heights decide: narrow rows under many slots put the outermost pair
# columns (xa, xb) on the vdd edge columns, shorting xa and xb to vdd (a
# buffer tail of 50 or 52 fingers in a re-sized quantizer), or nearer
# them than met3.2 allows (54 fingers).
proc layoutlib::spine_width {} {
    variable colx
    variable bands
    set wcol [layoutlib::rule m3_col]
    set out {}
    foreach n [array names colx] {
        foreach x $colx($n) {
            set e [expr {abs($x) + $wcol / 2}]
            if {$out eq {} || $e > $out} {set out $e}
        }
    }
    if {$out eq {}} {return 0}
    if {![llength $bands]} {
        error "quantizer layout: spine columns but no ring recorded, no edge column to clear"
    }
    set need 0
    foreach b $bands {
        # an edge column's centre is the half-width plus a constant of its
        # kind (layoutlib::edge_x), so the half-width follows directly
        set k [layoutlib::edge_x [lindex $b 0] 0]
        set hw [expr {$out + [layoutlib::rule spine_gap] + [layoutlib::rule pwr_col] / 2 - $k}]
        set need [expr {max($need, $hw)}]
    }
    return [expr {2 * $need}]
}

# Forgets every record of a run of the groups, edge columns, capacitors
# and spine, so that the drawing run after a run without drawing starts
# clean.
proc layoutlib::forget_routes {} {
    variable tracks
    variable verts
    variable ringtracks
    variable bands
    variable m4wires
    variable drawn
    variable colx
    variable rings
    foreach v {tracks verts ringtracks bands m4wires drawn rings} {set $v {}}
    array unset colx
}

# Stops with an error where metal of two different nets overlaps or
# touches on one layer, among the metal recorded in drawn (the
# generator's wires, rings, supply columns and via pads, and the
# capacitors' bottom plates; not the metal inside the kit's device
# cells). Magic merges such shapes into one net: DRC sees nothing wrong
# and only LVS would find the short.
proc layoutlib::check_shorts {} {
    variable drawn
    set bylayer [dict create]
    foreach r $drawn {
        set ok [expr {[llength $r] == 6}]
        foreach c [lrange $r 2 end] {
            if {![string is entier -strict $c]} {set ok 0}
        }
        if {!$ok} {error "quantizer layout: garbled metal record \"$r\""}
        dict lappend bylayer [lindex $r 0] [lrange $r 1 end]
    }
    set found {}
    set um [expr {double($layoutlib::units_per_um)}]
    dict for {layer rs} $bylayer {
        set rs [lsort -integer -index 1 $rs]
        set n [llength $rs]
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $rs $i] na ax0 ay0 ax1 ay1
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                lassign [lindex $rs $j] nb bx0 by0 bx1 by1
                if {$bx0 > $ax1} break
                if {$na eq $nb || $by0 > $ay1 || $ay0 > $by1} continue
                lappend found [format "%s on %s at (%.3f, %.3f)" \
                    [join [lsort [list $na $nb]] /] $layer \
                    [expr {max($ax0, $bx0) / $um}] [expr {max($ay0, $by0) / $um}]]
            }
        }
    }
    if {[llength $found]} {
        set more [expr {[llength $found] > 5 ? " and [expr {[llength $found] - 5}] more" : ""}]
        error "quantizer layout: nets short: [join [lrange $found 0 4] {; }]$more"
    }
}

# Draws every recorded track, vertical and column.
proc layoutlib::route {} {
    variable portlo
    variable porthi
    variable tracks
    variable ringtracks
    variable verts
    variable m4wires
    variable colx
    set hw [expr {[layoutlib::rule m1_vert] / 2}]
    set ht [expr {[layoutlib::rule m2_track] / 2}]
    set h1 [expr {[layoutlib::rule via1] / 2}]
    set h2 [expr {[layoutlib::rule via2] / 2}]
    set h3 [expr {[layoutlib::rule via3] / 2}]
    set ext [layoutlib::rule track_ext]
    set lo [dict create]
    set hi [dict create]
    # met1 verticals with their via1 on the track; the vertical runs past
    # the via so that met1 covers the cut by 0.085 um along it (via.5a)
    foreach v $verts {
        lassign $v net x y0 yt
        set e [expr {$h1 + [layoutlib::internal_units 0.04]}]
        if {$yt < $y0} {
            layoutlib::wire m1 $net [expr {$x - $hw}] [expr {$yt - $e}] [expr {$x + $hw}] $y0
        } else {
            layoutlib::wire m1 $net [expr {$x - $hw}] $y0 [expr {$x + $hw}] [expr {$yt + $e}]
        }
        layoutlib::rect via1 [expr {$x - $h1}] [expr {$yt - $h1}] \
            [expr {$x + $h1}] [expr {$yt + $h1}]
    }
    foreach t $tracks {
        lassign $t net y x0 x1
        set x0 [expr {$x0 - $ext}]
        set x1 [expr {$x1 + $ext}]
        if {[info exists colx($net)]} {
            foreach cx $colx($net) {
                set x0 [expr {min($x0, $cx - $h2 - [layoutlib::internal_units 0.10])}]
                set x1 [expr {max($x1, $cx + $h2 + [layoutlib::internal_units 0.10])}]
                layoutlib::rect via2 [expr {$cx - $h2}] [expr {$y - $h2}] \
                    [expr {$cx + $h2}] [expr {$y + $h2}]
            }
            layoutlib::span lo hi $net $y
        }
        layoutlib::wire m2 $net $x0 [expr {$y - $ht}] $x1 [expr {$y + $ht}]
    }
    # supply tracks end on the ring's met1 at both sides
    foreach t $ringtracks {
        lassign $t net y x0 x1
        # met2 past the cut by 0.085 um along the track (m2.5)
        set e [expr {$h1 + [layoutlib::internal_units 0.06]}]
        layoutlib::wire m2 $net [expr {$x0 - $e}] [expr {$y - $ht}] [expr {$x1 + $e}] [expr {$y + $ht}]
        foreach x [list $x0 $x1] {
            layoutlib::rect via1 [expr {$x - $h1}] [expr {$y - $h1}] \
                [expr {$x + $h1}] [expr {$y + $h1}]
        }
    }
    foreach t $m4wires {
        lassign $t net x0 y yw
        set cx [lindex $colx($net) 0]
        set h [expr {$yw / 2}]
        set e [expr {$h3 + [layoutlib::internal_units 0.05]}]
        layoutlib::wire m4 $net [expr {min($x0, $cx - $e)}] [expr {$y - $h}] \
            [expr {max($x0, $cx + $e)}] [expr {$y + $h}]
        layoutlib::rect via3 [expr {$cx - $h3}] [expr {$y - $h3}] \
            [expr {$cx + $h3}] [expr {$y + $h3}]
        layoutlib::span lo hi $net $y
    }
    # met3 columns, 0.3 um past the last via so that met3 covers via3 by
    # 0.09 um along the column (via3.5)
    set w [expr {[layoutlib::rule m3_col] / 2}]
    foreach net [array names colx] {
        if {![dict exists $lo $net]} continue
        set y0 [expr {[dict get $lo $net] - [layoutlib::internal_units 0.30]}]
        set y1 [expr {[dict get $hi $net] + [layoutlib::internal_units 0.30]}]
        foreach cx $colx($net) {
            layoutlib::wire m3 $net [expr {$cx - $w}] $y0 [expr {$cx + $w}] $y1
        }
        set portlo($net) [dict get $lo $net]
        set porthi($net) [dict get $hi $net]
    }
}

# Label of NET on its column if it has one (a supply: its left edge
# column), else on its first track; with INDEX it is also made the
# subckt's port INDEX. Inner nets are labelled too, so that the layout
# check finds the matched pairs by their gate nets (doc/layout.md,
# section Layout check).
proc layoutlib::net_label {net {index ""}} {
    variable colx
    variable tracks
    variable edgex
    variable edgelo
    set d 20
    if {[info exists edgex($net)]} {
        set x [expr {-$edgex($net)}]
        set y $edgelo($net)
        box values [expr {$x - $d}] [expr {$y - $d}] [expr {$x + $d}] [expr {$y + $d}]
        label $net c metal3
    } elseif {[info exists colx($net)]} {
        variable portlo
        set x [lindex $colx($net) 0]
        set y $portlo($net)
        box values [expr {$x - $d}] [expr {$y - $d}] [expr {$x + $d}] [expr {$y + $d}]
        label $net c metal3
    } else {
        set found 0
        foreach t $tracks {
            lassign $t n y x0 x1
            if {$n ne $net} continue
            set x [expr {($x0 + $x1) / 2}]
            box values [expr {$x - $d}] [expr {$y - $d}] [expr {$x + $d}] [expr {$y + $d}]
            label $net c metal2
            set found 1
            break
        }
        if {!$found} {
            if {$index ne ""} {error "quantizer layout: port $net has no metal to label"}
            return 0
        }
    }
    if {$index ne ""} {port make $index}
    return 1
}

proc layoutlib::span {lov hiv net y} {
    upvar $lov lo $hiv hi
    if {![dict exists $lo $net] || $y < [dict get $lo $net]} {dict set lo $net $y}
    if {![dict exists $hi $net] || $y > [dict get $hi $net]} {dict set hi $net $y}
}

# Every finger of the sizes file drawn exactly once.
proc layoutlib::check_all_drawn {} {
    variable dev
    variable used
    foreach name [dict keys $dev] {
        set kind [dict get $dev $name kind]
        if {$kind eq "cap"} continue
        set m [layoutlib::param $name m]
        if {![info exists used($name)] || $used($name) != $m} {
            set got [expr {[info exists used($name)] ? $used($name) : 0}]
            error "quantizer layout: $name has m=$m in the sizes file, $got fingers drawn"
        }
    }
}
