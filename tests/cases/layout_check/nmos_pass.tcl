# Layout check test layout nmos_pass: an nmos pair that passes
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout nmos_pass {
    lc::group ptap vss {{n top {vss ina inb inb {ina 2} vss}}}
}
