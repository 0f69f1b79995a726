# Layout check test layout pmos_offy: as pmos_pass, each gate on its own
# diffusion, the right ina gate 0.04 um up: centroids 0.02 um apart in y,
# none in x
source [file join [file dirname [file normalize [info script]]] draw.tcl]
lc::layout pmos_offy {
    lc::group ntap vdd {{p top {vdd ina inb inb {ina 0 8} vdd} 1}}
}
