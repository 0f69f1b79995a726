# Layout check test layout pmos_offy: centroids apart in y
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_offy {
    lc::group ntap vdd {{p top {vdd ina inb inb {ina 0 8} vdd} 1}}
}
