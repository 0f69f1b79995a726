# Layout check test layout two_pairs_b: two_pairs_a, offsets swapped
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout two_pairs_b {
    lc::group ntap vdd {
        {p bot {vdd ina inb inb {ina 16} vdd}}
        {p top {vdd inc ind ind {inc 8} vdd}}
    }
}
