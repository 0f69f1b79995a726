# Layout check test layout nmos_wrongrail: as nmos_pass (centroids equal)
# with the right dummy gated to vdd (the pmos rail) instead of vss
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout nmos_wrongrail {
    lc::group ptap vss {{n top {vss ina inb inb ina vdd}}}
}
