# Layout check test layout two_pairs_a: two pmos pairs in one n-tap ring on
# vdd: ina/inb in the bottom row 0.02 um apart, inc/ind in the top row
# 0.04 um apart
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout two_pairs_a {
    lc::group ntap vdd {
        {p bot {vdd ina inb inb {ina 8} vdd}}
        {p top {vdd inc ind ind {inc 16} vdd}}
    }
}
