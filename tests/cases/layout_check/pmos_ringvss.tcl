# Layout check test layout pmos_ringvss: as pmos_pass (centroids equal) with
# the closed n-tap ring on vss; the dummies on vdd by a track of their own
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_ringvss {
    lc::group ntap vss {{p top {vdd ina inb inb ina vdd}}}
}
