# Layout check test layout pmos_gap: a gap in the ring
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_gap {
    lc::group ntap vdd {{p top {vdd ina inb inb ina vdd}}} -gap 1
}
