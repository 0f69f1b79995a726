# Layout check test layout pmos_ptapring: as pmos_pass (centroids equal)
# with a closed p-tap ring (tap in psdm) on vdd around the pmos row, the
# nwell around the row only
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_ptapring {
    lc::group ptap vdd {{p top {vdd ina inb inb ina vdd}}}
}
