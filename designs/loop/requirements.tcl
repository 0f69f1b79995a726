# The fs/4 loop's own requirements: the input of the loop study
# (`sucsize size loop -requirements designs/loop/requirements.tcl`), which
# turns them into the OTA's requirements (designs/ota/requirements.tcl).
# Read in a safe interpreter that knows one command:
#   require NAME VALUE UNIT WHY
# Every name below must be there once, and no other; a value is a number.
# The loop study note (doc/loop.md, section Loop study) says how each is used.

# ---- the loop
require fs 200e6 Hz {the modulator's clock (specification header: 200 MHz bandpass delta-sigma loop)}
require osr 64 1 {the band fs/4 +- fs/256: the specification's loop_sqnr row (oversampling ratio 64)}
require osr_context 200 1 {a second, narrower band fs/4 +- fs/800, printed beside for the GSM paper's 85 dB peak SNR (Analysis and design of a 4th order bandpass sigma delta modulator for GSM, section 2.2)}
require ntf_order 2 1 {NTF = (1 + z^-2)^2, STF = -z^-2: the z^-1 -> -z^-2 transform of a second-order lowpass loop (the same paper, section 2.2, equations 9 and 10); the study models this loop only}
require tone_amp 0.5 FS {the input tone, -6.02 dBFS, as in the loop bench (specification, row loop_sqnr)}
require dac_fs 0.8 V {one DAC level, differential: the DAC feeds back +-0.8 V (+-0.4 V a side; the full scale, FS); every state is in FS units. With the scales below the largest state is about 0.9 V, which with the swing margin asks 1.06 V of the OTA: near what a folded cascode gives at 1.8 V, since kT/C falls as the square of the swing}
require scale_r1 0.5 1 {the first resonator's states scaled by 1/2 so that their largest value in long ideal records (about 2.1 FS unscaled) stays near 1 FS}
require scale_r2 0.25 1 {the second resonator's states scaled by 1/4 (about 3.9 FS unscaled); a 1-bit quantizer decides on the sign alone, so the scale sets only how far its offset and noise reach}

# ---- the phase table (quantizer datasheet, section Pins and conditions; 50 % crossings)
require t_trk_rise 0.0 s {trk rises: the delay cells start to transfer (C2 was reset while lat was high)}
require t_trk_fall 2.30e-9 s {trk falls: the quantizer samples r2, so every cell has settled; the transfer window ends}
require t_lat_rise 2.50e-9 s {lat rises: the quantizer decides; the cells' C2 are reset while lat is high}
require t_capture 4.60e-9 s {the DAC captures the decision: 2.10 ns after lat rises}
require t_lat_fall 4.90e-9 s {lat falls; the reset ends before the next trk rise at 5.00 ns}
require t_edge 0.10e-9 s {the part of the transfer window lost to the switches' edges and their on-resistance: the OTA settles in 2.30 - 0.10 = 2.20 ns}

# ---- the allowed loss and its split in noise power (loop study note, section Shares)
require loss_db 1.0 dB {SQNR loss against the ideal loop at OSR 64: 10^(1/10) = 1.2589, so the shares add up to 25.89 %}
require share_ktc 10.0 % {kT/C of every sampling capacitor and the OTAs' own noise}
require share_q_offset 5.0 % {the quantizer's offset at 3 sigma of the offset_sigma row: 256 records with it alone lost 0.19 dB (4.5 %, standard error 0.06 dB; loop study note, section Shares), three times the plan's example of 1.5 %}
require share_q_noise 0.1 % {the quantizer's input noise at the input_noise row: it spends 0.0009 % through the NTF}
require share_q_delay 0.6 % {the quantizer's decision delay at the decision_time row, placed by the phase table: it spends 0.43 % through the NTF}
require share_gain 2.85 % {the OTA's DC gain (a static gain error of each delay cell)}
require share_settling 2.85 % {the OTA's linear settling in the transfer window}
require share_slew 2.25 % {the OTA's slewing on the largest steps (met by the slew criterion below; judged by the confirmation)}
require share_swing 2.24 % {the OTA's output swing (met by the swing margin below: no clipping in the confirmation)}

# ---- design choices and allowances of the study
require ota_noise_part 0.3 1 {of the kT/C share, the part given to the OTAs' own thermal noise; the sampling capacitors take the rest}
require cp_in_frac 0.25 1 {parasitic capacitance at each OTA's summing node (its input pair's gate, switch junctions, wiring) as a fraction of the cell's sampling capacitance there}
require cp_out_frac 0.20 1 {parasitic capacitance at each OTA's output (its drains, the CMFB, switches, wiring) as a fraction of the capacitance the output drives}
require c_quantizer 0.10e-12 F {the quantizer's input as the last cell's load: the track buffer pair's gate, its Cgs bootstrapped by the follower (an allowance, not extracted)}
require swing_margin 0.20 1 {the output swing asked for is the largest state value of the ideal records plus 20 %}
require slew_fraction 0.25 1 {the largest step may slew for at most a quarter of the transfer window; the rest settles linearly}
require pm_min 65 deg {phase margin in the delay cell's feedback factor: the study assumes single-pole settling}
require temp_k 398.15 K {kT/C at the hottest corner of the specification, 125 C}
require q_hysteresis 1.0e-3 V {the quantizer's hysteresis in the confirmation run: the specification has no row for it; the cycle bench decides 1 mV after an opposite 50 mV decision (quantizer datasheet), so it is below 1 mV}
require q_tau_regen 0.20e-9 s {the latch's regeneration time constant, an allowance above the latch model's C_node / gm: a longer one widens the window of late decisions}
require ota_gmid 12 1/V {the OTA input pair's gm/ID, for the supply-current budget}
require ota_fold_ratio 1.2 1 {the folded branches' current against the tail's, so that the cascodes keep current while the pair slews}

# ---- counts (never seconds)
require n 16384 1 {decisions per record, a power of two}
require tone_bin_offset -23 1 {the tone at bin n/4 - 23: odd, coherent, 3k and 5k alias outside fs/4 +- fs/256}
require records 32 1 {records (tone phases) behind every mean: a 1-bit record's in-band noise varies by about 0.9 dB rms}
require start 64 1 {start-up cycles dropped before each record}
require seed 1 1 {the first seed of the noise sources; record i uses seed + i}
