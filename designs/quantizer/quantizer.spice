* Schematic netlist of subckt quantizer: GENERATED, do not edit.
* Written by `sucsize netlist` (lib/sucsize/netlist.tcl) from
*   designs/quantizer/topology.spice (devices, nets and models) and
*   designs/quantizer/sizes.tcl (w, l and m of every device).
* Change those files, then write this one again with
*   bin/sucsize netlist -topology designs/quantizer/topology.spice -sizes designs/quantizer/sizes.tcl -out FILE
* (signoff's rebuilt check compares the committed schematic with a copy
* built so). w and l in um; a MOS is m parallel fingers of width w, with
* mult = m so that the kit's mismatch term is that of m fingers; a
* res_high_po or cap_mim_m3_1 is one body of w x l.

* Clocked quantizer, sky130, 1.8 V, for a 200 MHz fs/4 bandpass
* delta-sigma loop. Every transistor is a set of parallel fingers: w is the
* finger width, m the finger count, as drawn.
*
* inp/inn -> buffer (pfet_01v8_lvt pair, res_high_po loads to vss)
*         -> track-and-hold (NMOS switches, MIM hold capacitors to vss)
*         -> PMOS-input preamplifier (res_high_po loads to vss)
*         -> PMOS-input regenerative latch, reset to vss while lat is low
*         -> two inverters per side -> outp/outn (low while lat is low)
* trk high: track. lat high: decide. ibias: 50 uA drawn out of the pin by the
* chip's reference (the pin is the gate and drain of the bias diode).

.subckt quantizer inp inn outp outn trk lat ibias vdd vss

* ---- bias: one 50 uA reference, mirrored to the buffer and preamplifier tails
xm_bias ibias   ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=1 mult=1
xm_buf_tail buf_src ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=25 mult=25
xm_pre_tail pre_src ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=2 mult=2

* ---- input buffer: the hold node sits at I R (the buffer's role in the
* thesis "Undersampling bandpass modulator architectures", section 5.2,
* Figure 5-7)
xm_buf_a buf_a inp buf_src vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=12 mult=12
xm_buf_b buf_b inn buf_src vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 m=12 mult=12
xr_buf_a buf_a vss vss sky130_fd_pr__res_high_po w=2.85 l=4.2
xr_buf_b buf_b vss vss sky130_fd_pr__res_high_po w=2.85 l=4.2

* ---- track-and-hold
xm_sw_a buf_a trk_d hold_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 m=4 mult=4
xm_sw_b buf_b trk_d hold_b vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 m=4 mult=4
* half-size dummies, shorted, clocked one inverter after the switch opens:
* they take back the channel charge that the switch leaves on the hold node
xm_swd_a hold_a trk_x hold_a vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=4 mult=4
xm_swd_b hold_b trk_x hold_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=4 mult=4
xc_hold_a hold_a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc_hold_b hold_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ---- PMOS-input preamplifier, common-centroid pair
xm_pre_a pre_a hold_a pre_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=12 mult=12
xm_pre_b pre_b hold_b pre_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=12 mult=12
xr_pre_a pre_a vss vss sky130_fd_pr__res_high_po w=0.35 l=4.75
xr_pre_b pre_b vss vss sky130_fd_pr__res_high_po w=0.35 l=4.75

* ---- regenerative latch: PMOS input pair integrates, cross-coupled pair decides
xm_lat_tail lat_src lat_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=4 mult=4
xm_lat_ina xa pre_a lat_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=4 mult=4
xm_lat_inb xb pre_b lat_src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=4 mult=4
xm_lat_pa la lb xa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=3 mult=3
xm_lat_pb lb la xb vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=3 mult=3
xm_lat_na la lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=3 mult=3
xm_lat_nb lb la vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=3 mult=3
xm_rst_xa xa lat_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
xm_rst_xb xb lat_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
xm_rst_la la lat_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
xm_rst_lb lb lat_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1

* ---- output inverters: outp follows lb, outn follows la
xm_oa1_p la_n la vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1 mult=1
xm_oa1_n la_n la vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
xm_oa2_p outn la_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2 mult=2
xm_oa2_n outn la_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=2 mult=2
xm_ob1_p lb_n lb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1 mult=1
xm_ob1_n lb_n lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
xm_ob2_p outp lb_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2 mult=2
xm_ob2_n outp lb_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=2 mult=2

* ---- the block's own phase buffers
xm_latb_p lat_b lat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2 mult=2
xm_latb_n lat_b lat vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=2 mult=2
xm_trkb_p trk_b trk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1 mult=1
xm_trkb_n trk_b trk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
xm_trkd_p trk_d trk_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=2 mult=2
xm_trkd_n trk_d trk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=2 mult=2

* dummy-switch clock, one inverter after trk_d
xm_trkx_p trk_x trk_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1 mult=1
xm_trkx_n trk_x trk_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
.ends quantizer
