* Test input for tests/netlist.test (written here): a well-formed topology.
* This leading block describes the file and must not reach the schematic.

* A two-device inverter with a resistor load and a capacitor: one device of
* each kind, one written over a '+' continuation line.

.subckt tiny in out vdd vss
* ---- the inverter
xm_n out in vss vss sky130_fd_pr__nfet_01v8
xm_p out  in vdd
+ vdd sky130_fd_pr__pfet_01v8_lvt
* ---- load and hold
xr_load out vss vss sky130_fd_pr__res_high_po
xc_hold out vss sky130_fd_pr__cap_mim_m3_1
.ends tiny
