# Quantizer layout: groups, hold capacitors, spine and ports
# Draws subckt quantizer in sky130A: its devices and nets from the schematic
# designs/quantizer/quantizer.spice, every w, l and m from
# designs/quantizer/sizes.tcl, the one file that holds a size (read with the
# tool's own reader, lib/sucsize/sizes.tcl). A schematic whose sizes differ
# from sizes.tcl stops the run (layoutlib::take_sizes).
# Run by `make layout` from build/layout:
#   magic -dnull -noconsole -rcfile $MAGICRC ../../layout/quantizer.tcl
# Writes quantizer.mag (with the kit device cells beside it) and
# quantizer.gds, then quits. Where each group sits and why: the layout
# notes (doc/layout.md), section Floorplan.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

# a failed run must not leave the last good GDS behind for make to accept
file delete -force quantizer.gds

if {[catch {

source [file join $root lib sucsize sizes.tcl]
set sizes [::sucsize::sizes::read [file join $root designs quantizer sizes.tcl]]
layoutlib::read_netlist [file join $root designs quantizer quantizer.spice] quantizer
layoutlib::take_sizes $sizes designs/quantizer/sizes.tcl
# differential pairs, the A net first: drawn left of the axis, the B net
# its mirror image (outn follows la, outp follows lb)
set layoutlib::pairs {{inp inn} {buf_a buf_b} {hold_a hold_b} {pre_a pre_b}
    {xa xb} {la lb} {la_n lb_n} {outn outp}}
# the buffer outputs carry the track-and-hold pole: their tracks keep an
# empty track from every neighbour
set layoutlib::quiet {buf_a}
snap internal

# ---- rows (each group's rows listed bottom to top)

# Rows are folded to this width so that the long buffer devices do not set
# the block's width alone, and so that the p-diffusion in the middle of a
# row stays within 15 um of its n-tap ring (LU.3): at 30 um the 56-finger
# buffer tail broke that rule.
set row_max [layoutlib::internal_units 26.0]

# Interdigitated pair in two-finger units (layoutlib::mos_units: drain in the
# middle, shared by two fingers), a row running A B A B ... A B and the
# next B A B A ... B A, so that over a pair of rows both devices have
# their centroid on the axis; the right half of every row is flipped,
# which makes each row its own mirror image with A and B swapped. An odd
# finger count leaves one single finger per device: A's at the left end
# of the first row, B's its mirror image at the right end. A shorted
# dummy finger at both ends of every row. An even number of rows where
# the count allows, so that the crossed tracks swap order evenly.
# Returns the rows bottom to top.
proc interdigit {a b dummynet maxw} {
    set ma [layoutlib::param $a m]
    set mb [layoutlib::param $b m]
    if {$ma != $mb} {
        error "quantizer layout: $a/$b interdigitated pair needs equal m ($ma, $mb)"
    }
    set nu [expr {$ma / 2}]
    set odd [expr {$ma % 2}]
    set gap [layoutlib::rule inst_gap]
    set dw [expr {[layoutlib::item_w [lindex [layoutlib::dummy $a $dummynet] 0]] + $gap}]
    set room [expr {$maxw + $gap - 2 * $dw - $odd * 2 * $dw}]
    set rows {}
    if {$nu > 0} {
        set c [layoutlib::mos_cell [dict get $layoutlib::dev $a model] \
            [layoutlib::param $a w] [layoutlib::param $a l] 2 +10]
        set uw [expr {[layoutlib::item_w [dict create cell $c]] + $gap}]
        set kmax [expr {max(2, $room / $uw / 2 * 2)}]
        set nrows [expr {(2 * $nu + $kmax - 1) / $kmax}]
        if {$nrows % 2 && $nrows < $nu} {incr nrows}
    } else {
        set nrows 1
    }
    for {set r 0} {$r < $nrows} {incr r} {
        set p [expr {$nu / $nrows + ($r < $nu % $nrows ? 1 : 0)}]
        set first [expr {$r % 2 == 0 ? $a : $b}]
        set other [expr {$r % 2 == 0 ? $b : $a}]
        set row [layoutlib::dummy $a $dummynet]
        if {$odd && $r == 0} {lappend row {*}[layoutlib::mos $a 1 0]}
        for {set j 0} {$j < 2 * $p} {incr j} {
            set dev [expr {$j % 2 == 0 ? $first : $other}]
            lappend row {*}[layoutlib::mos_units $dev 1 [expr {$j >= $p}]]
        }
        if {$odd && $r == 0} {lappend row {*}[layoutlib::mos $b 1 1]}
        lappend row {*}[layoutlib::dummy $a $dummynet 1]
        lappend rows $row
    }
    return $rows
}

# Common-centroid pair over two rows: the top row runs A B B A A B B A ...,
# the row under it the complement, each device split evenly between the
# rows; a shorted dummy at every row end.
proc centroid_rows {a b dummynet} {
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

set g_in_p [layoutlib::group_plan ntap vdd [concat \
    [layoutlib::pack $row_max [layoutlib::mos xm_bias] [layoutlib::mos xm_pre_tail] \
        {*}[layoutlib::mos_chunks xm_buf_tail $row_max]] \
    [interdigit xm_buf_a xm_buf_b vdd $row_max]]]

set g_th [layoutlib::group_plan ptap vss [list \
    [layoutlib::row [layoutlib::res xr_pre_a] [layoutlib::res xr_buf_a] \
        [layoutlib::res xr_buf_b 1] [layoutlib::res xr_pre_b 1]] \
    [layoutlib::row [layoutlib::mos xm_sw_a] [layoutlib::mos xm_swd_a] \
        [layoutlib::mos xm_swd_b "" 1] [layoutlib::mos xm_sw_b "" 1]]]]

set g_pre [layoutlib::group_plan ntap vdd [centroid_rows xm_pre_a xm_pre_b vdd]]

set g_lat_p [layoutlib::group_plan ntap vdd [list \
    [layoutlib::row [layoutlib::mos xm_lat_ina] [layoutlib::mos xm_lat_tail] \
        [layoutlib::mos xm_lat_inb "" 1]] \
    [layoutlib::row [layoutlib::mos xm_oa2_p] [layoutlib::mos xm_oa1_p] \
        [layoutlib::mos xm_lat_pa] [layoutlib::mos xm_lat_pb "" 1] \
        [layoutlib::mos xm_ob1_p "" 1] [layoutlib::mos xm_ob2_p "" 1]]]]

set g_lat_n [layoutlib::group_plan ptap vss [list \
    [layoutlib::row [layoutlib::mos xm_rst_xa] [layoutlib::mos xm_rst_la] \
        [layoutlib::mos xm_lat_na] [layoutlib::mos xm_lat_nb "" 1] \
        [layoutlib::mos xm_rst_lb "" 1] [layoutlib::mos xm_rst_xb "" 1]] \
    [layoutlib::row [layoutlib::mos xm_oa2_n] [layoutlib::mos xm_oa1_n] \
        [layoutlib::mos xm_ob1_n "" 1] [layoutlib::mos xm_ob2_n "" 1]]]]

set g_clk_p [layoutlib::group_plan ntap vdd [list \
    [layoutlib::row [layoutlib::mos xm_latb_p] [layoutlib::mos xm_trkb_p] \
        [layoutlib::mos xm_trkd_p] [layoutlib::mos xm_trkx_p]]]]

set g_clk_n [layoutlib::group_plan ptap vss [list \
    [layoutlib::row [layoutlib::mos xm_latb_n] [layoutlib::mos xm_trkb_n] \
        [layoutlib::mos xm_trkd_n] [layoutlib::mos xm_trkx_n]]]]

layoutlib::check_all_drawn

# ---- placement: one column of groups centred on the axis, all as wide
# as the widest so that the ring sides line up under the edge columns,
# and at least as wide as the spine needs

# Places the groups bottom to top, WIDTH wide; with DRAW 0 only records
# their tracks (layoutlib::group_place). Returns group -> outer box.
proc place_groups {groups width draw} {
    set y 0
    set gap [layoutlib::rule group_gap]
    set box [dict create]
    foreach gname $groups {
        upvar #0 $gname g
        set b [layoutlib::group_place $g $width $y $draw]
        dict set box $gname $b
        set y [expr {[lindex $b 3] + $gap}]
    }
    return $box
}

# Hold capacitors, hold_a's left of the left vss column (inner edge XVSS
# from the axis) and hold_b's its mirror image on the right, level with
# the middle of the hold tracks; the met3 bottom plate abuts the vss
# column and the top plate reaches its spine column over met4. With DRAW
# 0 only the met4 wires are recorded, for their heights.
proc hold_caps {xvss draw} {
    foreach {cname net} {xc_hold_a hold_a xc_hold_b hold_b} {
        if {[layoutlib::node $cname 1] ne "vss"} {
            error "quantizer layout: $cname bottom plate is not on vss"
        }
    }
    set hlo {}
    set hhi {}
    foreach t $layoutlib::tracks {
        lassign $t n ty
        if {$n ne "hold_a" && $n ne "hold_b"} continue
        if {$hlo eq {} || $ty < $hlo} {set hlo $ty}
        if {$hhi eq {} || $ty > $hhi} {set hhi $ty}
    }
    set holdw [layoutlib::internal_units 0.5]
    foreach {cname side} {xc_hold_a -1 xc_hold_b 1} {
        set c [layoutlib::gencell [dict get $layoutlib::dev $cname model] \
            w [layoutlib::param $cname w] l [layoutlib::param $cname l]]
        lassign [layoutlib::bbox_of [dict create m [dict get $c layers metal3]] {}] mx0 my0 mx1 my1
        set py [expr {($hlo + $hhi - ($my1 - $my0)) / 2}]
        lassign [layoutlib::cap_place $cname [expr {$side * $xvss}] $py [expr {$side < 0}] \
            $draw] cx cy plate
        lappend layoutlib::m4wires [list [layoutlib::node $cname 0] $cx $cy $holdw]
    }
}

# signal order from the input side up; the phase buffers last, in rings of
# their own, so that no clock runs beside one half of the latch only
set groups {g_in_p g_th g_pre g_lat_p g_lat_n g_clk_p g_clk_n}
set width 0
foreach gname $groups {
    set width [expr {max($width, [dict get [set $gname] w])}]
}
set width [expr {($width + 1) / 2 * 2}]

# A run without drawing finds the tracks' heights, which do not depend on
# the width, and so the spine's slots: narrow rows under many slots would
# put the outermost pair columns on the vdd edge columns.
place_groups $groups $width 0
hold_caps 0 0
layoutlib::spine_place [layoutlib::spine_nets]
set width [expr {max($width, [layoutlib::spine_width])}]
layoutlib::forget_routes

cellname create quantizer
load quantizer
snap internal
place_groups $groups $width 1
layoutlib::edge_columns
hold_caps [expr {$layoutlib::edgex(vss) + [layoutlib::rule pwr_col] / 2
    - [layoutlib::internal_units 0.1]}] 1

# ---- spine: shared columns on the axis, pair columns mirrored about it
set nets [layoutlib::spine_nets]
layoutlib::spine_place $nets
layoutlib::route
layoutlib::check_shorts

# ---- ports, in the subckt's order
set i 1
foreach p $layoutlib::pins {
    layoutlib::port_label $p $i
    incr i
}

select clear
save quantizer
gds write quantizer
puts "quantizer layout: written, [llength $nets] spine columns"

} err]} {
    puts stderr "quantizer layout: FAILED: $err"
    puts stderr $::errorInfo
    # exit, not quit: Magic's quit ends the process with status 0
    exit 1
}
quit -noprompt
