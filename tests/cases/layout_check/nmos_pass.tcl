# Layout check test layout nmos_pass: nmos pair ina/inb, row D A B B A D,
# dummies on vss, in a closed p-tap ring on vss; ina's centroid 0.005 um
# right of inb's
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout nmos_pass {
    lc::group ptap vss {{n top {vss ina inb inb {ina 2} vss}}}
}
