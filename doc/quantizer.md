# Quantizer datasheet (first cut)

Clocked 1-bit quantizer for a 200 MHz fs/4 bandpass delta-sigma loop,
sky130A, 1.8 V, -40 to 125 C. Schematic designs/quantizer/quantizer.spice,
layout built by `make layout` from layout/quantizer.tcl.

**Run that made every figure below:** `signoff run signoff/quantizer.toml`
at commit 8c16386 (the design and layout of this commit; the documents were
written after it), on the netlist that signoff extracted from the built
layout with Magic (capacitance only: signoff extracts wire resistance only
with parasitics = "rc", which this configuration does not set). Verdict:
**SIGNOFF OPEN**: drc, lvs, pex and lock passed; spec open with exactly the
three rows on signoff/pending (input_noise, input_noise_mc, loop_notch),
which have no bench yet. Not signed off: only SIGNOFF PASS is.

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

## Specification table

Limits are the specification's (signoff/quantizer.limits.toml). Margin is
(limit - worst)/limit for a maximum and (worst - limit)/limit for a minimum.
The design target column is the plan's 20 % margin.

| row | figure, condition | corner or sample | limit | target | measured (worst) | margin | status |
|---|---|---|---|---|---|---|---|
| decision_time | lat 50 % to the rising output's 50 %, 1 mV past the trip, each right after a 50 mV decision of the other sign | ss_hot | <= 2.0 ns | 1.6 ns | 1.276 ns | 36 % | met |
| decision_time_mc | the same, 40 mismatch samples | tt sample 20 | <= 2.0 ns | 1.6 ns | 0.988 ns | 51 % | met |
| offset_sigma | sigma of the input-referred trip point, 40 samples | ss_hot | <= 5.0 mV | 4.0 mV | 4.064 mV | 19 % | met; 1.6 % over the target |
| track_bandwidth | -3 dB, input pins to hold capacitors, track | ss_hot | >= 1.0 GHz | 1.2 GHz | 1.160 GHz | 16 % | met; 3.3 % under the target |
| track_bandwidth_mc | the same, 40 samples | tt sample 12 | >= 1.0 GHz | 1.2 GHz | 1.580 GHz | 58 % | met |
| input_noise | input-referred rms noise | all | <= 0.5 mV | 0.4 mV | not measured | - | pending: no noise bench |
| input_noise_mc | the same, 40 samples | tt | <= 0.5 mV | 0.4 mV | not measured | - | pending: no noise bench |
| supply_current | mean vdd current, 10 cycles, decision toggling | ff_hot | <= 2.0 mA | 1.6 mA | 1.945 mA | 2.8 % | met; 22 % over the target |
| supply_current_mc | the same, 40 samples | tt sample 35 | <= 2.0 mA | 1.6 mA | 1.718 mA | 14 % | met; over the target |
| kickback | peak disturbance at either pin through 1 kohm | ff_cold | <= 10 mV | 8 mV | 3.895 mV | 61 % | met |
| kickback_mc | the same, 40 samples | tt sample 3 | <= 10 mV | 8 mV | 3.106 mV | 69 % | met |
| loop_notch | closed fs/4 loop, notch depth | tt, ss_hot, ff_cold | >= 30 dB | - | not measured | - | pending: no loop bench |
| area (stretch) | bounding box | layout | <= 20000 um2 | - | 6429 um2 | 68 % | met |
| loop_sqnr (stretch) | SQNR, OSR 64 | tt, ss_hot, ff_cold | >= 80 dB | - | not measured | - | stretch, printed only |

## Per corner (same run, no mismatch)

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|---|
| t_decide_ns (ns) | 0.969 | 1.276 | 0.988 | 1.06 | 0.753 | 1.02 | 0.973 |
| f3db_ghz (GHz) | 1.60 | 1.16 | 1.51 | 1.64 | 2.10 | 1.66 | 1.51 |
| gain_db (dB), buffer gain A_b | 8.41 | 8.45 | 9.95 | 6.56 | 8.36 | 8.32 | 8.12 |
| idd_ma (mA) | 1.64 | 1.67 | 1.32 | 1.94 | 1.66 | 1.42 | 1.82 |
| kickback_mv (mV) | 3.01 | 2.00 | 2.39 | 3.06 | 3.90 | 2.32 | 3.34 |
| offset_mv (mV), systematic | 0.127 | 0.127 | 0.049 | 0.381 | 0.127 | 0.107 | 0.186 |

The systematic offset is what the layout's remaining asymmetry leaves (the
bisection's step is 0.02 mV); before the layout was made mirror-symmetric
it was 11.5 mV at tt.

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
