# Layout check test layout two_pairs_b: as two_pairs_a with the offsets
# swapped: ina/inb (bottom row) 0.04 um apart, inc/ind (top row) 0.02 um
# apart
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout two_pairs_b {
    lc::group ntap vdd {
        {p bot {vdd ina inb inb {ina 16} vdd}}
        {p top {vdd inc ind ind {inc 8} vdd}}
    }
}
