# Layout check test layout kit_pair: a pmos pair of kit cells
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
source [file join $root layout lib.tcl]

if {[catch {

foreach {name d g} {xm_a da ina xm_b db inb} {
    dict set layoutlib::dev $name [dict create kind mos model sky130_fd_pr__pfet_01v8 \
        nodes [list $d $g src vdd] params [dict create w 1 l 0.5 m 2]]
}
set layoutlib::pins {}
set layoutlib::pairs {{ina inb} {da db}}
snap internal

# the library's common-centroid rows, as the quantizer's preamplifier
# pair uses them: A B over B A for m = 2, a dummy at each row end
set rows [layoutlib::centroid_rows xm_a xm_b vdd]
set g [layoutlib::group_plan ntap vdd $rows]
layoutlib::check_all_drawn

# as layout/quantizer.tcl: a run without drawing for the spine's width,
# then the drawing run
set width [expr {([dict get $g w] + 1) / 2 * 2}]
layoutlib::group_place $g $width 0 0
layoutlib::spine_place [layoutlib::spine_nets]
set width [expr {max($width, [layoutlib::spine_width])}]
layoutlib::forget_routes

cellname create kit_pair
load kit_pair
snap internal
layoutlib::group_place $g $width 0 1
layoutlib::edge_columns
layoutlib::spine_place [layoutlib::spine_nets]
layoutlib::route
layoutlib::check_shorts
foreach n {vdd ina inb da db src} {
    if {![layoutlib::net_label $n]} {error "net $n has no metal to label"}
}
select clear
save kit_pair
gds write kit_pair

} err]} {
    puts stderr "layout kit_pair: FAILED: $err"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
