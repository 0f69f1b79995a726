# Layout library: namespace, rules and drawing primitives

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
    variable rings {}  ;# list of {net box}: tap rings as drawn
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

