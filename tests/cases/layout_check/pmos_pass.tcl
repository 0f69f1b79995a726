# Layout check test layout pmos_pass: a pmos pair that passes
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_pass {
    lc::group ntap vdd {{p top {vdd ina inb inb {ina 2} vdd}}}
}
