# Layout check test layout two_pairs_a: two pmos pairs
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout two_pairs_a {
    lc::group ntap vdd {
        {p bot {vdd ina inb inb {ina 8} vdd}}
        {p top {vdd inc ind ind {inc 16} vdd}}
    }
}
