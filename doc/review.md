# Design-review table

One row per finding of the design review of the plan (R1 to R10), and one
per case of the second review of the plan (S1 to S4). Each names the test or
run that shows it fixed, or says 'open' with the part of the work that will
close it.

## First review (R1 to R10)

| finding | status | shown by |
|---|---|---|
| R1 lookup grid misses VDS = 0 | open | characterisation tables and lookup (VDS axis from 0, oriented terminals) |
| R2 one reference width | open | tables with a finger-width axis; the first-cut schematic already uses only finger widths 1, 2 and 5 um |
| R3 cgg without overlap | open | tables with cgg_total, checked against an AC gate-admittance run |
| R4 buffer gain left out of the chain | first cut sized from first-order equations, tool open | the sizing notes, section Offset budget, refer the preamplifier and latch offsets through A_b = 2.66 and A_b A_p = 8.4 (schematic .op, tt); the sizing procs and their A_b = 1 and 8 cases come with the sizing tool |
| R5 buffer_r_double would pass | design done, fault open | buffer is a pfet_01v8_lvt pair with res_high_po loads to vss; hold node 0.44 V at tt, pair saturated at 2 R (0.88 V drain, 1.49 V source); benches/track.sp prints gain_db beside f3db_ghz. The fault patch and its signoff faults run come with the completed quantizer |
| R6 noise bench low when hot | open | noise bench (benches/noise.sp) |
| R7 unwindowed FFT | open | closed-loop bench and FFT |
| R8 passive corners outside the tool | sign-off side done, tool open | the seven corners of the specification carry res and cap high at ss and low at ff, and signoff simulates them on the extracted netlist; the tool's passive tables come with the characterisation |
| R9 intent gated at tt only | open | tool check |
| R10 CI over 60 minutes on 2 cores | measured | .ci/run prints each stage's core-seconds (test, layout, signoff) |

## Second review (S1 to S4)

Found by reading the plan and the specification; each was then checked
against the plan as written.

| case | held for the plan? | status | shown by |
|---|---|---|---|
| S1 decision time never measured after an opposite decision: latch or preamp memory hidden | yes: the trip search and the +-1 mV runs held the input constant | fixed | benches/cycle.sp run 2: trip - 50 mV, trip + 1 mV, trip + 50 mV, trip - 1 mV at full clock rate; t_decide_ns is printed only when all four decisions are right, so a quantizer that repeats its last decision prints no figure and the row fails. The latch resets xa, xb, la, lb to vss every cycle. Probe: with the four reset NMOS deleted from a copy of the schematic, `signoff sim signoff/quantizer.toml cycle --schematic --corner tt --samples 0` printed no t_decide_ns (and no idd_ma) |
| S2 a dead loop with a constant bit stream passes loop_notch | yes: notch_db is a ratio of two noise densities and needs no tone | not built yet, listed | the rule is in the loop_notch row of signoff/pending: notch_db is printed only when the record holds the input tone within 1 dB of -6 dBFS, and an all-ones record is a test that must fail |
| S3 the latch's own noise can't come from .noise as planned | yes: in reset the latch devices carry no current, and when latched the operating point is not a decision's | not built yet, listed | the rule is in the input_noise rows of signoff/pending: latch trnoise sources sized at its enabled, balanced bias; the latch difference sampled at a fixed time after the `lat` edge and referred through the gain at that instant |
| S4 trk and lat timing undefined | yes: the plan gave only "lat rises after trk falls" | fixed | one phase table (the sizing notes, section Phase table; header of benches/cycle.sp; the datasheet, section Pins and conditions): trk 0 to 2.3 ns, lat 2.5 to 4.9 ns, capture at 4.6 ns, 2.1 ns from lat rising to capture and 2.5 ns to the next trk rise |
