# Quantizer layout: groups, hold capacitors, spine and ports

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

set g_in_p [layoutlib::group_plan ntap vdd [concat \
    [layoutlib::pack $row_max [layoutlib::mos xm_bias] [layoutlib::mos xm_pre_tail] \
        {*}[layoutlib::mos_chunks xm_buf_tail $row_max]] \
    [layoutlib::centroid_units xm_buf_a xm_buf_b vdd $row_max]]]

set g_th [layoutlib::group_plan ptap vss [list \
    [layoutlib::row [layoutlib::res xr_pre_a] [layoutlib::res xr_buf_a] \
        [layoutlib::res xr_buf_b 1] [layoutlib::res xr_pre_b 1]] \
    [layoutlib::row [layoutlib::mos xm_sw_a] [layoutlib::mos xm_swd_a] \
        [layoutlib::mos xm_swd_b "" 1] [layoutlib::mos xm_sw_b "" 1]]]]

set g_pre [layoutlib::group_plan ntap vdd [layoutlib::centroid_rows xm_pre_a xm_pre_b vdd]]

set g_lat_p [layoutlib::group_plan ntap vdd [concat \
    [layoutlib::centroid_units xm_lat_ina xm_lat_inb vdd $row_max xm_lat_tail] [list \
    [layoutlib::row [layoutlib::mos xm_oa2_p] [layoutlib::mos xm_oa1_p] \
        [layoutlib::mos xm_lat_pa] [layoutlib::mos xm_lat_pb "" 1] \
        [layoutlib::mos xm_ob1_p "" 1] [layoutlib::mos xm_ob2_p "" 1]]]]]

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

# The floorplan table, quantizer.floorplan beside the GDS: each group's
# ring box in um and its devices (doc/layout.md, section Floorplan).
proc write_floorplan {file groups box} {
    set fh [open $file w]
    puts $fh "# group\tring\tnet\tx0_um\ty0_um\tx1_um\ty1_um\tdevices"
    foreach gname $groups {
        upvar #0 $gname g
        set devs {}
        foreach p [dict get $g plan] {
            foreach it [lindex $p 0] {
                if {[dict exists $it dev] && [dict get $it dev] ni $devs} {
                    lappend devs [dict get $it dev]
                }
            }
        }
        set um {}
        foreach v [dict get $box $gname] {lappend um [format %.3f [expr {$v / 200.0}]]}
        puts $fh [join [list $gname [dict get $g kind] [dict get $g tie] {*}$um [join $devs ,]] \t]
    }
    close $fh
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
set gbox [place_groups $groups $width 1]
write_floorplan quantizer.floorplan $groups $gbox
layoutlib::edge_columns
hold_caps [expr {$layoutlib::edgex(vss) + [layoutlib::rule pwr_col] / 2
    - [layoutlib::internal_units 0.1]}] 1

# ---- spine: shared columns on the axis, pair columns mirrored about it
set nets [layoutlib::spine_nets]
layoutlib::spine_place $nets
layoutlib::route
# the supply straps cross no column of the nodes that set the decision
# time and the track-and-hold pole
layoutlib::supply_straps {xa xb la lb la_n lb_n outp outn pre_a pre_b hold_a hold_b
    buf_a buf_b}
layoutlib::check_shorts

# ---- ports, in the subckt's order, then the inner nets' labels
set i 1
foreach p $layoutlib::pins {
    layoutlib::net_label $p $i
    incr i
}
set inner {}
dict for {name d} $layoutlib::dev {
    foreach n [dict get $d nodes] {
        if {$n ni $layoutlib::pins && $n ni $inner} {lappend inner $n}
    }
}
foreach n [lsort $inner] {layoutlib::net_label $n}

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
