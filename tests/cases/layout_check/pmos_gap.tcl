# Layout check test layout pmos_gap: as pmos_pass (centroids equal) with a
# 0.5 um gap in the n-tap ring's right side
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_gap {
    lc::group ntap vdd {{p top {vdd ina inb inb ina vdd}}} -gap 1
}
