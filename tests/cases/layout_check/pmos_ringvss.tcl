# Layout check test layout pmos_ringvss: an n-tap ring on vss
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_ringvss {
    lc::group ntap vss {{p top {vdd ina inb inb ina vdd}}}
}
