# Quantizer datasheet (first cut)

Clocked 1-bit quantizer for a 200 MHz fs/4 bandpass delta-sigma loop,
sky130A, 1.8 V, -40 to 125 C. Schematic designs/quantizer/quantizer.spice,
layout built by `make layout` from layout/quantizer.tcl.

**Run that made every figure below:** `signoff run signoff/quantizer.toml`
inside `.ci/run`, on a fresh clone of commit b363c86 pinned to two cores
(the two-core CI run of the budget document). The design and layout are
those of 8c16386 (later commits changed benches, documents and the layout
generator's names, and the generator draws the same GDS); the cycle bench
is the repaired one (section Benches). signoff extracted the netlist from
the built layout with Magic, capacitance only: it extracts wire resistance
only with parasitics = "rc", which this configuration does not set yet
(the budget document gives the figures and cost with it at tt). Verdict:
**SIGNOFF OPEN**: drc, lvs, pex and lock passed; spec open with exactly the
three rows on signoff/pending (input_noise, input_noise_mc, loop_notch),
which have no bench yet. Not signed off: only SIGNOFF PASS is. The figures of
the first cut's bisection bench on the same design (`signoff run` at
cb4bd4e) differ from these by at most 1.2 % in decision time,
3.5 % in kickback, 0.02 % in current and 0.11 mV in any one sample's trip
point (budget document, section The cycle bench).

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
The design target column is the plan's 20 % margin.

| row | figure, condition | corner or sample | limit | target | measured (worst) | margin | status |
|---|---|---|---|---|---|---|---|
| decision_time | lat 50 % to the rising output's 50 %, 1 mV past the trip, each right after a 50 mV decision of the other sign | ss_hot | <= 2.0 ns | 1.6 ns | 1.276 ns | 36 % | met |
| decision_time_mc | the same, 40 mismatch samples | tt sample 10 | <= 2.0 ns | 1.6 ns | 0.986 ns | 51 % | met |
| offset_sigma | sigma of the input-referred trip point, 40 samples | ss_hot | <= 5.0 mV | 4.0 mV | 4.067 mV | 19 % | met; 1.7 % over the target |
| track_bandwidth | -3 dB, input pins to hold capacitors, track | ss_hot | >= 1.0 GHz | 1.2 GHz | 1.160 GHz | 16 % | met; 3.3 % under the target |
| track_bandwidth_mc | the same, 40 samples | tt sample 12 | >= 1.0 GHz | 1.2 GHz | 1.580 GHz | 58 % | met |
| input_noise | input-referred rms noise | all | <= 0.5 mV | 0.4 mV | not measured | - | pending: no noise bench |
| input_noise_mc | the same, 40 samples | tt | <= 0.5 mV | 0.4 mV | not measured | - | pending: no noise bench |
| supply_current | mean vdd current, 2 cycles, decision toggling | ff_hot | <= 2.0 mA | 1.6 mA | 1.945 mA | 2.8 % | met; 22 % over the target |
| supply_current_mc | the same, 40 samples | tt sample 35 | <= 2.0 mA | 1.6 mA | 1.718 mA | 14 % | met; over the target |
| kickback | peak disturbance at either pin through 1 kohm, input constant | ff_cold | <= 10 mV | 8 mV | 3.817 mV | 62 % | met |
| kickback_mc | the same, 40 samples | tt sample 17 | <= 10 mV | 8 mV | 3.071 mV | 69 % | met |
| loop_notch | closed fs/4 loop, notch depth | tt, ss_hot, ff_cold | >= 30 dB | - | not measured | - | pending: no loop bench |
| area (stretch) | bounding box | layout | <= 20000 um2 | - | 6429 um2 | 68 % | met |
| loop_sqnr (stretch) | SQNR, OSR 64 | tt, ss_hot, ff_cold | >= 80 dB | - | not measured | - | stretch, printed only |

## Per corner (same run, no mismatch)

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| t_decide_ns (ns) | 0.968 | 1.276 | 0.988 | 1.05 | 0.750 | 1.02 | 0.971 |
| f3db_ghz (GHz) | 1.60 | 1.16 | 1.51 | 1.64 | 2.10 | 1.66 | 1.51 |
| gain_db (dB), buffer gain A_b | 8.41 | 8.45 | 9.95 | 6.56 | 8.36 | 8.32 | 8.12 |
| idd_ma (mA) | 1.64 | 1.67 | 1.32 | 1.94 | 1.66 | 1.42 | 1.82 |
| kickback_mv (mV) | 2.96 | 2.01 | 2.38 | 2.95 | 3.82 | 2.33 | 3.30 |
| offset_mv (mV), systematic | 0.077 | 0.077 | 0.077 | 0.390 | 0.077 | 0.077 | 0.234 |

The systematic offset is what the layout's remaining asymmetry leaves; the
search gives it to within 0.08 mV (0.077 mV is the estimate for any trip
between 0 and 0.156 mV). Before the layout was made mirror-symmetric it was
11.5 mV at tt.

## What the first cut misses and why

- Three design targets are missed while their rows are met: offset sigma at
  ss_hot (4.06 mV against 4 mV), track bandwidth at ss_hot (1.16 GHz against
  1.2 GHz) and supply current at ff_hot (1.94 mA against 1.6 mA, 2.8 % under
  the 2 mA row). Bandwidth and current trade through the buffer load R
  (the sizing notes, section Buffer); offset through the buffer gain A_b, which falls
  as R falls. The sizing tool is to resolve this with the tables; the first
  cut is hand-sized.
- input_noise and loop_notch are not measured: their benches are not built
  (signoff/pending says what each will do).
- Not checked by signoff and not claimed here: antenna rules, voltages
  across devices, density, wire resistance.
