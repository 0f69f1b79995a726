# Layout check test layout pmos_past: centroids just past the limit
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_past {
    lc::group ntap vdd {{p top {vdd ina inb inb {ina 5} vdd}}}
}
