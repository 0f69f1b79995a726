* Tool check test cell: the rules of design review R1 and the widths of R2, B8
* Written for tests/check_tool.test (not a design). Its pins are the
* quantizer's, so the check drives it as it drives the quantizer: vdd
* 1.8 V, inp = inn = 0.9 V, 50 uA drawn out of ibias; track phase trk
* 1.8 V, lat 0 V; decide phase trk 0 V, lat 1.8 V.

.subckt quantizer inp inn outp outn trk lat ibias vdd vss

* ---- bias diode: 50 uA, 25 uA per 5/0.5 finger
xm_bias    ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=2 mult=2

* ---- 25 uA legs into NMOS diodes at each table width (0.42, 1, 2, 5 um)
* and one between (1.5 um): design review R2
xm_leg_042 n_042 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=1 mult=1
xm_dio_042 n_042 n_042 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2
xm_leg_la  la    ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=1 mult=1
xm_dio_la  la    la    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
xm_leg_lb  lb    ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=1 mult=1
xm_dio_lb  lb    lb    vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
xm_leg_15  n_15  ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=1 mult=1
xm_dio_15  n_15  n_15  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.35 m=1 mult=1
xm_leg_2   n_2   ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=1 mult=1
xm_dio_2   n_2   n_2   vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 m=1 mult=1
xm_leg_5   n_5   ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=1 mult=1
xm_dio_5   n_5   n_5   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 m=1 mult=1

* ---- a 10 um finger of each device type, saturated (design review B8: the
* kit's models are binned in width at 7 um, so the tables characterise
* 10 um rather than scale 5 um): NMOS diodes fed by 25 uA legs, a PMOS
* diode (pfet_01v8) fed by an NMOS mirror of xm_dio_5, and a 10 um
* pfet_01v8_lvt leg of the bias mirror into an NMOS diode
xm_leg_10  n_10  ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=1 mult=1
xm_dio_10  n_10  n_10  vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.35 m=1 mult=1
xm_leg_10l n_10l ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=1 mult=1
xm_dio_10l n_10l n_10l vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=1 mult=1
xm_snk_10p p_10  n_5   vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 m=1 mult=1
xm_pdi_10  p_10  p_10  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 m=1 mult=1
xm_leg_w10 n_w10 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=1 mult=1
xm_dio_w10 n_w10 n_w10 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 m=1 mult=1

* ---- a switch at VDS = 0: on in the track phase, no DC current through it
xm_sw      inp   trk   held vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 m=2 mult=2
xc_held    held  vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ---- inverters at a rail: input high (NMOS at VDS = 0) and input low
* (PMOS at VDS = 0, NMOS off with 1.8 V across it)
xm_inh_p   outp  trk   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1 mult=1
xm_inh_n   outp  trk   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
xm_inl_p   outn  lat   vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=1 mult=1
xm_inl_n   outn  lat   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 m=1 mult=1
.ends quantizer
