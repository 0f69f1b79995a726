* Test input for tests/netlist.test (written here): a size left on a device line (xm_n w=1).

.subckt tiny in out vdd vss
xm_n out in vss vss sky130_fd_pr__nfet_01v8 w=1
xm_p out in vdd vdd sky130_fd_pr__pfet_01v8_lvt
.ends tiny
