# Quantizer design targets: the margins and design choices that the sizing
# (`sucsize size quantizer`) applies to the locked specification. Read in a
# safe interpreter that knows one command:
#   target NAME VALUE UNIT WHY
# Architecture section 4.2: every binding row is sized for a 20 % margin at
# its worst corner and sample, fixed before any fault is tried; the margin is
# never changed to make a planted fault pass or fail.

target margin 0.20 1 {architecture section 4.2: 20 % on every binding row at its worst corner}

# ---- loop and clock
target fs 200e6 Hz {the modulator's clock (specification header: 200 MHz bandpass delta-sigma loop)}
target f_if_max 350e6 Hz {7 fs/4: the highest IF band the loop is to sample (architecture section 3.3)}
target theta 20 deg {excess-loop phase of the track-and-hold, thesis Undersampling bandpass modulator architectures, section 5.2}
target v_swing 0.9 V {latch swing to the output inverter's trip point, half the supply}

# ---- pins and bias (quantizer datasheet, section Pins and conditions)
target vcm_in 0.9 V {input common mode}
target r_source 1e3 ohm {bench drive of each input pin}
target i_ref 50e-6 A {reference current drawn out of ibias; counted in the supply current}

# ---- operating window
target v_hold_min 0.25 V {hold-node common mode floor: the switch has over 1.4 V of VGS at any lower level, and the preamplifier pair keeps 0.3 V of VSD with its output at v_pre}
target v_hold_max 0.55 V {hold-node common mode ceiling: the PMOS preamplifier pair stays saturated with its output at v_pre}
target v_pre 0.50 V {the highest preamplifier output common mode at tt that the sizing tries: the latch's PMOS input pair needs its gate low}
target v_pre_min 0.30 V {the lowest it tries: A_p is the pair's gm/ID times the output common mode, so at 0.30 V the preamplifier has 0.6 of its gain at 0.50 V, and the latch's offset referred to the input 1.7 times as much}
target v_pre_step 0.05 V {the step from v_pre down to v_pre_min}
target gmgds_sat 5 1 {a device counts as saturated where gm/gds is at least this: the buffer pair at twice its load, for the buffer_r_double fault (design review R5), and the preamplifier pair at every corner, whose VSD is least at ff_hot (the lvt threshold is lowest there, so its source sits lowest over the hold node)}
# ---- recovery from the loop's largest input (doc/sizing.md, section Recovery)
target v_in_max 0.39 V {the largest differential input that the closed loop presents: the second resonator reaches 3.9 units, 0.39 V at the pins (loop note, section Levels); the decision-time row asks for each 1 mV decision right after a decision of the other sign on it}
target t_window 2.5e-9 s {trk rising to lat rising (doc/sizing.md, section Phase table): the input changes when trk rises, and the latch takes what the preamplifier gives when lat rises}

# ---- parasitics the schematic does not hold (layout wiring, drain junctions)
target wire_buf_finger 0.543e-15 F {wiring on buf_a per buffer-pair finger, besides wire_buf_um per um of its width: the two solve 36.6 fF over 28 fingers of 5 um (the layout of e99bb2b) and 29.0 fF over 14 fingers of 10 um (the first layout with 10 um buffer fingers, pair 14, tail 25, doc/sizing.md, section Wiring estimates), each extracted by signoff (Magic, capacitance only)}
target wire_buf_um 0.1529e-15 F/um {wiring on buf_a per um of buffer-pair finger width: the same two extractions}
target wire_hold 22.0e-15 F {wiring on hold_a, the same extraction (17.8 fF on the layouts of 5 um buffer fingers)}
target wire_pre 32.2e-15 F {wiring on pre_a: every capacitance on the net summed in the netlist that signoff extracted (Magic, capacitance only) from the layout of this sizing, 12 preamplifier fingers a side (26.9 fF with 8 on the layout of 87fac18, 21.6 fF on the first cut's)}
target wire_latch 15.5e-15 F {wiring on la, same extraction}
target wire_latch_x 11.3e-15 F {wiring on xa, same extraction}
target cj_pfet 0.213e-15 F/um {drain junction per um of finger width, shared drain: ngspice .op capbd of pfet_01v8_lvt 5/0.35, ad 0.725 um2, pd 5.29 um, 1.3 V reverse, tt 27 C (tests/cases/junction.sp)}
target cj_nfet 0.331e-15 F/um {drain junction per um of finger width: ngspice .op capbd of nfet_01v8 2/0.35, ad 0.29 um2, pd 2.29 um, 0.5 V reverse, tt 27 C (tests/cases/junction.sp)}

# ---- current that the static bias does not show
target i_switching 0.17e-3 A {latch, inverters and phase buffers: first cut's cycle-bench mean current at tt (1.64 mA) less its .op static current (1.47 mA), quantizer sizing notes and datasheet}

# ---- latch
target t_inv_latch 0.411e-9 s {decision time that the lat_b edge and the output inverters take at ss_hot, scaled to other corners by the inverse of an output inverter's on-current: fitted with k_charge (below)}
target k_charge 1.344 1 {decision time outside regeneration per unit of the latch's charging time t_charge (which leaves out the xa, xb and lat_src nodes and the cross-coupled NMOS near balance): least-squares fit of t_d - tau ln(V_swing / (A_b A_p 1 mV)) = t_inv s + k t_charge to 35 extracted decision times (cycle bench, capacitance only) of nine latches at tt, ss_hot, ff_cold and ss_cold; the runs, the latches and the errors (rms 8.9 %, from -14.4 % to +20.8 %): doc/sizing.md, section Latch model}
target td_model_err 0.144 1 {the latch model's largest under-prediction in that fit (-14.4 %, a latch of 2 tail and 4 input fingers at ss_hot): the latch rule holds the predicted decision time times (1 + this) to the decision-time target, so that a latch the model reads fast still meets it}

# ---- offset model
target offset_model_k 0.913 1 {the offset model's scale: least squares through the origin of the cycle bench's 40-sample sigma (extracted, capacitance only) on the model's prediction at 14 points: five corners of the design of 435f3a2, five of this sizing's first draft (cross-coupled NMOS at L 0.35 um), and ff_hot or tt of three trial designs; scaled errors -21.2 to +28.9 %, rms 14.2 %, a little above the sampling error of a 40-sample sigma, 11.3 % (doc/sizing.md, section Offset model)}

# ---- mismatch of res_high_po (the tables hold MOS mismatch only)
target a_res 2.06 %um {sigma of the relative difference of two res_high_po bodies times sqrt(W L), quantizer sizing notes (first cut), section Offset budget}
target gamma 1.0 1 {channel thermal-noise factor for the buffer pair (short channel, moderate inversion: 2/3 is the long-channel value)}
