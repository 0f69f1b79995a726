# Layout check test layout pmos_wrongrail: as pmos_pass with the right dummy
# gated to vss (the nmos rail) instead of vdd
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_wrongrail {
    lc::group ntap vdd {{p top {vdd ina inb inb ina vss}}}
}
