* Tool check test cell: a device off the tables' grid
* Written for tests/check_tool.test (not a design). xm_off has its gate on
* lat (0 V in the track phase) and its source and drain on inp (0.9 V):
* VGS = -0.9 V, below the tables' VGS axis (0 .. 1.8 V), as the first
* cut's dummy switches sit at about -0.44 V. The check reads its cgg at
* VGS 0 (the rule for a device held off past the grid).

.subckt quantizer inp inn outp outn trk lat ibias vdd vss
xm_bias    ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=2 mult=2
xm_off     inp   lat   inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
xm_inh_p   outp  trk   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1 mult=1
xm_inh_n   outp  trk   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
xm_inl_p   outn  lat   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1 mult=1
xm_inl_n   outn  lat   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
.ends quantizer
