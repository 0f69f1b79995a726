# Layout check test layout pmos_past: as pmos_pass with the right ina gate
# 0.025 um right: centroids 0.0125 um apart, just past the limit
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_past {
    lc::group ntap vdd {{p top {vdd ina inb inb {ina 5} vdd}}}
}
