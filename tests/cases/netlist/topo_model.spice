* Test input for tests/netlist.test (written here): a model that is not one of the sizes file's (xm_n, nfet_05v0_nvt).

.subckt tiny in out vdd vss
xm_n out in vss vss sky130_fd_pr__nfet_05v0_nvt
xm_p out in vdd vdd sky130_fd_pr__pfet_01v8_lvt
.ends tiny
