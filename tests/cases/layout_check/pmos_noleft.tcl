# Layout check test layout pmos_noleft: no left dummy
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_noleft {
    lc::group ntap vdd {{p top {ina inb inb ina vdd}}}
}
