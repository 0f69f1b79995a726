# Layout of the clocked quantizer (subckt quantizer), sky130A.
# Run by `make layout` from build/layout:
#   magic -dnull -noconsole -rcfile $MAGICRC ../../layout/quantizer.tcl
# Writes quantizer.mag (with the kit device cells beside it) and
# quantizer.gds, then quits.
#
# Floorplan, bottom (input side) to top (output side), groups right-aligned
# on the routing spine:
#   g_in_p   buffer tail, bias mirror, preamp tail; buffer pair ABAB
#   g_th     resistor loads; track-and-hold switches with their half-size
#            charge-return dummies
#   (right of the spine, level with g_th/g_pre: the two hold MIMs)
#   g_pre    preamp pair, ABBA over BAAB, own n-tap ring
#   g_lat_p  latch PMOS, output and phase inverter PMOS
#   g_lat_n  latch NMOS and resets, output and phase inverter NMOS, its rows
#            the mirror of g_lat_p's so each inverter's halves meet
# Every A device sits left of the centre line and its B twin is its mirror
# image on the right.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

# a failed run must not leave the last good GDS behind for make to accept
file delete -force quantizer.gds

if {[catch {

q::read_netlist [file join $root designs quantizer quantizer.spice] quantizer
# differential nets whose tracks never run side by side
set q::shield {{hold_a hold_b} {buf_a buf_b} {pre_a pre_b} {inp inn} {xa xb} {la lb}}
snap internal

# ---- rows (each group's rows listed bottom to top)

# Rows are folded to this width so that the long buffer devices do not set
# the block's width alone.
set row_max [q::u 30.0]

# Interdigitated pair A B A B ..., folded into as few rows as fit ROW_MAX,
# the fingers shared out evenly; a shorted dummy finger at both ends of
# every row. Returns the rows bottom to top.
proc interdigit {a b dummynet maxw} {
    set ma [q::param $a m]
    set mb [q::param $b m]
    set seq {}
    set ia 0
    set ib 0
    while {$ia < $ma || $ib < $mb} {
        if {$ia < $ma} {lappend seq $a; incr ia}
        if {$ib < $mb} {lappend seq $b; incr ib}
    }
    set d [q::dummy $a $dummynet]
    set fw [expr {[q::item_w [lindex $d 0]] + [q::ru inst_gap]}]
    set kmax [expr {max(1, ($maxw + [q::ru inst_gap]) / $fw - 2)}]
    set total [llength $seq]
    set nrows [expr {($total + $kmax - 1) / $kmax}]
    set rows {}
    set i 0
    for {set r 0} {$r < $nrows} {incr r} {
        set k [expr {$total / $nrows + ($r < $total % $nrows ? 1 : 0)}]
        set row [q::dummy $a $dummynet]
        foreach dev [lrange $seq $i [expr {$i + $k - 1}]] {
            lappend row {*}[q::mos $dev 1]
        }
        lappend row {*}[q::dummy $a $dummynet 1]
        lappend rows $row
        incr i $k
    }
    return $rows
}

# Common-centroid pair over two rows: the top row runs A B B A A B B A ...,
# the row under it the complement, each device split evenly between the
# rows; a shorted dummy at every row end.
proc centroid_rows {a b dummynet} {
    set ma [q::param $a m]
    set mb [q::param $b m]
    if {$ma != $mb} {
        error "quantizer layout: $a/$b common centroid needs equal m ($ma, $mb)"
    }
    set n [expr {$ma}]   ;# fingers per row, both devices together
    set top [q::dummy $a $dummynet]
    set bot [q::dummy $a $dummynet]
    for {set i 0} {$i < $n} {incr i} {
        set first [expr {($i % 4 == 0 || $i % 4 == 3) ? $a : $b}]
        set other [expr {$first eq $a ? $b : $a}]
        lappend top {*}[q::mos $first 1]
        lappend bot {*}[q::mos $other 1]
    }
    lappend top {*}[q::dummy $a $dummynet 1]
    lappend bot {*}[q::dummy $a $dummynet 1]
    return [list $bot $top]
}

set g_in_p [q::group_plan ntap vdd [concat \
    [q::pack $row_max [q::mos xm_bias] [q::mos xm_pre_tail] \
        {*}[q::mos_chunks xm_buf_tail $row_max]] \
    [interdigit xm_buf_a xm_buf_b vdd $row_max]]]

set g_th [q::group_plan ptap vss [list \
    [q::row [q::res xr_pre_a] [q::res xr_buf_a] [q::res xr_buf_b 1] [q::res xr_pre_b 1]] \
    [q::row [q::mos xm_sw_a] [q::mos xm_swd_a] [q::mos xm_swd_b "" 1] [q::mos xm_sw_b "" 1]]]]

set g_pre [q::group_plan ntap vdd [centroid_rows xm_pre_a xm_pre_b vdd]]

set g_lat_p [q::group_plan ntap vdd [list \
    [q::row [q::mos xm_lat_ina] [q::mos xm_lat_tail] [q::mos xm_lat_inb "" 1]] \
    [q::row [q::mos xm_oa2_p] [q::mos xm_oa1_p] [q::mos xm_lat_pa] \
          [q::mos xm_lat_pb "" 1] [q::mos xm_ob1_p "" 1] [q::mos xm_ob2_p "" 1]] \
    [q::row [q::mos xm_latb_p] [q::mos xm_trkb_p] [q::mos xm_trkd_p] [q::mos xm_trkx_p]]]]

set g_lat_n [q::group_plan ptap vss [list \
    [q::row [q::mos xm_latb_n] [q::mos xm_trkb_n] [q::mos xm_trkd_n] [q::mos xm_trkx_n]] \
    [q::row [q::mos xm_oa2_n] [q::mos xm_oa1_n] [q::mos xm_ob1_n "" 1] [q::mos xm_ob2_n "" 1]] \
    [q::row [q::mos xm_rst_xa] [q::mos xm_rst_la] [q::mos xm_lat_na] \
          [q::mos xm_lat_nb "" 1] [q::mos xm_rst_lb "" 1] [q::mos xm_rst_xb "" 1]]]]

q::check_all_drawn

# ---- placement: one column of groups, right edges on XR

cellname create quantizer
load quantizer
snap internal

set xr 0
set y 0
set gap [q::ru group_gap]
foreach gname {g_in_p g_th g_pre g_lat_p g_lat_n} {
    set box($gname) [q::group_place [set $gname] $xr $y]
    set y [expr {[lindex $box($gname) 3] + $gap}]
}

# ---- spine: shared signal columns, then vdd, the hold nodes and vss at
# its right end, and the hold capacitors right of the vss column.
set wide {vdd vss}
set right {vdd hold_a hold_b vss}
set nets [q::spine_nets]
set xs [expr {$xr + [q::ru spine_gap]}]
# the hold columns run side by side from the switches up to the preamp
# gates: 2 um apart their coupling is a small part of the hold capacitance
q::spine_place $xs $nets $right $wide {hold_b 2.0}

# ---- hold capacitors, A above B, in their own area right of the spine and
# level with the middle of the hold columns, so that each top plate reaches
# its column over a few um of met4 and the two wires match. The met3 bottom
# plate abuts the vss column.
foreach {cname net} {xc_hold_a hold_a xc_hold_b hold_b} {
    if {[q::node $cname 1] ne "vss"} {
        error "quantizer layout: $cname bottom plate is not on vss"
    }
}
set hlo {}
set hhi {}
foreach t $q::tracks {
    lassign $t n ty
    if {$n ne "hold_a" && $n ne "hold_b"} continue
    if {$hlo eq {} || $ty < $hlo} {set hlo $ty}
    if {$hhi eq {} || $ty > $hhi} {set hhi $ty}
}
set capsep [q::u 2.0]
set caps {}
set stackh [expr {-$capsep}]
foreach cname {xc_hold_a xc_hold_b} {
    set c [q::gencell [dict get $q::dev $cname model] w [q::param $cname w] l [q::param $cname l]]
    lassign [q::bbox_of [dict create m [dict get $c layers metal3]] {}] mx0 my0 mx1 my1
    lappend caps [list $cname [expr {$my1 - $my0}]]
    set stackh [expr {$stackh + $my1 - $my0 + $capsep}]
}
set px [expr {$q::colx(vss) + [q::ru pwr_col] / 2 - [q::u 0.1]}]
set ytop [expr {($hlo + $hhi + $stackh) / 2}]
set holdw [q::u 0.5]
set crossings {}
foreach cap $caps {
    lassign $cap cname ph
    set py [expr {$ytop - $ph}]
    lassign [q::cap_place $cname $px $py] cx cy plate
    lappend q::m4wires [list [q::node $cname 0] $cx $cy $holdw]
    # the vss strap stops short of the whole capacitor: its met4 top plate
    # comes within 0.3 um of the column's right edge
    lassign $plate p0 p1 p2 p3
    lappend crossings [list [expr {($p1 + $p3) / 2}] [expr {$p3 - $p1}]]
    set ytop [expr {$py - $capsep}]
}

q::route $wide
q::supply_strap vdd $q::portlo(vdd) $q::porthi(vdd) $wide
q::supply_strap vss $q::portlo(vss) $q::porthi(vss) $wide $crossings

# ---- ports, in the subckt's order
set i 1
foreach p $q::pins {
    q::port_label $p $i $wide
    incr i
}

select clear
save quantizer
gds write quantizer
puts "quantizer layout: written, [llength $nets] spine columns"

} err]} {
    puts stderr "quantizer layout: FAILED: $err"
    puts stderr $::errorInfo
    quit -noprompt
    exit 1
}
quit -noprompt
