* Test input for tests/netlist.test (written here): a MOS with three nodes (xm_p).

.subckt tiny in out vdd vss
xm_n out in vss vss sky130_fd_pr__nfet_01v8
xm_p out in vdd sky130_fd_pr__pfet_01v8_lvt
.ends tiny
