# Quantizer first cut: sizing notes

The first cut of the quantizer is sized from first-order equations, in
signal order (buffer, track-and-hold, preamplifier, latch) with the buffer
gain referred (design review R4). Its sizes were written by hand in the
schematic; they now stand, transcribed, in designs/quantizer/sizes.tcl, the
one file that holds a size, from which `sucsize netlist` writes the
schematic designs/quantizer/quantizer.spice. The sizing tool will write
sizes.tcl later; until then these notes are the record of why each size is
what it is.
Operating-point figures below come from an ngspice `.op` of the schematic at
tt, 27 C, inputs at 0.9 V, `trk` high (commit of this file); the bench figures
from `signoff sim signoff/quantizer.toml BENCH --schematic` at the same
commit. The quantizer datasheet gives the figures after extraction. "The
thesis" below is *Undersampling bandpass modulator architectures* (doctoral
thesis, 2007), cited by section and figure.

Design targets (20 % margin on each binding row, fixed before any fault is
tried): decision time <= 1.6 ns, offset sigma <= 4 mV, track bandwidth >=
1.2 GHz, noise <= 0.4 mV, current <= 1.6 mA, kickback <= 8 mV.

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

## Devices

The kit's pfet_01v8 has a threshold of 0.96 V at W = 5 um, L = 0.35 um (tt,
27 C, ngspice `.op`), too high for a 0.9 V input common mode with 1.8 V; every
PMOS here is pfet_01v8_lvt (0.34 V). NMOS are nfet_01v8. Every length is at
least 0.35 um, the shortest length of the sizing tables to come, so the tool
check can reach every device. Finger widths are 1, 2 or 5 um, on the tables'
width axis (0.42, 1, 2, 5 um). Each device is `m` parallel fingers, drawn as
`m` fingers; the schematic also passes `mult = m` so that the kit's mismatch
term, A/sqrt(W L mult), is that of m independent fingers, as in the
extracted netlist where each finger is its own device.

## Buffer (thesis section 5.2, Figure 5-7; design review R5)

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

## Track-and-hold (thesis section 5.2, equation 5-10)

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

## Preamplifier (thesis section 5.2, Figure 5-9)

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

## Latch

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

## Offset budget (kit mismatch model, per device sigma A / sqrt(W L m))

| source | A | area per side | sigma per side | referred to the input |
|---|---|---|---|---|
| buffer pair, pfet_01v8_lvt | 10.9 mV um | 42 um2 | 1.68 mV | 2.38 mV (pair) |
| buffer loads, res_high_po | 2.06 % um | 13.1 um2 | 0.57 % | 1.1 mV (0.8 % x 1/(gm/ID) 0.137 V) |
| preamp pair, pfet_01v8_lvt | 10.9 mV um | 5.6 um2 | 4.6 mV | 6.5 mV / A_b 2.66 = 2.4 mV |
| latch input pair | 10.9 mV um | 2.8 um2 | 6.5 mV | 9.2 mV / A_b A_p 8.4 = 1.1 mV |
| sum (rss) | | | | 3.75 mV |

The datasheet gives the extracted offset sigma over 40 samples at tt,
ss_hot and ff_cold; it is above the 4 mV target at ss_hot (see there).

## Current budget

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
