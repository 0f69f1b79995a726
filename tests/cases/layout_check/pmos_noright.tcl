# Layout check test layout pmos_noright: no right dummy
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_noright {
    lc::group ntap vdd {{p top {vdd ina inb inb ina}}}
}
