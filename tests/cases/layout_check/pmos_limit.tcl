# Layout check test layout pmos_limit: as pmos_pass with the right ina gate
# 0.02 um right: centroids 0.010 um apart, on the limit (passes)
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_limit {
    lc::group ntap vdd {{p top {vdd ina inb inb {ina 4} vdd}}}
}
