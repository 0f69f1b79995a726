* Test input for tests/netlist.test (written here): a device outside any .subckt (xm_n).

xm_n out in vss vss sky130_fd_pr__nfet_01v8
.subckt tiny in out vdd vss
xm_p out in vdd vdd sky130_fd_pr__pfet_01v8_lvt
.ends tiny
