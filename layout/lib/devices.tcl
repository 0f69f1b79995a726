# Layout library: kit devices and row items

# Rectangles of a saved .mag, by layer, in internal units.
proc layoutlib::read_mag {file} {
    set fh [open $file]
    set layers [dict create]
    set cur ""
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> cur]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $cur [list $a $b $c $d]
        }
    }
    close $fh
    return $layers
}

proc layoutlib::bbox_of {layers skip} {
    set bb {}
    dict for {lay rects} $layers {
        if {[lsearch -exact $skip $lay] >= 0} continue
        foreach rc $rects {
            if {$bb eq {}} {set bb $rc; continue}
            lassign $bb a b c d
            lassign $rc e f g h
            set bb [list [expr {min($a,$e)}] [expr {min($b,$f)}] \
                         [expr {max($c,$g)}] [expr {max($d,$h)}]]
        }
    }
    return $bb
}

# Generates (once per size) a kit device, writes it beside the top cell so
# that the saved .mag hierarchy is complete, and reads back its terminals.
proc layoutlib::gencell {gencell args} {
    variable cells
    set key [list $gencell {*}$args]
    if {[info exists cells($key)]} {return $cells($key)}
    set g [magic::gencell_makecell sky130::$gencell {*}$args]
    writeall force $g
    set lay [layoutlib::read_mag $g.mag]
    set info [dict create name $g layers $lay \
        bbox [layoutlib::bbox_of $lay {checkpaint nwell properties}]]
    set cells($key) $info
    return $info
}

# A MOS of NF fingers, no guard ring (the group's tap ring is the guard),
# gate contacts only on top so that the bottom is free for the source and
# drain verticals. Terminals: drain on the leftmost stripe (the kit draws
# finger 0 with evens=1, drain to the west), then alternating.
#
# MIDVIA, for nf = 2 only, is the kit's coverage for the middle stripe
# (the kit's source): "+10" keeps its met1 to the bottom end, where the
# vertical leaves, so that a drain drawn there has li but little met1
# beside the full met1 of the outer stripes.
proc layoutlib::mos_cell {model w l nf {midvia 100}} {
    variable cells
    set key [list terms $model $w $l $nf $midvia]
    if {[info exists cells($key)]} {return $cells($key)}
    set c [layoutlib::gencell $model w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        viasrc $midvia viadrn 100 viagate 100]
    set lay [dict get $c layers]
    set sd {}
    foreach t {pdiffc ndiffc} {
        if {[dict exists $lay $t]} {set sd [concat $sd [dict get $lay $t]]}
    }
    set sd [lsort -integer -index 0 $sd]
    set gates [lsort -integer -index 0 [dict get $lay polycont]]
    if {[llength $sd] != $nf + 1 || [llength $gates] != $nf} {
        error "quantizer layout: $model nf=$nf drew [llength $sd] stripes, [llength $gates] gates"
    }
    set terms {}
    set i 0
    foreach rc $sd {
        lassign $rc x0 y0 x1 y1
        set role [expr {$i % 2 == 0 ? "d" : "s"}]
        lappend terms [list bot [expr {($x0 + $x1) / 2}] \
            [expr {$y0 + [layoutlib::internal_units 0.10]}] $role]
        incr i
    }
    foreach rc $gates {
        lassign $rc x0 y0 x1 y1
        lappend terms [list top [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] g]
    }
    dict set c terms $terms
    set cells($key) $c
    return $c
}

# The kit names a high-resistance poly resistor by its width class.
proc layoutlib::res_cell {model w l} {
    if {$model eq "sky130_fd_pr__res_high_po"} {
        set model ${model}_[string map {. p} [format %.2f $w]]
    }
    variable cells
    set key [list terms $model $w $l]
    if {[info exists cells($key)]} {return $cells($key)}
    set c [layoutlib::gencell $model w $w l $l guard 0]
    set ends [lsort -integer -index 1 [dict get $c layers xpolycontact]]
    lassign [lindex $ends end] x0 y0 x1 y1
    set terms [list [list top [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] a]]
    lassign [lindex $ends 0] x0 y0 x1 y1
    lappend terms [list bot [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] b]
    dict set c terms $terms
    set cells($key) $c
    return $c
}

# Items: the instances that draw one schematic device (or NF of its
# fingers), as a list. Built from the sizes file's size (through
# layoutlib::take_sizes); terminal roles map to nets through the device's
# nodes in the schematic.
# Under the kit's min_allc (0.26 um) a multi-finger gencell alternates its
# gate contacts top and bottom, which the bottom channel cannot take, so
# such a device is drawn as single fingers instead.
proc layoutlib::mos {name {nf ""} {flip 0}} {
    variable used
    variable dev
    set m [layoutlib::param $name m]
    if {$nf eq ""} {set nf $m}
    set l [layoutlib::param $name l]
    set per [expr {$l < 0.26 ? 1 : $nf}]
    set model [dict get $dev $name model]
    set nets [dict create d [layoutlib::node $name 0] g [layoutlib::node $name 1] \
        s [layoutlib::node $name 2]]
    set out {}
    for {set left $nf} {$left > 0} {incr left -$per} {
        set c [layoutlib::mos_cell $model [layoutlib::param $name w] $l $per]
        lappend out [dict create cell $c flip $flip nets $nets gap inst_gap dev $name]
    }
    if {![info exists used($name)]} {set used($name) 0}
    incr used($name) $nf
    return $out
}

# Two-finger units of device NAME, source - gate - drain - gate - source,
# so that one drain region serves two fingers: half the drain junction of
# single fingers and no drain sidewall along the gates. The kit draws
# drain - source - drain, so the roles are swapped (LVS sees source and
# drain alike). NU units, each its own item; FLIP mirrors them.
proc layoutlib::mos_units {name nu {flip 0}} {
    variable used
    variable dev
    set l [layoutlib::param $name l]
    if {$l < 0.26} {
        error "quantizer layout: $name l=$l too short for two-finger units"
    }
    set c [layoutlib::mos_cell [dict get $dev $name model] [layoutlib::param $name w] $l 2 +10]
    set nets [dict create d [layoutlib::node $name 2] g [layoutlib::node $name 1] \
        s [layoutlib::node $name 0]]
    if {![info exists used($name)]} {set used($name) 0}
    incr used($name) [expr {2 * $nu}]
    return [lrepeat $nu [dict create cell $c flip $flip nets $nets gap inst_gap dev $name]]
}

# Device NAME cut into gencells of shared diffusion that each fit in MAXW
# (internal units), for rows folded to the block's width.
proc layoutlib::mos_chunks {name maxw} {
    variable dev
    set m [layoutlib::param $name m]
    set model [dict get $dev $name model]
    set w [layoutlib::param $name w]
    set l [layoutlib::param $name l]
    set w1 [layoutlib::item_w [dict create cell [layoutlib::mos_cell $model $w $l 1]]]
    set w2 [layoutlib::item_w [dict create cell [layoutlib::mos_cell $model $w $l 2]]]
    set pitch [expr {$w2 - $w1}]
    set k [expr {max(1, 1 + ($maxw - $w1) / $pitch)}]
    set n [expr {($m + $k - 1) / $k}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        # near-equal chunks, the larger ones first
        set nf [expr {$m / $n + ($i < $m % $n ? 1 : 0)}]
        lappend out [layoutlib::mos $name $nf]
    }
    return $out
}

# Packs item lists left to right into rows no wider than MAXW; an item
# list is never split across rows.
proc layoutlib::pack {maxw args} {
    set rows {}
    set cur {}
    foreach items $args {
        set try [concat $cur $items]
        if {$cur ne {} && [layoutlib::row_width $try] > $maxw} {
            lappend rows $cur
            set cur $items
        } else {
            set cur $try
        }
    }
    if {$cur ne {}} {lappend rows $cur}
    return $rows
}

# A dummy finger shaped like device NAME, every terminal on NET, so that it
# is a shorted device that LVS drops and the edge fingers of the real pair
# see the same neighbourhood as the inner ones.
proc layoutlib::dummy {name net {flip 0}} {
    variable dev
    set model [dict get $dev $name model]
    set c [layoutlib::mos_cell $model [layoutlib::param $name w] [layoutlib::param $name l] 1]
    set nets [dict create d $net g $net s $net]
    return [list [dict create cell $c flip $flip nets $nets gap inst_gap dev dummy]]
}

proc layoutlib::res {name {flip 0}} {
    variable used
    variable dev
    set c [layoutlib::res_cell [dict get $dev $name model] \
        [layoutlib::param $name w] [layoutlib::param $name l]]
    set m [layoutlib::param $name m]
    set used($name) $m
    set nets [dict create a [layoutlib::node $name 0] b [layoutlib::node $name 1]]
    return [lrepeat $m [dict create cell $c flip $flip nets $nets gap res_gap dev $name]]
}

proc layoutlib::item_w {it} {
    lassign [dict get $it cell bbox] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc layoutlib::item_h {it} {
    lassign [dict get $it cell bbox] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}


# A MIM capacitor with its met3 bottom plate's inner edge at XE (the left
# edge when FLIP is 0, else the mirror image with the right edge at XE)
# and its bottom at Y. The kit draws the top plate (capm, met4 over it) on
# the left and the bottom plate's via3 strip on the right; flipped, the
# top plate faces right. Returns {cx cy plate}: centre of the top plate
# contact and the met3 plate's box. With DRAW 0 the cell is not placed.
proc layoutlib::cap_place {name xe y flip {draw 1}} {
    variable dev
    set c [layoutlib::gencell [dict get $dev $name model] \
        w [layoutlib::param $name w] l [layoutlib::param $name l]]
    set lay [dict get $c layers]
    lassign [layoutlib::bbox_of [dict create metal3 [dict get $lay metal3]] {}] mx0 my0 mx1 my1
    lassign [layoutlib::bbox_of [dict create m [dict get $lay mimcapcontact]] {}] tx0 ty0 tx1 ty1
    set oy [expr {$y - $my0}]
    if {$flip} {
        set ox [expr {$xe + $mx0}]
        if {$draw} {getcell [dict get $c name] child 0 0 parent $ox $oy h}
        set cx [expr {$ox - ($tx0 + $tx1) / 2}]
        set plate [list [expr {$ox - $mx1}] $y $xe [expr {$oy + $my1}]]
    } else {
        set ox [expr {$xe - $mx0}]
        if {$draw} {getcell [dict get $c name] child 0 0 parent $ox $oy}
        set cx [expr {$ox + ($tx0 + $tx1) / 2}]
        set plate [list $xe $y [expr {$ox + $mx1}] [expr {$oy + $my1}]]
    }
    set cy [expr {$oy + ($ty0 + $ty1) / 2}]
    if {$draw} {
        layoutlib::record m3 [layoutlib::node $name 1] {*}$plate
        # the kit's met4, recorded so that check_shorts and the supply
        # straps see it: the top plate's over the capm contact, the bottom
        # plate's over its via3 strip, each with the met4 that touches it
        set m4 [expr {[dict exists $lay metal4] ? [dict get $lay metal4] : {}}]
        foreach {cut net} [list mimcapcontact [layoutlib::node $name 0] \
                via3 [layoutlib::node $name 1]] {
            if {![dict exists $lay $cut]} continue
            lassign [layoutlib::bbox_of [dict create m [dict get $lay $cut]] {}] a b c d
            foreach r $m4 {
                lassign $r e f g h
                if {$e > $c || $g < $a || $f > $d || $h < $b} continue
                lassign [list [expr {min($a, $e)}] [expr {min($b, $f)}] \
                    [expr {max($c, $g)}] [expr {max($d, $h)}]] a b c d
            }
            if {$flip} {
                layoutlib::record m4 $net [expr {$ox - $c}] [expr {$oy + $b}] \
                    [expr {$ox - $a}] [expr {$oy + $d}]
            } else {
                layoutlib::record m4 $net [expr {$ox + $a}] [expr {$oy + $b}] \
                    [expr {$ox + $c}] [expr {$oy + $d}]
            }
        }
    }
    return [list $cx $cy $plate]
}
