# Layout library: rows, channels, rings and routing
# Sourced by layout/quantizer.tcl inside Magic (sky130A, magscale 1 2).
# How the layout is organised and why (rows and channels, the spine,
# symmetry about the axis): the layout notes (doc/layout.md). Device
# geometry comes only from the kit's generators, every size from the sizes
# file (designs/NAME/sizes.tcl, the one file that holds a size) and the
# connectivity from the schematic, so a resized device redraws without a
# change here.

namespace eval layoutlib {
    # Everything is drawn in Magic internal units: 1 unit = 0.005 um.
    variable units_per_um 200

    # Rule-derived dimensions (um). Magic's via areas already include the
    # metal enclosure of the cut (periphery rules via.4a, via2.4, via3.4).
    variable rules
    array set rules {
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
        pair_gap    1.60
        pair_pitch  1.60
        edge_gap    1.00
    }

    variable dev       ;# netlist devices: name -> dict (params: the sizes file's w l m)
    variable pins      ;# subckt pin order
    variable cells     ;# gencell cache: key -> dict
    variable used      ;# fingers placed per device, to prove all were drawn
    variable tracks {} ;# list of {net y x0 x1}
    variable verts  {} ;# list of {net x y0 y1} met1 verticals
    variable ringtracks {} ;# list of {net y x0 x1}: supply tracks, ring side to ring side
    variable bands {}  ;# list of {kind net y x}: row bands where a ring meets the edge columns
    variable m4wires {} ;# list of {net x0 y yw}: met4 wire from a cap to its column
    variable colx      ;# net -> column centre
    variable pairs {}  ;# {a b}: a drawn left of the axis, b its mirror image
    variable supplies {vdd vss}
    variable crossed_n {} ;# "a b" -> channels where the pair crossed so far
    variable quiet {}  ;# a nets of crossed pairs whose tracks get an empty track either side
    variable edgex     ;# supply net -> x of its right edge column (left at -x)
    variable edgelo    ;# supply net -> lowest via on its edge column
    variable edgehi
    variable portlo    ;# net -> lowest via on its column
    variable porthi    ;# net -> highest via on its column
    variable drawn {}  ;# list of {layer net x0 y0 x1 y1}: metal painted for a net
}

# A length in um as a whole number of Magic internal units: Magic draws on
# an integer grid, so every length given in um is rounded here.
proc layoutlib::internal_units {um} {
    variable units_per_um
    return [expr {int(round($um * $units_per_um))}]
}

# The rule-derived dimension NAME (see the rules array) in internal units.
proc layoutlib::rule {name} {
    variable rules
    return [layoutlib::internal_units $rules($name)]
}

proc layoutlib::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Metal of net NET: painted, and recorded for layoutlib::check_shorts.
proc layoutlib::wire {layer net x0 y0 x1 y1} {
    layoutlib::record $layer $net $x0 $y0 $x1 $y1
    layoutlib::rect $layer $x0 $y0 $x1 $y1
}

# Records metal of net NET that a kit cell draws (nothing is painted).
proc layoutlib::record {layer net x0 y0 x1 y1} {
    variable drawn
    lappend drawn [list $layer $net [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

# ---------------------------------------------------------------- netlist

# A SPICE value with an optional scale suffix, returned in um for lengths
# written in metres, else as written (the schematic writes w and l in um).
proc layoutlib::spice_value {v} {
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
# layoutlib::take_sizes then puts the sizes file's w l m in params.
proc layoutlib::read_netlist {path cell} {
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
                dict set par [string tolower $k] [layoutlib::spice_value $v]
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

# Joins the sizes file's entries (SIZES as ::sucsize::sizes::read returns
# them, read from SFILE) to the netlist's devices: every device's w, l and
# m are taken from SIZES from here on. The netlist's own values are only
# compared: a netlist whose size, model or device list differs from the
# sizes file was written from other sizes (a stale netlist), and drawing it
# would pair the schematic of one design with the layout of another, so
# every such device is named and the run stops.
proc layoutlib::take_sizes {sizes sfile} {
    variable dev
    set bad {}
    set sized [dict get $sizes devices]
    dict for {name d} $dev {
        if {![dict exists $sized $name]} {
            lappend bad "device $name is in the netlist but has no size in $sfile"
            continue
        }
        set s [dict get $sized $name]
        if {[dict get $d model] ne "sky130_fd_pr__[dict get $s model]"} {
            lappend bad "device $name: model [dict get $d model] in the netlist, [dict get $s model] in $sfile"
            continue
        }
        set p [dict get $d params]
        set keys {w l}
        if {[dict get $d kind] eq "mos"} {lappend keys m mult}
        foreach k $keys {
            set want [dict get $s [expr {$k eq "mult" ? "m" : $k}]]
            if {![dict exists $p $k]} {
                lappend bad "device $name: the netlist gives no $k ($sfile: $want)"
            } elseif {![string is double -strict [dict get $p $k]]
                    || abs([dict get $p $k] - $want) > 1e-9 * abs($want)} {
                lappend bad "device $name: $k=[dict get $p $k] in the netlist, $want in $sfile"
            }
        }
        dict set dev $name params [dict create w [dict get $s w] l [dict get $s l] m [dict get $s m]]
    }
    dict for {name s} $sized {
        if {![dict exists $dev $name]} {
            lappend bad "device $name is sized in $sfile but is not in the netlist"
        }
    }
    if {[llength $bad]} {
        error "quantizer layout: the netlist does not match $sfile (stale netlist? run sucsize netlist):\n  [join $bad "\n  "]"
    }
}

proc layoutlib::param {name key} {
    variable dev
    return [dict get $dev $name params $key]
}

proc layoutlib::node {name idx} {
    variable dev
    return [lindex [dict get $dev $name nodes] $idx]
}

# ---------------------------------------------------------------- gencells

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

# ---------------------------------------------------------------- row items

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
        lappend out [dict create cell $c flip $flip nets $nets gap inst_gap]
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
    return [lrepeat $nu [dict create cell $c flip $flip nets $nets gap inst_gap]]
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
    return [list [dict create cell $c flip $flip nets $nets gap inst_gap]]
}

proc layoutlib::res {name {flip 0}} {
    variable used
    variable dev
    set c [layoutlib::res_cell [dict get $dev $name model] \
        [layoutlib::param $name w] [layoutlib::param $name l]]
    set m [layoutlib::param $name m]
    set used($name) $m
    set nets [dict create a [layoutlib::node $name 0] b [layoutlib::node $name 1]]
    return [lrepeat $m [dict create cell $c flip $flip nets $nets gap res_gap]]
}

proc layoutlib::item_w {it} {
    lassign [dict get $it cell bbox] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

proc layoutlib::item_h {it} {
    lassign [dict get $it cell bbox] x0 y0 x1 y1
    return [expr {$y1 - $y0}]
}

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

# ---------------------------------------------------------------- groups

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


# ---------------------------------------------------------------- caps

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
    if {$draw} {layoutlib::record m3 [layoutlib::node $name 1] {*}$plate}
    return [list $cx $cy $plate]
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


# ---------------------------------------------------------------- routing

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
    foreach v {tracks verts ringtracks bands m4wires drawn} {set $v {}}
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

# Port label on the net's column if it has one (a supply: its left edge
# column), else on its first track.
proc layoutlib::port_label {net index} {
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
        if {!$found} {error "quantizer layout: port $net has no metal to label"}
    }
    port make $index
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
