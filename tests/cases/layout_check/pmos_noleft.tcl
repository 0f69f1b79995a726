# Layout check test layout pmos_noleft: as pmos_pass without the left dummy:
# the row starts with an ina gate
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_noleft {
    lc::group ntap vdd {{p top {ina inb inb ina vdd}}}
}
