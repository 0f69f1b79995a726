# Quantizer datasheet (re-sized by the tool, 10 um buffer fingers)

Clocked 1-bit quantizer for a 200 MHz fs/4 bandpass delta-sigma loop,
sky130A, 1.8 V, -40 to 125 C. Sizes designs/quantizer/sizes.tcl, written by
`sucsize size quantizer` (the sizing notes, doc/sizing.md, give each size's
equation and the predicted figures); schematic designs/quantizer/quantizer.spice
written from it by `sucsize netlist`; layout built by `make layout` from
layout/quantizer.tcl, which reads the same sizes.

**Run that made every figure below:** `.ci/run` on a fresh clone of
5c6a86c (8 cores, Intel Xeon at 2.60 GHz, an empty HOME, CI=true, a copy
of shared/ beside it; exit 0, 27.7 minutes wall): its stage signoff,
`signoff run signoff/quantizer.toml`, with the netlist extracted from the
built layout by Magic, capacitance only, and ngspice's KLU solver (Sparse
for the noise bench's `.noise` analyses); and its stage rc, `signoff sim
signoff/quantizer_rc.toml cycle track --corner tt,ss_hot,ff_cold
--samples 0`, on the same layout extracted with wire resistance (the
columns marked rc). Verdict: **SIGNOFF OPEN**: lock, rebuilt (sizes.tcl,
the schematic and the OTA's requirements equal the ones just made), drc,
lvs, pex and spec passed, every binding row met; faults open on
latch_half_width alone (section Faults). The rc stage met every row of
both benches at its three corners. Not signed off: only SIGNOFF PASS is.
A `signoff run signoff/quantizer.toml` on the working tree before that
commit, with the same schematic and layout (the sizing's texts not yet
final), gave the same 247 values to the last digit. The sizes are those of
5c6a86c: the preamplifier's output common mode at 0.30 V with its pair at
12 x 2/0.35 um and the buffer pair at 12 fingers, sized so that each 1 mV
decision after the loop's largest input of the other sign is right
(doc/sizing.md, sections The quantizer as sized and Recovery); the
layout generator is that of issue 15.

## Pins and conditions

| pin | role |
|---|---|
| inp, inn | differential input, common mode 0.9 V; benches drive each through 1 kohm |
| outp, outn | rail outputs, both low while `lat` is low; outp high when inp > inn at the decision; benches load each with 10 fF |
| trk | high: track |
| lat | high: decide |
| ibias | 50 uA drawn out of the pin (gate and drain of the bias diode to vdd); it flows from vdd, so it is in the supply current |
| vdd, vss | 1.8 V, ground |

Phase table (5 ns period, 50 % crossings, 50 ps edges): trk rises 0.00 ns,
falls 2.30 ns; lat rises 2.50 ns, falls 4.90 ns; DAC capture 4.60 ns (2.10 ns
after lat rises); next trk rise 5.00 ns (2.50 ns after lat rises).

## Benches

Every bench drives each input pin through 1 kohm from an ideal source at a
0.9 V common mode and loads each output with 10 fF (in the noise bench the
two resistors carry no thermal noise). signoff runs them on the
netlist that it extracts from the built layout, at every corner of the
specification and for every mismatch sample that a row asks for.

### Cycle bench (benches/cycle.sp)

One transient of 17 clock cycles with the phase table above and a 50 ps
maximum step. The input changes only at cycle boundaries, in a 50 ps step
as `trk` rises, and every figure comes from the same run:

| cycles | differential input | figure |
|---|---|---|
| 1 to 9 | successive approximation from 0 mV: after decision k the input moves by 40 mV / 2^k against the decision | `offset_mv`, the input-referred trip point: the estimate after nine decisions, within 0.08 mV of the trip; none when all nine decisions had one sign (a trip beyond +-39.84 mV, past the search range) |
| 10 and 11 | held at the trip found | `kickback_mv`: the larger at either pin of the peak of v(pin) - v(source) from 2 ns into cycle 10 (after the last 0.08 mV search step has settled) to the end of cycle 11: one `lat` edge, one `trk` rising edge and the whole of cycle 11; read at the bench's 50 ps maximum step, which under-reads the short peak (below) |
| 12 to 15 | trip - 390 mV, trip + 1 mV, trip + 390 mV, trip - 1 mV | `t_decide_ns`: the worse of the two 1 mV decisions, `lat` 50 % to the rising output's 50 %; each 1 mV decision comes right after one of the other sign on the largest input that the closed loop presents (0.39 V differential; loop note, section Levels), so latch or preamplifier memory shows as a wrong or slow decision (second review, case S1; doc/sizing.md, section Recovery). Printed only when all four decisions are right at their capture instants |
| 16 and 17 | trip + 50 mV, trip - 50 mV | `idd_ma`: mean current out of vdd over the two cycles, the decision toggling; printed only when both decisions are right. The 50 uA reference is drawn from vdd through the block's bias diode, so it is in this current once |

The search is made of ideal elements of the bench (three sample-and-hold
nodes: the sign of each decision, the next estimate and the estimate that
drives the source), never of the block. It keeps the trip search inside one
transient: the first cut's bench bisected with 12 transients, each started
from a new operating point and run for two cycles at a constant input, and
paid the fixed part of a run 14 times. The two trips are not quite the same
measurement: here the cycle before each decision had another input, there
it had the same one. The budget document (doc/budget.md) compares the two
benches on one extracted netlist.

**Kickback at the 50 ps step.** The kickback peak at the pins is short,
and at the bench's 50 ps maximum step it falls between the time points:
`kickback_mv` under-reads it, most at ff_cold, where the edges are
fastest. The same cycle decks as the datasheet's run (each corner, no
mismatch), with `tran 50p 85n 0 5p` in place of `tran 50p 85n` and
nothing else changed, run by ngspice with signoff's start-up file:

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| kickback_mv at the 50 ps step (mV) | 3.356 | 2.550 | 2.687 | 3.580 | 4.052 | 2.839 | 3.840 |
| the same deck at a 5 ps step (mV) | 3.368 | 2.553 | 2.784 | 3.673 | 4.455 | 2.971 | 3.837 |
| the 50 ps figure against the 5 ps one | -0.3 % | -0.1 % | -3.5 % | -2.5 % | -9.0 % | -4.4 % | +0.1 % |

Every kickback figure in this datasheet is the bench's, at the 50 ps
step; the mismatch samples were not run at 5 ps. The row's 10 mV limit is
met either way.

### Track bench (benches/track.sp)

AC analysis with `trk` held high and `lat` low: `f3db_ghz`, the -3 dB
frequency of the differential hold-capacitor voltage over the differential
input-pin voltage, and `gain_db`, the same ratio at 1 MHz (the buffer gain
A_b), printed beside it so that a change of the buffer load shows.

### Noise bench (benches/noise.sp)

One ngspice run at the run's own corner, temperature and mismatch sample,
in three steps; its post, `sucsize noise` (lib/sucsize/noise.tcl), reads
the record that the deck prints and prints the figure, `vn_rms_mv`.

1. **Sizing the noise sources** (ngspice's Sparse solver: ngspice 45
   refuses a noise analysis under KLU, which the sign-off sets for every
   run; the deck switches back to KLU for its transients). `.noise` from
   1 MHz to 1 THz, 10 points a decade (40 before issue 21: every term
   moves by 0.4 % at tt, ss_hot and ff_hot; doc/budget.md, section Noise
   bench at half its cost), one volt of differential input; each output
   integrated and referred to the input pins:

   | term | output | bias | referred through |
   |---|---|---|---|
   | track chain (buffer, switch, hold node) | v(hold_a) - v(hold_b) | trk high, lat low | the track gain at 1 MHz (2.29 at tt) |
   | preamplifier, its own | v(pre_a) - v(pre_b), less the track chain's share (its spectrum at the hold node times the hold-to-preamplifier gain squared, point by point) | trk high, lat low | the gain to the preamplifier at 1 MHz (5.53 at tt) |
   | latch, its own | v(la) - v(lb), less the share of the stages before it | lat high, the latch at its balanced point (an unstable equilibrium, reached from a `.nodeset` at 0.85 V; the run withholds the figure when the two nodes are more than 50 mV apart) | the gain from the input pins to the latch difference at the instant the latch acts, measured in transient 1: when v(la) + v(lb) first reaches 80 % of twice the balanced value after the `lat` edge (15.9 at tt, 0.51 ns after the edge) |

   The latch's small-signal gain at its balanced point is no measure of
   its gain (figures of an earlier design in this paragraph, not measured
   again on this one): at 1 MHz it is 0.13 from the input pins (0.018 from the
   preamplifier), because the balanced point's positive feedback cancels
   it, and the latch's own noise referred through it reads 4.9 mV at tt.
   In the transient the nodes rise from reset for about 0.5 ns, the
   difference growing with them (11 times the input at 0.40 ns at tt),
   and part when they reach about 94 % of the balanced value (a schematic
   run at tt: v(la) peaked at 0.80 V against 0.85 V balanced); the noise
   the latch adds then is weighed against the signal that has reached it
   by that instant. The 80 % point is where the nodes have nearly
   arrived; at tt the gain there is 15.9, and the latch term 0.034 mV.
   The gain grows as the nodes rise (a scratch transient at tt with
   steps of +-0.25 to +-4 mV, sampled every 25 ps from 0.10 to 0.43 ns
   after the edge), so a later point would
   read the term smaller: the 80 % point is the more cautious reading.

   The three terms add as variances (`vn_sized_mv`), and one transient
   noise source in series with each input pin carries the sum, half the
   variance each: `trrandom`, one gaussian value a cycle, stepping at the
   cycle boundary as `trk` rises, so that the value the track-and-hold
   samples is the source's own. The deck prints each term beside the
   `.noise` figure it came from (onoise_hold_mv, onoise_pre_mv,
   onoise_lat_mv, each with its gain) and the source's size (na_pin_mv).
2. **Transient 1** (KLU, no noise, 13 cycles): the trip search of the
   cycle bench (cycles 1 to 9; its three window sources pulse in those
   nine cycles alone, so that their edges put no breakpoints into
   transient 2), then the trip + 1 mV, - 1 mV, + 4 mV,
   - 4 mV (cycles 10 to 13), the latch difference sampled 0.40 ns after
   each `lat` edge: the gain at the sampling instant and its linearity.
3. **Transient 2** (KLU, noise on, 101 cycles in the sign-off, the input
   held at the trip found): cycle 1 not read; cycles 2 to 101, 100
   decisions at the trip, the latch difference sampled 0.40 ns after the
   `lat` edge. In the P(1) study alone (`make noise-p1`, the deck's
   parameter p1_pairs = 20; 0 in the sign-off) cycles 102 to 141 follow:
   the trip + d and - d in turn, d the summed sigma, 20 decisions each,
   P(1) either side. The sign-off ran them too until issue 21; they gate
   nothing, and took 40 of the run's 154 cycles.

The figure: the sample standard deviation of the 100 sampled latch
differences, divided by the gain (d(+1 mV) - d(-1 mV)) / 2 mV. 100
decisions give it a statistical error of 7.1 % (one standard error). The
post withholds it (prints why and no figure, so the row fails) when the
gain was not measured or is zero, when the 4 mV chord gain is more than
20 % from the 1 mV chord gain, when a decision lies more than 4 mV from
the trip once referred to the input (outside the range the chords
checked), or when fewer than 100 decisions at the trip were read; a record
that does not parse, or none, is an error (exit 1). The chords cancel
even-order terms, and a cubic term that moves the chord gain by 20 %
between 1 and 4 mV moves it by 1.3 % between 0 and 1 mV, where the
decisions lie; with mismatch the latch difference at the trip is off
centre at the sampling instant and the chords of the study's 120
samples differed by -3.8 to +8.8 %. Printed beside the figure and gating nothing: the gain,
the chords' ratio, and in the P(1) study P(1) at each side and the sigma
they give, 2 d / (probit(P+) - probit(P-)), none when a side counted 0 or
20 of 20.

Why `trrandom` and not `trnoise`, and the 1 kohm: on the extracted tt
netlist a 10-cycle transient cost 2.8 s with two 50 ps `trnoise` sources
against 0.99 s with `trrandom` (one run of each, the two side by side on
this machine), which would make the 47 noise runs of a sign-off cost about 2,000 core-s in
place of 1,200; and ngspice 45 stopped with "timestep too small" wherever
another source's breakpoint fell on the 50 ps grid of a `trnoise` source
(the search windows, the end of the run). Driving the pins from ideal
sources without the 1 kohm cost 60 s for the same 10 cycles against 1.5 s
through it. The 1 kohm and the pin capacitance low-pass the source's
cycle-to-cycle steps (the pin difference's -3 dB point is 0.71 GHz on the
extracted tt netlist, a time constant of 0.22 ns); the 2.3 ns track phase
is ten time constants.

Checks of the bench's figures:

- Hand sum at tt (doc/sizing.md, section Noise: the hand check):
  0.2050 mV against the bench's summed 0.2011 mV and its transient
  0.2043 mV (1.019 and 1.005).
- The estimator against the summed sizes over the study's 123 runs (tt,
  ss_hot and ff_cold, each without mismatch and with 40 samples): the
  ratio of the figure to `vn_sized_mv` has a mean of 1.023 and a standard
  deviation of 0.076, the 7.1 % that 100 decisions give.
- P(1) against the figure, the 111 runs of that study where neither side
  counted 0 or 20 of 20: mean ratio 1.053, standard deviation 0.30 (20
  decisions a side).
- P(1) against the figure on this layout, `make noise-p1` with the deck
  of f63e2be (`signoff sim signoff/quantizer.toml noise --at p1_pairs=20
  --out build/signoff/noise_p1 -j 5`, the sign-off's 47 runs: 7 corners
  and 40 samples at tt, on the development machine of doc/budget.md,
  section Issue 21; 2,491 core-s): 43 of the 47 runs gave a P(1) sigma,
  mean ratio to the figure 1.031, standard deviation 0.25; in the other
  four (tt samples 13, 23, 26 and 33) a side counted 0 or 20 of 20. Each
  run's figure is the sign-off's own (the first 101 cycles are the same
  deck; tests/noise_bench.test noise-bench-4 checks that the figure with
  P(1) cycles equals the one without).

tests/noise.test tests the post (known sigma, 0.5005 and 0.4995 mV
records, 99 and 100 decisions, both sides of each linearity limit,
garbled and empty records, P(1) counts of 0 and N, and the estimator
against numpy on the bench's own tt record); tests/noise_bench.test runs
the deck under signoff's header (Sparse for `.noise`, KLU for the
transients, 100 decisions and no P(1) decisions in the sign-off's
form), with a latch the operating point leaves latched, without the
switch to Sparse (ngspice then refuses the noise analyses and no figure
is printed), and with p1_pairs = 2 (two decisions each side after the
100, the same figure).

### Loop bench (benches/loop.sp)

The quantizer closed in the fs/4 bandpass loop of the conference paper's
section 2.2 (NTF = (1+z^-2)^2, STF = -z^-2): an XSPICE digital clock gives
trk, lat and the DAC's capture edge on the phase table above; adc_bridge
and a d_dff on each output capture the decision 2.1 ns after lat rises,
and the flop of outp drives a +-1 DAC into two resonators of ideal delay
cells, whose output drives the cell (100 mV differential a DAC unit,
through 1 kohm a side). A coherent tone at 509 fs/2048 (49.707 MHz), -6
dBFS; 32 start-up cycles, then 2048 decisions, 400 ps maximum step and
reltol 3e-3. The post, `sucsize fft`, prints `tone_dbfs`, `notch_db` (the
mean noise density over the Nyquist band over the mean within fs/4 +-
fs/256, periodic Hann window, the tone's bins k +- 2 left out) and
`sqnr_db` (fs/4 +- fs/256, OSR 64); it withholds notch_db and sqnr_db
unless the tone is within 1 dB of -6.02 dBFS, and prints no figure for a
constant record (a dead loop). The deck also prints `loop_undecided`
(captures where both outputs' flops agree), `loop_wrong` (decisions
against the sign of the input that the cell sampled) with the largest such
input, and the resonators' largest states. The loop note (doc/loop.md)
gives the equations, timing, levels, the step's comparison and the tests.

## Specification table

Limits are the specification's (signoff/quantizer.limits.toml). Margin is
(limit - worst)/limit for a maximum and (worst - limit)/limit for a minimum.
The target column is the sizing's 20 % margin (doc/sizing.md, section
Design targets). Capacitance-only extraction, the run named above.

| row | figure, condition | corner or sample | limit | target | measured (worst) | margin | status |
|---|---|---|---|---|---|---|---|
| decision_time | lat 50 % to the rising output's 50 %, 1 mV past the trip, each right after a decision of the other sign on 390 mV, the loop's largest input | ss_hot | <= 2.0 ns | 1.6 ns | 1.500 ns | 25 % | met, target met |
| decision_time_mc | the same, 40 mismatch samples | tt sample 28 | <= 2.0 ns | 1.6 ns | 1.149 ns | 43 % | met, target met |
| offset_sigma | sigma of the input-referred trip point, 40 samples | ff_hot | <= 5.0 mV | 4.0 mV | 4.314 mV | 14 % | met; 7.8 % past the target (section What is not met) |
| track_bandwidth | -3 dB, input pins to hold capacitors, track | ss_hot | >= 1.0 GHz | 1.2 GHz | 1.192 GHz | 19 % | met; 0.7 % under the target (section What is not met) |
| track_bandwidth_mc | the same, 40 samples | tt sample 22 | >= 1.0 GHz | 1.2 GHz | 1.562 GHz | 56 % | met, target met |
| input_noise | input-referred rms noise of the decision (noise bench) | ff_hot | <= 0.5 mV | 0.4 mV | 0.333 mV | 34 % | met, target met |
| input_noise_mc | the same, 40 samples | tt sample 33 | <= 0.5 mV | 0.4 mV | 0.250 mV | 50 % | met, target met |
| supply_current | mean vdd current, 2 cycles, decision toggling | ff_hot | <= 2.0 mA | 1.6 mA | 1.639 mA | 18 % | met; 2.4 % past the target (section What is not met) |
| supply_current_mc | the same, 40 samples | tt sample 17 | <= 2.0 mA | 1.6 mA | 1.472 mA | 26 % | met, target met |
| kickback | peak disturbance at either pin through 1 kohm, input constant, read at the bench's 50 ps step, which under-reads the peak (4.455 mV at a 5 ps step; section Cycle bench) | ff_cold | <= 10 mV | 8 mV | 4.052 mV | 59 % | met, target met |
| kickback_mc | the same, 40 samples, at the 50 ps step | tt sample 35 | <= 10 mV | 8 mV | 3.430 mV | 66 % | met, target met |
| loop_notch | closed fs/4 loop, 2048 decisions, -6 dBFS tone at 509 fs/2048: Nyquist-band noise density over that in fs/4 +- fs/256 | ss_hot | >= 30 dB | - | 58.61 dB | 95 % | met (tt 59.68, ff_cold 59.09 dB) |
| area (stretch) | bounding box | layout | <= 20000 um2 | - | 6228 um2 | 69 % | met |
| loop_sqnr (stretch) | SQNR in fs/4 +- fs/256 (OSR 64), the same runs | ss_hot | >= 80 dB | - | 68.20 dB | -15 % | not met (tt 69.27, ff_cold 68.68 dB); the ideal loop's mean is 69.87 dB (section What is not met) |

Offset sigma at each corner of the row, 40 samples each:

| corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| offset_sigma (mV), this design | 3.418 | 3.592 | 3.021 | 4.314 | 3.294 |
| offset_sigma (mV), the design of 87fac18 | 3.386 | 3.640 | 2.970 | 4.757 | 3.179 |
| offset_sigma (mV), the design of 435f3a2 | 3.511 | 3.762 | 3.000 | 6.369 | 3.347 |

The second row is the design before this one (sized at 77b4afd, the
same at 87fac18), in the sign-off of `.ci/run` on a fresh clone of
77b4afd, the run of the datasheet before this one; the third
is that design on its own layout with the same bench and seeds: tt,
ss_hot and ff_cold from the sign-off of `.ci/run` on a fresh clone of
9a7f5bf, ss_cold and ff_hot from `signoff sim signoff/quantizer.toml
cycle --corner ff_hot,ss_cold --samples 40` at 435f3a2 with the locked
limits of issue 31. The offset's trip search does not use cycles 12 to
15, so the two earlier rows stand with this bench. Extracted wiring:
873 fF (capacitance only).

## Per corner (same run, no mismatch)

Capacitance only at all seven corners; with wire resistance (rc) at the
three corners that the stage rc runs.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | tt rc | ss_hot rc | ff_cold rc |
|---|---|---|---|---|---|---|---|---|---|---|
| t_decide_ns (ns), each 1 mV decision after 390 mV of the other sign | 1.132 | 1.500 | 1.138 | 1.235 | 0.875 | 1.195 | 1.128 | 1.233 | 1.617 | 0.974 |
| f3db_ghz (GHz) | 1.582 | 1.192 | 1.477 | 1.638 | 2.030 | 1.624 | 1.523 | 1.475 | 1.138 | 1.841 |
| gain_db (dB), buffer gain A_b | 7.21 | 7.23 | 8.94 | 5.21 | 7.24 | 7.17 | 6.87 | 7.21 | 7.22 | 7.28 |
| idd_ma (mA) | 1.410 | 1.443 | 1.165 | 1.639 | 1.407 | 1.249 | 1.541 | 1.376 | 1.410 | 1.373 |
| kickback_mv (mV), at the bench's 50 ps step, which under-reads the peak (section Cycle bench) | 3.36 | 2.55 | 2.69 | 3.58 | 4.05 | 2.84 | 3.84 | 2.88 | 2.17 | 3.62 |
| offset_mv (mV), systematic | 0.234 | 0.234 | 0.077 | 0.547 | 0.234 | 0.234 | 0.234 | 0.234 | 0.234 | 0.234 |
| notch_db (dB), loop bench | 59.68 | 58.61 | - | - | 59.09 | - | - | - | - | - |
| sqnr_db (dB), loop bench, stretch | 69.27 | 68.20 | - | - | 68.68 | - | - | - | - | - |
| loop_wrong, loop bench: decisions against the sign of the sampled input (largest such input) | 0 | 1 (0.20 mV) | - | - | 1 (0.15 mV) | - | - | - | - | - |
| vn_rms_mv (mV), noise bench | 0.211 | 0.245 | 0.148 | 0.333 | 0.184 | 0.212 | 0.226 | - | - | - |
| vn_sized_mv (mV), the summed terms | 0.213 | 0.245 | 0.147 | 0.336 | 0.188 | 0.212 | 0.225 | - | - | - |
| track / preamplifier / latch terms (mV) | 0.173 / 0.119 / 0.034 | 0.196 / 0.141 / 0.040 | 0.128 / 0.071 / 0.012 | 0.242 / 0.209 / 0.104 | 0.154 / 0.102 / 0.032 | 0.176 / 0.115 / 0.028 | 0.177 / 0.132 / 0.048 | - | - | - |

The systematic offset is what the layout's remaining asymmetry leaves; the
search gives it to within 0.08 mV (0.547 mV at ff_hot, 0.234 mV or less
elsewhere). The decision time is the one after the loop's largest input of
the other sign; after 1 mV of the other sign it is 1.449 ns at ss_hot
(doc/sizing.md, section Recovery, from the same run's deck). At ss_hot the
loop bench counted one decision against the sign of the input sampled, on
0.20 mV at the pins (three, on up to 1.03 mV, with the design of 87fac18).
With wire resistance every row of the cycle and track benches is met at
the three corners; against the design targets, the decision time at
ss_hot (1.617 ns) is 1 % past its 1.6 ns target and the bandwidth at
ss_hot (1.138 GHz) 5 % under its 1.2 GHz target: the supply and signal
wiring slow the decision by 8 to 11 % and lower the bandwidth by 5 to
9 %. The targets are set on the capacitance-only sign-off, which is the
specification's view. The met4 supply straps did not shorten the
decision with wire resistance measurably (doc/budget.md, section Issue
15): most of the supply resistance that the latch sees lies inside its
own groups.

## Layout

Built by `make layout` (layout/quantizer.tcl on the layout library
layout/lib/; doc/layout.md says how and why). In the run above: DRC
clean (the kit's KLayout deck and Magic's full rules), LVS clean (netgen:
the circuits match uniquely, 53 devices and 28 nets after its merging of
parallel fingers, the 9 ports), area 6228 um2 (38.11 x 163.43 um), 156
MOS fingers extracted (dummies included; 152 for the design of 87fac18),
873 fF of wiring; the layout check (CI stage layoutcheck, `make
check-layout`) passed: the buffer, preamplifier and latch input pairs
each have their two centroids 0.0000 um apart, every row of those pairs
ends in a dummy on vdd, and each pair lies in a closed n-tap ring on vdd.

![The whole quantizer layout, input side at the bottom](quantizer_layout.png)

![The preamplifier pair: two rows of single fingers in common centroid, a dummy at each row end, inside its n-tap ring](quantizer_preamp.png)

Both pictures are drawn from the built GDS by layout/picture.py (`make
pictures`, generated files, committed with their generator; doc/layout.md,
section Pictures), from the layout of 5c6a86c.

Floorplan (build/layout/quantizer.floorplan, written by the generator;
each group's ring box, x from the block's axis):

| group (bottom to top) | ring | x0, x1 (um) | y0, y1 (um) | devices |
|---|---|---|---|---|
| g_in_p | n-tap, vdd | -13.10, 13.10 | 0.00, 50.73 | bias mirror xm_bias, preamplifier tail xm_pre_tail, buffer tail xm_buf_tail (folded), buffer pair xm_buf_a/b (common centroid in two-finger units) |
| g_th | p-tap, vss | -13.10, 13.10 | 53.23, 72.65 | loads xr_pre_a/b, xr_buf_a/b; track-and-hold switches xm_sw_a/b and their half-size dummies xm_swd_a/b |
| g_pre | n-tap, vdd | -13.10, 13.10 | 75.15, 93.60 | preamplifier pair xm_pre_a/b (common centroid, single fingers) |
| g_lat_p | n-tap, vdd | -13.10, 13.10 | 96.10, 122.34 | latch input pair xm_lat_ina/inb (common centroid in two-finger units) with the tail xm_lat_tail at the row ends; cross-coupled PMOS xm_lat_pa/pb; PMOS of the output inverters |
| g_lat_n | p-tap, vss | -13.10, 13.10 | 124.84, 138.80 | cross-coupled NMOS xm_lat_na/nb, resets xm_rst_*, NMOS of the output inverters |
| g_clk_p | n-tap, vdd | -13.10, 13.10 | 141.30, 151.48 | PMOS of the phase buffers (lat_b, trk_b, trk_d, trk_x) |
| g_clk_n | p-tap, vss | -13.10, 13.10 | 153.98, 163.11 | NMOS of the phase buffers |

The hold capacitors xc_hold_a/b sit outside the vss edge columns, level
with the hold tracks (about y = 73 um). Met4 supply straps run over the
edge columns and the rings' sides (doc/layout.md, section Floorplan).

What issue 15 changed in the layout, and what it cost in the sign-off of
`.ci/run` on a fresh clone of 9a7f5bf (the sizes of c77996d) against the
layout before it: the buffer and latch input pairs redrawn in
common centroid (the layout check found their centroids 0.281 and 6.500
um apart before), the met4 straps, the inner nets labelled. Decision
time at ss_hot 1.565 to 1.642 ns (+4.9 %), bandwidth at ss_hot 1.199 to
1.168 GHz (-2.6 %), wiring 774 to 880 fF, area 5959 to 6308 um2. Of the
decision time, the straps alone took +0.6 % at tt and ss_hot (the budget
document, section Issue 15); the rest is the latch input pair's second
row and the wiring it brings.

## Faults

Each fault is a patch in tests/faults/ that signoff's faults check applies
to a copy of the project, rebuilds there and judges; the first lines of
each say that it is a deliberate test bug.

| fault | what it changes | must fail | result in the run named above |
|---|---|---|---|
| lookup_gds_for_gm | the lookup returns gds where gm is asked | the tool check (`make check-tool` prints "tool check: FAIL") | caught |
| buffer_r_double | an identical res_high_po in series with each buffer load, schematic and layout (R exactly 2R) | track_bandwidth | caught: 0.618 GHz at ss_hot (1.192 GHz intact); under 1.0 GHz at six corners of seven (the highest, 1.191 GHz at ff_cold) |
| latch_half_width | the finger width of the latch's cross-coupled PMOS and NMOS halved, schematic and layout | decision_time | **not caught**: 1.651 ns at ss_hot (1.500 ns intact), under the 2.0 ns row at every corner; on signoff/pending as quantizer:faults:latch_half_width |
| preamp_uncentroid | the preamplifier pair placed A A ... B B in both rows (layout only; LVS still clean) | the layout check (`make check-layout` prints "layout check: FAIL") | caught |

The latch is the smallest of the sizing's candidate list that meets its
1.6 ns target with the latch model's allowance, the offset row's goal
and the recovery from the loop's largest input (doc/sizing.md, sections
Latch model and Recovery); the sizing predicted 1.652 ns at ss_hot for the
half-width latch (build/size/report.txt, column t_d_half). Half width
measured 1.241 (tt), 1.651 (ss_hot), 1.257 (ss_cold), 1.315 (ff_hot),
0.952 (ff_cold), 1.310 (sf) and 1.214 ns (fs). The latch is not made
weaker so that the fault is caught.

The buffer_r_double patch was made again for this design's 4.2 um loads:
its added bodies must have the load's size, or the patched layout
generator stops.

## Against the earlier designs

The first cut (hand-sized; the sizing notes keep its record) signed off at
b363c86 in the two-core CI run of the budget document; the re-size of
ad1f7d9 (5 um buffer fingers) in the run that this datasheet named before
issue 13; the sizes of c77996d with the layout before issue 15 in the
sign-off of `.ci/run` on a fresh clone of 9202fb6 (noise rows) and
c77996d (the other rows); the same sizes with the layout of issue 15 (the
design of 435f3a2) in the sign-off of `.ci/run` on a fresh clone of
9a7f5bf (its noise figure from e07777e, its offset at ff_hot from issue
31's run named in section Specification table); the design of 87fac18 in
the sign-off of `.ci/run` on a fresh clone of 77b4afd. All on the same
benches, except that their decision times followed 50 mV of the other
sign (the bench's cycles 12 and 14 before this design) where this
design's follow 390 mV:

| row | corner | first cut | re-size of ad1f7d9 | c77996d, layout before issue 15 | 435f3a2 | 87fac18 | this design | target |
|---|---|---|---|---|---|---|---|---|
| decision_time | ss_hot | 1.276 ns | 1.331 ns | 1.565 ns | 1.642 ns | 1.584 ns (wrong after 390 mV) | 1.500 ns | 1.6 ns |
| offset_sigma | ss_hot | 4.067 mV | 4.329 mV | 3.680 mV | 3.762 mV | 3.640 mV | 3.592 mV | 4.0 mV |
| offset_sigma | ff_hot | - | - | - | 6.369 mV | 4.757 mV | 4.314 mV | 4.0 mV |
| track_bandwidth | ss_hot | 1.160 GHz | 1.210 GHz | 1.199 GHz | 1.168 GHz | 1.223 GHz | 1.192 GHz | 1.2 GHz |
| input_noise | ff_hot | - | - | 0.421 mV | 0.380 mV | 0.341 mV | 0.333 mV | 0.4 mV |
| supply_current | ff_hot | 1.945 mA | 1.580 mA | 1.576 mA | 1.589 mA | 1.643 mA | 1.639 mA | 1.6 mA |
| kickback | ff_cold | 3.817 mV | 3.983 mV | 4.189 mV | 3.923 mV | 3.900 mV | 4.052 mV | 8 mV |
| area | layout | 6429 um2 | 6985 um2 | 5959 um2 | 6308 um2 | 6388 um2 | 6228 um2 | - |
| extracted MOS fingers | layout | 210 | 200 | 148 (151 in the MOS lines of the extracted netlist of 812ca3e's geometry, counted in issue 15) | 155 | 152 | 156 | - |
| extracted wiring | layout | - | - | 774 fF | 880 fF | 875 fF | 873 fF | - |

Per corner at ad1f7d9 (capacitance only): t_decide_ns 1.015 (tt), 1.331
(ss_hot), 1.007 (ss_cold), 1.150 (ff_hot), 0.790 (ff_cold), 1.065 (sf),
1.036 (fs); f3db_ghz 1.603, 1.210, 1.482, 1.684, 2.051, 1.637, 1.557 in
the same order; idd_ma 1.353, 1.386, 1.121, 1.580, 1.352, 1.200, 1.480.
First cut (same source as before): t_decide_ns 0.968, 1.276, 0.988, 1.05,
0.750, 1.02, 0.971; f3db_ghz 1.60, 1.16, 1.51, 1.64, 2.10, 1.66, 1.51;
idd_ma 1.64, 1.67, 1.32, 1.94, 1.66, 1.42, 1.82.

Against 87fac18 this design sets the preamplifier's output at 0.30 V in
place of 0.50 V: the loads are shorter (0.35 x 4.75 um), which shortens
the output pole R C from about 0.48 to 0.32 ns at ss_hot in the sizing's
figures, so that the output has recovered from 390 mV of the other sign
by the time the latch regenerates (doc/sizing.md, section Recovery). The
gain A_p, the pair's gm/ID times the output level, falls with it (2.42
against 3.13 at ss_hot); the lower output gives the pair more VSD, so 12
fingers of 2/0.35 um stay saturated at ff_hot and the offset there fell
(4.314 against 4.757 mV). The design of 87fac18, on this bench, decided
both 1 mV decisions wrong at ss_hot.

## What is not met and why

- offset_sigma's 4.0 mV target at ff_hot: 4.314 mV over the 40 samples,
  7.8 % past it (the row, 5.0 mV, is met with 14 % margin; the target is
  met at the other four corners, 3.021 to 3.592 mV). The sizing reports it
  out of reach: with the first cut's latch the best buffer candidate
  reaches 5.28 mV there in the offset model (doc/sizing.md, section Offset
  model), which reads this design's 4.998 mV against 4.314 measured: at
  125 C the pairs' gm/ID falls and the fast corner's low resistors lower
  the hold node's drop, so the gain ahead of the latch is about two thirds
  of tt's (A_b 1.83 and A_p 1.85 at ff_hot in the sizing's figures, 2.31
  and 2.43 at tt). The sizing then holds the latch to the row's limit
  there. A sigma from 40 samples carries a sampling error of 11 %, so the
  14 % margin is a little over one standard error.
- track_bandwidth's 1.2 GHz target at ss_hot: 1.192 GHz, 0.7 % under it
  (the row, 1.0 GHz, is met with 19 % margin). The sizing predicted
  1.212 GHz; it reads the bandwidth within 2 % (doc/sizing.md, section The
  quantizer as sized).
- supply_current's 1.6 mA target: 1.639 mA at ff_hot, 2.4 % past it (the
  row, 2.0 mA, is met with 18 % margin). The sizing predicted 1.591 mA;
  it counts a fixed 0.17 mA of switching current for the latch, the
  inverters and the phase buffers, which the cross-coupled pairs of this
  latch exceed.
- latch_half_width is not caught (section Faults); it stands on
  signoff/pending with its figure.
- loop_sqnr, a stretch row (80 dB, printed, gating nothing): 68.20 to
  69.27 dB at the three corners. The ideal loop misses it too: its mean
  over 32 records is 69.87 dB (standard error 0.15 dB) at OSR 64
  (doc/loop.md, section Loop study): a second-order 1-bit loop at -6 dBFS
  does not reach 80 dB at OSR 64, whatever the quantizer.
- With wire resistance (three corners only), the decision-time target is
  missed at ss_hot by 1 % (1.617 ns) and the bandwidth target by 5 %
  (1.138 GHz); every row is met.
- Not checked by signoff and not claimed here: antenna rules, voltages
  across devices, density; wire resistance at the four corners that the rc
  stage does not run, and over mismatch samples; noise with wire
  resistance. The decision after inputs between 1 and 390 mV of the other
  sign is measured at ss_hot alone, and on 50, 200 and 390 mV only
  (doc/sizing.md, section Recovery); the bench holds 390 mV.
