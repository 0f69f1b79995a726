# Quantizer datasheet (re-sized by the tool)

Clocked 1-bit quantizer for a 200 MHz fs/4 bandpass delta-sigma loop,
sky130A, 1.8 V, -40 to 125 C. Sizes designs/quantizer/sizes.tcl, written by
`sucsize size quantizer` (the sizing notes, doc/sizing.md, give each size's
equation and the predicted figures); schematic designs/quantizer/quantizer.spice
written from it by `sucsize netlist`; layout built by `make layout` from
layout/quantizer.tcl, which reads the same sizes.

**Run that made every figure below:** `signoff run signoff/quantizer.toml`
at commit ad1f7d9 in the main checkout, 8 cores (this machine), after `make
sizes netlist layout` at the same commit. signoff extracted the netlist
from the built layout with Magic, capacitance only (`parasitics = "rc"` is
not set yet; the budget document gives the cost and the tt figures with
wire resistance). Verdict: **SIGNOFF OPEN**: lock, rebuilt (sizes.tcl and
the schematic equal the ones just made), drc, lvs, pex and faults
(lookup_gds_for_gm) passed; spec open with exactly the three rows on
signoff/pending (input_noise, input_noise_mc, loop_notch), which have no
bench yet. Not signed off: only SIGNOFF PASS is.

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
The target column is the plan's 20 % margin (architecture section 4.2).

| row | figure, condition | corner or sample | limit | target | measured (worst) | margin | status |
|---|---|---|---|---|---|---|---|
| decision_time | lat 50 % to the rising output's 50 %, 1 mV past the trip, each right after a 50 mV decision of the other sign | ss_hot | <= 2.0 ns | 1.6 ns | 1.331 ns | 33 % | met, target met |
| decision_time_mc | the same, 40 mismatch samples | tt sample 32 | <= 2.0 ns | 1.6 ns | 1.035 ns | 48 % | met, target met |
| offset_sigma | sigma of the input-referred trip point, 40 samples | ss_hot | <= 5.0 mV | 4.0 mV | 4.329 mV | 13 % | met; 8 % over the target, which the sizing found out of reach (doc/sizing.md) |
| track_bandwidth | -3 dB, input pins to hold capacitors, track | ss_hot | >= 1.0 GHz | 1.2 GHz | 1.210 GHz | 21 % | met, target met |
| track_bandwidth_mc | the same, 40 samples | tt sample 37 | >= 1.0 GHz | 1.2 GHz | 1.580 GHz | 58 % | met, target met |
| input_noise | input-referred rms noise | all | <= 0.5 mV | 0.4 mV | not measured | - | pending: no noise bench |
| input_noise_mc | the same, 40 samples | tt | <= 0.5 mV | 0.4 mV | not measured | - | pending: no noise bench |
| supply_current | mean vdd current, 2 cycles, decision toggling | ff_hot | <= 2.0 mA | 1.6 mA | 1.580 mA | 21 % | met, target met |
| supply_current_mc | the same, 40 samples | tt sample 6 | <= 2.0 mA | 1.6 mA | 1.435 mA | 28 % | met, target met |
| kickback | peak disturbance at either pin through 1 kohm, input constant | ff_cold | <= 10 mV | 8 mV | 3.983 mV | 60 % | met, target met |
| kickback_mc | the same, 40 samples | tt sample 13 | <= 10 mV | 8 mV | 3.318 mV | 67 % | met, target met |
| loop_notch | closed fs/4 loop, notch depth | tt, ss_hot, ff_cold | >= 30 dB | - | not measured | - | pending: no loop bench |
| area (stretch) | bounding box | layout | <= 20000 um2 | - | 6985 um2 | 65 % | met |
| loop_sqnr (stretch) | SQNR, OSR 64 | tt, ss_hot, ff_cold | >= 80 dB | - | not measured | - | stretch, printed only |

Offset sigma at the row's other corners: 4.099 mV at tt, 3.949 mV at
ff_cold.

## Per corner (same run, no mismatch)

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| t_decide_ns (ns) | 1.015 | 1.331 | 1.007 | 1.150 | 0.790 | 1.065 | 1.036 |
| f3db_ghz (GHz) | 1.603 | 1.210 | 1.482 | 1.684 | 2.051 | 1.637 | 1.557 |
| gain_db (dB), buffer gain A_b | 7.51 | 7.60 | 9.10 | 5.63 | 7.51 | 7.39 | 7.23 |
| idd_ma (mA) | 1.353 | 1.386 | 1.121 | 1.580 | 1.352 | 1.200 | 1.480 |
| kickback_mv (mV) | 3.26 | 2.31 | 2.72 | 3.35 | 3.98 | 2.78 | 3.61 |
| offset_mv (mV), systematic | 0.234 | 0.234 | 0.077 | 0.859 | 0.234 | 0.077 | 0.390 |

The systematic offset is what the layout's remaining asymmetry leaves; the
search gives it to within 0.08 mV.

## Against the first cut

The first cut (hand-sized; the sizing notes keep its record) signed off at
b363c86 in the two-core CI run of the budget document, on the same benches:

| row | corner | first cut | re-sized | target |
|---|---|---|---|---|
| decision_time | ss_hot | 1.276 ns | 1.331 ns | 1.6 ns |
| offset_sigma | ss_hot | 4.067 mV | 4.329 mV | 4.0 mV |
| track_bandwidth | ss_hot | 1.160 GHz | 1.210 GHz | 1.2 GHz |
| supply_current | ff_hot | 1.945 mA | 1.580 mA | 1.6 mA |
| kickback | ff_cold | 3.817 mV | 3.983 mV | 8 mV |
| area | layout | 6429 um2 | 6985 um2 | - |

First cut per corner (same source): t_decide_ns 0.968 (tt), 1.276
(ss_hot), 0.988 (ss_cold), 1.05 (ff_hot), 0.750 (ff_cold), 1.02 (sf),
0.971 (fs); f3db_ghz 1.60, 1.16, 1.51, 1.64, 2.10, 1.66, 1.51 in the same
order; idd_ma 1.64, 1.67, 1.32, 1.94, 1.66, 1.42, 1.82.

The first cut missed three targets (offset, bandwidth and current); the
re-sized quantizer meets the bandwidth and current targets and misses the
offset target by more: the tool traded the first cut's surplus of buffer
current (1.94 mA at ff_hot) for bandwidth at a lower hold-node voltage,
which lowers A_b (7.6 dB against 8.45 dB at ss_hot) and raises every
offset referred through it.

## What is not met and why

- offset_sigma's 4.0 mV target: 4.33 mV at ss_hot. The sizing found no
  candidate under 4.03 mV that keeps the bandwidth and current targets and
  wrote the shortfall into sizes.tcl; the row (5.0 mV) is met.
- input_noise and loop_notch are not measured: their benches are not built
  (signoff/pending says what each will do).
- Not checked by signoff and not claimed here: antenna rules, voltages
  across devices, density, wire resistance.
