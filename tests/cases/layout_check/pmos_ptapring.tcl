# Layout check test layout pmos_ptapring: a p-tap ring around pmos
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_ptapring {
    lc::group ptap vdd {{p top {vdd ina inb inb ina vdd}}}
}
