# Layout check test layout pmos_noright: as pmos_pass without the right
# dummy: the row ends in an ina gate
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_noright {
    lc::group ntap vdd {{p top {vdd ina inb inb ina}}}
}
