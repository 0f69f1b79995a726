# Quantizer datasheet (re-sized by the tool, 10 um buffer fingers)

Clocked 1-bit quantizer for a 200 MHz fs/4 bandpass delta-sigma loop,
sky130A, 1.8 V, -40 to 125 C. Sizes designs/quantizer/sizes.tcl, written by
`sucsize size quantizer` (the sizing notes, doc/sizing.md, give each size's
equation and the predicted figures); schematic designs/quantizer/quantizer.spice
written from it by `sucsize netlist`; layout built by `make layout` from
layout/quantizer.tcl, which reads the same sizes.

**Run that made every figure below:** `.ci/run` on a fresh clone of
c77996d, pinned to two cores (`taskset -c 0,1`), empty HOME, CI=true (the
budget document, section Two-core CI run (issue 13)): its stage signoff,
`signoff run signoff/quantizer.toml`, with the netlist extracted from the
built layout by Magic, capacitance only, and ngspice's KLU solver; and its
stage rc, `signoff sim signoff/quantizer_rc.toml cycle track --corner
tt,ss_hot,ff_cold --samples 0`, on the same layout extracted with wire
resistance (the columns marked rc). Verdict: **SIGNOFF OPEN**: lock,
rebuilt (sizes.tcl and the schematic equal the ones just made), drc, lvs
and pex passed; spec open with exactly the three rows on signoff/pending
(input_noise, input_noise_mc, loop_notch), which have no bench yet; faults
open on latch_half_width alone (section Faults). The rc stage met every
row of both benches at its three corners. Not signed off: only SIGNOFF PASS
is.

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

Both benches drive each input pin through 1 kohm from an ideal source at a
0.9 V common mode and load each output with 10 fF. signoff runs them on the
netlist that it extracts from the built layout, at every corner of the
specification and for every mismatch sample that a row asks for.

### Cycle bench (benches/cycle.sp)

One transient of 17 clock cycles with the phase table above and a 50 ps
maximum step. The input changes only at cycle boundaries, in a 50 ps step
as `trk` rises, and every figure comes from the same run:

| cycles | differential input | figure |
|---|---|---|
| 1 to 9 | successive approximation from 0 mV: after decision k the input moves by 40 mV / 2^k against the decision | `offset_mv`, the input-referred trip point: the estimate after nine decisions, within 0.08 mV of the trip; none when all nine decisions had one sign (a trip beyond +-39.84 mV, past the search range) |
| 10 and 11 | held at the trip found | `kickback_mv`: the larger at either pin of the peak of v(pin) - v(source) from 2 ns into cycle 10 (after the last 0.08 mV search step has settled) to the end of cycle 11: one `lat` edge, one `trk` rising edge and the whole of cycle 11 |
| 12 to 15 | trip - 50 mV, trip + 1 mV, trip + 50 mV, trip - 1 mV | `t_decide_ns`: the worse of the two 1 mV decisions, `lat` 50 % to the rising output's 50 %; each 1 mV decision comes right after a large one of the other sign, so latch or preamplifier memory shows as a wrong or slow decision (second review, case S1). Printed only when all four decisions are right at their capture instants |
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

### Track bench (benches/track.sp)

AC analysis with `trk` held high and `lat` low: `f3db_ghz`, the -3 dB
frequency of the differential hold-capacitor voltage over the differential
input-pin voltage, and `gain_db`, the same ratio at 1 MHz (the buffer gain
A_b), printed beside it so that a change of the buffer load shows.

## Specification table

Limits are the specification's (signoff/quantizer.limits.toml). Margin is
(limit - worst)/limit for a maximum and (worst - limit)/limit for a minimum.
The target column is the sizing's 20 % margin (doc/sizing.md, section
Design targets). Capacitance-only extraction, the run named above.

| row | figure, condition | corner or sample | limit | target | measured (worst) | margin | status |
|---|---|---|---|---|---|---|---|
| decision_time | lat 50 % to the rising output's 50 %, 1 mV past the trip, each right after a 50 mV decision of the other sign | ss_hot | <= 2.0 ns | 1.6 ns | 1.565 ns | 22 % | met, target met |
| decision_time_mc | the same, 40 mismatch samples | tt sample 18 | <= 2.0 ns | 1.6 ns | 1.212 ns | 39 % | met, target met |
| offset_sigma | sigma of the input-referred trip point, 40 samples | ss_hot | <= 5.0 mV | 4.0 mV | 3.680 mV | 26 % | met, target met |
| track_bandwidth | -3 dB, input pins to hold capacitors, track | ss_hot | >= 1.0 GHz | 1.2 GHz | 1.199 GHz | 19.9 % | met; 0.09 % under the target (section What is not met) |
| track_bandwidth_mc | the same, 40 samples | tt sample 18 | >= 1.0 GHz | 1.2 GHz | 1.553 GHz | 55 % | met, target met |
| input_noise | input-referred rms noise | all | <= 0.5 mV | 0.4 mV | not measured | - | pending: no noise bench |
| input_noise_mc | the same, 40 samples | tt | <= 0.5 mV | 0.4 mV | not measured | - | pending: no noise bench |
| supply_current | mean vdd current, 2 cycles, decision toggling | ff_hot | <= 2.0 mA | 1.6 mA | 1.576 mA | 21 % | met, target met |
| supply_current_mc | the same, 40 samples | tt sample 18 | <= 2.0 mA | 1.6 mA | 1.418 mA | 29 % | met, target met |
| kickback | peak disturbance at either pin through 1 kohm, input constant | ff_cold | <= 10 mV | 8 mV | 4.189 mV | 58 % | met, target met |
| kickback_mc | the same, 40 samples | tt sample 20 | <= 10 mV | 8 mV | 3.510 mV | 65 % | met, target met |
| loop_notch | closed fs/4 loop, notch depth | tt, ss_hot, ff_cold | >= 30 dB | - | not measured | - | pending: no loop bench |
| area (stretch) | bounding box | layout | <= 20000 um2 | - | 5959 um2 | 70 % | met |
| loop_sqnr (stretch) | SQNR, OSR 64 | tt, ss_hot, ff_cold | >= 80 dB | - | not measured | - | stretch, printed only |

Offset sigma at the row's other corners: 3.528 mV at tt, 3.418 mV at
ff_cold. Extracted wiring: 774 fF (capacitance only).

## Per corner (same run, no mismatch)

Capacitance only at all seven corners; with wire resistance (rc) at the
three corners that the stage rc runs.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | tt rc | ss_hot rc | ff_cold rc |
|---|---|---|---|---|---|---|---|---|---|---|
| t_decide_ns (ns) | 1.190 | 1.565 | 1.246 | 1.296 | 0.921 | 1.262 | 1.198 | 1.306 | 1.687 | 1.032 |
| f3db_ghz (GHz) | 1.579 | 1.199 | 1.472 | 1.630 | 2.013 | 1.619 | 1.521 | 1.465 | 1.139 | 1.820 |
| gain_db (dB), buffer gain A_b | 7.19 | 7.23 | 8.93 | 5.20 | 7.26 | 7.14 | 6.87 | 7.23 | 7.24 | 7.34 |
| idd_ma (mA) | 1.360 | 1.395 | 1.132 | 1.576 | 1.355 | 1.212 | 1.483 | 1.326 | 1.362 | 1.319 |
| kickback_mv (mV) | 3.39 | 2.58 | 2.75 | 3.59 | 4.19 | 2.78 | 3.85 | 3.08 | 2.30 | 3.87 |
| offset_mv (mV), systematic | 0.077 | 0.077 | 0.077 | 0.234 | 0.077 | 0.077 | 0.077 | 0.077 | 0.077 | -0.077 |

The systematic offset is what the layout's remaining asymmetry leaves; the
search gives it to within 0.08 mV. With wire resistance every row of the
cycle and track benches is met at the three corners; against the design
targets, the decision time at ss_hot (1.687 ns) is 5 % past its 1.6 ns
target and the bandwidth at ss_hot (1.139 GHz) 5 % under its 1.2 GHz
target: the supply and signal wiring slow the decision by 8 to 12 % and
lower the bandwidth by 5 to 10 %. The targets are set on the
capacitance-only sign-off, which is the specification's view; met4 supply
straps, which would cut the supply part, are not drawn yet.

## Faults

Each fault is a patch in tests/faults/ that signoff's faults check applies
to a copy of the project, rebuilds there and judges; the first lines of
each say that it is a deliberate test bug.

| fault | what it changes | must fail | result in the run named above |
|---|---|---|---|
| lookup_gds_for_gm | the lookup returns gds where gm is asked | the tool check (`make check-tool` prints "tool check: FAIL") | caught |
| buffer_r_double | an identical res_high_po in series with each buffer load, schematic and layout (R exactly 2R) | track_bandwidth | caught: 0.662 GHz at ss_hot (1.199 GHz intact); under 1.0 GHz at six corners of seven (ff_cold 1.179 GHz); gain_db rises by about 4 dB, so the pair stays saturated at 2R |
| latch_half_width | the finger width of the latch's cross-coupled PMOS and NMOS halved, schematic and layout | decision_time | **not caught**: 1.894 ns at ss_hot (1.565 ns intact), under the 2.0 ns row at every corner; on signoff/pending as quantizer:faults:latch_half_width |

The latch is the smallest of the sizing's candidate list that meets its
1.6 ns target with the latch model's allowance (doc/sizing.md, section
Latch model); the sizing predicted 1.810 ns at ss_hot for the half-width
latch (section The latch at half width there). The latch is not made
weaker so that the fault is caught.

## Against the earlier designs

The first cut (hand-sized; the sizing notes keep its record) signed off at
b363c86 in the two-core CI run of the budget document; the re-size of
ad1f7d9 (5 um buffer fingers) in the run that this datasheet named before
this issue; both on the same benches:

| row | corner | first cut | re-size of ad1f7d9 | this design | target |
|---|---|---|---|---|---|
| decision_time | ss_hot | 1.276 ns | 1.331 ns | 1.565 ns | 1.6 ns |
| offset_sigma | ss_hot | 4.067 mV | 4.329 mV | 3.680 mV | 4.0 mV |
| track_bandwidth | ss_hot | 1.160 GHz | 1.210 GHz | 1.199 GHz | 1.2 GHz |
| supply_current | ff_hot | 1.945 mA | 1.580 mA | 1.576 mA | 1.6 mA |
| kickback | ff_cold | 3.817 mV | 3.983 mV | 4.189 mV | 8 mV |
| area | layout | 6429 um2 | 6985 um2 | 5959 um2 | - |
| extracted MOS fingers | layout | 210 | 200 | 148 | - |

Per corner at ad1f7d9 (capacitance only): t_decide_ns 1.015 (tt), 1.331
(ss_hot), 1.007 (ss_cold), 1.150 (ff_hot), 0.790 (ff_cold), 1.065 (sf),
1.036 (fs); f3db_ghz 1.603, 1.210, 1.482, 1.684, 2.051, 1.637, 1.557 in
the same order; idd_ma 1.353, 1.386, 1.121, 1.580, 1.352, 1.200, 1.480.
First cut (same source as before): t_decide_ns 0.968, 1.276, 0.988, 1.05,
0.750, 1.02, 0.971; f3db_ghz 1.60, 1.16, 1.51, 1.64, 2.10, 1.66, 1.51;
idd_ma 1.64, 1.67, 1.32, 1.94, 1.66, 1.42, 1.82.

This design spends the decision-time target's margin that ad1f7d9 left
(its latch predicted 1.417 ns against 1.6) on a smaller latch, and meets
the offset target that ad1f7d9 missed: the 10 um buffer fingers give more
gain for their width and the preamplifier pair has 12 fingers a side.

## What is not met and why

- track_bandwidth's 1.2 GHz target: 1.1989 GHz at ss_hot, 0.09 % under it.
  The sizing takes the longest buffer load that it predicts at 1.2 GHz or
  more (1.202 GHz), and its model reads 0.3 % high at this point. Two more
  attempts, with allowances for the model's error, gave 1.191 GHz with the
  current past its target, and no design (doc/sizing.md, section The
  quantizer as sized). The row (1.0 GHz) is met with 19.9 % margin.
- latch_half_width is not caught (section Faults); it stands on
  signoff/pending with its figure.
- input_noise and loop_notch are not measured: their benches are not built
  (signoff/pending says what each will do).
- With wire resistance (three corners only), the decision-time and
  bandwidth targets are missed at ss_hot by 5 %; every row is met.
- Not checked by signoff and not claimed here: antenna rules, voltages
  across devices, density; wire resistance at the four corners that the rc
  stage does not run, and over mismatch samples.
