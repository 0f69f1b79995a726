# Layout helpers for the sucsize quantizer, sourced by layout/quantizer.tcl
# inside Magic (sky130A tech, magscale 1 2). Device geometry comes only from
# the kit's generators; every size comes from the schematic, so a resized
# device redraws without touching this file.
#
# Scheme: devices sit in rows, gate contacts on top, source/drain met1
# stripes at the bottom. Above each row runs a gate channel and below it a
# source/drain channel, each with one met2 track per net. A met1 vertical
# joins every terminal to its track; a met3 column per net in the spine,
# right of all groups, joins the tracks of one net in different channels
# (nets whose spans do not overlap share a column's x). Met1 never crosses
# met1, met2 never crosses met2 and met3 never crosses met3, so no net can
# short to another whatever the sizes are.

namespace eval q {
    # Everything is drawn in Magic internal units: 1 unit = 0.005 um.
    variable upm 200

    # Rule-derived dimensions (um). Magic's via areas already include the
    # metal enclosure of the cut (periphery rules via.4a, via2.4, via3.4).
    variable r
    array set r {
        m1_vert     0.26
        via1        0.26
        via2        0.28
        via3        0.32
        m2_track    0.30
        track_pitch 0.48
        m3_col      0.40
        col_pitch   0.80
        pwr_col     1.20
        track_ext   0.20
        row_margin  0.45
        chan_gap    0.50
        inst_gap    0.40
        res_gap     1.50
        ring_w      0.60
        ring_margin 0.60
        licon       0.17
        mcon        0.17
        nwell_ext   0.20
        group_gap   2.50
        spine_gap   1.00
    }

    variable dev       ;# netlist devices: name -> dict
    variable pins      ;# subckt pin order
    variable cells     ;# gencell cache: key -> dict
    variable used      ;# fingers placed per device, to prove all were drawn
    variable tracks {} ;# list of {net y x0 x1}
    variable verts  {} ;# list of {net x y0 y1} met1 verticals
    variable ties   {} ;# list of {net x y}: via stacks from met1 to the spine
    variable m4wires {} ;# list of {net x0 y yw}: met4 wire from a cap to its column
    variable spine_x0 0
    variable colx      ;# net -> column centre
    variable shield {} ;# pairs of nets whose tracks a supply track must part
    variable portlo    ;# net -> lowest via on its column
    variable porthi    ;# net -> highest via on its column
}

proc q::u {x} {
    variable upm
    return [expr {int(round($x * $upm))}]
}

proc q::ru {name} {
    variable r
    return [q::u $r($name)]
}

proc q::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# ---------------------------------------------------------------- netlist

# A SPICE value with an optional scale suffix, returned in um for lengths
# written in metres, else as written (the schematic writes w and l in um).
proc q::num {v} {
    set v [string tolower $v]
    if {[regexp {^([-+0-9.e]+)u$} $v -> n]} {return $n}
    if {[regexp {^([-+0-9.e]+)n$} $v -> n]} {return [expr {$n * 1e-3}]}
    if {[string is double -strict $v] && $v != 0 && abs($v) < 1e-3} {
        return [expr {$v * 1e6}]
    }
    return $v
}

# Reads subckt CELL from PATH: devices keyed by instance name, each a dict
# of kind (mos/res/cap), model, nodes and params (w l m as written).
proc q::read_netlist {path cell} {
    variable dev
    variable pins
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s[;$].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    set dev [dict create]
    set inside 0
    foreach line $lines {
        set toks [regexp -all -inline {\S+} $line]
        set kw [string tolower [lindex $toks 0]]
        if {$kw eq ".subckt"} {
            if {[lindex $toks 1] eq $cell} {
                set inside 1
                set pins [lrange $toks 2 end]
            }
            continue
        }
        if {$kw eq ".ends"} {
            if {$inside} break
            continue
        }
        if {!$inside || [string index $kw 0] eq "."} continue
        set pos {}
        set par [dict create]
        foreach t [lrange $toks 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $t -> k v]} {
                dict set par [string tolower $k] [q::num $v]
            } else {
                lappend pos $t
            }
        }
        set model [lindex $pos end]
        set nodes [lrange $pos 0 end-1]
        if {[string match *fet* $model]} {
            set kind mos
        } elseif {[string match *res_* $model]} {
            set kind res
        } elseif {[string match *cap_mim* $model]} {
            set kind cap
        } else {
            error "quantizer layout: no drawing rule for model $model ([lindex $toks 0])"
        }
        if {![dict exists $par m]} {dict set par m 1}
        dict set dev [lindex $toks 0] [dict create kind $kind model $model \
            nodes $nodes params $par]
    }
    if {![info exists pins]} {error "quantizer layout: no subckt $cell in $path"}
    return [dict keys $dev]
}

proc q::param {name key} {
    variable dev
    return [dict get $dev $name params $key]
}

proc q::node {name idx} {
    variable dev
    return [lindex [dict get $dev $name nodes] $idx]
}

# ---------------------------------------------------------------- gencells

# Rectangles of a saved .mag, by layer, in internal units.
proc q::read_mag {file} {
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

proc q::bbox_of {layers skip} {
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
proc q::gencell {gencell args} {
    variable cells
    set key [list $gencell {*}$args]
    if {[info exists cells($key)]} {return $cells($key)}
    set g [magic::gencell_makecell sky130::$gencell {*}$args]
    writeall force $g
    set lay [q::read_mag $g.mag]
    set info [dict create name $g layers $lay \
        bbox [q::bbox_of $lay {checkpaint nwell properties}]]
    set cells($key) $info
    return $info
}

# A MOS of NF fingers, no guard ring (the group's tap ring is the guard),
# gate contacts only on top so that the bottom is free for the source and
# drain verticals. Terminals: drain on the leftmost stripe (the kit draws
# finger 0 with evens=1, drain to the west), then alternating.
proc q::mos_cell {model w l nf} {
    variable cells
    set key [list terms $model $w $l $nf]
    if {[info exists cells($key)]} {return $cells($key)}
    set c [q::gencell $model w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        viasrc 100 viadrn 100 viagate 100]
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
        lappend terms [list bot [expr {($x0 + $x1) / 2}] [expr {$y0 + [q::u 0.10]}] $role]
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
proc q::res_cell {model w l} {
    if {$model eq "sky130_fd_pr__res_high_po"} {
        set model ${model}_[string map {. p} [format %.2f $w]]
    }
    variable cells
    set key [list terms $model $w $l]
    if {[info exists cells($key)]} {return $cells($key)}
    set c [q::gencell $model w $w l $l guard 0]
    set ends [lsort -integer -index 1 [dict get $c layers xpolycontact]]
    lassign [lindex $ends end] x0 y0 x1 y1
    set terms [list [list top [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] a]]
    lassign [lindex $ends 0] x0 y0 x1 y1
    lappend terms [list bot [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] b]
    dict set c terms $terms
    set cells($key) $c
    return $c
}

# ---------------------------------------------------------------- row items

# Items: the instances that draw one schematic device (or NF of its
# fingers), as a list. Built from the schematic so the size is the
# schematic's; terminal roles map to nets through the device's nodes.
# Under the kit's min_allc (0.26 um) a multi-finger gencell alternates its
# gate contacts top and bottom, which the bottom channel cannot take, so
# such a device is drawn as single fingers instead.
proc q::mos {name {nf ""} {flip 0}} {
    variable used
    variable dev
    set m [q::param $name m]
    if {$nf eq ""} {set nf $m}
    set l [q::param $name l]
    set per [expr {$l < 0.26 ? 1 : $nf}]
    set model [dict get $dev $name model]
    set nets [dict create d [q::node $name 0] g [q::node $name 1] s [q::node $name 2]]
    set out {}
    for {set left $nf} {$left > 0} {incr left -$per} {
        set c [q::mos_cell $model [q::param $name w] $l $per]
        lappend out [dict create cell $c flip $flip nets $nets gap inst_gap]
    }
    if {![info exists used($name)]} {set used($name) 0}
    incr used($name) $nf
    return $out
}

# Device NAME cut into gencells of shared diffusion that each fit in MAXW
# (internal units), for rows folded to the block's width.
proc q::mos_chunks {name maxw} {
    variable dev
    set m [q::param $name m]
    set model [dict get $dev $name model]
    set w [q::param $name w]
    set l [q::param $name l]
    set w1 [q::item_w [dict create cell [q::mos_cell $model $w $l 1]]]
    set w2 [q::item_w [dict create cell [q::mos_cell $model $w $l 2]]]
    set pitch [expr {$w2 - $w1}]
    set k [expr {max(1, 1 + ($maxw - $w1) / $pitch)}]
    set n [expr {($m + $k - 1) / $k}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        # near-equal chunks, the larger ones first
        set nf [expr {$m / $n + ($i < $m % $n ? 1 : 0)}]
        lappend out [q::mos $name $nf]
    }
    return $out
}

# Packs item lists left to right into rows no wider than MAXW; an item
# list is never split across rows.
proc q::pack {maxw args} {
    set rows {}
    set cur {}
    foreach items $args {
        set try [concat $cur $items]
        if {$cur ne {} && [q::row_width $try] > $maxw} {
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
proc q::dummy {name net {flip 0}} {
    variable dev
    set model [dict get $dev $name model]
    set c [q::mos_cell $model [q::param $name w] [q::param $name l] 1]
    set nets [dict create d $net g $net s $net]
    return [list [dict create cell $c flip $flip nets $nets gap inst_gap]]
}

proc q::res {name {flip 0}} {
    variable used
    variable dev
    set c [q::res_cell [dict get $dev $name model] [q::param $name w] [q::param $name l]]
    set m [q::param $name m]
    set used($name) $m
    set nets [dict create a [q::node $name 0] b [q::node $name 1]]
    return [lrepeat $m [dict create cell $c flip $flip nets $nets gap res_gap]]
}

proc q::item_w {it} {
    lassign [dict get $it cell bbox] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc q::item_h {it} {
    lassign [dict get $it cell bbox] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

# A row from item lists (q::mos, q::dummy, q::res each give a list).
proc q::row {args} {
    return [concat {*}$args]
}

proc q::row_width {items} {
    set w 0
    set first 1
    foreach it $items {
        if {!$first} {incr w [q::ru [dict get $it gap]]}
        set first 0
        incr w [q::item_w $it]
    }
    return $w
}

proc q::row_height {items} {
    set h 0
    foreach it $items {set h [expr {max($h, [q::item_h $it])}]}
    return $h
}

# Nets reached from the top (gates, resistor heads) and the bottom.
proc q::row_nets {items side} {
    set nets {}
    foreach it $items {
        foreach t [dict get $it cell terms] {
            lassign $t s x y role
            if {$s ne $side} continue
            set n [dict get $it nets $role]
            if {[lsearch -exact $nets $n] < 0} {lappend nets $n}
        }
    }
    return [lsort $nets]
}

# The order of a channel's tracks, nearest the row first. Where both nets
# of a shield pair meet in one channel, the other nets come first, then
# the pairs' first nets, the group's supply TIE as a grounded track, and
# the second nets in mirror order (hold_a buf_a vss buf_b hold_b), so that
# no two halves of a differential pair run side by side.
proc q::chan_nets {items side tie} {
    variable shield
    set nets [q::row_nets $items $side]
    set firsts {}
    set seconds {}
    foreach pr $shield {
        lassign $pr a b
        if {[lsearch -exact $nets $a] >= 0 && [lsearch -exact $nets $b] >= 0} {
            lappend firsts $a
            set seconds [linsert $seconds 0 $b]
        }
    }
    if {$firsts eq {}} {return $nets}
    set out {}
    foreach n $nets {
        if {[lsearch -exact $firsts $n] < 0 && [lsearch -exact $seconds $n] < 0 && $n ne $tie} {
            lappend out $n
        }
    }
    return [concat $out $firsts [list $tie] $seconds]
}

# Places ITEMS left to right from X, bottoms on Y; returns the terminals
# as {side x y net} in top-cell units.
proc q::place_row {items x y} {
    set out {}
    foreach it $items {
        lassign [dict get $it cell bbox] cx0 cy0 cx1 cy1
        set g [dict get $it cell name]
        set oy [expr {$y - $cy0}]
        if {[dict get $it flip]} {
            set ox [expr {$x + $cx1}]
            getcell $g child 0 0 parent $ox $oy h
        } else {
            set ox [expr {$x - $cx0}]
            getcell $g child 0 0 parent $ox $oy
        }
        foreach t [dict get $it cell terms] {
            lassign $t side tx ty role
            if {[dict get $it flip]} {
                set px [expr {$ox - $tx}]
            } else {
                set px [expr {$ox + $tx}]
            }
            lappend out [list $side $px [expr {$oy + $ty}] [dict get $it nets $role]]
        }
        set x [expr {$x + $cx1 - $cx0 + [q::ru [dict get $it gap]]}]
    }
    return $out
}

# ---------------------------------------------------------------- groups

# A group: rows (listed bottom to top) inside one closed tap ring.
# KIND ntap: nwell over all, n+ tap ring to vdd; ptap: p+ ring to vss.
# Returns the planned size; q::group_place draws it.
proc q::group_plan {kind tienet rows} {
    set w 0
    set h 0
    set plan {}
    foreach items $rows {
        set nb [llength [q::chan_nets $items bot $tienet]]
        set nt [llength [q::chan_nets $items top $tienet]]
        set rh [q::row_height $items]
        set w [expr {max($w, [q::row_width $items])}]
        lappend plan [list $items $nb $nt $rh]
    }
    set pitch [q::ru track_pitch]
    set rm [q::ru row_margin]
    set cg [q::ru chan_gap]
    set h 0
    foreach p $plan {
        lassign $p items nb nt rh
        # bottom channel, row, top channel
        set h [expr {$h + 2 * $rm + $rh + max($nb - 1, 0) * $pitch + max($nt - 1, 0) * $pitch + 2 * $rm}]
    }
    set h [expr {$h + (max([llength $plan] - 1, 0)) * $cg}]
    # ring: margin and width on both sides
    set edge [expr {[q::ru ring_margin] + [q::ru ring_w]}]
    return [dict create kind $kind tie $tienet plan $plan \
        inner_w $w inner_h $h \
        w [expr {$w + 2 * $edge}] h [expr {$h + 2 * $edge}]]
}

# Draws the group with its outer lower-right corner at XR, Y; records the
# tracks and verticals. Returns the outer box {x0 y0 x1 y1}.
proc q::group_place {g xr y} {
    variable tracks
    variable verts
    variable ties
    set pitch [q::ru track_pitch]
    set rm [q::ru row_margin]
    set cg [q::ru chan_gap]
    set edge [expr {[q::ru ring_margin] + [q::ru ring_w]}]
    set ox0 [expr {$xr - [dict get $g w]}]
    set ix0 [expr {$ox0 + $edge}]
    set iw [dict get $g inner_w]
    set cy [expr {$y + $edge}]
    set tiey {}
    foreach p [dict get $g plan] {
        lassign $p items nb nt rh
        set botnets [q::chan_nets $items bot [dict get $g tie]]
        set topnets [q::chan_nets $items top [dict get $g tie]]
        # source/drain channel: tracks numbered away from the row
        set by [expr {$cy + $rm + max($nb - 1, 0) * $pitch}]
        set trky [dict create]
        set k 0
        foreach n $botnets {
            dict set trky bot $n [expr {$by - $k * $pitch}]
            incr k
        }
        set ry [expr {$by + $rm}]
        # centre each row in the group so that mirrored rows stay symmetric
        set rx [expr {$ix0 + ($iw - [q::row_width $items]) / 2}]
        set terms [q::place_row $items $rx $ry]
        lappend tiey [expr {$ry + $rh / 2}]
        set ty [expr {$ry + $rh + $rm}]
        set k 0
        foreach n $topnets {
            dict set trky top $n [expr {$ty + $k * $pitch}]
            incr k
        }
        set cy [expr {$ty + max($nt - 1, 0) * $pitch + $rm + $cg}]
        # verticals and track extents
        set ext [dict create]
        foreach t $terms {
            lassign $t side x ty0 net
            set yt [dict get $trky $side $net]
            lappend verts [list $net $x $ty0 $yt]
            dict lappend ext "$side $net" $x
        }
        # a shield track runs the full row with no terminal of its own
        set allx {}
        dict for {k xs} $ext {set allx [concat $allx $xs]}
        set allx [lsort -integer $allx]
        foreach side {bot top} {
            foreach net [dict keys [dict get $trky $side]] {
                if {![dict exists $ext "$side $net"]} {
                    dict set ext "$side $net" [list [lindex $allx 0] [lindex $allx end]]
                }
            }
        }
        dict for {k xs} $ext {
            lassign $k side net
            set xs [lsort -integer $xs]
            lappend tracks [list $net [dict get $trky $side $net] \
                [lindex $xs 0] [lindex $xs end]]
        }
    }
    set oy1 [expr {$cy - $cg + $edge}]
    set box [list $ox0 $y $xr $oy1]
    q::tap_ring [dict get $g kind] $box
    # tie the ring to the spine through the right side, in a row band
    # where no met2 track runs
    set xtie [expr {$xr - [q::ru ring_w] / 2}]
    lappend ties [list [dict get $g tie] $xtie [lindex $tiey 0]]
    return $box
}

# Closed tap ring on the outer box, with li and met1 over its whole length
# so that it also serves as the group's supply rail.
proc q::tap_ring {kind box} {
    lassign $box x0 y0 x1 y1
    set rw [q::ru ring_w]
    if {$kind eq "ntap"} {
        set diff nsd
        set cont nsc
        set ne [q::ru nwell_ext]
        q::rect nwell [expr {$x0 - $ne}] [expr {$y0 - $ne}] [expr {$x1 + $ne}] [expr {$y1 + $ne}]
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
        q::rect $diff {*}$s
        q::rect li {*}$s
        q::rect m1 {*}$s
    }
    # contacts down the middle of the ring
    set c [expr {($rw - [q::ru licon]) / 2}]
    foreach s $sides {
        lassign $s a b cc d
        q::rect $cont [expr {$a + $c}] [expr {$b + $c}] [expr {$cc - $c}] [expr {$d - $c}]
        q::rect mcon [expr {$a + $c}] [expr {$b + $c}] [expr {$cc - $c}] [expr {$d - $c}]
    }
}

# ---------------------------------------------------------------- caps

# A MIM capacitor with the lower-left of its met3 bottom plate at X, Y, as
# the kit draws it: top plate (capm, met4 over it) on the left, the
# bottom plate's via3 strip on the right, so the top plate can leave
# leftward on met4. Returns {cx cy plate}: centre of the top plate and
# the met3 plate's box.
proc q::cap_place {name x y} {
    variable dev
    set c [q::gencell [dict get $dev $name model] w [q::param $name w] l [q::param $name l]]
    set lay [dict get $c layers]
    lassign [q::bbox_of [dict create metal3 [dict get $lay metal3]] {}] mx0 my0 mx1 my1
    lassign [q::bbox_of [dict create m [dict get $lay mimcapcontact]] {}] tx0 ty0 tx1 ty1
    set ox [expr {$x - $mx0}]
    set oy [expr {$y - $my0}]
    getcell [dict get $c name] child 0 0 parent $ox $oy
    set cx [expr {$ox + ($tx0 + $tx1) / 2}]
    set cy [expr {$oy + ($ty0 + $ty1) / 2}]
    set plate [list $x $y [expr {$ox + $mx1}] [expr {$oy + $my1}]]
    return [list $cx $cy $plate]
}

# Via stack met1 -> met3 centred on X,Y (the met1 is the caller's).
proc q::stack_m1_m3 {x y} {
    set h1 [expr {[q::ru via1] / 2}]
    set h2 [expr {[q::ru via2] / 2}]
    set m [expr {[q::ru via2] / 2 + [q::u 0.06]}]
    q::rect via1 [expr {$x - $h1}] [expr {$y - $h1}] [expr {$x + $h1}] [expr {$y + $h1}]
    q::rect m2 [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    q::rect via2 [expr {$x - $h2}] [expr {$y - $h2}] [expr {$x + $h2}] [expr {$y + $h2}]
    q::rect m3 [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
}

# ---------------------------------------------------------------- routing

# Nets seen in more than one channel, or tied to a ring or a capacitor,
# get a spine column.
proc q::spine_nets {} {
    variable tracks
    variable ties
    variable m4wires
    set count [dict create]
    foreach t $tracks {dict incr count [lindex $t 0]}
    foreach t $ties {dict set count [lindex $t 0] 99}
    foreach t $m4wires {dict set count [lindex $t 0] 99}
    set nets {}
    foreach n [lsort [dict keys $count]] {
        if {[dict get $count $n] > 1} {lappend nets $n}
    }
    return $nets
}

# Column x for each spine net. Nets in RIGHT get a column each at the right
# end of the spine, in that order (supplies under their met4 straps, and
# the hold nodes beside the capacitors). Every other net shares an x with
# any net whose span (with 1 um clearance) does not overlap its own, which
# keeps the spine a few tracks wide. EXTRA: net -> um of extra clearance
# left of that net's column. Returns the spine's right edge.
proc q::spine_place {x0 nets right wide {extra {}}} {
    variable colx
    variable spine_x0
    variable tracks
    variable ties
    set spine_x0 $x0
    array unset colx
    set lo [dict create]
    set hi [dict create]
    foreach t $tracks {q::span lo hi [lindex $t 0] [lindex $t 1]}
    foreach t $ties {q::span lo hi [lindex $t 0] [lindex $t 2]}
    set clear [q::u 1.0]
    set sig {}
    foreach n $nets {
        if {[lsearch -exact $right $n] < 0} {lappend sig [list $n [dict get $lo $n] [dict get $hi $n]]}
    }
    set slots {}
    foreach e $sig {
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
                set colx($n) $k
                set done 1
                break
            }
            incr k
        }
        if {!$done} {
            set colx($n) [llength $slots]
            lappend slots [list [list $a $b]]
        }
    }
    set step [q::ru col_pitch]
    set wcol [q::ru m3_col]
    foreach e $sig {
        set n [lindex $e 0]
        set colx($n) [expr {$x0 + $wcol / 2 + $colx($n) * $step}]
    }
    set x [expr {$x0 + [llength $slots] * $step}]
    foreach n $right {
        if {[lsearch -exact $nets $n] < 0} continue
        if {[dict exists $extra $n]} {set x [expr {$x + [q::u [dict get $extra $n]]}]}
        set w [q::colw $n $wide]
        set colx($n) [expr {$x + $w / 2}]
        set x [expr {$x + $w + $step - $wcol}]
    }
    return [expr {$x - $step + $wcol}]
}

proc q::colw {net tail} {
    return [expr {[lsearch -exact $tail $net] >= 0 ? [q::ru pwr_col] : [q::ru m3_col]}]
}

# Draws every recorded track, vertical, tie and column.
proc q::route {tail} {
    variable portlo
    variable porthi
    variable tracks
    variable verts
    variable ties
    variable m4wires
    variable colx
    set hw [expr {[q::ru m1_vert] / 2}]
    set ht [expr {[q::ru m2_track] / 2}]
    set h1 [expr {[q::ru via1] / 2}]
    set h2 [expr {[q::ru via2] / 2}]
    set h3 [expr {[q::ru via3] / 2}]
    set ext [q::ru track_ext]
    set lo [dict create]
    set hi [dict create]
    # met1 verticals with their via1 on the track; the vertical runs past
    # the via so that met1 covers the cut by 0.085 um along it (via.5a)
    foreach v $verts {
        lassign $v net x y0 yt
        set e [expr {$h1 + [q::u 0.04]}]
        if {$yt < $y0} {
            q::rect m1 [expr {$x - $hw}] [expr {$yt - $e}] [expr {$x + $hw}] $y0
        } else {
            q::rect m1 [expr {$x - $hw}] $y0 [expr {$x + $hw}] [expr {$yt + $e}]
        }
        q::rect via1 [expr {$x - $h1}] [expr {$yt - $h1}] [expr {$x + $h1}] [expr {$yt + $h1}]
    }
    foreach t $tracks {
        lassign $t net y x0 x1
        set x0 [expr {$x0 - $ext}]
        set x1 [expr {$x1 + $ext}]
        if {[info exists colx($net)]} {
            set cx $colx($net)
            set x1 [expr {max($x1, $cx + $h2 + [q::u 0.10])}]
            q::rect via2 [expr {$cx - $h2}] [expr {$y - $h2}] [expr {$cx + $h2}] [expr {$y + $h2}]
            q::span lo hi $net $y
        }
        q::rect m2 $x0 [expr {$y - $ht}] $x1 [expr {$y + $ht}]
    }
    foreach t $ties {
        lassign $t net x y
        set cx $colx($net)
        q::rect via1 [expr {$x - $h1}] [expr {$y - $h1}] [expr {$x + $h1}] [expr {$y + $h1}]
        q::rect m2 [expr {$x - $h1 - [q::u 0.05]}] [expr {$y - $ht}] [expr {$cx + $h2 + [q::u 0.10]}] [expr {$y + $ht}]
        q::rect via2 [expr {$cx - $h2}] [expr {$y - $h2}] [expr {$cx + $h2}] [expr {$y + $h2}]
        q::span lo hi $net $y
    }
    foreach t $m4wires {
        lassign $t net x0 y yw
        set cx $colx($net)
        set h [expr {$yw / 2}]
        set e [expr {$h3 + [q::u 0.05]}]
        q::rect m4 [expr {min($x0, $cx - $e)}] [expr {$y - $h}] [expr {max($x0, $cx + $e)}] [expr {$y + $h}]
        q::rect via3 [expr {$cx - $h3}] [expr {$y - $h3}] [expr {$cx + $h3}] [expr {$y + $h3}]
        q::span lo hi $net $y
    }
    # met3 columns, 0.3 um past the last via so that met3 covers via3 by
    # 0.09 um along the column (via3.5)
    foreach net [array names colx] {
        if {![dict exists $lo $net]} continue
        set w [expr {[q::colw $net $tail] / 2}]
        set y0 [expr {[dict get $lo $net] - [q::u 0.30]}]
        set y1 [expr {[dict get $hi $net] + [q::u 0.30]}]
        q::rect m3 [expr {$colx($net) - $w}] $y0 [expr {$colx($net) + $w}] $y1
        set portlo($net) [dict get $lo $net]
        set porthi($net) [dict get $hi $net]
    }
    return [list $lo $hi]
}

proc q::span {lov hiv net y} {
    upvar $lov lo $hiv hi
    if {![dict exists $lo $net] || $y < [dict get $lo $net]} {dict set lo $net $y}
    if {![dict exists $hi $net] || $y > [dict get $hi $net]} {dict set hi $net $y}
}

# Met4 strap over a supply column, tied to it by via3 every 2 um, broken
# where a met4 wire (y, width) of another net crosses it.
proc q::supply_strap {net y0 y1 wide {cross {}}} {
    variable colx
    set w [expr {[q::colw $net $wide] / 2}]
    set x $colx($net)
    set y0 [expr {$y0 - [q::u 0.30]}]
    set y1 [expr {$y1 + [q::u 0.30]}]
    # met4 spacing 0.3 um (met4.2) plus margin either side of a crossing
    set keep [q::u 0.40]
    set pieces [list [list $y0 $y1]]
    foreach c [lsort -integer -index 0 $cross] {
        lassign $c cy cw
        set a [expr {$cy - $cw / 2 - $keep}]
        set b [expr {$cy + $cw / 2 + $keep}]
        set out {}
        foreach p $pieces {
            lassign $p p0 p1
            if {$b <= $p0 || $a >= $p1} {lappend out $p; continue}
            if {$a > $p0} {lappend out [list $p0 $a]}
            if {$b < $p1} {lappend out [list $b $p1]}
        }
        set pieces $out
    }
    set h3 [expr {[q::ru via3] / 2}]
    set step [q::u 2.0]
    foreach p $pieces {
        lassign $p p0 p1
        # a piece too short for a via and the met4 minimum area is left out
        if {$p1 - $p0 < [q::u 1.2]} continue
        q::rect m4 [expr {$x - $w}] $p0 [expr {$x + $w}] $p1
        for {set y [expr {$p0 + [q::u 0.20]}]} {$y + 2 * $h3 + [q::u 0.20] <= $p1} {incr y $step} {
            q::rect via3 [expr {$x - $w + [q::u 0.10]}] $y [expr {$x + $w - [q::u 0.10]}] [expr {$y + 2 * $h3}]
        }
    }
}

# Port label on the net's column if it has one, else on its first track.
proc q::port_label {net index tail} {
    variable colx
    variable tracks
    set d 20
    if {[info exists colx($net)]} {
        variable portlo
        set x $colx($net)
        set y $portlo($net)
        box values [expr {$x - $d}] [expr {$y - $d}] [expr {$x + $d}] [expr {$y + $d}]
        label $net c metal3
    } else {
        foreach t $tracks {
            lassign $t n y x0 x1
            if {$n ne $net} continue
            set x [expr {($x0 + $x1) / 2}]
            box values [expr {$x - $d}] [expr {$y - $d}] [expr {$x + $d}] [expr {$y + $d}]
            label $net c metal2
            break
        }
    }
    port make $index
}

# Every schematic finger drawn exactly once.
proc q::check_all_drawn {} {
    variable dev
    variable used
    foreach name [dict keys $dev] {
        set kind [dict get $dev $name kind]
        if {$kind eq "cap"} continue
        set m [q::param $name m]
        if {![info exists used($name)] || $used($name) != $m} {
            set got [expr {[info exists used($name)] ? $used($name) : 0}]
            error "quantizer layout: $name has m=$m in the schematic, $got fingers drawn"
        }
    }
}
