# TEST INPUT, not the specification: the locked limits with offset_sigma
# tightened from 5.0 to 3.8 mV at its five corners, under what any latch of
# the sizing's list reaches at ff_hot with the best buffer
# (tests/size.test just-past-1): the row itself, not only its 20 % target,
# is then out of reach.
# Quantizer specification: the binding table of the clocked quantizer for a
# 200 MHz bandpass delta-sigma loop, on sky130 at 1.8 V from -40 to 125 C.
# Every binding row holds after parasitic extraction at every corner below,
# and over 40 fixed-seed mismatch samples. No row is ever revised.
kind = "analog"
kit = "sky130"

# ---- corners: typical, slow and fast at both temperature ends, and the skews
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.8
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.8
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.8
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.8
temp = 27

# ---- binding rows: each at every corner, and again over 40 mismatch samples
[[spec]]
name = "decision_time"
figure = "cycle.t_decide_ns"
max = 2.0
unit = "ns"
about = "latch clock edge (50%) to the output's 50% crossing, for 1 mV differential beyond the trip point, worse of both polarities"

[[spec]]
name = "decision_time_mc"
figure = "cycle.t_decide_ns"
max = 2.0
unit = "ns"
samples = 40
about = "decision time over 40 mismatch samples at the typical corner, 1 mV beyond each sample's own trip point"

[[spec]]
name = "offset_sigma"
figure = "cycle.offset_mv"
max = 3.8
unit = "mV"
samples = 40
statistic = "sigma"
corners = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
reason = "the specification binds every row at tt, ss and ff over -40 to 125 C; the skewed corners sf and fs are not named there"
about = "input-referred trip point, one value per mismatch sample; the row holds its standard deviation"

[[spec]]
name = "track_bandwidth"
figure = "track.f3db_ghz"
min = 1.0
unit = "GHz"
about = "-3 dB frequency, differential input pins to the differential hold-capacitor voltage, in track"

[[spec]]
name = "track_bandwidth_mc"
figure = "track.f3db_ghz"
min = 1.0
unit = "GHz"
samples = 40

[[spec]]
name = "input_noise"
figure = "noise.vn_rms_mv"
max = 0.5
unit = "mV"
about = "input-referred rms noise of the decision, from transient noise sources sized against .noise"

[[spec]]
name = "input_noise_mc"
figure = "noise.vn_rms_mv"
max = 0.5
unit = "mV"
samples = 40

[[spec]]
name = "supply_current"
figure = "cycle.idd_ma"
max = 2.0
unit = "mA"
about = "mean current from the supply over whole 200 MHz clock cycles, output toggling every cycle"

[[spec]]
name = "supply_current_mc"
figure = "cycle.idd_ma"
max = 2.0
unit = "mA"
samples = 40

[[spec]]
name = "kickback"
figure = "cycle.kickback_mv"
max = 10.0
unit = "mV"
about = "peak disturbance at either input pin, driven through 1 kohm, over the clocked cycles"

[[spec]]
name = "kickback_mc"
figure = "cycle.kickback_mv"
max = 10.0
unit = "mV"
samples = 40

[[spec]]
name = "loop_notch"
figure = "loop.notch_db"
min = 30.0
unit = "dB"
corners = ["tt", "ss_hot", "ff_cold"]
reason = "the closed loop is a long run: typical and the two speed extremes"
about = "closed fs/4 loop around the extracted quantizer, Hann-windowed FFT of 2048 settled decisions, coherent tone: mean noise density over the Nyquist band above the mean within fs/4 +- fs/256, tone and its main lobe left out"

# ---- stretch rows: measured and printed, gate nothing
[[spec]]
name = "area"
figure = "quantizer.area_um2"
max = 20000.0
unit = "um2"
stretch = true

[[spec]]
name = "loop_sqnr"
figure = "loop.sqnr_db"
min = 80.0
unit = "dB"
stretch = true
corners = ["tt", "ss_hot", "ff_cold"]
reason = "the closed loop is a long run: typical and the two speed extremes"
about = "signal to noise in fs/4 +- fs/256 (oversampling ratio 64), -6 dBFS coherent tone near fs/4, Hann-windowed FFT of 2048 settled decisions"
