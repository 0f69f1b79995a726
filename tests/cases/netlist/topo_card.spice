* Test input for tests/netlist.test (written here): a card other than .subckt and .ends (.param).

.param wn=1
.subckt tiny in out vdd vss
xm_n out in vss vss sky130_fd_pr__nfet_01v8
.ends tiny
