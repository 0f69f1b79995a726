Design-review table
===================

One row per finding: the design review of the plan, *Design review of the
plan* (R1 to R10); the second review of the plan (S1 to S4, found by
reading the plan and the specification, each then checked against the plan
as written); the same document's section *Review of the budgets after the
first cut* (B1 to B4); its section *Review of the plan after the re-sized
quantizer* (B5 to B9); its section *Review of the plan after the layout
check* (C1 to C5); the repair of the sign-off cost (P1); what
building the noise bench found (N1, N2); what building the layout
check found (L1 to L3); what building the loop study found (LS1 to
LS9); and what the repair of the offset at ff_hot found (Q1). Each row
names the test or run that covers the fix, or says open with the part of
the work that will close it. "The plan" is *sucsize: architecture*.

Severity, by what the finding does if it is left: **high**, a correct
design fails sign-off or a faulty one passes, or CI cannot end within its
60 minutes on two cores; **medium**, a figure is off by more than its
design margin, or a check cannot run as planned; **low**, cost or clarity
only.

.. list-table::
   :header-rows: 1
   :widths: 10 24 7 22 22 15

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - status
   * - R1 lookup grid misses VDS = 0
     - the T&H switch, latch resets and inverters sit at VDS = 0 in the
       tool check's .op; the VDS axis began at 50 mV, so every run errors
       on a correct design and the lookup_gds_for_gm fault is never caught
     - high
     - VDS axis 0, 10, 25, 50 mV, then 0.1 V steps; VSB to 1.2 V;
       terminals oriented before lookup; VDS under 10 mV in magnitude
       compared on gds and cgg only
     - tables: the characteriser's VDS and VSB axes and stored values at
       VDS = 0 (characterisation tests set-3, grid-2); lookup: a device at
       VDS = 0 and at VDS = -1e-9 V, NMOS and PMOS (lookup tests); tool
       check: a switch at VDS = 0 and an inverter at a rail in its cases
     - done: tables and lookup (VDS axis from 0, VSB to 1.2 V, terminals
       oriented before lookup); the tool check compares every MOS of the
       schematic at 15 corners and temperatures (sizing notes, section Tool
       check: `bin/sucsize check tool` at ad1f7d9, PASS, 1,148
       comparisons) and its cases hold a switch at VDS = 0 and two
       inverters at a rail (tests/check_tool.test). Not reached by the
       grid: the dummy switches held off below their source (VGS' to
       -0.56 V) and the latch PMOS reset to vss (VSB' 1.8 V); their cgg
       is read at the nearest grid point and misses by up to 20 and 28 %,
       listed in designs/quantizer/check_tool.misses
   * - R2 one reference width
     - gm/W of nfet_01v8 at W = 1 um is 18 % below W = 5 um (tt,
       L = 0.35 um), so narrow fingers fail the 15 % tool check on a
       correct design
     - high
     - a finger-width axis (0.42, 1, 2, 5 um, and 10 um since B8); the
       sizer picks finger widths from it
     - the finger-width axis (characterisation test grid-1); gm/W read
       from the tables (nfet_01v8, tt, 27 C, L 0.35 um, VGS 0.8 V,
       VDS 0.9 V, the tables of `make tables` at 3724690): 98.5 uS/um at
       W 1 um, 119.5 uS/um at 5 um, 17.6 % below, as the finding says;
       tool check on devices of each table width and one between
     - done: five finger widths (B8); the sizing picks only widths of the
       axis (tests/size.test widths-1, widths-2); the tool check's small
       cell holds NMOS at each table width and at 1.5 um, all within
       0.8 %, and a 10 um finger of each device type (tests/check_tool.test
       cli-widths, cli-widths-10)
   * - R3 cgg without overlap
     - ngspice's cgg leaves out cgso + cgdo: at L = 0.35 um the gate
       presents about 21 % more, so regeneration time, hold-node loading
       and fT come out 21 % optimistic, the whole design margin
     - medium
     - tables keep cgg (what the specification's check compares) and
       cgg_total (what sizing uses)
     - cgg_total against an AC gate-admittance run at L = 0.35 um, within
       5 % (Cgg tests: four devices, W 1 and 5 um, VDS 0 and 0.9 V, VGS
       0 to 1.8 V; worst +1.8 % nfet_01v8, +2.6 % pfet_01v8, +1.6 %
       nfet_01v8_lvt, +2.9 % pfet_01v8_lvt); the same tests show the
       intrinsic cgg alone off by more than 5 % on every device (down to
       -39 % on nfet_01v8), so dropping the overlap terms fails them
     - done: the sizing uses cgg_total for the hold node's preamplifier
       gate and the latch nodes (lib/sucsize/size/); the tool check
       compares the intrinsic cgg, as the specification's check asks
   * - R4 buffer gain left out of the chain
     - with C_hold taken from the noise row directly, the buffer alone
       needs 2.5 mA against the 2 mA row; the latch equation leaves out
       ln A_b (about 0.4 ns), so the latch comes out oversized
     - medium
     - size in signal order; refer noise, offset and latch imbalance
       through A_b and A_p; the buffer pair and loads get their own budget
       lines
     - sizing cases at A_b = 1 and A_b = 8 (tests/size.test refer-1 to
       refer-3, latch-2 and latch-3, against hand calculations); the
       quantizer's sizing in signal order (sizing notes, section Method)
     - done: `sucsize size quantizer` sizes buffer, track-and-hold,
       preamplifier and latch in that order, with the buffer's pair and
       loads, the preamplifier's and the latch's pairs as their own offset
       lines; its predictions against sign-off at ad1f7d9 are in the sizing
       notes (bandwidth within 7 %, current within 2 %, decision time 4 to
       11 % slow, offset 2 to 7 % low)
   * - R5 buffer_r_double would pass
     - an NMOS pair with loads to vdd goes into triode at 2 R: gain 9 to
       0.24, the bandwidth rises and the fault passes; a body twice as
       long is only 1.32 R because of the head resistance
     - high
     - pfet_01v8_lvt pair with res_high_po loads to vss (hold node at
       I R); the patch puts an identical resistor in series; the track
       bench prints the DC gain
     - signoff's faults check on buffer_r_double; benches/track.sp prints
       gain_db beside f3db_ghz
     - done: the sizing checks the buffer pair saturated at twice its
       load at every corner (gm/gds 10.2 at ff_hot, the least, at c77996d;
       the bound 5); tests/faults/buffer_r_double.patch puts an identical
       res_high_po in series with each load in the schematic and the
       layout, and signoff's faults check catches it on the datasheet's
       run: 0.662 GHz at ss_hot (1.199 intact), gain_db 11.3 against 7.2
       (the pair stays saturated), below 1.0 GHz at six corners of seven
       (ff_cold 1.18 GHz)
   * - R6 noise bench low when hot
     - trnoise amplitudes written once ignore 125 C, so 0.55 mV can print
       under 0.5 mV; a P(1) of 0 or 1 gives an infinite or zero sigma;
       188 decisions a point fail a 0.45 mV design in 96 % of landings
       over 40 samples
     - high
     - sources sized inside each run at its own corner, temperature and
       sample; sigma from the sampled latch-input voltage; P(1) a
       cross-check; counts of 0 or N print no figure
     - benches/noise.sp sizes its sources from .noise in every run (the
       seven corners and 40 samples at tt of the sign-off); its post,
       ``sucsize noise``, gates on the latch difference over 100
       decisions; tests/noise.test noise-p1-count-all-ones-above and
       noise-p1-count-none-below (counts of N and 0: no P(1) sigma),
       noise-numpy (the estimator against numpy's std on the bench's tt
       record), noise-just-past and noise-just-inside (0.5005 and 0.4995
       mV), noise-99 and noise-100
     - fixed: input_noise 0.421 mV worst (ff_hot), input_noise_mc 0.241 mV
       worst (tt sample 22); 0.271 mV worst over 40 samples at ss_hot (a
       study beyond the sign-off); the datasheet, section Noise bench
   * - R7 unwindowed FFT
     - an ideal (1+z^-2)^2 loop at -6 dBFS, N = 2048, gives a 26.5 dB
       notch at k = 511 or 513 without a window (18 of 40 tone and phase
       choices under 30 dB), 53.9 dB or more with Hann
     - high
     - Hann window in the Tcl FFT and the numpy checker, main lobe left
       out, k = 509 (3k and 5k alias outside the band), power-of-two N
       after start-up
     - tests/fft.test: the ideal-loop record at k = N/4 - 1 = 511 gives
       56.1 dB, and at k = 509 58.4 dB (at least 50 dB each; both tools,
       within 0.1 dB of each other on every committed record); the hand
       calculation of the three figures; tests/loop_bench.test
       loop-bench-1, the loop bench itself with an ideal quantizer: 50 dB
       or more; the loop note (doc/loop.md), section FFT figures
     - fixed: sucsize fft and tools/fftcheck.py, periodic Hann window,
       tone bins k +- 2 left out, k = 509, N = 2048 after 32 start-up
       cycles
   * - R8 passive corners outside the tool
     - at ss_hot R C rises 1.38 times (res_high_po, its head and MIM at
       their high corner and 125 C), so a design predicted at 1.2 GHz
       measures about 0.94 GHz; at ff_cold the hold-node common mode moves
       about 0.2 V
     - medium
     - passive tables at res and cap corners and temperatures, paired with
       the MOS corner; bandwidth and common mode sized at ss_hot and
       ff_cold
     - predicted R and C against an ngspice .op and AC run of the kit
       device at ss_hot (passive tests second-R, second-C: res_high_po
       2.85 x 4.6 um 793.59 ohm, +0.0003 %; cap_mim_m3_1 10 x 10 um
       234.06 fF, -0.0002 %; and hand-R from the model formula);
       signoff simulates the specification's seven corners (res and cap
       high at ss, low at ff) on the extracted netlist
     - done: passive tables (res_high_po and cap_mim_m3_1 at low, nom and
       high and at -40, 27 and 125 C, each made with the MOS corner the
       specification pairs with it); the sizing sizes the bandwidth at
       ss_hot with R and C from them and keeps the hold node between 0.25
       and 0.55 V at every corner, ff_cold (0.268 V) the lowest; predicted
       1.200 GHz at ss_hot, measured 1.210 GHz after extraction (ad1f7d9)
   * - R9 intent gated at tt only
     - a latch sized for its gm at ss_hot has 19 to 25 % less gm there
       than at tt for the same current, so a tt-only intent gate fails a
       correct design
     - high
     - intent recorded per sizing corner and gated against the .op at
       that corner
     - the intent table of the quantizer, one row per device, corner and
       phase (sizing notes, section Sizing intent): 20 comparisons at
       ss_hot and ff_cold, track and decide phases, worst +1.79 %
     - done: sizes.tcl records per sizing corner the id, gm and gds it
       asked for; the tool check gates each against the .op at that corner
       and phase at 15 %. The gate found the first latch model's half
       current 71 % low (sizing notes, History of the models)
   * - R10 CI over 60 minutes on 2 cores
     - lower bound 8,100 core-s, 67 minutes on 2 cores before DRC, LVS
       and extraction; per-sample mismatch processes would add 2 hours
     - high
     - a core-second budget per stage (doc/budget.md); mismatch pairs in
       one deck; CI prints each stage's core-seconds
     - .ci/run's stage table
     - today's CI fits (the budget document, section Two-core CI run
       (issue 13)); c is 0.15 core-s a cycle with KLU, capacitance only,
       on this session's machine (0.20 for the design of e99bb2b on the
       same machine), within the 0.30 goal (B7); the noise and loop
       benches are not built, so their cost is projected, not measured
   * - S1 decision time never measured after an opposite decision
     - latch or preamp memory hidden: the trip search and the +-1 mV runs
       held the input constant
     - high
     - benches/cycle.sp: trip - 50 mV, trip + 1 mV, trip + 50 mV,
       trip - 1 mV at full clock rate; t_decide_ns printed only when all
       four decisions are right, so a quantizer that repeats its last
       decision prints no figure and the row fails; the latch resets xa,
       xb, la and lb to vss every cycle
     - with the four reset NMOS deleted from a copy of the schematic,
       ``signoff sim signoff/quantizer.toml cycle --schematic --corner tt
       --samples 0`` printed no t_decide_ns (and no idd_ma);
       tests/cycle_bench.test runs the same case
     - fixed
   * - S2 a dead loop passes loop_notch
     - a constant bit stream passes: notch_db is a ratio of two noise
       densities and needs no tone
     - high
     - notch_db printed only when the record holds the input tone within
       1 dB of -6 dBFS
     - tests/fft.test: an all-ones record, an all -1 record, a tone 2 dB
       and 1.1 dB off give no notch_db (0.9 dB off gives one); in
       tests/loop_bench.test loop-bench-4 the loop bench with a dead
       quantizer (outp held high) prints no notch_db and no sqnr_db, so
       both rows fail
     - fixed: benches/loop.sp and its post, `sucsize fft` (the loop note,
       doc/loop.md)
   * - S3 the latch's own noise can't come from .noise as planned
     - in reset the latch devices carry no current, and when latched the
       operating point is not a decision's
     - medium
     - latch trnoise sources sized at its enabled, balanced bias; the
       latch difference sampled at a fixed time after the ``lat`` edge and
       referred through the gain at that instant
     - benches/noise.sp: the latch's own noise from .noise at its
       balanced point with ``lat`` high, referred through the transient
       gain where the latch acts (N2); the latch difference sampled 0.40
       ns after the ``lat`` edge gates, through the gain measured there;
       tests/noise_bench.test noise-bench-2 (a latch left latched by the
       operating point gives no figure); the hand check at tt
       (doc/sizing.md, section Noise: the hand check: 0.2050 mV against
       the bench's 0.2043 mV)
     - fixed, with N2
   * - S4 trk and lat timing undefined
     - the plan gave only "lat rises after trk falls", so the
       decision-time row had no capture instant
     - medium
     - one phase table: trk 0 to 2.3 ns, lat 2.5 to 4.9 ns, capture at
       4.6 ns; 2.1 ns from lat rising to capture and 2.5 ns to the next
       trk rise
     - the same table in the sizing notes (section Phase table) and the
       datasheet (section Pins and conditions); benches/cycle.sp uses it
     - fixed
   * - B1 bench budgets left out each run's fixed part
     - a 47-run AC bench given 150 core-s has 3.2 core-s a run, less than
       the fixed part (4.3 core-s for one track run alone); a 15 core-s
       cycle run buys 12 cycles at 0.9 core-s, not 16
     - medium
     - every budget line is runs x (fixed part + cycles x c); the budget
       document prints the measured fixed part
     - the budget document, sections Fixed part and cost per cycle, and
       Stages: cycle bench 1.0 core-s fixed and 0.87 a cycle, track bench
       about 1 core-s a run
     - fixed; the noise and loop benches measure theirs when built
   * - B2 loop budget on a cost per cycle the netlist does not give
     - 2,112 loop cycles in 600 core-s need 0.28 core-s a cycle while the
       quantizer costs 0.9, more with wire resistance; a loop run takes
       32 minutes, past signoff's 30 minutes for one run
     - high
     - c, the cost per cycle of the extracted quantizer with wire
       resistance, is a design figure with a 0.3 core-s ceiling; the loop
       bench sets ``minutes`` to what it measures; on two cores its three
       runs take two rounds
     - the budget document: c = 0.87 core-s capacitance only and 15.1
       with wire resistance for the first cut (the supply mesh: 84 % of
       7,580 resistors); 0.53 and 10.0 for the re-sized quantizer at
       ad1f7d9 (85 % of 7,966 resistors on the supplies)
     - measured; c, capacitance only with KLU, is now the design figure
       (B5, B7): 0.15 core-s a cycle at c77996d on this
       session's machine; with wire resistance the cycle and track rows are
       judged at three corners only (B5); the loop bench's own c_loop,
       0.244 core-s a cycle (doc/budget.md, section Issue 16)
   * - B3 noise bench bought too few decisions
     - 17 core-s after the fixed part is about 20 decisions, a 17 % error
       on sigma: a design at its 0.4 mV target prints over 0.5 mV in some
       of the 47 runs; P(1) at +-1 sigma gives counts of 0 or N in a third
       of the runs or more
     - high
     - the sampled latch difference gates, over at least 100 decisions
       (7 %); P(1) is printed as a cross-check and gates nothing; the
       budget line counts 110 cycles
     - benches/noise.sp: 100 decisions at the trip, 114 cycles a run in
       the sign-off; 20 decisions at each side for P(1) in the study that
       `make noise-p1` runs (the budget document, sections Issue 14 and
       Issue 21);
       tests/noise.test noise-99 (no figure) and noise-sigma-100; over the
       123 runs of a 40-sample study at tt, ss_hot and ff_cold the
       figure's ratio to the summed sizes
       has a standard deviation of 0.076
     - fixed
   * - B4 half the summed core-s is a lower bound on two cores
     - a replay of the planned runs two at a time, loop last, gives 58
       minutes where half the sum gives 53: the last loop run leaves a
       core idle, and two runs side by side are slower than one alone
     - medium
     - .ci/run prints serial time + parallel core-s / 2 + the longest
       run / 2, labelled as a bound; only a measured run pinned to two
       cores removes ``sucsize:ci_time``
     - .ci/run prints the two-core bound (.ci/times, tests/ci_times.test);
       the budget document records runs of .ci/run pinned to two cores:
       791 s measured, 797 s bound (b363c86); with the tables stage,
       1,426 s measured, 1,436 s bound (b2d224b)
     - fixed
   * - B5 wire resistance cannot be afforded in every run
     - with parasitics = "rc" the netlist held 7,966 resistors (5,398 on
       vdd) and one cycle run cost 64 core-s against 10.6 with
       capacitance only (KLU); the whole sign-off with wire resistance
       would cost about 45,000 core-s
     - high
     - the sign-off extracts capacitance only; signoff/quantizer_rc.toml
       (the same cell, benches and [spice], parasitics = "rc") judges the
       cycle and track rows at tt, ss_hot and ff_cold in one `signoff sim`
       call, whose exit status fails CI
     - .ci/run's stage rc; the datasheet's wire-resistance columns (every
       row of both benches met at the three corners: t_decide_ns 1.761 ns
       and f3db_ghz 1.113 GHz at ss_hot on the layout of issue 15);
       tests/ci_times.test (the rc runs in the stage table and the
       two-core bound); the met4 supply straps, drawn in issue 15, did
       not shorten the decision measurably (the budget document, section
       Issue 15)
     - fixed
   * - B6 KLU voids every noise run
     - ngspice 45 refuses a noise analysis under option KLU and leaves
       onoise_total empty, so all 47 noise runs would fail
     - high
     - a deck that runs .noise sets option sparse before op and noise, and
       option klu again before the transient
     - benches/noise.sp switches to Sparse before its .noise analyses and
       back to KLU before its transients; tests/noise_bench.test
       noise-bench-1 (under signoff's header: Sparse for .noise, KLU for
       the transients, a figure) and noise-bench-3 (without the switch
       ngspice refuses the noise analyses and no figure is printed)
     - fixed. KLU itself: the cycle and track figures with and without it
       on the same extracted netlist agree to every printed digit at tt
       and ss_hot (the budget document, section KLU)
   * - B7 at c = 0.35 CI does not fit two cores by its own bound
     - serial stages of 460 to 510 s, 5,939 parallel core-s and a last
       loop run of 741 core-s give a bound of 63 to 64 minutes
     - high
     - c <= 0.30 capacitance only with KLU; the tests as parallel
       processes; the three resistive corners as one call
     - c measured alone (the budget document, section Cost per cycle,
       c (issue 13)): 0.15 core-s a cycle at tt and ss_hot; tests/all.tcl
       runs the test files side by side (tests/runner.test runner-5 to
       runner-11); .ci/run's rc stage is one call; the two-core CI run
       (the budget document)
     - fixed: the loop bench's c_loop is 0.244 core-s a cycle on the
       development machine (0.22 scaled to the slowest host), 400 ps and
       reltol 3e-3 compared once with 50 ps and the default (doc/loop.md,
       section Step and tolerance); the two-core CI run with the loop took
       58.9 minutes (doc/budget.md, section Issue 16)
   * - B8 a 10 um finger is not a 5 um finger scaled by two
     - the kit's models are binned in width at 7 um: against twice a 5 um
       finger, one 10 um finger differs in gds by -23 to +55 %, so it
       fails the 15 % tool check on a correct design
     - high
     - a 10 um point on the tables' W axis; finger widths only from the
       axis
     - characterisation test grid-1 (the W axis 0.42 to 10 um); the tool
       check's rules cell holds a 10 um finger of each device type
       (tests/check_tool.test cli-widths-10); the tool check of the
       quantizer, whose buffer, bias diode and preamplifier tail are 10
       um fingers: PASS, worst gm -4.71 % and gds +3.68 % (the sizing
       notes, section Tool check)
     - fixed
   * - B9 latch_half_width is not caught by the latch
     - halving the cross-coupled pairs moved t_decide by 4.5 to 13 % at
       the seven corners; the latch rule stopped at the smallest of its
       four candidates (1.417 ns predicted at ss_hot)
     - medium
     - the latch rule over a candidate list that reaches past the 1.6 ns
       target on the small side (240 candidates, smallest gate width
       first); the tool prints its prediction of the halved latch; no
       candidate chosen or rejected by the fault
     - tests/size.test latch-cand-1, latch-cand-2, latch-rule-1,
       latch-half-1, latch-half-2, latch-charge-1, latch-charge-2; the
       sizing report's t_d_half column; signoff's faults check on
       latch_half_width (tests/faults/latch_half_width.patch)
     - open: the fault is planted and not caught: 1.969 ns at ss_hot
       (intact 1.642 ns, predicted halved 1.810 ns) on the layout of
       issue 15 (1.894 and 1.565 ns on the layout before it), under the
       2.0 ns row at every corner; it stands on signoff/pending as
       quantizer:faults:latch_half_width. Extending the list exposed a
       latch model that read small latches fast (a 2-finger tail
       predicted at 1.50 ns did not decide at ss_hot); the model gained a
       charging term, fitted to 35 extracted runs (the sizing notes,
       section Latch model)
   * - N1 trnoise costs three times as much and stops ngspice
     - found while building the noise bench: on the extracted tt netlist a
       10-cycle transient took 2.8 s with two 50 ps trnoise sources against
       0.99 s with trrandom (about 2,000 against 1,200 core-s for the 47
       noise runs of a sign-off), and ngspice 45 stopped with "timestep too small"
       wherever another source's breakpoint fell on the trnoise grid
     - high
     - trrandom, one gaussian value a cycle and pin, stepping as ``trk``
       rises: the value the track-and-hold samples is the source's own, so
       the sampled variance is the summed input-referred variance with no
       spectrum to weigh; every breakpoint of the bench's sources off the
       50 ps grid
     - benches/noise.sp (its title block says so); the datasheet, section
       Noise bench; tests/noise_bench.test noise-bench-1
     - fixed
   * - N2 the latch's gain at its balanced point is no gain
     - found while building the noise bench: at the balanced point with
       ``lat`` high the small-signal gain from the input pins to v(la) -
       v(lb) is 0.13 at 1 MHz (0.018 from the preamplifier): the positive
       feedback cancels it, and the latch's own noise referred through it
       reads 4.9 mV at tt, 25 times the other terms; in the transient the
       difference grows with the nodes as they rise from reset (11 times
       the input 0.40 ns after the edge at tt)
     - medium
     - the latch's own noise at its balanced point referred through the
       transient gain at the instant the nodes reach 80 % of their
       balanced value (17.5 at tt, 3.0 at ff_hot), the more cautious of
       the points where the nodes have nearly arrived
     - benches/noise.sp; the hand check at tt (the latch's own noise read
       device by device, 0.0363 against 0.0368 mV); the datasheet,
       section Noise bench
     - fixed for this latch; the sizing gained a latch term of its own
       (the latch nodes' kT/C through the gain of the nodes' rise), within
       a factor of 2.1 of the bench's at every corner and 18 % low at
       ff_hot (doc/sizing.md, section Noise: prediction against the bench)
   * - P1 the cycle bench alone overran the CI budget
     - the first cut's cycle bench cost 48 to 64 core-s a run alone: 12
       bisection steps each restarted the transient (14 transients, 39
       clock cycles at a 10 ps maximum step), so the 127 cycle runs of a
       sign-off took about 51 minutes alone on 2 cores (12,928 core-s
       for the whole sign-off on 8 cores in the issue's run; 9,256 core-s
       in the budget document's)
     - high
     - successive-approximation trip search driven by the sampled
       decision inside one transient, 50 ps maximum step, 17 cycles a
       run: 15.4 to 18.6 core-s a run alone
     - the budget document (doc/budget.md): cost table, comparison of both
       benches on one extracted netlist at tt and ss_hot, the two-core CI
       run; tests/cycle_bench.test (trips near +35 mV and -35 mV found to
       0.2 mV, the search range's ends, both orders of each worst pick)
     - fixed
   * - L1 buffer pair not common centroid
     - the buffer pair, interdigitated in two-finger units (A B A B ...
       over B A B A ...), had its two centroids 0.281 um apart in x: with
       7 units a device, rows of 4 and 3 units leave one unit's pitch
       over 7 on one side
     - medium
     - common centroid in units (layoutlib::centroid_units): each row its
       own mirror image with A and B swapped, the second row of a pair the
       first swapped slot by slot; the odd unit of each device drawn as
       two single fingers at the row ends
     - `make check-layout` (CI stage layoutcheck) on the built layout:
       centroids coincide (difference 0.0000 um); the check's own tests,
       tests/layout_check.test (layout-check-pmos-pass at 0.005 um,
       -pmos-limit at 0.010 um, -pmos-past at 0.0125 um, -pmos-off at
       0.02 um in x, -pmos-off-y in y, -worst-* the worse of two pairs in
       both orders, and -kit-cells, a pair of kit cells drawn with
       layoutlib::centroid_rows)
     - fixed
   * - L2 latch input pair side by side
     - xm_lat_ina and xm_lat_inb were drawn as mirror images either side
       of the axis, centroids 6.500 um apart, and their row ended in the
       pair's own fingers, with no dummy
     - medium
     - two rows of two-finger units, A B over B A, the latch tail's
       fingers at the row ends, a dummy on vdd at each end
     - `make check-layout`; tests/layout_check.test layout-check-no-right-dummy
       and -no-left-dummy (a row that ends in a pair finger),
       -pmos-dummy-on-vss and -nmos-dummy-on-vdd (a dummy on the wrong
       rail)
     - fixed; the redraw's cost in decision time is in the datasheet,
       section Layout
   * - L3 an un-centroided preamplifier pair would pass
     - no program checked the layout's matched pairs, so a pair placed
       A A ... B B would have passed DRC, LVS and every row
     - high
     - the layout check (doc/layout.md, section Layout check) as a CI
       stage before the sign-off, and the fault preamp_uncentroid
     - signoff's faults check on preamp_uncentroid
       (tests/faults/preamp_uncentroid.patch: both preamplifier rows
       A A ... B B; `make check-layout` prints `layout check: FAIL`, the
       centroids 7.98 um apart); tests/layout_check.test layout-check-ring-gap,
       -ntap-ring-on-vss and -ptap-ring-around-pmos (rings), -missing-gds,
       -garbled-gds, -missing-match, -unparsed-match-line,
       -net-without-label and -net-without-fingers (exit 2)
     - fixed
   * - C1 the wiring fixed point can alternate
     - sizes S_A give wiring W_A, which gives S_B, whose layout gives W_B,
       which gives S_A again; no committed pair then passes both rebuilt
       checks
     - high
     - the sizing keeps a committed size while it still meets every
       target with the new wiring (the plan, section 3.3)
     - none yet
     - open: the wiring is not annotated back into the sizing yet (the
       issue that lets the sizing see the layout)
   * - C2 the loop's budget counted at the fast host's cost
     - three loop runs add about 2 x 2,112 x c_loop s on two cores;
       c_loop = 0.22 on a host 2.4 times faster is 0.48 on the slow one,
       and the bound ends near 72 minutes
     - high
     - c and c_loop in slow-host core-s through the reference workload;
       today's benches within 40 minutes by the bound scaled to the
       slowest host
     - .ci/times prints the scaled bound in every CI run; c measured on
       the slowest host (doc/budget.md, section Issue 21)
     - fixed for the loop: the loop's c_loop, 0.244 core-s a cycle on
       the slowest host seen (its reference figure 2.51, so 0.22 scaled to
       the recorded 2.29), within 0.25; the pinned two-core CI run with the
       loop, in a slow phase (reference 2.96), took 58.9 minutes, bound
       57.8 (doc/budget.md, section Issue 16). c of the cycle and noise
       benches stays over the 0.30 goal (section Issue 21), and the run
       leaves about a minute of the 60. The loop study, the other new
       serial step of the finding, runs beside the sizing and has its own
       line in the bound (section Issue 22); the annotate step is not
       built yet. The two-core runs of the loop study's issue took 68.8
       and 72.0 minutes in a slow phase of the machine (reference 3.70 and
       3.33 core-s against 2.29), so `sucsize:ci_time` is back on the
       pending list
   * - C3 a single 1-bit record cannot decide a share of the loss
     - two equivalent loops differ by 0.86 dB rms over 32 tone phases at
       N = 16384, so a search on single records locks whatever the draw
       gave
     - high
     - requirements from deterministic analyses (the linearised NTF's
       band integral for DC gain, settling, the quantizer's noise and
       delay; no clipping at the largest state value of 32 ideal records
       with 20 % margin; the largest step slewing within a quarter of the
       window); simulation only confirms, as a mean of 32 records with its
       standard error (doc/loop.md, section Loop study)
     - tests/loop_study.test gain-1, settling-1, slew-1, swing-1, ktc-1,
       ota-noise-1 (each analysis at its result and one grid step past
       it), gain-2 and settling-3 (hand figures); the study's breakdown:
       one record's paired loss scatters by about 1.2 dB, a mean of 32 by
       0.2 dB (doc/loop.md, section Confirmation)
     - fixed (`make loop-study` at 367c44a: DC gain 63 dB, crossover
       590 MHz, no requirement from a single record)
   * - C4 the shares of the loss added to more than the allowance
     - shares of +10 %, 4 x 0.25 dB and 3 x 0.1 dB make +40.7 % (1.48 dB)
       against the 1 dB allowed (+25.9 %)
     - medium
     - the 1 dB split in noise power into shares that add up to it
       (designs/loop/requirements.tcl: kT/C 10, the quantizer's offset,
       noise and delay 5, 0.1 and 0.6, the OTA's gain, settling, slew and
       swing 2.85, 2.85, 2.25 and 2.24: 25.89 %), shares that do not add up
       within 0.01 % an error; the confirmation with every impairment on
     - tests/loop_study.test shares-1 and shares-2 (0.02 % over and
       under: exit 2), shares-3; the confirmation: 0.07 dB, standard error
       0.21 dB, with every impairment on (doc/loop.md, section
       Confirmation)
     - fixed
   * - C5 a reference deck on today's layout carries the design's change
       into the host ratio
     - the printed bound is the true bound divided by the design's change
       in cost: at 0.8 a true 38 minutes prints 47.5, at 1.15 a true 46
       prints 40
     - medium
     - a frozen reference deck, tests/cases/ci_reference (the schematic
       as committed at 0e1c180 and a fixed 48-cycle deck), timed by
       .ci/reference in CI; .ci/times scales the bound by the slowest
       host's figure in doc/budget.md over this host's, never down
     - tests/ci_times.test times-ref-1 to -4 (the scaling at
       hand-computed points, either host the slower, just past equal),
       -5 and -6 (the reference stage serial and required), -7 to -11
       (missing or garbled figures, here or in the budget document),
       reference-1 to -6 (.ci/reference: the least of five in either
       order, a short log, garbled or missing time lines, no kit)
     - fixed
   * - LS1 the first draft's 32 records were 16 pairs of repeats
     - tone phases spread over a whole turn: the ideal loop is odd, so a
       phase half a turn further gives every decision of the other sign
       and the same spectrum; two records at phases pi/2 and 3 pi/2 gave
       the same SQNR to the last digit, and every mean stood on half its
       records
     - medium
     - phases spread over half a turn
     - tests/loop_study.test phase-1 (phases within (0, pi); a phase
       pi further gives the mirrored record)
     - fixed
   * - LS2 the late-decision window never acted
     - the model's count of late captures reused the name of the window's
       threshold and set it to zero, so no capture was ever late; found
       by the breakdown, where the quantizer's delay alone read 0.00 dB
       with a standard error of 0.00
     - medium
     - the count renamed; the confirmation then had 744 late captures
     - tests/loop_study.test late-1 (a window gives late captures, each a
       -1; none without), clip-1 and slew-3 (the other impairments act)
     - fixed (b890f1f)
   * - LS3 the noise-shape check against white error misses by 17 dB
     - q = y + x[n-2] against |1+z^-2|^4 times the variance of e = y - r2
       taken as white: 17.2 dB off in the quarter of the band that holds
       the tone, 2.5 dB over the band; a 1-bit quantizer's gain is not 1,
       so e carries part of r2, which peaks near fs/4
     - low
     - the check applies |1+z^-2|^4 bin by bin to e's measured spectrum,
       as the bench's loop-bench-2 does
     - tests/loop_study.test shape-1 (within 0.02 dB over the band and in
       each quarter) and notch-1 (0.12 dB from the pole radius's figure);
       the first drafts stay as the listed misses shape-white-1 and
       notch-white-1 (tests/misses)
     - fixed
   * - LS4 the kT/C share makes the first resonator's OTAs heavy
     - at the plan's example split (kT/C 10 % of the ideal loop's noise,
       70 % of it for the capacitors) the first resonator's C2 is 6.19 pF
       and its two OTAs need 56.4 and 33.9 mA (GBW 2,065 MHz into
       11.85 pF effective); the four OTAs about 96 mA; the paper's op amp
       scaled to 200 MHz (200 V/us, 1.6 ns) asks a tenth of the slew rate
       and gives no noise or load
     - high
     - none in this work: the table stands as the study gives it
       (doc/ota.md, section What the table costs, and what would lighten
       it: the kT/C share, the swing, the allowed slewing, the cell)
     - designs/ota/requirements.tcl and doc/ota.md at 367c44a
     - open: for the OTA's locked specification
   * - LS5 the confirmation cannot rank the shares
     - each impairment alone over 32 records: gain -0.11, settling -0.01,
       slew -0.38, kT/C 0.33 dB, each with a standard error of about
       0.2 dB; a small change of the cells moves the 1-bit loop onto
       another trajectory, whose in-band noise differs by about 0.9 dB
     - low
     - the requirements come from the analyses; the simulation only
       confirms the whole (0.07 dB, standard error 0.21 dB)
     - `sucsize size loop -alone` (doc/loop.md, section Confirmation)
     - written down
   * - LS6 the quantizer's offset costs the loop more than the plan says
     - a DC offset lies outside the band, so the linearised NTF gives 0;
       32 records with 3 x 5.0 mV alone read 0.17 dB, standard error
       0.18 dB; 256 records read 0.19 dB, standard error 0.06 dB: more
       than the plan's "at most 0.1 dB" and the example share of 1.5 %
       (0.065 dB)
     - medium
     - the offset's share raised to 5 % (0.21 dB), taken from the
       quantizer's noise and delay (their analyses spend 0.0009 and
       0.43 %) and from slew and swing, which no analysis spends
       (doc/loop.md, section Shares); the offset row itself is the
       specification's
     - `bin/sucsize size loop -alone q_offset -records 256`
       (doc/loop.md, section Analyses)
     - the share tightened; the plan's claim stands unmet and written down
   * - LS7 the ideal loop does not reach the stretch row loop_sqnr
     - 69.87 dB mean at OSR 64 (standard error 0.15 dB, 32 records of
       16,384) against 80 dB; the bench's 65.6 to 69.6 dB miss it for the
       loop's own reason, not the cell's
     - low
     - none: a stretch row gates nothing; a higher-order or multi-bit
       loop would be needed
     - designs/ota/requirements.tcl, study row stretch_loop_sqnr
     - written down
   * - LS8 the paper's delay cell is not in the text copy
     - whether C2 is reset each cycle and whether the output settles from
       zero or from its last value (the reviewer's open question, section
       C5 of the review)
     - medium
     - the study models C2 reset while lat is high, the output settling
       from zero while trk is high, doubled input capacitors for a whole
       cycle of delay and the DAC's charge in the transfer phase; finite
       gain is then a static gain error and the slewing step is the
       output value; the change in one cycle (1.577 V) is recorded for the
       other form
     - tests/loop_bench.test loop-bench-5 (the model's equations against
       the bench's: 256 decisions equal); doc/loop.md, section The model
     - decided and written down
   * - LS9 the linearised analysis overstates the cost of finite gain
     - 256 records with the 63 dB DC gain alone read -0.17 dB (standard
       error 0.07 dB), a gain, where the linearised NTF spends 0.11 dB: the
       1-bit quantizer's error is not white near fs/4 (LS3), and a slight
       leak in the resonators lowers it in the band
     - low
     - none: the requirement stays the analysis's, which errs on the safe
       side; a lower DC gain would need an analysis that models the
       error's colour, or long means per candidate
     - `bin/sucsize size loop -alone gain -records 256` at 7ddd030
       (doc/loop.md, section Confirmation)
     - written down
   * - Q1 offset judged at three corners of five
     - 6.37 mV at ff_hot against 5.0 mV; the preamplifier pair's VSD 0.22 V
     - high
     - sizing judges the row's corners, keeps that pair saturated
     - tests/size.test row-corners, pre-sat; the datasheet's run
     - fixed
   * - Q2 recovery judged from 50 mV, not 0.39 V
     - ss_hot decided wrong: preamplifier output unsettled at lat
     - high
     - sizing models recovery from 0.39 V; v_pre 0.30 V
     - tests/cycle_bench.test cycle-13; datasheet run
     - fixed
   * - Q3 kickback read at the bench's 50 ps step
     - under-reads the short peak: 9 % at ff_cold
     - low
     - stated where read, with 5 ps figures
     - datasheet, section Cycle bench
     - written down
