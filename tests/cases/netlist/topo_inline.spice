* Test input for tests/netlist.test (written here): an inline comment on a device line (xm_n), where the sizes would land inside it.

.subckt tiny in out vdd vss
xm_n out in vss vss sky130_fd_pr__nfet_01v8 ; the pull-down
xm_p out in vdd vdd sky130_fd_pr__pfet_01v8_lvt
.ends tiny
