# Layout check test layout pmos_wrongrail: a dummy on vss
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_wrongrail {
    lc::group ntap vdd {{p top {vdd ina inb inb ina vss}}}
}
