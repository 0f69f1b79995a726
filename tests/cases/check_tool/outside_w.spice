* Tool check test cell: a device off the tables' grid that no rule covers
* Written for tests/check_tool.test (not a design). xm_wide is an inverter's
* NMOS with a 12 um finger, past the tables' W axis (0.42 .. 10 um); it
* conducts, so only the lookup can predict it, and the lookup refuses.

.subckt quantizer inp inn outp outn trk lat ibias vdd vss
xm_bias    ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=2 mult=2
xm_inh_p   outp  inp   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1 mult=1
xm_wide    outp  inp   vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.35 m=1 mult=1
.ends quantizer
