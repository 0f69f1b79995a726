# The folded-cascode OTA: requirements from the fs/4 loop

Run behind every row: `make loop-study` at 367c44a (designs/ota/requirements.tcl).

| requirement | value | OTA bench figure | loop-level reason | analysis (the step past it) | paper, scaled | run |
|---|---|---|---|---|---|---|
| DC gain | >= 63 dB | open-loop DC gain at the output common mode, differential | each delay cell's static gain 1/(1 + 1/(A beta)) pulls both resonators' poles inside the unit circle and lifts the in-band noise | linearised NTF over fs/4 +- fs/256, 1 dB grid: 2.46 % at 63 dB, 3.11 % at 62 dB (share 2.85 %) | 50 dB | `make loop-study` at 367c44a |
| loop-gain crossover f_c | >= 590 MHz | unity-gain frequency of beta A in the delay cell (beta 0.286), with its load | single-pole settling from zero leaves exp(-T/tau) of each step: a gain error of every cell | linearised NTF, 10 MHz grid, over the 1.65 ns left after the allowed slewing: 2.73 % at 590 MHz, 3.37 % at 580 MHz (share 2.85 %) | - | `make loop-study` at 367c44a |
| GBW | >= 2,065 MHz | gain-bandwidth product with the cell's load (11.85 pF effective, each side) | f_c over the feedback factor | 590 MHz / 0.286 | - | `make loop-study` at 367c44a |
| phase margin | >= 65 deg | phase margin of beta A in the delay cell | the settling analysis takes single-pole settling | stated in the loop's requirements | - | `make loop-study` at 367c44a |
| settling error | <= 0.221 % | the delay cell's output error at the end of its 2.20 ns transfer window, step from zero (C2 reset) to 0.898 V | the residue that the settling share allows, for the largest step slewing its allowed part of the window | exp(-1.65 ns x 2 pi f_c) | 4 ns to settle at 80 MHz: 1.60 ns | `make loop-study` at 367c44a |
| slew rate | >= 1,100 V/us | differential output slew rate, both edges, with the cell's load | the largest step (0.898 V from zero) slews for at most 25 % of the window, then settles linearly | t_slew = (V - SR tau)/SR: 24.8 % of the window at 1,100 V/us, 25.2 % at 1,090 | 80 V/us: 200 V/us | `make loop-study` at 367c44a |
| output swing | >= 1.08 V | differential output swing, peak, over which the DC gain holds | no clipping at the largest state value of 32 ideal records (0.898 V), with 20 % margin | 10 mV grid: margin 20.3 % at 1.08 V, 19.2 % at 1.07 V | 0.45 V_DD = 0.81 V (its sense not stated) | `make loop-study` at 367c44a |
| C2 | 6.19 pF | the delay cell's feedback capacitor, each side (first resonator; the second's 0.35 pF) | kT/C of every sampling capacitor and of C2's reset | least total capacitance for 7.00 % of the ideal loop's in-band noise (70 % of the kT/C share), 10 fF grid | - | `make loop-study` at 367c44a |
| summing-node capacitance | 12.38 pF + 25 % | C1 for r1, x and the DAC (1, 0.5, 0.5 of C2), each side, and the parasitic allowance | the cell's coefficients | C2 x 2 | - | `make loop-study` at 367c44a |
| load | 7.43 pF | capacitance on each output while the cell transfers: the next cell's sampling capacitor with 20 % allowance | what cell a1 drives | with C2 in series with the summing node, 11.85 pF effective | - | `make loop-study` at 367c44a |
| input-referred noise | <= 0.50 nV/rtHz | white density, differential, at f_c = 590 MHz | the OTAs' noise sampled at the end of each transfer (noise bandwidth pi/2 f_c, gain 1/beta) | 30 % of the kT/C share through the linearised loop; S_n f_c = 1.48e-10 V^2, so a faster OTA must be quieter in proportion | - | `make loop-study` at 367c44a |
| supply current | 56.4 mA | mean supply current of one OTA with its CMFB | the tail's current for GBW (gm = 2 pi GBW C_eff at gm/ID 12: 25.6 mA; slew needs 6.5 mA) and the folded branches | tail x (1 + 1.2) | 1.5 mA bias at 80 MHz | `make loop-study` at 367c44a |

The specification asks for a folded-cascode OTA for the fs/4 resonator,
sized from requirements that the loop gives (its item 5). It has no table
of its own: its locked specification will be written from the table above,
which is designs/ota/requirements.tcl as the loop study writes it
(`make loop-study`, that is `sucsize size loop -requirements
designs/loop/requirements.tcl`); signoff's rebuilt check compares the
committed copy with the one that CI makes. The study, its model and its
analyses are in the loop note (doc/loop.md, section Loop study). The OTA is
not sized, drawn or simulated yet (`ota:*` and `sucsize:size_ota` stay on
signoff/pending).

Each row applies to the OTA of the cell that needs the most current: a1,
the first resonator's input cell (feedback factor 0.286). "Share" is the
part of the 1 dB allowed loss (in noise power, against the ideal loop at
OSR 64) that the requirement spends. The column "paper, scaled" is the
conference paper's op amp (*Analysis and design of a 4th order bandpass
sigma delta modulator for GSM*, section 3), scaled from 80 MHz to 200 MHz
where a figure scales: context only.

Hand check of the current (no second simulation exists yet): gm = 2 pi x
2,065 MHz x 11.85 pF = 153.7 mS; at gm/ID 12 each input device carries
12.8 mA, the tail 25.6 mA; the folded branches carry 1.2 times the tail,
so 25.6 x 2.2 = 56.4 mA. The slew current SR C_eff / 2 = 1,100 V/us x
11.85 pF / 2 = 6.5 mA is the smaller.

## Per cell

From build/loop/report.md of the same run. The cells a1 and r1 are the
first resonator's, a2 and r2 the second's.

| cell | beta | C2 pF | load pF | C_eff pF | GBW MHz | gm mS | tail mA (GBW) | tail mA (slew) | supply mA | largest value V | largest step V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a1 | 0.286 | 6.19 | 7.43 | 11.85 | 2065 | 153.7 | 25.62 | 6.52 | 56.37 | 0.898 | 1.577 |
| r1 | 0.444 | 6.19 | 7.64 | 11.08 | 1328 | 92.4 | 15.40 | 6.09 | 33.88 | 0.898 | 1.577 |
| a2 | 0.262 | 0.35 | 0.42 | 0.68 | 2249 | 9.6 | 1.60 | 0.37 | 3.51 | 0.844 | 1.302 |
| r2 | 0.444 | 0.35 | 0.54 | 0.73 | 1328 | 6.1 | 1.02 | 0.40 | 2.25 | 0.844 | 1.302 |

The largest step is the output value, since the cell settles from zero
each cycle; the change from one cycle to the next (1.577 V) would be the
step of a cell that settled from its last value, and with it the slew
rate would be 1.8 times higher.

## What the table costs, and what would lighten it

The first resonator carries the loop's thermal noise unshaped, so the kT/C
share sets its capacitors at 6.19 pF, eighteen times the second's, and its
two OTAs need 56 and 34 mA: about 96 mA for the four. The paper's op amp,
scaled, asks a tenth of that slew rate and gives no noise or load. The
conclusion is the table's, not a tuning choice: a loss of 1 dB against an
ideal loop of 69.9 dB at OSR 64 puts the thermal noise about 10 dB under
the quantization noise, 80 dB under a -6 dBFS tone in a 1.56 MHz band.

What moves it, scaled from the study's own relations by arithmetic (no
run behind these figures):

- the kT/C share: C2, C_eff and the current go as 1/share. Every
  impairment on at once cost 0.07 dB (standard error 0.21 dB), well under
  the 1 dB, because slew and swing are met by margins and the quantizer's
  noise and delay spend 0.43 % between them. Shares of 14 % for kT/C,
  with slew and swing at 0.25 % each and the rest as they are (5 + 0.1 +
  0.6 + 2.85 + 2.85 + 0.25 + 0.25 + 14 = 25.9), would take the first OTA
  to about 40 mA (56.4 x 10 / 14);
- the swing: kT/C goes as the square of the state voltage, and the largest
  state is already 0.898 V of a 1.08 V requirement, about what a folded
  cascode swings at 1.8 V;
- the allowed slewing: 10 % of the window in place of 25 % leaves 1.98 ns
  for linear settling and takes f_c to about 490 MHz (GBW and current down
  by about a sixth), with a slew rate near 1,700 V/us;
- the cell: a flip-around delay cell for r1 and r2 (no C2 to reset, a
  feedback factor near 0.8) would halve their kT/C and raise their beta,
  but it is not the paper's cell (its Figure 6), which the study models.

The OTA's locked specification is to be written from this table, and the
choice between these levers belongs there.
