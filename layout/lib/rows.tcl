# Layout library: rows, channels and groups

# A row from item lists (layoutlib::mos, layoutlib::dummy and
# layoutlib::res each give a list).
proc layoutlib::row {args} {
    return [concat {*}$args]
}

proc layoutlib::row_width {items} {
    set w 0
    set first 1
    foreach it $items {
        if {!$first} {incr w [layoutlib::rule [dict get $it gap]]}
        set first 0
        incr w [layoutlib::item_w $it]
    }
    return $w
}

proc layoutlib::row_height {items} {
    set h 0
    foreach it $items {set h [expr {max($h, [layoutlib::item_h $it])}]}
    return $h
}

# {a TWIN} or {b TWIN} for a net of a differential pair, else {}.
proc layoutlib::twin {net} {
    variable pairs
    foreach pr $pairs {
        lassign $pr a b
        if {$net eq $a} {return [list a $b]}
        if {$net eq $b} {return [list b $a]}
    }
    return {}
}

# Where ITEMS put their terminals when laid left to right from X with
# bottoms on Y: a list of {side x y net}, and the instance origins.
proc layoutlib::row_terms {items x y} {
    set out {}
    set orig {}
    foreach it $items {
        lassign [dict get $it cell bbox] cx0 cy0 cx1 cy1
        set oy [expr {$y - $cy0}]
        set flip [dict get $it flip]
        set ox [expr {$flip ? $x + $cx1 : $x - $cx0}]
        lappend orig [list [dict get $it cell name] $ox $oy $flip]
        foreach t [dict get $it cell terms] {
            lassign $t side tx ty role
            set px [expr {$flip ? $ox - $tx : $ox + $tx}]
            lappend out [list $side $px [expr {$oy + $ty}] [dict get $it nets $role]]
        }
        set x [expr {$x + $cx1 - $cx0 + [layoutlib::rule [dict get $it gap]]}]
    }
    return [list $out $orig]
}

# Places ITEMS left to right from X, bottoms on Y; returns the terminals.
proc layoutlib::place_row {items x y} {
    lassign [layoutlib::row_terms $items $x $y] terms orig
    foreach o $orig {
        lassign $o g ox oy flip
        if {$flip} {
            getcell $g child 0 0 parent $ox $oy h
        } else {
            getcell $g child 0 0 parent $ox $oy
        }
    }
    return $terms
}

# Left edge of a row centred on the axis.
proc layoutlib::row_x {items} {
    return [expr {-([layoutlib::row_width $items] / 2)}]
}

# The tracks of one channel, nearest the row first, as slots:
#   {net N}        one track of net N
#   {split A B}    A left of the axis and B right of it at one height
#   {shield T}     a supply track with no terminal, ring side to ring side
#   {gap}          no track: spacing only
# Shared nets come first, then split pairs (mirror images already), then
# the group's supply, then the crossed pairs and a second supply track, so
# that a crossed pair sees supply on both sides and nothing of one half
# only. A crossed pair's order alternates over the channels it meets, so
# the longer verticals fall to each net in turn.
proc layoutlib::chan_plan {terms side tie} {
    variable supplies
    variable crossed_n
    variable quiet
    set xs [dict create]
    foreach t $terms {
        lassign $t s x y net
        if {$s ne $side} continue
        dict lappend xs $net $x
    }
    set shared {}
    set split {}
    set crossed {}
    set allquiet 1
    set hastie 0
    foreach net [lsort [dict keys $xs]] {
        if {$net eq $tie} {set hastie 1; continue}
        if {[lsearch -exact $supplies $net] >= 0} {
            error "quantizer layout: $net terminal inside a $tie ring has no track to reach"
        }
        set tw [layoutlib::twin $net]
        if {$tw eq {} || ![dict exists $xs [lindex $tw 1]]} {
            lappend shared [list net $net]
            continue
        }
        lassign $tw role other
        if {$role eq "b"} continue
        set axs [lsort -integer [dict get $xs $net]]
        set bxs [lsort -integer [dict get $xs $other]]
        if {[lindex $axs end] < 0 && [lindex $bxs 0] > 0} {
            lappend split [list split $net $other]
        } else {
            set key [list $net $other]
            if {![dict exists $crossed_n $key]} {dict set crossed_n $key 0}
            if {[dict get $crossed_n $key] % 2 == 0} {
                set two [list [list net $net] [list net $other]]
            } else {
                set two [list [list net $other] [list net $net]]
            }
            if {[lsearch -exact $quiet $net] < 0} {
                set allquiet 0
            } else {
                # an empty track either side of each net: heavy nodes
                # (the buffer outputs) see their neighbours at twice
                # the pitch
                set two [list {gap} [lindex $two 0] {gap} [lindex $two 1] {gap}]
            }
            lappend crossed {*}$two
            dict incr crossed_n $key
        }
    }
    set slots [concat $shared $split]
    if {$crossed ne {} && $allquiet} {
        # spaced by empty tracks, a quiet pair needs no supply track
        # before it: the tie track alone closes the channel beyond it,
        # and its verticals cross no supply
        return [concat $slots $crossed [list [list net $tie]]]
    }
    if {$hastie || $crossed ne {}} {lappend slots [list net $tie]}
    if {$crossed ne {}} {
        set slots [concat $slots $crossed [list [list shield $tie]]]
    }
    return $slots
}


# A group: rows (listed bottom to top) inside one closed tap ring.
# KIND ntap: nwell over all, n+ tap ring to vdd; ptap: p+ ring to vss.
# Returns the planned size; layoutlib::group_place draws it. The channels are
# planned here, once, with every row centred on the axis.
proc layoutlib::group_plan {kind tienet rows} {
    set w 0
    set plan {}
    foreach items $rows {
        set terms [lindex [layoutlib::row_terms $items [layoutlib::row_x $items] 0] 0]
        set bot [layoutlib::chan_plan $terms bot $tienet]
        set top [layoutlib::chan_plan $terms top $tienet]
        set rh [layoutlib::row_height $items]
        set w [expr {max($w, [layoutlib::row_width $items])}]
        lappend plan [list $items $bot $top $rh]
    }
    set pitch [layoutlib::rule track_pitch]
    set rm [layoutlib::rule row_margin]
    set cg [layoutlib::rule chan_gap]
    set h 0
    foreach p $plan {
        lassign $p items bot top rh
        set nb [llength $bot]
        set nt [llength $top]
        set h [expr {$h + 2 * $rm + $rh + max($nb - 1, 0) * $pitch
            + max($nt - 1, 0) * $pitch + 2 * $rm}]
    }
    set h [expr {$h + (max([llength $plan] - 1, 0)) * $cg}]
    set edge [expr {[layoutlib::rule ring_margin] + [layoutlib::rule ring_w]}]
    return [dict create kind $kind tie $tienet plan $plan \
        inner_w $w inner_h $h \
        w [expr {$w + 2 * $edge}] h [expr {$h + 2 * $edge}]]
}

# Draws the group centred on the axis, WIDTH wide (outer), bottom at Y;
# records tracks and verticals. Returns the outer box {x0 y0 x1 y1}.
# With DRAW 0 nothing is drawn and only the records are made: the
# tracks' heights do not depend on WIDTH, so a run without drawing tells
# how wide the spine over them will be (layoutlib::spine_width).
proc layoutlib::group_place {g width y {draw 1}} {
    variable tracks
    variable ringtracks
    variable verts
    variable bands
    set pitch [layoutlib::rule track_pitch]
    set rm [layoutlib::rule row_margin]
    set cg [layoutlib::rule chan_gap]
    set rw [layoutlib::rule ring_w]
    set edge [expr {[layoutlib::rule ring_margin] + $rw}]
    set hw [expr {$width / 2}]
    set tie [dict get $g tie]
    set cy [expr {$y + $edge}]
    foreach p [dict get $g plan] {
        lassign $p items bot top rh
        set nb [llength $bot]
        set nt [llength $top]
        set by [expr {$cy + $rm + max($nb - 1, 0) * $pitch}]
        set ry [expr {$by + $rm}]
        if {$draw} {
            set terms [layoutlib::place_row $items [layoutlib::row_x $items] $ry]
        } else {
            set terms [lindex [layoutlib::row_terms $items [layoutlib::row_x $items] $ry] 0]
        }
        lappend bands [list [dict get $g kind] $tie [expr {$ry + $rh / 2}] $hw]
        set ty [expr {$ry + $rh + $rm}]
        set cy [expr {$ty + max($nt - 1, 0) * $pitch + $rm + $cg}]
        foreach side {bot top} slots [list $bot $top] {
            set ymap [dict create]
            set k 0
            foreach sl $slots {
                set yk [expr {$side eq "bot" ? $by - $k * $pitch : $ty + $k * $pitch}]
                lassign $sl kind n1 n2
                if {$kind eq "gap"} {
                } elseif {$kind eq "shield"} {
                    lappend ringtracks [list $n1 $yk [expr {-$hw + $rw / 2}] [expr {$hw - $rw / 2}]]
                } elseif {$kind eq "split"} {
                    dict set ymap $n1 $yk
                    dict set ymap $n2 $yk
                } else {
                    dict set ymap $n1 $yk
                    if {$n1 eq $tie} {
                        lappend ringtracks [list $n1 $yk \
                            [expr {-$hw + $rw / 2}] [expr {$hw - $rw / 2}]]
                    }
                }
                incr k
            }
            set ext [dict create]
            foreach t $terms {
                lassign $t s x ty0 net
                if {$s ne $side} continue
                set yt [dict get $ymap $net]
                lappend verts [list $net $x $ty0 $yt]
                dict lappend ext $net $x
            }
            dict for {net xs} $ext {
                if {$net eq $tie} continue
                set xs [lsort -integer $xs]
                lappend tracks [list $net [dict get $ymap $net] [lindex $xs 0] [lindex $xs end]]
            }
        }
    }
    set oy1 [expr {$cy - $cg + $edge}]
    set box [list [expr {-$hw}] $y $hw $oy1]
    if {$draw} {layoutlib::tap_ring [dict get $g kind] $tie $box}
    return $box
}

# ---- matched pairs

# Common-centroid pair A/B of single fingers over two rows: the top row
# runs A B B A A B B A ..., the row under it the complement, so that each
# device fills every slot once over the two rows; a dummy finger on
# DUMMYNET at every row end. Returns the rows bottom to top.
proc layoutlib::centroid_rows {a b dummynet} {
    set ma [layoutlib::param $a m]
    set mb [layoutlib::param $b m]
    if {$ma != $mb} {
        error "quantizer layout: $a/$b common centroid needs equal m ($ma, $mb)"
    }
    set n [expr {$ma}]   ;# fingers per row, both devices together
    set top [layoutlib::dummy $a $dummynet]
    set bot [layoutlib::dummy $a $dummynet]
    for {set i 0} {$i < $n} {incr i} {
        set first [expr {($i % 4 == 0 || $i % 4 == 3) ? $a : $b}]
        set other [expr {$first eq $a ? $b : $a}]
        set f [expr {2 * $i >= $n}]
        lappend top {*}[layoutlib::mos $first 1 $f]
        lappend bot {*}[layoutlib::mos $other 1 $f]
    }
    lappend top {*}[layoutlib::dummy $a $dummynet 1]
    lappend bot {*}[layoutlib::dummy $a $dummynet 1]
    return [list $bot $top]
}

# Common-centroid pair A/B in two-finger units (layoutlib::mos_units),
# in pairs of rows no wider than MAXW. Each row is its own mirror image
# with A and B swapped (its right half flipped), so the routing is
# symmetric; the second row of a pair is the first with A and B swapped
# slot by slot, so that over the pair each device fills every slot once
# and the two centroids coincide. An odd number of units per device
# leaves one unit each, drawn as two single fingers at the ends of the
# first pair's rows (A left and B right, then swapped). FLANK, when
# given, is a device whose fingers are split evenly between both ends of
# every row, inside the dummies. A dummy finger on DUMMYNET at every row
# end. Returns the rows bottom to top.
proc layoutlib::centroid_units {a b dummynet maxw {flank ""}} {
    set ma [layoutlib::param $a m]
    set mb [layoutlib::param $b m]
    if {$ma != $mb || $ma % 2} {
        error "quantizer layout: $a/$b common centroid in units needs equal, even m ($ma, $mb)"
    }
    set nu [expr {$ma / 2}]
    set single [expr {$nu % 2}]
    set half [expr {($nu - $single) / 2}]
    set model [dict get $layoutlib::dev $a model]
    set w [layoutlib::param $a w]
    set l [layoutlib::param $a l]
    set gap [layoutlib::rule inst_gap]
    set dw [expr {[layoutlib::item_w [lindex [layoutlib::dummy $a $dummynet] 0]] + $gap}]
    set uw [expr {[layoutlib::item_w [dict create cell [layoutlib::mos_cell $model $w $l 2 +10]]] + $gap}]
    set sw [expr {[layoutlib::item_w [dict create cell [layoutlib::mos_cell $model $w $l 1]]] + $gap}]
    set fw 0
    set mf 0
    if {$flank ne ""} {
        set mf [layoutlib::param $flank m]
        set fc [layoutlib::mos_cell [dict get $layoutlib::dev $flank model] \
            [layoutlib::param $flank w] [layoutlib::param $flank l] 1]
        set fw [expr {[layoutlib::item_w [dict create cell $fc]] + $gap}]
    }
    # unit slots per row, even, in as few row pairs as the width allows
    set npairs 1
    while 1 {
        set kmax [expr {2 * (($half + $npairs - 1) / $npairs)}]
        set nfl [expr {$flank eq "" ? 0 : $mf / (4 * $npairs)}]
        set need [expr {2 * $dw + 2 * $single * $sw + 2 * $nfl * $fw + $kmax * $uw - $gap}]
        if {$need <= $maxw || $kmax <= 2} break
        incr npairs
    }
    if {$flank ne "" && $mf != 4 * $npairs * $nfl} {
        error "quantizer layout: $flank m=$mf does not split evenly over the ends of [expr {2 * $npairs}] rows"
    }
    set rows {}
    for {set p 0} {$p < $npairs} {incr p} {
        set k [expr {2 * ($half / $npairs + ($p < $half % $npairs ? 1 : 0))}]
        # slots of the first row, left to right: {device flip kind}
        set left {}
        for {set j 0} {$j < $k / 2} {incr j} {lappend left [expr {$j % 2 ? "B" : "A"}]}
        set slots {}
        if {$single && $p == 0} {lappend slots {A 0 single}}
        foreach s $left {lappend slots [list $s 0 unit]}
        foreach s [lreverse $left] {lappend slots [list [expr {$s eq "A" ? "B" : "A"}] 1 unit]}
        if {$single && $p == 0} {lappend slots {B 1 single}}
        foreach swap {0 1} {
            set row [layoutlib::dummy $a $dummynet]
            if {$nfl} {lappend row {*}[layoutlib::mos $flank $nfl 0]}
            foreach s $slots {
                lassign $s d f kind
                if {$swap} {set d [expr {$d eq "A" ? "B" : "A"}]}
                set dev [expr {$d eq "A" ? $a : $b}]
                if {$kind eq "unit"} {
                    lappend row {*}[layoutlib::mos_units $dev 1 $f]
                } else {
                    lappend row {*}[layoutlib::mos $dev 1 $f]
                }
            }
            if {$nfl} {lappend row {*}[layoutlib::mos $flank $nfl 1]}
            lappend row {*}[layoutlib::dummy $a $dummynet 1]
            lappend rows $row
        }
    }
    return $rows
}
