# Layout check test layout pmos_limit: centroids on the limit
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_limit {
    lc::group ntap vdd {{p top {vdd ina inb inb {ina 4} vdd}}}
}
