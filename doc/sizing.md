# Quantizer sizing

`sucsize size quantizer` (lib/sucsize/size/*.tcl) sizes the clocked
quantizer from the locked specification (signoff/quantizer.limits.toml, read
through Python's tomllib into JSON and tcllib json), the margins and design
choices of designs/quantizer/targets.tcl and the tables that `make tables`
builds (MOS, passive and mismatch; doc/tables.md). It writes
designs/quantizer/sizes.tcl, the one file that holds a size: every device
with the equation or rule that set it and its source, the sizing intent
(design review R9) and the design targets it could not reach. `sucsize
netlist` writes the schematic from it and designs/quantizer/topology.spice;
the layout generator reads it. CI sizes the quantizer again (`make sizes`,
into build/size) and signoff's rebuilt check fails when the committed
sizes.tcl or schematic differs from what was just made.

    make sizes                    # build/size/sizes.tcl and build/size/report.txt
    bin/sucsize size quantizer -out designs/quantizer/sizes.tcl   # the committed copy
    make check-tool               # the tool check (section Tool check)

The device procs (size/device.tcl: mos, diode; size/buffer.tcl: pair_dc)
keep each answer for the same arguments, tables folder, corner and table
sets (Memo), and corner keeps its answer for the same limits file: the
candidates share bias diodes, pair solves and operating points, so the
sizing asks the tables 235,717 times at fd16cca rather than 272,880 at
0e1c180, with the same sizes and report (doc/budget.md, section Sizing
stage).

"The thesis" below is *Undersampling bandpass modulator architectures*
(doctoral thesis, 2007), cited by section and figure; "the plan" is
*sucsize: architecture*.

## Design targets

The plan, section 4.2: every binding row is sized for a 20 % margin at its
worst corner (targets.tcl, `target margin`), fixed before any fault is
tried.

| row | limit | target | where the sizing judges it |
|---|---|---|---|
| decision_time | <= 2.0 ns | 1.6 ns | every specification corner |
| offset_sigma | <= 5.0 mV | 4.0 mV | the corners the row names: tt, ss_hot, ss_cold, ff_hot, ff_cold |
| track_bandwidth | >= 1.0 GHz | 1.2 GHz | ss_hot in the search, every corner at the end |
| input_noise | <= 0.5 mV | 0.4 mV | every corner |
| supply_current | <= 2.0 mA | 1.6 mA | ff_hot in the search, every corner at the end |
| kickback | <= 10 mV | 8 mV | not predicted by the tool; the cycle bench measures it |

The bandwidth target is also at least what equation 5-10 of the thesis
(section 5.2) asks at the highest IF: BW = 2 pi f / tan(theta) with
f = 7 fs/4 = 350 MHz and theta = 20 degrees gives 0.962 GHz, under the row's
1.2 GHz target, so the row sets it.

A target that no candidate reaches while the row's limit is still met is
not an error: the sizing goes on with the best candidate and writes the
shortfall into sizes.tcl's header and the report. A row whose limit itself
is out of reach stops the sizing with an error that names the row
(tests/size.test just-past-1).

## Phase table

One 5 ns period; times are 50 % crossings; edges 50 ps. Every bench and the
datasheet use this table.

| edge | time in the period | why |
|---|---|---|
| `trk` rises: track | 0.00 ns | the input source changes only here |
| `trk` falls: hold | 2.30 ns | 2.3 ns of tracking is over 15 time constants of the track RC |
| `lat` rises: decide | 2.50 ns | 0.2 ns after hold, as the comparator clock is delayed from the sampling clock (thesis, section 4.2, Figure 4-7) |
| DAC capture | 4.60 ns | 2.10 ns after `lat` rises: the 2.0 ns decision-time row plus 0.1 ns |
| `lat` falls: reset | 4.90 ns | outputs return low after the capture |
| next `trk` rise | 5.00 ns | 2.50 ns after `lat` rises; no overlap of `lat` and `trk` |


## Method, in signal order (design review R4)

Every figure of a transistor is read from the tables at the device's finger
W, L and terminal voltages, at the corner's MOS process and temperature
(lib/sucsize/size/device.tcl); resistors and MIM capacitors come from the
passive tables at the corner's res and cap (design review R8). Finger widths
are the tables' W axis only (`widths`, read from the table's header): 10
um, the widest, for the bias mirror and the buffer, since every finger is a
device of the extracted netlist and their count sets the sign-off's cost a
cycle (doc/budget.md); 2 um for the preamplifier, latch input pair and
switch; 1 or 2 um for the latch's cross-coupled devices; 1 um for the other
NMOS. The kit's models are binned in width at 7 um, so a 10 um finger is
characterised, not scaled from 5 um (design review B8).

1. **Buffer** (thesis section 5.2, Figure 5-7; lib/sucsize/size/buffer.tcl).
   A pfet_01v8_lvt pair, res_high_po loads to vss, a PMOS tail mirroring
   the 50 uA reference (one finger of 10/0.5 um). The tail's current depends
   on its VSD, which depends on the pair's VSG at that current: the two
   are solved together, every current from the tables (`pair_dc`, secant
   steps), so the mirror is not taken as ideal. The hold node sits at
   I R / 2; A_b = gm (R || r_o).
2. **Track-and-hold** (thesis section 5.2, equation 5-10;
   lib/sucsize/size/trackhold.tcl). tau = R_out (C_buf + C_hold) +
   R_on C_hold, f3dB = 1 / (2 pi tau), a bound under the two-pole
   bandwidth. C_buf: the pair's drain junctions (0.213 fF per um, from an
   ngspice .op of a shared drain) and overlap, half the load's body
   capacitance, the switch's junction and half its channel, and wiring
   (0.543 fF per pair finger plus 0.153 fF per um of its width, section
   Wiring estimates). C_hold: the MIM, the switch's other half, the dummy
   switch, the preamplifier's gate (cgg_total plus its gate-drain overlap
   times A_p) and wiring (22.0 fF, extracted). R_on = 1 / gds of the switch at
   VDS = 0. kT/C of the held difference is sqrt(2 k T / C_hold) / A_b at
   the corner's temperature.
3. **Preamplifier** (thesis section 5.2, Figure 5-9; preamp.tcl). A
   pfet_01v8_lvt pair with its gates on the hold nodes, 100 uA tail,
   res_high_po loads to vss sized so the output sits at v_pre at tt;
   A_p = gm (R || r_o), which is the pair's gm/ID times v_pre where r_o
   is large. The pair must stay saturated (gm/gds at least 5) at every
   corner: its VSD is the hold node plus its VSG less its output, and at
   ff_hot, where the lvt threshold is lowest, the VSG is least. v_pre is
   searched from 0.50 V down to 0.30 V in 0.05 V steps, the highest at
   which the preamplifier recovers from the loop's largest input in time
   and a latch meets every target (section Recovery): a lower v_pre costs
   gain, and so offset through the latch, and shortens the output pole
   R C.
4. **Latch** (latch.tcl). The balanced point with both inputs at the
   preamplifier's output: the cross-coupled NMOS and PMOS are diodes at
   balance, the input pair's source is found by bisection, the tail (gate
   at 0 V) must carry twice the half current; solved on a grid of currents
   so that the one resident table set is not swapped at every step.
   tau = C_node / (gm_n + gm_p), C_node from cgg_total, overlaps, junctions
   and wiring; t_d = t_0 + tau ln(V_swing / (A_b A_p x 1 mV)),
   V_swing = 0.9 V, and t_0 = t_inv s + k_charge t_charge (section Latch
   model): t_charge is the time the stack's own current takes to charge
   the latch nodes from their reset level to the balanced point, t_inv the
   lat_b edge and the output inverters, scaled by s, the inverse of an
   output inverter's on-current relative to ss_hot. The decision the row
   judges follows the loop's largest input of the other sign: what is
   left of it when the latch regenerates, r, comes off the overdrive,
   t_d = t_0 + tau ln(V_swing / (A_b A_p (1 mV - r))), and r of 1 mV or
   more is a wrong decision (section Recovery).
5. **Offset** (refer_offset, offset_parts). Per-device sigma from the
   mismatch table at the size nearest in finger area, A / sqrt(W L m); the
   buffer pair and its loads (dR/R x V_hold / A_b, res_high_po 2.06 % um)
   at the input; the preamplifier pair and loads through A_b; the latch's
   input pair and its cross-coupled pairs (referred by gm_cc / gm_in at the
   balanced current, saturated) through A_b A_p; the sum times 0.859, the
   model's scale fitted to the cycle bench (section Offset model).
6. **Noise**: kT/C and the buffer pair's channel noise (gamma = 1) over the
   noise bandwidth pi/2 f3dB, referred to the input.

The search (quantizer.tcl):

| step | what it picks | rule |
|---|---|---|
| preamplifier output common mode | v_pre 0.50, 0.45, 0.40, 0.35 or 0.30 V at tt, highest first; every step below is taken at each | the highest at which the preamplifier, with the first cut's latch input on its output, has less than 1 mV (referred to the input) left of the loop's largest input when lat rises at every corner, and a latch is found (section Recovery) |
| preamplifier pair | 8 or 12 fingers of 2/0.35 um, 8 or 12 of 2/0.5 um | every combination with the buffer pair is tried; one whose pair leaves saturation (gm/gds under 5) at any corner is dropped |
| buffer pair | 80, 100, 120 or 140 um a side, in fingers of the widest table width (8 to 14 of 10/0.35 um) | the least offset at the offset row's five corners, with the first cut's latch (tail 8, input 4, PMOS 2 x 2 um, NMOS 2 x 1 um), among those that keep the bandwidth and current targets |
| buffer tail | 400 down to 100 um in fingers of 10/0.5 um, a finger at a time | the most whose static current plus 0.17 mA of switching stays within 1.6 mA at ff_hot |
| switch | 3 to 8 fingers of 2/0.35 um (dummy: 1/0.35 um, same count) | the fewest with R_on C_hold <= tau_target / 3 at ss_hot |
| buffer load | res_high_po 2.85 um wide, 2 to 8 um long in 0.1 um steps | the longest (highest A_b) with f3dB >= 1.2 GHz at ss_hot and the hold node between 0.25 and 0.55 V at every corner |
| preamplifier load | res_high_po 0.35 um wide | output at v_pre at tt |
| latch | 240 candidates (tail 2 to 12, input pair 2 to 6 fingers of 2/0.35 um; cross-coupled PMOS 1 x 1, 1 x 2, 2 x 2 or 3 x 2 um; NMOS 1 x 0.42, 1 x 1, 2 x 1 or 3 x 1 um), smallest total gate width first (least clock load and kickback) | the first whose offset is within the latch's goal at the offset row's five corners (screened first, worst corner first, from the operating points alone), whose predicted t_d times (1 + 0.144), the latch model's largest under-prediction, is at most 1.6 ns at every corner, after the loop's largest input of the other sign (the residual taken from the overdrive, and no residual of 1 mV or more), and whose noise term has a stack solution at every corner; the goal is the offset target where the buffer step's best reaches it, else that best, and the row's limit where even that is past it; the list reaches past the target on the small side |
| check | every corner | bandwidth, current, noise, offset against target and limit; the buffer pair saturated (gm/gds >= 5) at twice its load, for the buffer_r_double fault (design review R5) |

## The quantizer as sized

Run: `make sizes` on the working tree of 5c6a86c on this session's machine
(Intel Xeon at 2.60 GHz), 142 s wall in one process while other runs
shared the machine (build/size/report.txt). Sizes
(designs/quantizer/sizes.tcl has each with its equation and source):

| block | devices | size |
|---|---|---|
| bias | xm_bias | pfet_01v8_lvt 1 x 10/0.5 um (50 uA reference) |
| buffer | xm_buf_a/b | pfet_01v8_lvt 12 x 10/0.35 um a side |
| | xm_buf_tail | pfet_01v8_lvt 25 x 10/0.5 um |
| | xr_buf_a/b | res_high_po 2.85 x 4.2 um |
| track-and-hold | xm_sw_a/b, xm_swd_a/b | nfet_01v8 4 x 2/0.35 um, dummies 4 x 1/0.35 um |
| | xc_hold_a/b | cap_mim_m3_1 2 x 2 um |
| preamplifier | xm_pre_a/b | pfet_01v8_lvt 12 x 2/0.35 um a side |
| | xm_pre_tail | pfet_01v8_lvt 2 x 10/0.5 um (100 uA) |
| | xr_pre_a/b | res_high_po 0.35 x 4.75 um (output at 0.30 V at tt) |
| latch | xm_lat_tail | pfet_01v8_lvt 4 x 2/0.35 um |
| | xm_lat_ina/b | pfet_01v8_lvt 4 x 2/0.35 um |
| | xm_lat_pa/pb, xm_lat_na/nb | pfet_01v8_lvt 3 x 2/0.35 um, nfet_01v8 3 x 1/0.5 um |
| | xm_latb_p/n | 2 fingers (half the latch tail's) |
| resets, inverters, track-phase buffers | | as the first cut |

The output common modes 0.50 to 0.35 V left 2.1 mV or more of the loop's
largest input when the first cut's latch regenerates (section Recovery);
at 0.30 V the pair has more VSD at ff_hot, so the 12-finger pair at
L 0.35 um stays saturated there (gm/gds 8.4), and with the 12-finger
buffer pair it gave the least offset with the first cut's latch
(5.28 mV at ff_hot), past the 4.0 mV target, so the latch's goal became
the row's 5.0 mV. The latch is the first of the list, smallest first,
whose offset is within it at the five corners and which meets the
decision-time rule after the loop's largest input: the latch of the
sizing before (77b4afd).

Predicted (the tool, build/size/report.txt) against measured (`signoff
run signoff/quantizer.toml` on the layout built from these sizes,
capacitance only, the datasheet's run; the decision after 390 mV of the
other sign):

| corner | f3dB predicted | measured | error | t_d predicted | measured | error | current predicted | measured | error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.601 GHz | 1.582 GHz | +1.2 % | 1.084 ns | 1.132 ns | -4.2 % | 1.386 mA | 1.410 mA | -1.7 % |
| ss_hot | 1.212 | 1.192 | +1.7 % | 1.387 | 1.500 | -7.5 % | 1.415 | 1.443 | -1.9 % |
| ss_cold | 1.565 | 1.477 | +6.0 % | 1.172 | 1.138 | +3.0 % | 1.144 | 1.165 | -1.8 % |
| ff_hot | 1.572 | 1.638 | -4.0 % | 1.090 | 1.235 | -11.7 % | 1.591 | 1.639 | -2.9 % |
| ff_cold | 2.031 | 2.030 | +0.0 % | 0.854 | 0.875 | -2.4 % | 1.384 | 1.407 | -1.6 % |
| sf | 1.645 | 1.624 | +1.3 % | 1.170 | 1.195 | -2.1 % | 1.220 | 1.249 | -2.3 % |
| fs | 1.533 | 1.523 | +0.7 % | 1.037 | 1.128 | -8.1 % | 1.512 | 1.541 | -1.9 % |

| offset sigma | predicted | measured (40 samples) | error |
|---|---|---|---|
| tt | 3.634 mV | 3.418 mV | +6.3 % |
| ss_hot | 3.684 mV | 3.592 mV | +2.6 % |
| ss_cold | 2.952 mV | 3.021 mV | -2.3 % |
| ff_hot | 4.998 mV | 4.314 mV | +15.9 % |
| ff_cold | 3.579 mV | 3.294 mV | +8.7 % |

The decision time is read fast by up to 11.7 % (ff_hot), within the
latch model's 14.4 % allowance; the bandwidth within 6 %, the current
within 3 % and the offset within 16 % (high at ff_hot, within the model's
recorded spread; section Offset model). signoff re-simulates each of
these figures on the extracted layout.

**Targets.** Missed after extraction: the offset target at ff_hot (4.314
mV against 4.0 mV; the sizing reported it out of reach), the current
target at ff_hot (1.639 mA against 1.6 mA; predicted 1.591 mA, within it)
and the bandwidth target at ss_hot (1.192 GHz against 1.2 GHz; predicted
1.212 GHz, within it). Every row's limit is met (doc/quantizer.md,
section What is not met).

### The latch at half width

The sizing prints, beside each corner's decision time, its prediction for
the same latch with the finger width of its cross-coupled PMOS and NMOS
halved (report column t_d_half; it chooses nothing). signoff's faults check
drew that latch (fault latch_half_width, tests/faults/latch_half_width.patch)
and measured it on its extracted layout in the datasheet's run:

| corner | intact, measured | half width, predicted | half width, measured | row |
|---|---|---|---|---|
| tt | 1.132 ns | 1.260 ns | 1.241 ns | <= 2.0 ns |
| ss_hot | 1.500 | 1.652 | 1.651 | |
| ss_cold | 1.138 | 1.406 | 1.257 | |
| ff_hot | 1.235 | 1.234 | 1.315 | |
| ff_cold | 0.875 | 0.972 | 0.952 | |
| sf | 1.195 | 1.346 | 1.310 | |
| fs | 1.128 | 1.222 | 1.214 | |

Each decision follows 390 mV of the other sign. Halving the cross-coupled
pairs slows the decision by 10 % at ss_hot, to 1.651 ns, under the 2.0 ns
row: the fault is not caught, and stands on signoff/pending with that
figure. Most of the decision time is the charging of the latch nodes and
the inverters, which the half-width pairs change little; the latch is the
smallest of the list that meets its 1.6 ns target with the model's
allowance, the offset row's goal and the recovery from the loop's largest
input, and no candidate was chosen or rejected by what the fault does.

### Latch model

The re-size with 10 um buffer fingers first took the latch from the model
of ad1f7d9 (t_0 a constant fitted once at ss_hot and scaled by an
inverter's on-current). Extended to smaller latches that model chose a tail
of 2 fingers, input pair 2, PMOS 1 x 1 um, NMOS 2 x 1 um, predicted at
1.501 ns at ss_hot; extracted, that latch did not decide 1 mV within the
2.1 ns before the capture at ss_hot and took 1.665 ns at tt. A small tail
charges the latch nodes slowly from their reset level, which a constant
t_0 does not see. The model now has t_0 = t_inv s + k_charge t_charge:

- t_charge = C_node V_m / 4 x (1/I(V_m/8) + 1/I(3V_m/8) + 1/I(5V_m/8) +
  1/I(7V_m/8)), where I(V) is the half current that the stack (tail with
  its gate at 0 V, input pair with its gates at the preamplifier's output,
  cross-coupled PMOS diode-connected while la = lb) carries with la at V,
  from the tables (latch_charge_time, LatchStackCurrent; a stack that
  carries no current is an error, never a time);
- t_inv and k_charge fitted once, by least squares, to the extracted
  decision times of nine latches at tt, ss_hot, ff_cold and ss_cold: 35
  runs (`signoff sim signoff/quantizer.toml cycle --samples 0` on scratch
  copies of the working tree before 95a74d9, each with one latch in
  sizes.tcl and the buffer and preamplifier of this sizing; the schematic
  and layout built again for each). Result: t_inv = 0.411 ns, k_charge =
  1.344, rms error 8.9 %, from -14.4 % to +20.8 %. Other forms tried on the
  same runs: k t_charge alone (rms 9.9 %, from -17.6 to +20.9 %), a constant
  plus k t_charge (9.7 %), a charge term for the xa nodes besides (9.8 %),
  the constant t_0 of ad1f7d9 refitted (15.3 %, from -20.4 to +29.7 %).
- The latch rule holds the predicted t_d times 1.144 (td_model_err, the
  fit's largest under-prediction) to the 1.6 ns target, so that a latch
  the model reads 14.4 % fast still meets it.

Measured / predicted (ns) and the error of the fitted model; latch given as
tail fingers, input fingers, PMOS fingers x width (um), NMOS fingers x
width (um); tail and input fingers 2 um wide, every L 0.35 um:

| latch | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| 2, 2, 1 x 1, 2 x 1 | 1.686 / 1.559 (-7.6 %) | undecided at the capture / 1.925 | 1.310 / 1.248 (-4.7 %) | 1.815 / 1.888 (+4.0 %) |
| 4, 4, 1 x 2, 1 x 1 | 1.178 / 1.295 (+9.9 %) | 1.561 / 1.626 (+4.2 %) | 0.916 / 1.026 (+12.0 %) | 1.179 / 1.424 (+20.8 %) |
| 6, 4, 2 x 2, 1 x 1 | 1.010 / 1.135 (+12.3 %) | 1.340 / 1.441 (+7.6 %) | 0.783 / 0.897 (+14.6 %) | 1.000 / 1.207 (+20.7 %) |
| 4, 2, 1 x 1, 2 x 1 | 1.502 / 1.478 (-1.5 %) | 1.964 / 1.830 (-6.9 %) | 1.169 / 1.179 (+0.9 %) | 1.625 / 1.778 (+9.4 %) |
| 2, 4, 1 x 2, 2 x 1 | 1.382 / 1.251 (-9.5 %) | 1.817 / 1.555 (-14.4 %) | 1.075 / 0.996 (-7.3 %) | 1.423 / 1.436 (+0.9 %) |
| 2, 4, 2 x 2, 1 x 1 | 1.282 / 1.296 (+1.1 %) | 1.695 / 1.639 (-3.3 %) | 0.995 / 1.027 (+3.3 %) | 1.283 / 1.404 (+9.4 %) |
| 4, 4, 1 x 2, 2 x 1 | 1.177 / 1.150 (-2.3 %) | 1.556 / 1.433 (-7.9 %) | 0.914 / 0.915 (+0.1 %) | 1.216 / 1.306 (+7.4 %) |
| 2, 2, 2 x 2, 2 x 1 | 1.383 / 1.261 (-8.8 %) | 1.831 / 1.586 (-13.4 %) | 1.060 / 0.996 (-6.0 %) | 1.440 / 1.425 (-1.1 %) |
| 8, 4, 2 x 2, 2 x 1 | 0.975 / 0.983 (+0.8 %) | 1.299 / 1.238 (-4.7 %) | 0.749 / 0.778 (+3.9 %) | 0.990 / 1.074 (+8.5 %) |

The latch of 77b4afd (4, 4, 3 x 2, 3 x 1/0.5) is not among the nine; at
every corner it measured within its target (1.584 ns at ss_hot, predicted
1.381 ns, -12.8 %). The model's error follows temperature (it reads ss_cold slow
and ss_hot fast for the same latch), which neither the charging term nor
the inverter scaling captures: a model of the stack's transient, not its
quasi-static current, would be the next step.

### Recovery

The decision-time row asks for each 1 mV decision right after a decision
of the other sign on any input up to the largest that the closed loop
presents, 0.39 V differential (loop note, section Levels; target
v_in_max). Such an input clips the buffer and the preamplifier, and the
cycle bench puts it before each of its two 1 mV decisions (cycles 12 to
15). Between trk rising, when the input changes, and lat rising the
preamplifier's output has t_window = 2.5 ns to come back (section Phase
table).

**Model** (preamp.tcl, `recovery_residual`; quantizer.tcl,
`RecoveryParts`). What is left of the last input at the preamplifier's
output, referred to the input, is two parts added:

- the whole step v_in_max settling linearly through three first-order
  poles in cascade: the source resistance into the buffer pair's gate,
  tau_pin = r_source x cgg of one side; the track-and-hold,
  tau_tr = 1 / (2 pi f3dB); and the preamplifier's output,
  tau_pre = R_out C_pre (C_pre: half the load body, the wiring on pre_a,
  the latch input pair's gate and the pair's drain junction);
- the preamplifier's clipped output, I R referred to the input through
  A_b A_p (S_pre), relaxing through tau_pin + tau_tr taken as one pole and
  tau_pre.

A step S through poles tau_i leaves, at time T,
S sum_i tau_i^(n-1) e^(-T/tau_i) / prod_(j != i) (tau_i - tau_j)
(`cascade_residual`). While the preamplifier is clipped the first part
counts the large input a second time, so the sum reads high, most where
the preamplifier's pole is slow (the comparison below: high at every
point, by 23 to 157 %).

**Rules.** The output common mode v_pre is searched from 0.50 V down to
0.30 V in 0.05 V steps (A_p is the pair's gm/ID times v_pre, so a lower
v_pre costs gain and shortens R C). At each, after the buffer step, the
first cut's latch (input pair 4 x 2/0.35 um, as large as most candidates',
and a tail of 8 fingers, which charges the latch nodes early) must leave
less than 1 mV of the loop's largest input when it starts to regenerate
(T = t_window + t_charge) at every corner; then the latch step takes each
candidate's residual at that instant off the overdrive,
t_d = t_0 + tau ln(V_swing / (A_b A_p (1 mV - r))), and a residual of
1 mV or more is a wrong decision. The first v_pre at which a latch meets
every target is kept.

Run: `make sizes` on the working tree of 5c6a86c (build/size/report.txt):

| v_pre | left when the first cut's latch regenerates (worst corner) |
|---|---|
| 0.50 V | 6.13 mV at ss_hot |
| 0.45 V | 4.92 mV at ss_hot |
| 0.40 V | 3.43 mV at ss_hot |
| 0.35 V | 2.08 mV at ss_hot |
| 0.30 V | 0.44 mV at ss_hot: chosen, with the latch of the earlier sizing (0.352 mV left when it regenerates, t_d 1.387 ns at ss_hot, 1.349 ns with nothing left) |

**Against the extracted cycle bench.** tools/recovery_probe.sh runs the
decks of one signoff run twice, as written and with cycles 12 and 14 at
the 1 mV of the cycle after them, reads v(pre_a) - v(pre_b) when lat
rises in cycles 13 and 15, and refers the larger difference to the input
through the two settled outputs (they are 2 mV apart at the input). The
design of 87fac18 (v_pre 0.50 V): its layout extracted by `signoff sim
signoff/quantizer.toml cycle --corner ss_hot --samples 0` with this
bench, and the probe with its load bodies scaled (SCALE 1, 0.8, 0.7,
0.6: output common modes 0.58, 0.48, 0.43, 0.37 V at ss_hot). This
design: the seven corners' cycle decks of a `signoff run
signoff/quantizer.toml` whose 247 values equal those of the datasheet's
run (`.ci/run` on a fresh clone of 5c6a86c).

| design, corner | tau_pre | tau_pin + tau_tr | S_pre | model | measured | model error | t_decide after 0.39 V, measured |
|---|---|---|---|---|---|---|---|
| 87fac18, ss_hot | 479 ps | 335 ps | 163.5 mV | 7.788 mV | 3.034 mV | +157 % | wrong decision |
| 87fac18, loads x 0.8 | 427 | 335 | 148.7 | 4.766 | 2.303 | +107 % | 1.768 ns |
| 87fac18, loads x 0.7 | 391 | 334 | 144.3 | 3.216 | 1.603 | +101 % | 1.582 ns |
| 87fac18, loads x 0.6 | 350 | 334 | 140.6 | 1.964 | 0.992 | +98 % | 1.525 ns |
| this design, ss_hot | 322 | 315 | 123.9 | 1.081 | 0.877 | +23 % | 1.500 ns |
| tt | 279 | 267 | 107.0 | 0.306 | 0.147 | +108 % | 1.132 ns |
| ss_cold | 299 | 232 | 68.2 | 0.313 | 0.139 | +125 % | 1.138 ns |
| ff_hot | 250 | 299 | 182.9 | 0.347 | 0.191 | +82 % | 1.235 ns |
| ff_cold | 240 | 231 | 92.8 | 0.075 | 0.032 | +136 % | 0.875 ns |
| sf | 281 | 242 | 97.5 | 0.246 | 0.130 | +89 % | 1.195 ns |
| fs | 274 | 295 | 126.4 | 0.415 | 0.197 | +110 % | 1.128 ns |

Each design is taken with its own layout's wiring on pre_a (26.9 fF for
87fac18's 8 preamplifier fingers a side, 32.2 fF for this design's 12;
section Wiring estimates). The model reads high at every point and orders
the designs as the bench does: it reads the design of 87fac18 and its
loads at 0.8 and 0.7 as wrong decisions (1.94 and 1.23 mV left when the
latch regenerates), where the bench decided the last two right, slowly,
and its loads at 0.6 at 1.460 ns against 1.525 ns measured. A first draft
of one pole and one clipped step read 10 to 28 % low on 87fac18 and 12 to
71 % low on this design: the input side's own settling, which it left
out, is what is left once the preamplifier is fast. The probe runs
ngspice on the decks alone, with signoff's start-up file; its t_decide
after 0.39 V is the bench's own figure, and equals signoff's where both
ran (1.4996 ns at ss_hot).

**The largest input is the worst.** This design at ss_hot, the probe with
AMP 1, 50, 200 and 390 mV (the deck of the same run):

| input before, other sign | residual at the input when lat rises | t_decide |
|---|---|---|
| 1 mV | 0.009 mV | 1.449 ns |
| 50 mV | 0.211 mV | 1.459 ns |
| 200 mV | 0.640 mV | 1.485 ns |
| 390 mV | 0.877 mV | 1.500 ns |

The residual grows with the input over the loop's range, past the
preamplifier's clipping, because the input side settles linearly from the
whole step; the bench's 0.39 V is the worst of the range.

### Offset model

The offset prediction (Method, step 5) is scaled by offset_model_k =
0.913, a least-squares fit through the origin of the cycle bench's
40-sample sigma (`signoff sim signoff/quantizer.toml cycle --samples 40`,
extracted, capacitance only, the sign-off's fixed seeds) on the unscaled
prediction, at 14 points:

- the design of 435f3a2 at the offset row's five corners (tt, ss_hot and
  ff_cold from the sign-off of `.ci/run` on a fresh clone of 9a7f5bf;
  ff_hot and ss_cold from a run of issue 31 on the same layout, which
  gave tt again to the last digit);
- this sizing's first draft (the sizing as described here with the
  cross-coupled NMOS at L 0.35 um and the scale 0.859 of a first fit: it
  chose the latch tail 4, input 4, PMOS 3 x 2 um, NMOS 2 x 1/0.35 um),
  at its five corners, from its `signoff run`;
- three trial designs on scratch copies of the working tree, sizes.tcl
  edited and the schematic and layout built again: C, the preamplifier
  pair at 8 x 2/0.5 um (load 8.95 um, buffer load 3.7 um, buffer tail 25
  fingers) with the cross-coupled PMOS at 2 x 2 um and NMOS at
  3 x 1/0.5 um; E, that front end with the latch of 435f3a2; F, the design
  of 435f3a2 with C's cross-coupled pairs.

| design | corner | measured (mV) | predicted, unscaled (mV) | ratio | scaled error |
|---|---|---|---|---|---|
| 435f3a2 | ff_hot | 6.370 | 7.085 | 0.899 | +1.5 % |
| 435f3a2 | tt | 3.511 | 3.689 | 0.952 | -4.1 % |
| 435f3a2 | ss_hot | 3.762 | 3.852 | 0.977 | -6.6 % |
| 435f3a2 | ff_cold | 3.347 | 3.622 | 0.924 | -1.3 % |
| 435f3a2 | ss_cold | 3.000 | 2.972 | 1.009 | -9.6 % |
| first draft | tt | 3.993 | 3.655 | 1.092 | -16.5 % |
| first draft | ss_hot | 4.275 | 3.794 | 1.127 | -19.0 % |
| first draft | ss_cold | 3.474 | 2.999 | 1.159 | -21.2 % |
| first draft | ff_hot | 5.358 | 5.448 | 0.983 | -7.2 % |
| first draft | ff_cold | 3.732 | 3.576 | 1.044 | -12.6 % |
| C | ff_hot | 3.742 | 5.284 | 0.708 | +28.9 % |
| C | tt | 2.769 | 3.595 | 0.770 | +18.5 % |
| E | ff_hot | 4.907 | 5.646 | 0.869 | +5.0 % |
| F | ff_hot | 5.271 | 6.510 | 0.810 | +12.7 % |

The scaled model errs by -21.2 to +28.9 % (rms 14.2 %); a sigma from 40
samples has a sampling error of 1 / sqrt(2 x 39) = 11.3 %, and the
mismatch draws of the fixed seeds fall on other devices when the finger
counts change, so two designs that the model puts close can land apart
by that much. The designs sized since are not among the 14 points: at
the five corners the scaled model read the design of 77b4afd -3.5 %
(tt), -6.7 % (ss_hot), -9.0 % (ss_cold), +0.4 % (ff_hot) and +0.4 %
(ff_cold), and the design as sized (section The quantizer as sized,
the output at 0.30 V, 12 preamplifier fingers at L 0.35 um) +6.3, +2.6,
-2.3, +15.9 and +8.7 % against the cycle bench.

Weights of the cross-coupled pairs other than gm_cc / gm_in were tried
on the same 14 points (NMOS at 1, both at 1, NMOS at 0, both at 0.5):
rms 13.4 to 16.4 %, no better, so the weighting stays. The trials show
where the repair of ff_hot comes from: the preamplifier pair at L 0.5 um
alone takes the sigma there from 6.37 to 4.91 mV (E), the larger
cross-coupled pairs alone to 5.27 mV (F), both to 3.74 mV (C); the first
draft, whose NMOS pair was the smaller 2 x 1/0.35 um, read 5.36 mV. The
sizing therefore draws the cross-coupled NMOS at L 0.5 um
(latch_nmos_l). On the schematic, without the extracted wiring, the same
runs read 16.4 (435f3a2), 6.91 (C) and 6.22 mV (C with 0.69 um
preamplifier loads) at ff_hot: the unwired preamplifier outputs take the
latch's kickback with nothing to hold them, so the schematic is no
stand-in for the layout on this row.

### Wiring estimates

The tool adds wiring capacitance that the schematic does not hold,
estimated from extracted layouts (targets.tcl names each source):

| node | estimate | from |
|---|---|---|
| buf_a | 0.543 fF per pair finger + 0.153 fF per um of pair width | 36.6 fF over 28 fingers of 5 um (layout of e99bb2b) and 29.0 fF over 14 fingers of 10 um (the first layout with 10 um fingers), solved together; 33.1 fF on the layout of 77b4afd |
| hold_a | 22.0 fF | the first layout with 10 um fingers (17.8 fF on the layouts of 5 um fingers); 19.8 fF on the layout of 77b4afd |
| pre_a | 32.2 fF | this design's layout, 12 preamplifier fingers a side (26.9 fF on the layout of 77b4afd, 8 fingers at L 0.5 um; 21.6 fF on the first cut's) |
| la, xa | 15.5 fF, 11.3 fF | the first cut (16.9 and 15.9 fF on the layout of 77b4afd) |

The figures on the layout of 77b4afd are the sums of the capacitors on each
net in the netlist that signoff extracted in the datasheet's run
(build/signoff/quantizer/netlists/quantizer.spice, capacitance only).

A single figure per finger no longer held once fingers came in two widths:
the 10 um layout had 2.07 fF per finger against 1.31 fF with 5 um fingers,
and the sizing's first 10 um pass, with 1.31 fF, read the bandwidth 9 %
high (1.202 GHz predicted, 1.098 GHz measured at ss_hot).

### Noise: prediction against the bench

The sizing predicts the input-referred noise as the root-sum-square of
four terms, each referred to the input (lib/sucsize/size/quantizer.tcl and
latch.tcl; tests/size.test noise-1 to noise-10):

- kT/C of the hold node, 2 k T / C_hold, through A_b;
- the buffer pair's channel noise over the track bandwidth (noise
  bandwidth pi/2 f3dB), through A_b;
- since issue 14, the preamplifier's own noise: each output's load
  resistor and pair channel noise over the output pole, k T / C_load
  (R_out / R + gamma gm R_out) a side, through A_b A_p (preamp_noise_in);
- since issue 14, the latch's own noise (latch_noise_in): the kT/C of the
  latch nodes, sqrt(2 k T / C_node), through A_b A_p G_L, where G_L is the
  latch's gain from the preamplifier difference while its nodes rise
  together from reset to 0.8 V_m (the instant at which the noise bench
  refers the latch): each side's current I charges C_node and the input
  pair steers gm dV_pre of it, so G_L is the integral of the input pair's
  gm / I over the rise, the stack solved at eight levels as in the
  charging time (section Latch model). It is taken for the chosen design
  only (it costs eight stack solutions a corner) and chooses nothing.

The two new terms moved no size; the committed sizes.tcl changed in its
header alone, which now lists the input_noise target as not reached:
0.423 mV predicted at ff_hot against 0.4 mV (the row, 0.5 mV, is met).
The report prints the parts at every corner (build/size/report.txt,
"noise parts at each corner").

Predicted (`tclsh bin/sucsize size quantizer -out build/toolnoise2/sizes.tcl
-report build/toolnoise2/report.txt`, this issue's library and tables)
against the noise bench (`signoff sim signoff/quantizer.toml noise
--samples 0` at 89377dd, the extracted layout; the bench's terms are its
`.noise` terms, its figure the transient estimator), mV at the input:

| corner | kT/C + buffer (tool) | track chain (bench) | preamplifier (tool) | preamplifier (bench) | latch (tool) | latch (bench) | total (tool) | figure (bench) | tool against figure |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.2075 | 0.169 | 0.1078 | 0.103 | 0.0521 | 0.037 | 0.2395 | 0.204 | +17 % |
| ss_hot | 0.2281 | 0.191 | 0.1305 | 0.126 | 0.0673 | 0.049 | 0.2712 | 0.234 | +16 % |
| ss_cold | 0.1603 | 0.125 | 0.0659 | 0.061 | 0.0230 | 0.011 | 0.1749 | 0.136 | +28 % |
| ff_hot | 0.2770 | 0.236 | 0.2435 | 0.240 | 0.2070 | 0.252 | 0.4229 | 0.421 | +1 % |
| ff_cold | 0.1873 | 0.149 | 0.0928 | 0.087 | 0.0450 | 0.034 | 0.2138 | 0.176 | +22 % |
| sf | 0.2133 | 0.171 | 0.1037 | 0.096 | 0.0486 | 0.027 | 0.2421 | 0.194 | +25 % |
| fs | 0.2082 | 0.172 | 0.1298 | 0.126 | 0.0704 | 0.076 | 0.2552 | 0.226 | +13 % |

The preamplifier term is 2 to 9 % above the bench at every corner. The
track chain reads 18 to 29 % high in the tool: it takes the channel-noise
factor gamma as 1.0 (designs/quantizer/targets.tcl) and the buffer's
noise over pi/2 f3dB of the whole chain, where the bench's `.noise`
integrates the devices' own spectra. The latch term is the roughest: the
tool's G_L is 0.98 to 1.51 against the bench's 1.07 to 4.28 (its
transient gain over the gain to the preamplifier), since the bench's
latch has begun to regenerate by the instant it is read, and the tool's
node noise, 0.41 to 0.55 mV, is under the bench's `.noise` at the latch
difference (0.64 mV at tt); the two errors partly cancel, and the term is
within a factor of 2.1 of the bench at every corner, 18 % low at ff_hot
where it matters (0.207 against 0.252 mV). Before issue 14 the tool had
neither term and read 0.369 mV at ff_hot, 12 % low. The total now reads
1 to 28 % high, the cautious side at every corner.

### Noise: the hand check

The bench's figure at tt against a sum of its parts, made on the same
extracted netlist (`signoff sim signoff/quantizer.toml noise --corner tt
--samples 0` at 89377dd; its cells.spice copied into a run folder) by
`ngspice -b tools/noise_hand.sp` (four `.noise` analyses with the bench's
sources and biases, every device's integrated contribution printed) and
`tclsh tools/noise_hand_groups.tcl cells.spice noise_hand.log -gact 17.48
-bench 0.2011 -bench 0.204` (each device placed in a group by its nets,
since extraction numbers the devices anew; the script's self-test runs
in tests/noise.test). kT/C is the one term worked out from its formula
rather than read from the simulator; it stands
for the switch, dummy and buffer-load groups, the resistances that
integrate on the hold capacitors with `trk` high (`.noise` gives them
0.2937 mV at the hold difference, kT/C 0.3117 mV, 6 % more).

C_hold at hold_a: 85.29 fF = MIM 9.25 fF (the continuous model's 2.0
fF/um2 over the drawn 2 x 2 um plus its 0.15 um dw) + the extracted
capacitors on hold_a 26.49 fF (the 4.48 fF to hold_b counted twice) +
switch 12.62 fF + dummy 6.26 fF + preamplifier gate 30.67 fF (the `.op`
capacitances of the deck's operating point). The hold_a-pre_a coupling
(2.26 fF) is counted once; with the Miller factor 1 + 7.396 / 2.289 it
would be 92.66 fF and the sum 0.2014 mV.

| term | source | at its node (mV) | through | at the input (mV) |
|---|---|---|---|---|
| kT/C of the hold difference, sqrt(2 k T / 85.29 fF) | formula | 0.3117 | 2.289 | 0.1362 |
| buffer pair (28 fingers) | `.noise`, hold, trk high | 0.2469 | 2.289 | 0.1079 |
| preamplifier pair (24) | `.noise`, preamplifier, trk high | 0.6738 | 7.396 | 0.0911 |
| preamplifier loads (2) | the same | 0.3461 | 7.396 | 0.0468 |
| latch (24) | `.noise`, latch difference, lat high, balanced | 0.6351 | 17.48 | 0.0363 |
| phase buffers and output inverters (24) | the same | 0.1005 | 17.48 | 0.0057 |
| **root-sum-square** | | | | **0.2050** |

The bench: 0.2011 mV summed (track 0.1690, preamplifier 0.1026, latch
0.0368) and 0.2043 mV from its 100 decisions. The hand sum is 1.019 and
1.005 times these: within the 20 % the check asks, tight enough to show a
factor of 2 in any term that makes more than a quarter of the variance or
a missing track or preamplifier term. Group by group: track 0.1738
against 0.1690, preamplifier 0.1024 against 0.1026, latch 0.0367 against
0.0368. The same two files on the committed schematic give 0.333 mV: the
schematic lacks the wiring capacitance that the layout adds (about 30 fF
at each hold node, 34 fF at each preamplifier output), which lowers the
noise of both nodes. The latch's gain, 17.48, is the bench's own
transient figure: the hand check reads the latch's noise independently,
not the instant at which the bench refers it (doc/quantizer.md, section
Noise bench).

### The re-size of ad1f7d9 (5 um fingers), kept as the record

Run: `make sizes` at ad1f7d9 (build/size/report.txt), on the machine of
that session, 55 s wall on one core. Sizes:

| block | devices | size |
|---|---|---|
| bias | xm_bias | pfet_01v8_lvt 2 x 5/0.5 um (50 uA reference) |
| buffer | xm_buf_a/b | pfet_01v8_lvt 28 x 5/0.35 um a side |
| | xm_buf_tail | pfet_01v8_lvt 48 x 5/0.5 um |
| | xr_buf_a/b | res_high_po 2.85 x 4.2 um |
| track-and-hold | xm_sw_a/b, xm_swd_a/b | nfet_01v8 3 x 2/0.35 um, dummies 3 x 1/0.35 um |
| | xc_hold_a/b | cap_mim_m3_1 2 x 2 um |
| preamplifier | xm_pre_a/b | pfet_01v8_lvt 8 x 2/0.35 um a side |
| | xm_pre_tail | pfet_01v8_lvt 4 x 5/0.5 um (100 uA) |
| | xr_pre_a/b | res_high_po 0.35 x 8.69 um |
| latch | xm_lat_tail | pfet_01v8_lvt 6 x 2/0.35 um |
| | xm_lat_ina/b | pfet_01v8_lvt 4 x 2/0.35 um |
| | xm_lat_pa/pb, xm_lat_na/nb | pfet_01v8_lvt 2 x 2/0.35 um, nfet_01v8 1 x 1/0.35 um |
| | xm_latb_p/n | 3 fingers (half the latch tail's) |
| resets, inverters, track-phase buffers | | as the first cut |

Against the first cut: the buffer tail has 48 fingers in place of 64, the
pair 28 in place of 24, the loads are 0.4 um shorter, and the latch tail
has 6 fingers in place of 8 with one NMOS finger a side in the
cross-coupled pair; 196 MOS fingers are drawn in place of 210.

Predicted (the tool) against measured (`signoff run signoff/quantizer.toml`
at ad1f7d9 on the layout built from these sizes, capacitance-only
extraction, the run that the datasheet named then):

| corner | f3dB predicted | measured | error | t_d predicted | measured | error | current predicted | measured | error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.582 GHz | 1.603 GHz | -1.3 % | 1.105 ns | 1.015 ns | +8.9 % | 1.352 mA | 1.353 mA | -0.1 % |
| ss_hot | 1.200 | 1.210 | -0.8 % | 1.417 | 1.331 | +6.4 % | 1.383 | 1.386 | -0.2 % |
| ss_cold | 1.542 | 1.482 | +4.0 % | 1.119 | 1.007 | +11.1 % | 1.133 | 1.121 | +1.0 % |
| ff_hot | 1.566 | 1.684 | -7.0 % | 1.193 | 1.150 | +3.8 % | 1.552 | 1.580 | -1.8 % |
| ff_cold | 2.004 | 2.051 | -2.3 % | 0.871 | 0.790 | +10.3 % | 1.352 | 1.352 | 0.0 % |
| sf | 1.626 | 1.637 | -0.6 % | 1.172 | 1.065 | +10.1 % | 1.194 | 1.200 | -0.5 % |
| fs | 1.519 | 1.557 | -2.4 % | 1.074 | 1.036 | +3.7 % | 1.475 | 1.480 | -0.4 % |

| offset sigma | predicted | measured (40 samples) | error |
|---|---|---|---|
| tt | 3.927 mV | 4.099 mV | -4.2 % |
| ss_hot | 4.024 mV | 4.329 mV | -7.0 % |
| ff_cold | 3.881 mV | 3.949 mV | -1.7 % |

A sigma over 40 samples has a standard error of about 11 %, so the offset
predictions lie within one standard error. The tool reads the decision
time 4 to 11 % slow and the bandwidth within 7 %; the current within 2 %.
These are the second simulation of every figure that the sizing prints:
signoff re-simulates each on the extracted layout.

**Targets.** Every target is met after extraction but the offset's:
offset sigma 4.33 mV at ss_hot against the 4.0 mV target (the 5.0 mV row
is met with 13 % margin). The sizing says so before any layout: no buffer
candidate that keeps the bandwidth and current targets reached 4.0 mV (the
least was 4.03 mV, pair 28, preamplifier 8), and sizes.tcl's header
records the shortfall. The offset is bought with buffer gain, which the
load's bandwidth limits, and with pair area, whose drain wiring and
junctions load the same node; a larger preamplifier pair (12 fingers)
loads the hold node and came out no better (4.09 mV at best).

**History of the models** (each change found by a run, then the sizing
run again):
- The first latch model solved the balanced point wrongly (an intermediate
  step judged against the supply); the tool check's intent gate showed the
  latch's half current 71 % low against the decide-phase .op at ss_hot.
  Fixed; the gate now passes within 2 %.
- With the fixed model, a constant t_0 read tt 23 % slow; t_0 now scales
  with the output inverter's on-current.
- The first re-sized layout (pair 28, tail 48, smallest latch, run in a
  scratch copy of 9a67552) measured 3.94 mV offset at ss_hot where the
  tool predicted 3.54 mV; the latch's cross-coupled pairs were then added
  to the offset, and the sizing chose a larger latch.

## Tool check

`sucsize check tool` (`make check-tool`, a stage of CI) sets the tables
and the lookup against ngspice on the schematic itself (the plan, section
3.4; design review R1, R2, R3 and R9).

| item | what the check does |
|---|---|
| circuit | `.subckt quantizer` of designs/quantizer/quantizer.spice, every MOS (38 of its 44 devices) |
| bias | vdd 1.8 V, inp = inn = 0.9 V, 50 uA drawn out of ibias to vss |
| phase | track held: trk 1.8 V, lat 0 V |
| corners | tt ss ff sf fs x -40, 27, 125 C: 15 ngspice `.op` runs, one thread each |
| passives | the res/cap corner the limits file pairs with the process: ss with high, ff with low, tt sf fs with nom |
| prediction | the tables at the device's finger W and L and its terminal voltages (node voltages of its drain, gate, source and body in the same `.op`), one finger, times m |
| simulated | ngspice's @m[gm], [gds], [cgg] of the device (one BSIM device with m fingers) |
| cgg | the intrinsic cgg (BSIM4 cggb), not cgg_total |
| error | predicted / simulated - 1; a miss is \|error\| > 15 %; 15 % exactly passes |
| sizing intent (R9) | each `intent` line of sizes.tcl against an `.op` at its specification corner (process, temperature, res, cap) and phase; decide = trk 0 V, lat 1.8 V, inp = inn, refused unless the latch nodes la and lb agree within 1 mV |
| output | every miss worst first, the worst error per quantity, a summary line; build/check-tool/report.tsv with a row per device, corner, temperature and quantity |

Rules (design review R1), each device printed with its rule and the runs
where it applied:

| condition | compared | why |
|---|---|---|
| \|VDS\| < 10 mV | gds, cgg | gm/ID is undefined there (switches, inverters at a rail) |
| otherwise, \|ID\| below 1 nA per um of total width | cgg | cutoff |
| held off past the tables' grid: gate below its source (VGS' < 0), or VSB' above 1.2 V and either cut off or below strong inversion (gm/ID of 10 /V or more) | cgg, read at the nearest grid point | the dummy switches in track (gate on trk_x, low, 0.3 to 0.56 V under the hold node), the latch PMOS whose sources are reset to vss under a body at vdd, and the latch's input pair in track, which carries the off tail's leakage with its source 1.23 to 1.31 V under its body (gm/ID 13 to 31 /V over the 15 runs; with the preamplifier's output at 0.30 V its gate sits low enough for the source to fall past the axis) |
| otherwise | gm, gds, cgg | |

Listed misses (designs/quantizer/check_tool.misses, a line each with its
reason) are printed as LISTED and do not fail the check; every other miss
does. The list holds the cgg of the four devices held off past the grid:
read at VGS' 0 the dummies' cgg is 15 to 20 % under ngspice's (below VGS 0
the gate accumulates charge that the tables do not hold); read at VSB'
1.2 V the latch PMOS's is up to 28 % over. A VGS axis below 0 V and a VSB
axis to 1.8 V would close both; the characteriser's grid (the plan,
section 3.1) has neither.

Exit status: 0 no miss beyond the listed ones; 1 any other miss; 2 when
the check cannot reach a verdict (no ngspice, a missing table, a failed
run, an unparsed or short `.op` print-out, a schematic and sizes file that
disagree, an intent at a corner the limits file lacks, a latch off balance
in the decide phase, a device outside the grid that no rule covers, an
unparsed line of the listed-miss file).

tests/check_tool.test holds the compare rule at 15 % exactly and just past,
the worst pick and the miss order over unequal errors in both orders, the
R1 rules at their edges, the held-off rule at its edges (gm/ID 10.1 and
9.9 /V, VSB' 1.20 and 1.21 V, the cutoff current) and on values that are
not numbers, a garbled, short and missing `.op` print-out, a
missing ngspice, a failed run, a missing table, a device outside the grid,
an intent miss, an intent corner the limits file lacks, a latch off
balance, and a small cell (tests/cases/check_tool/rules.spice, tt, 27 C)
with a switch at VDS = 0, two inverters at a rail and NMOS diodes at each
table width (0.42, 1, 2, 5 um) and one between (1.5 um).

### Result on the re-sized quantizer

Run: `make check-tool` in the working tree before 95a74d9, on the sizes.tcl
and schematic that c77996d commits (the sizes are equal; two comment lines
differ), this session's machine, 8 ngspice runs at once. The two-core CI
run of c77996d ran the same check: PASS.

| figure | comparisons | limit | measured |
|---|---|---|---|
| verdict | 15 device runs, 2 intent runs | exit 0 | PASS, exit 0 |
| gm error, worst | 168 | within 15 % | -4.71 % (xm_buf_tail, sf, -40 C) |
| gds error, worst | 408 | within 15 % | +3.68 % (xm_buf_tail, ff, -40 C) |
| cgg error, worst not listed | 562 | within 15 % | within 15 % |
| cgg, listed misses | 8 | listed | up to +28.03 % (xm_lat_pa, fs, 125 C) |
| intent gm, worst | 8 | within 15 % | -0.74 % (xm_lat_pa, ss_hot, decide) |
| intent gds | 2 | within 15 % | +0.22 % (xm_sw_a, ss_hot, track) |
| intent id, worst | 10 | within 15 % | +1.61 % (xm_pre_a, ss_hot, track) |
| time | 17 runs | | 1.5 s wall, 3.9 core-s of ngspice |

On the sizes of 5c6a86c (`make check-tool JOBS=2` on its working tree,
which prints the commit before it, 87fac18, as the working tree's base):
PASS, 1110 device comparisons in 15 runs and 20 intent comparisons, 10
listed misses (cgg up to +27.95 %, xm_lat_pa at fs, 125 C); worst gm
-6.04 % and gds +3.94 % (xm_buf_tail), worst intent -1.17 % (id of
xm_lat_na, ff_cold, decide). The latch's input pair in track is held off
past the grid there (section Tool check, Rules).

The buffer tail and pair, the bias diode and the preamplifier tail are 10
um fingers here: the 15 % check holds them (worst gm -4.71 %, gds +3.68 %,
both the tail). The re-size of ad1f7d9 gave worst gm -7.13 % (xm_rst_xa,
fs, 125 C) and gds +3.14 % with 10 listed misses.

### Sizing intent (design review R9)

One row per device, corner and phase that the sizing sized at (sizes.tcl,
`intent` lines), against the `.op` at that corner (the run above):

| device | corner, phase | quantity | predicted | .op |
|---|---|---|---|---|
| xm_buf_a | ss_hot track | id | 0.0005346 | 0.0005358 |
| xm_buf_a | ss_hot track | gm | 0.003949 | 0.003957 |
| xm_buf_tail | ss_hot track | id | 0.001068 | 0.001072 |
| xm_pre_a | ss_hot track | id | 5.339e-05 | 5.255e-05 |
| xm_pre_a | ss_hot track | gm | 0.0004371 | 0.0004352 |
| xm_sw_a | ss_hot track | gds | 0.002482 | 0.002477 |
| xm_lat_na | ss_hot decide | id | 3.962e-05 | 4.009e-05 |
| xm_lat_na | ss_hot decide | gm | 0.0002991 | 0.0003011 |
| xm_lat_pa | ss_hot decide | id | 3.962e-05 | 4.009e-05 |
| xm_lat_pa | ss_hot decide | gm | 0.0001266 | 0.0001275 |
| xm_buf_a | ff_cold track | id | 0.0005144 | 0.000515 |
| xm_buf_a | ff_cold track | gm | 0.005427 | 0.005444 |
| xm_buf_tail | ff_cold track | id | 0.001025 | 0.00103 |
| xm_pre_a | ff_cold track | id | 5.489e-05 | 5.42e-05 |
| xm_pre_a | ff_cold track | gm | 0.0006126 | 0.0006086 |
| xm_sw_a | ff_cold track | gds | 0.006551 | 0.00654 |
| xm_lat_na | ff_cold decide | id | 5.226e-05 | 5.262e-05 |
| xm_lat_na | ff_cold decide | gm | 0.0005085 | 0.0005109 |
| xm_lat_pa | ff_cold decide | id | 5.226e-05 | 5.262e-05 |
| xm_lat_pa | ff_cold decide | gm | 0.000199 | 0.0001999 |

### The fault lookup_gds_for_gm

tests/faults/lookup_gds_for_gm.patch makes the lookup return gds when gm is
asked. signoff's faults check plants it in a copy of the project and runs
`make check-tool` there, which must print "tool check: FAIL": it passed in
the datasheet's run (faults: lookup_gds_for_gm passed). Applied by
hand on the first cut, the check printed 170 gm misses (none under 51 % in
magnitude) and exited 1.

## The first cut (hand-sized), kept as the record

The first cut was sized from first-order equations, outside the tool, before it
existed; targets.tcl and the tests take some figures from it (the
wiring, t_0 and the resistor mismatch; the recorded .op and sign-off
figures that tests/size.test compares the tool with). Operating-point
figures below come from an ngspice `.op` of the first cut's schematic at
tt, 27 C, inputs at 0.9 V, `trk` high; its datasheet figures from the
sign-off of b363c86 (budget document, two-core CI run).

### Devices

The kit's pfet_01v8 has a threshold of 0.96 V at W = 5 um, L = 0.35 um (tt,
27 C, ngspice `.op`), too high for a 0.9 V input common mode with 1.8 V; every
PMOS here is pfet_01v8_lvt (0.34 V). NMOS are nfet_01v8. Every length is at
least 0.35 um, the shortest length of the sizing tables to come, so the tool
check can reach every device. Finger widths are 1, 2 or 5 um, on the tables'
width axis (0.42, 1, 2, 5 um). Each device is `m` parallel fingers, drawn as
`m` fingers; the schematic also passes `mult = m` so that the kit's mismatch
term, A/sqrt(W L mult), is that of m independent fingers, as in the
extracted netlist where each finger is its own device.

### Buffer (thesis section 5.2, Figure 5-7; design review R5)

- Pair xm_buf_a/b: pfet_01v8_lvt, 24 fingers of 5/0.35 um each side; loads
  xr_buf_a/b res_high_po to vss; tail xm_buf_tail.
- Hold-node common mode V_R = I R, 0.44 V at tt: low, as the PMOS
  preamplifier wants (thesis section 5.2: "due to low biasing voltage at the
  output of the S&H, the input stage of the comparator is PMOS"), and the
  pair stays saturated at 2 R (0.88 V drain against a 1.49 V source), which
  the buffer_r_double fault needs.
- Gain A_b = gm (R || r_o) = (gm/ID) V_R r_o/(R + r_o). The lvt pair is in
  moderate inversion at 5.5 uA/um: gm/ID = 7.3 /V (`.op`: gm 4.84 mS at
  660 uA), r_o = 3.1 kohm, so A_b = 4.84 mS x 0.55 kohm = 2.66. The track
  bench prints gain_db = 8.4 dB (2.63) at tt after extraction. A higher V_R
  would give more gain, but the load resistance sets the track bandwidth
  (below), so R is as low as the current allows.
- R = 0.67 kohm. The kit's res_high_po is R = 345.8 ohm um / (w + 0.156 um)
  (head) + 325 ohm x (l + 0.247 um) / w (body); w = 2.85 um, l = 4.6 um:
  115 ohm + 553 ohm = 668 ohm. The wide body keeps the load mismatch small.
- Tail: 64 fingers of 5/0.5 um mirroring the 50 uA reference (2 fingers):
  1.6 mA nominal; it measures 1.32 mA at tt because it has 0.31 V across it
  (vdsat 0.27 V): headroom is the limit, source node 0.9 V + VSG 0.59 V.
- History of this size, each step from `signoff sim` on the extracted
  layout: the first cut (1 mA tail, 1.1 kohm loads, every finger drawn alone)
  had a 0.85 GHz pole at buf_a at tt, about 220 fF on the node; drawing the
  pair in two-finger units that share the drain and moving the buf_a tracks
  away from buf_src and vdd took its wiring from 67.5 to 29.6 fF (track
  bandwidth 0.94 -> 1.24 GHz at tt); the tail and loads above took it to
  1.6 GHz at tt and 1.16 GHz at ss_hot.

### Track-and-hold (thesis section 5.2, equation 5-10)

- The bound: BW = 2 pi f / tan(theta). `bin/sucsize trackhold --fmax -bw
  1.2e9 -theta 20` gives 437 MHz, above 7 fs/4 = 350 MHz, so a 1.2 GHz
  target bandwidth keeps the excess-loop-delay phase under 20 degrees at
  any IF up to 7 fs/4. tau <= 1/(2 pi 1.2 GHz) = 133 ps.
- Switches xm_sw_a/b: nfet_01v8, 3 fingers of 2/0.35 um; `.op` gds 2.53 mS,
  R_on = 395 ohm at VGS = 1.36 V.
- Hold capacitors xc_hold_a/b: cap_mim_m3_1, 2 x 2 um, top plate on the hold
  node. The preamplifier gate (cgg 22 fF plus overlap) is most of the hold
  node; kT/C on about 40 fF is 0.32 mV per side, 0.17 mV differential at the
  input after A_b = 2.66.
- tau ~ (R || r_o + R_on) C_hold-node + R || r_o C_drain. After extraction
  the buffer output dominates: the hold-node pole alone is at 4.7 GHz (tt),
  the buf_a pole near the whole bandwidth. The schematic gives no drain
  junction areas, so its bandwidth (2.6 GHz at tt for the first cut) was no
  guide; the datasheet gives the extracted figures.
- Dummies xm_swd_a/b (half the switch width, source and drain on the hold
  node, clocked by trk_x one inverter after trk_d) take back the channel
  charge the switch leaves: without them the hold node fell from 0.56 V to
  0.17 V during hold (tt transient); with them it stays within 15 mV of
  its track value through the hold phase.
  A 3 x 3 um capacitor also helped kickback but cost 18 % of the ss_hot
  bandwidth, so the dummies were chosen.

### Preamplifier (thesis section 5.2, Figure 5-9)

- Pair xm_pre_a/b: pfet_01v8_lvt, 8 fingers of 2/0.35 um each side, drawn
  common-centroid; tail 4 fingers of the mirror: 100 uA.
- Loads xr_pre_a/b: res_high_po, output common mode V_L = 0.5 V at 50 uA:
  R_L = 10 kohm: w = 0.35 um, l = 9.1 um (head 683 ohm + body 9.3 kohm).
  Resistor loads in place of NMOS loads: a diode NMOS load puts the output at
  VGS (0.6 to 0.7 V), which pushes the PMOS pair out of saturation with its
  gate at 0.44 V, and gives a gain near 1 with both devices in moderate
  inversion.
- A_p = gm (R_L || r_o) = 0.44 mS x 7.2 kohm = 3.15 (`.op` at tt).
- Output time constant R_L C ~ 10 kohm x 30 fF = 0.3 ns: settled within the
  2.3 ns track phase.

### Latch

- PMOS-input regenerative latch (a StrongARM latch with PMOS input, since the
  preamplifier output sits at 0.5 V): tail xm_lat_tail on `lat_b`, input pair
  xm_lat_ina/b (4 fingers of 2/0.35 um), cross-coupled xm_lat_pa/pb (2 of
  2/0.35 um) and xm_lat_na/nb (2 of 1/0.35 um), and four reset NMOS that pull xa, xb, la, lb to vss while
  `lat` is low. Reset to the rails each cycle leaves no memory of the last
  decision (design-review table, case S1).
- t_d = t_0 + tau_reg ln(V_swing / (A_b A_p x 1 mV)); A_b A_p = 8.4 puts
  8.4 mV on the latch for 1 mV in. tau_reg = C_node / gm: on the schematic
  the nodes are light and the first cut (cross-coupled pairs of one finger)
  decided in 0.53 to 0.83 ns over the corners, but the first extracted
  layout put 21 to 24 fF of wiring on xa, xb, la and lb and the decision took
  1.1 to 2.02 ns (ss_hot, over the 2.0 ns row). With 15 fF added to each latch
  node of the schematic as a stand-in (ss_hot, cycle bench), doubling the
  cross-coupled pairs (2 fingers each), the latch tail (8 fingers) and the
  `lat_b` inverter (4 fingers) took the decision from 1.27 ns to 1.03 ns;
  tripling them gave 1.00 ns, so the doubled set was kept: smaller latch
  devices keep clock load and kickback down.
- Output: two inverters per side (outp follows lb, outn follows la), each
  side loaded alike.

### Offset budget (kit mismatch model, per device sigma A / sqrt(W L m))

| source | A | area per side | sigma per side | referred to the input |
|---|---|---|---|---|
| buffer pair, pfet_01v8_lvt | 10.9 mV um | 42 um2 | 1.68 mV | 2.38 mV (pair) |
| buffer loads, res_high_po | 2.06 % um | 13.1 um2 | 0.57 % | 1.1 mV (0.8 % x 1/(gm/ID) 0.137 V) |
| preamp pair, pfet_01v8_lvt | 10.9 mV um | 5.6 um2 | 4.6 mV | 6.5 mV / A_b 2.66 = 2.4 mV |
| latch input pair | 10.9 mV um | 2.8 um2 | 6.5 mV | 9.2 mV / A_b A_p 8.4 = 1.1 mV |
| sum (rss) | | | | 3.75 mV |

The datasheet gives the extracted offset sigma over 40 samples at tt,
ss_hot and ff_cold; it is above the 4 mV target at ss_hot (see there).

### Current budget

| branch | current (tt, `.op`) |
|---|---|
| bias reference (drawn from vdd through xm_bias) | 50 uA |
| buffer tail | 1.32 mA |
| preamplifier tail | 100 uA |
| latch, inverters, phase buffers | switching only |
| total, static | 1.47 mA |

The cycle bench's mean current with the decision toggling is in the
datasheet; at ff_hot, where the tail mirror is no longer short of headroom,
it comes near the 2 mA row. The buffer's current buys the track bandwidth at
ss_hot; the two rows trade against each other through R, and the first cut
sits with both met and neither at its 20 % target (datasheet).
