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
target v_pre 0.50 V {preamplifier output common mode at tt: the latch's PMOS input pair needs its gate low}
target gmgds_sat 5 1 {a device counts as saturated where gm/gds is at least this: the buffer pair at twice its load, for the buffer_r_double fault (design review R5)}
target tau_pre_max 0.37e-9 s {preamplifier output time constant ceiling: no slower than the first cut (this tool gives it 0.367 ns at ss_hot), which decided right after an opposite 50 mV decision at every corner (quantizer datasheet, cycle bench)}

# ---- parasitics the schematic does not hold (layout wiring, drain junctions)
target wire_buf_finger 1.31e-15 F {wiring on buf_a per buffer-pair finger: 36.6 fF over 28 fingers on the first re-sized layout (tail drawn at 48 fingers), extracted by signoff run (Magic, capacitance only) on a scratch copy of 9a67552; the first cut had 29.8 fF over 24}
target wire_hold 17.8e-15 F {wiring on hold_a, first cut extracted by signoff (Magic, capacitance only), main 3999882; 17.8 fF again on the first re-sized layout}
target wire_pre 21.6e-15 F {wiring on pre_a, same extraction}
target wire_latch 15.5e-15 F {wiring on la, same extraction}
target wire_latch_x 11.3e-15 F {wiring on xa, same extraction}
target cj_pfet 0.213e-15 F/um {drain junction per um of finger width, shared drain: ngspice .op capbd of pfet_01v8_lvt 5/0.35, ad 0.725 um2, pd 5.29 um, 1.3 V reverse, tt 27 C (tests/cases/junction.sp)}
target cj_nfet 0.331e-15 F/um {drain junction per um of finger width: ngspice .op capbd of nfet_01v8 2/0.35, ad 0.29 um2, pd 2.29 um, 0.5 V reverse, tt 27 C (tests/cases/junction.sp)}

# ---- current that the static bias does not show
target i_switching 0.17e-3 A {latch, inverters and phase buffers: first cut's cycle-bench mean current at tt (1.64 mA) less its .op static current (1.47 mA), quantizer sizing notes and datasheet}

# ---- latch
target t0_latch 0.895e-9 s {decision time outside regeneration (lat edge to regeneration start, two output inverters) at ss_hot, scaled to other corners by the inverse of an output inverter's on-current: fitted once, the first cut's extracted ss_hot decision time 1.276 ns (quantizer datasheet) less this tool's tau ln(V_swing / (A_b A_p 1 mV)) for the first cut at ss_hot, 0.381 ns}

# ---- mismatch of res_high_po (the tables hold MOS mismatch only)
target a_res 2.06 %um {sigma of the relative difference of two res_high_po bodies times sqrt(W L), quantizer sizing notes (first cut), section Offset budget}
target gamma 1.0 1 {channel thermal-noise factor for the buffer pair (short channel, moderate inversion: 2/3 is the long-channel value)}
