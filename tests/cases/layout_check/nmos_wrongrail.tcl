# Layout check test layout nmos_wrongrail: a dummy on vdd
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout nmos_wrongrail {
    lc::group ptap vss {{n top {vss ina inb inb ina vdd}}}
}
