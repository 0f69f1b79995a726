# Layout check test layout pmos_pass: pmos pair ina/inb in one row
# D A B B A D, dummies on vdd, in a closed n-tap ring on vdd; the right ina
# gate 0.01 um right, so ina's centroid is 0.005 um right of inb's (within
# the 0.01 um limit)
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_pass {
    lc::group ntap vdd {{p top {vdd ina inb inb {ina 2} vdd}}}
}
