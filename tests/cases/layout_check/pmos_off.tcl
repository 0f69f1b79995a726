# Layout check test layout pmos_off: centroids apart in x
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_off {
    lc::group ntap vdd {{p top {vdd ina inb inb {ina 8} vdd}}}
}
