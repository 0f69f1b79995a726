# The closed fs/4 loop (benches/loop.sp)

The quantizer's specification asks that the extracted cell, closed in a
fs/4 bandpass loop, shows its notch: the row loop_notch (notch_db at least
30 dB at tt, ss_hot and ff_cold) and the stretch row loop_sqnr (sqnr_db, 80
dB, printed only). The loop bench builds that loop around the cell with
ideal parts of its own, and its post, `sucsize fft`, reads the decisions
and prints the figures. This note gives the loop's equations, the bench's
timing and levels, its step and tolerance, the figures' definitions, the
tests, and the results. The datasheet (doc/quantizer.md) carries the
figures in its tables.

## Loop equations and coefficients

The loop is the conference paper's first architecture (*Analysis and
design of a 4th order bandpass sigma delta modulator for GSM
communications standard*, section 2.2): a second-order lowpass loop under
the transform z^-1 -> -z^-2, whose noise transfer function is
NTF = (1+z^-2)^2 and signal transfer function STF = -z^-2 (its equations
9 and 10).

The lowpass prototype has two delaying integrators I(z) = z^-1/(1-z^-1).
The first takes x - y; the second takes the first's output, x once more
and -2y; the quantizer decides on the second's output u:

    U = I (I (X - Y) + X - 2Y)  =  (I^2 + I) X - (I^2 + 2I) Y

With Y = U + E (E the quantization error of a unit-gain quantizer),
Y (1 + I)^2 = (I^2 + I) X + E, and since 1 + I = 1/(1 - z^-1):

    NTF = (1 - z^-1)^2        STF = (I^2 + I)(1 - z^-1)^2 = z^-1

The feed of x into the second integrator is what makes STF a single delay
(without it STF would be z^-2). The transform z^-1 -> -z^-2 turns each
integrator into a resonator R(z) = -z^-2/(1+z^-2), with 1 + R =
1/(1+z^-2), so

    NTF = (1 + z^-2)^2        STF = -z^-2

the paper's equations. The coefficients are those of the prototype: 1 and
1 for x, 1 and 2 for the feedback, 1 from the first resonator to the
second. In the time domain, with r1 and r2 the resonators' outputs:

    r1[n] = -r1[n-2] - (x[n-2] - y[n-2])
    r2[n] = -r2[n-2] - (r1[n-2] + x[n-2] - 2 y[n-2])
    y[n]  = +1 when the quantizer decides that r2[n] > 0, else -1

Each resonator is the delay-based one of the paper's section 3 (Figure 5):
two delay cells in a loop with a sign change. The bench's cell a holds
-(r + input) one cycle later, cell r holds a one cycle later, so r[n] =
a[n-1] = -(r[n-2] + input[n-2]). A delay cell is z^-1: a master sample-
and-hold samples its input in cycle n-1 and a slave passes it on in cycle
n.

**The quantizer's own delay.** The quantizer samples r2[n] as trk falls
(2.3 ns into cycle n) and the DAC holds its decision from the capture edge
(4.6 ns into cycle n) until the next one. The masters sample y[n] after
that edge, in the same cycle, and y[n] first reaches r2 at r2[n+2]. So
the decision's delay, 2.3 ns from sample to DAC, lies inside the cycle
that the equations give it: no excess loop delay is left, and the
coefficients need no correction for it. A quantizer whose decision came
after the capture edge would be caught by the bench's undecided count
(below), not hidden.

## Timing

One XSPICE digital clock (d_osc, 200 MHz) gives every phase through
digital delays, inverters and AND gates: trk = clk and not (clk delayed
2.3 ns); lat = not clk and not (clk delayed 4.9 ns); the capture clock =
lat delayed 2.125 ns; phase A = capture and lat. dac_bridge drives the
cell's trk and lat pins and the bench's phase A with 50 ps edges, whose
50 % crossings fall 25 ps after the digital events; the capture edge acts
at its digital instant, so its delay is 2.1 ns + 25 ps. Against trk's 50 %
rise, the phases are those of the datasheet's phase table:

| event | time in the cycle |
|---|---|
| trk rises, slaves follow their masters (phase B = trk) | 0.00 ns |
| trk falls: the cell samples r2[n]; slaves hold | 2.30 ns |
| lat rises: the cell decides | 2.50 ns |
| the record's sample instant (all states hold) | 4.55 ns |
| capture: the flops take the outputs; the DAC changes; phase A opens | 4.60 ns |
| lat falls; phase A closes: masters hold y[n], x[n] and the states | 4.90 ns |

The gates add 1 ps each, so lat's edges fall 1 ps later than the table's
against trk's; the capture edge is set from lat's digital edge. The
clock's first rise is set so that the record's sample instants fall on
whole multiples of 5 ns (`linearize` in the deck then reads every vector
at those instants).

**DAC logic.** adc_bridge converts each output (threshold vdd/2) for a
d_dff clocked at the capture edge; the flop of outp drives the DAC
(dac_bridge: +1 for a one, -1 for a zero, 0 for an unknown). The flop of
outn only counts: a capture where both flops hold one value (both outputs
low, a latch that has not decided, or both high) is an undecided capture,
printed as `loop_undecided`.

**Delay cells.** Each sample-and-hold is an ideal switch (ngspice `sw`,
2 kohm on, 1e15 ohm off) into a 10 fF capacitor, read by a unit-gain
controlled source: a 20 ps time constant, settled within phase A's
250 ps after the DAC's edge (the records obey the resonator equations to
2.4e-5 of a DAC unit or better; section Step and tolerance). The
capacitors are small so that ngspice's charge tolerance (1e-14 C) lets
the steps over them be long: with 0.2 pF a cycle took about 20 more time
points.

## Levels

The DAC gives +-1 (the bench's unit); the tone is 0.5 of it, -6 dBFS. The
second resonator's output drives the cell through a controlled source,
0.9 V +- r2 x 50 mV on each side (100 mV differential a unit), and 1 kohm
into each input pin, as in every other bench; each output is loaded with
10 fF. In the ideal loop r2 reaches 3.9 units (0.39 V differential) and
r1 2.1 units; the run's own largest values are printed as `loop_r2_max`
and `loop_r1_max`. The scale is the bench's choice: a 1-bit loop decides
on the sign of r2 alone, so the scale sets only how far the cell's offset,
noise and kickback reach into the decisions (0.1 units is 10 mV at the
pins). A decision whose sign differs from that of the r2 the cell sampled
counts in `loop_wrong`, with the largest such |r2| in mV at the pins as
`loop_wrong_max_mv`.

## Run

    signoff sim signoff/quantizer.toml loop --corner tt --samples 0

The sign-off runs it at tt, ss_hot and ff_cold (the rows' corners), no
mismatch. A run is 32 start-up cycles, then 2048 decisions (loop_start
and loop_n), 2 more cycles for the record: 2,082 cycles of 5 ns. The loop
settles within a few cycles (its NTF and STF are FIR, four samples long);
the 32 also cover the first cycles after the operating point. The tone
is k fs / N with k = 509 (49.707 MHz), amplitude 0.5, starting at 30
degrees. The deck writes loop.rec into its run folder: its first line
gives n, k, amp and start; then one row per decision: y (the DAC's
value), yn (the value of outn's flop, in the DAC's levels), u (r2[n], the
input of decision n), x (the input sampled in that cycle) and r1.

## Step and tolerance

The loop bench's maximum step is 400 ps and its relative tolerance
(reltol) 3e-3, three times ngspice's default; the other benches keep
50 ps and the default. What sets a loop cycle's cost was measured on
short runs of the deck and the netlist that signoff wrote at tt (34
cycles, ngspice alone with signoff's start-up lines, `rusage all`):

| deck | Newton iterations a cycle | accepted / rejected time points a cycle |
|---|---|---|
| the first draft: 50 ps, reltol 1e-3, 0.2 pF sample-and-holds | 736 | 199 / 47 |
| 400 ps, reltol 1e-3, 0.2 pF | 716 | 177 / 61 |
| 400 ps, reltol 1e-3, 10 fF (the bench's sample-and-holds) | 658 | 158 / 54 |
| 400 ps, reltol 2e-3, 10 fF | 536 | 129 / 42 |
| 400 ps, reltol 3e-3, 10 fF (the bench) | 467 | 113 / 36 |
| the same, with the XSPICE parts replaced by analog pulse sources and a behavioural capture (a probe, not a bench) | 388 (reltol 2e-3) | 111 / 18 |

A maximum step of 1 ns gave the same count as 400 ps: past 400 ps the
cell's own edges set the step. Any XSPICE event-driven instance adds
about 150 iterations a cycle (two adc_bridges whose outputs drive nothing
added 164; an unconnected d_osc 151), most of them rejected time points
around the events; the issue asks for XSPICE clock and DAC logic, so the
bench keeps them and pays this.

**Compared once with the defaults**, on a record of 256 decisions at tt
(64 start-up cycles, k = 63, the extracted netlist, three `signoff sim
... loop --corner tt --samples 0 --at loop_n=256 --at loop_k=63` runs side
by side on copies of the working tree before 2dc5e70, the deck's
`.options reltol` line edited): the bench's step and tolerance (400 ps,
3e-3), 400 ps with 2e-3, and the defaults (50 ps, reltol 1e-3).

| run | decisions equal to the defaults' | first that differs | largest resonator-equation residual | core-s (3 side by side) |
|---|---|---|---|---|
| 50 ps, 1e-3 (the defaults) | - | - | 2.7e-6 | 195.8 |
| 400 ps, 2e-3 | 242 of 256 | 177 | 1.9e-5 | 153.7 |
| 400 ps, 3e-3 (the bench) | 242 of 256 | 177 | 2.4e-5 | 129.6 |

The bit streams do not agree to the end: both coarse runs equal the
defaults' up to decision 176 and differ in 14 of the 80 after. The cause
is the loop, not the cell's decisions: no run had an undecided capture or
a decision against the sign of r2 that the cell sampled, and both coarse
runs differ from the defaults in the same 14 decisions. The sampled input
differs between the steps by up to 1.8e-4 units (the sample-and-hold's
20 ps tracking), the lossless resonators keep every difference and the
cascade of two lets it grow (r2 differed by 0.004 to 0.026 units at the
record's first decisions and by 0.07 by its hundredth), until a decision
near zero goes the other way, after which the two loops run apart as two
draws of the same loop. So the step is judged by the figures of whole
records, not bit for bit:

| run, 2048 decisions at tt, 2dc5e70's deck | notch_db | sqnr_db | loop_wrong | run wall-s |
|---|---|---|---|---|
| extracted cell, the bench's 400 ps and 3e-3 (section Results) | 55.97 | 65.55 | 0 | 776 |
| extracted cell, 50 ps and the default reltol | 60.67 | 70.26 | 2 (0.35 mV) | 1,161 |
| ideal quantizer (tests/cases/ideal_quantizer.spice), 400 ps and 3e-3 | 61.83 | 71.42 | 0 | not timed |
| ideal quantizer, 50 ps and the default reltol | 61.21 | 70.80 | 0 | not timed |

The extracted runs are `signoff sim signoff/quantizer.toml loop --corner
tt --samples 0` on clones of 2dc5e70, the second with the deck's
`.options reltol` line taken out and `--at loop_step=50p`, each on a core
of its own; the ideal runs the same with `--schematic` on copies whose
schematic is the ideal quantizer. With the ideal quantizer the coarse
step and tolerance gave a 0.6 dB deeper notch, with the cell a 4.7 dB
shallower one: each pair is two draws of one loop (their r2 maxima differ
too), and a single record of 2048 decisions rests on 12 in-band bins, so
a few dB between draws is what such records do (the design review's
finding C3). No sign of a loss that the coarse step brings; every figure
is 26 dB or more over the row. The comparison costs 1,161 against 776 s
a run at tt.

## FFT figures

The loop bench's post, `sucsize fft` (lib/sucsize/fft.tcl), reads the record
that benches/loop.sp writes into its run folder, loop.rec, and prints three
figures: `tone_dbfs`, `notch_db` (judged by the row loop_notch, at least
30 dB) and `sqnr_db` (the stretch row loop_sqnr, 80 dB, printed only).
tools/fftcheck.py computes the same three figures a second time from the
same record, with its own reader and numpy's real FFT; it shares no code
with the Tcl post. tests/fft.test holds the two within 0.1 dB of each other
on every record in tests/cases/loop.

### The record

Line 1 is `# loop record:` followed by key value pairs: n (the decisions the
record must hold), k (the tone's bin), amp (the tone's amplitude in DAC
units) and start (the start-up cycles dropped before the record). n, k and
amp are required; other keys are ignored. Line 2 names the columns (the
first is the scale t); then one row per decision. Only column y enters the
figures: the decision as the DAC gives it, +1 or -1 (0 for an undecided
capture). Numbers are ngspice's e-notation or plain decimals.

### Definitions

N = n, a power of two (math::fourier::dft then takes its fast transform),
and m = 0 .. N/2:

| quantity | definition |
|---|---|
| window | w[n] = 0.5 - 0.5 cos(2 pi n / N), n = 0 .. N-1 (periodic Hann) |
| spectrum | X[m] = sum over n of w[n] y[n] exp(-j 2 pi m n / N) |
| power per bin | P[m] = 2 \|X[m]\|^2 / (1.5 (sum w)^2) |
| tone bins | T = {k-2 .. k+2} |
| tone power | P_tone = sum of P over T (A^2/2 for a coherent tone of amplitude A) |
| Nyquist bins | B_all = {0 .. N/2} less T |
| in-band bins | B_in = {m : \|m - N/4\| <= N/256} less T (fs/4 +- fs/256) |
| tone_dbfs | 10 log10(P_tone / 0.5); full scale is a sine of amplitude 1, the DAC level; its expected value is 20 log10(amp), -6.02 dBFS at amp 0.5 |
| notch_db | 10 log10(mean of P over B_all / mean of P over B_in) |
| sqnr_db | 10 log10(P_tone / (mean of P over B_in x N/128)); the band fs/128 wide is N/128 bins |

P is calibrated for noise: 1.5 bins is the periodic Hann window's noise
bandwidth, N sum w^2 / (sum w)^2, exactly 1.5 for this window. A coherent
tone fills bins k - 1 .. k + 1 with P_tone = A^2/2 over them; T is the main
lobe's width, k +- 2, so that the tone's power stays out of both means. At
N = 2048 B_all holds 1020 bins and B_in 12 (bins 504 to 520 less the
tone's five).

### Why Hann

The decision stream is not periodic in N: whatever the record holds that is
not on a bin leaks through the window's sidelobes. The rectangular window's
sidelobes fall at 6 dB an octave, so the strong noise out of band fills the
notch; how deeply depends on the record: in the design review (case R7) an
ideal (1+z^-2)^2 loop at -6 dBFS, N = 2048, gave a 26.5 dB notch at
k = 511 or 513 without a window, with 18 of 40 tone and phase choices under
30 dB, and 53.9 dB or more with Hann. Hann's sidelobes fall at 18 dB an
octave. The periodic form is the one whose noise bandwidth is exactly 1.5
bins and whose coherent tone falls on three bins exactly (numpy's
`hanning` is the symmetric form, and tools/fftcheck.py writes the periodic
one itself).

### Why k = 509

The tone at k = N/4 - d puts its odd harmonics h k at N/4 +- h d after
folding (h N/4 is N/4 or 3N/4 modulo N), and its even ones near 0 and N/2.
The band is N/4 +- N/256, +-8 bins at N = 2048. With d = 1 (k = 511 or
513) the 3rd, 5th and 7th harmonics land in the band (bins 515, 507, 519 at
k = 511); d = 3 is the least that puts every harmonic outside: at k = 509
the 3rd folds to bin 521 and the 5th to 497, and the odd h-th lies 3h bins from
N/4. The 3rd's own main lobe (520 to 522) reaches the band's edge bin 520.
At d = 3 the tone's five bins (507 to 511) still lie within the band. k is
odd, so it shares no factor with N and the tone takes N distinct phases
over the record.

### Print rules

| record | prints | exit |
|---|---|---|
| readable, N rows, not constant, tone within 1 dB of 20 log10(amp) | tone_dbfs, notch_db, sqnr_db | 0 |
| tone more than 1 dB from 20 log10(amp) | tone_dbfs and a line saying why; no notch_db, no sqnr_db | 0 |
| every y the same (all +1, all -1: a dead loop) | a line saying why, no figure | 0 |
| more or fewer rows than n | a line saying why, no figure | 0 |
| can't be read: no file, no `# loop record:` line, no n, k or amp, no y column, a row that does not parse or has the wrong number of fields, n not a power of two, tone bins outside 0 .. N/2 | a message on stderr naming the file and the line | 1 |

The constant record is the design review's case S2: notch_db is a ratio of
two noise densities and needs no tone, so a dead loop would pass the row
without the tone's gate. A row without a figure fails.

### The ideal loop's figures

Records made by tests/cases/loop/ideal_loop.tcl, a discrete-time model of
the bench's loop with an ideal quantizer (the loop's equations, states from
0, 64 start-up decisions dropped), amp 0.5, phase 0.3 rad, N = 2048; the
commands that made them are in tests/cases/loop/README. Figures from
`bin/sucsize fft RECORD` and `python3 tools/fftcheck.py RECORD` at 2dc5e70
(tclsh 8.6.16 with tcllib's math::fourier 1.0.3; numpy 2.4.6):

| figure | record | limit | sucsize fft | fftcheck.py | margin |
|---|---|---|---|---|---|
| tone_dbfs | ideal_n2048_k509.rec | -6.02 +- 1 dB | -6.0186 dBFS | -6.0186 dBFS | 0.998 dB |
| notch_db | ideal_n2048_k509.rec | >= 30 dB (loop_notch); >= 50 dB (test) | 58.4107 dB | 58.4107 dB | 28.41 dB; 8.41 dB |
| sqnr_db | ideal_n2048_k509.rec | >= 80 dB (stretch) | 68.0052 dB | 68.0052 dB | -11.99 dB |
| tone_dbfs | ideal_n2048_k511.rec | -6.02 +- 1 dB | -6.0203 dBFS | -6.0203 dBFS | 1.000 dB |
| notch_db | ideal_n2048_k511.rec | >= 50 dB (review case R7) | 56.0554 dB | 56.0554 dB | 6.06 dB |
| sqnr_db | ideal_n2048_k511.rec | >= 80 dB (stretch) | 65.6477 dB | 65.6477 dB | -14.35 dB |

The stretch row loop_sqnr is not met by the ideal loop. The linear model
of a 1-bit quantizer (levels +-1, error power 1/3, white) through NTF =
(1+z^-2)^2 at OSR 64 gives in-band noise 1/3 x pi^4 / (5 x 64^5) = 6.05e-9
and, for the -6 dBFS tone's 0.125, 73.1 dB; the records give 68.0 dB (k =
509) and 65.6 dB (k = 511), a few dB under the model, as a 1-bit
quantizer's effective gain under 1 raises the in-band noise. One record's
in-band noise at N = 2048 rests on 12 bins and moves by a dB or more from
record to record (the design review's finding C3 measured 0.86 dB rms at N
= 16384), so these are single draws, not the loop's mean. At -6 dBFS the
80 dB stretch row lies beyond this loop, whatever the quantizer; the row
gates nothing, and a measured sqnr_db near 70 dB is read as the loop's
limit, not the quantizer's. The loop study (issue 22) is to give the mean
over many records.

### Tests of the FFT

tests/fft.test (`tclsh tests/fft.test`, about 14 s on the development
machine of doc/budget.md, run alone) runs both commands through their
command lines:

- Tcl against numpy on every tests/cases/loop/*.rec: the same figures
  printed, each within 0.1 dB; and the committed records are the
  generator's output for the README's commands, byte for byte.
- A hand calculation: y[n] = 0.5 sin(2 pi k n/N) + a cos(2 pi m1 n/N) +
  b cos(2 pi m2 n/N), a = 0.3 at a bin far out of band, b = 0.001 at an
  in-band bin clear of the tone, at k = 509 and 511. A cosine c at bin m
  gives P[m] = c^2/3 and P[m +- 1] = c^2/12, c^2/2 in all, so tone_dbfs =
  10 log10(1/4) = -6.0206 dBFS, notch_db = 10 log10(|B_in| (a^2 + b^2) /
  (|B_all| b^2)) = 30.2483 dB and sqnr_db = 10 log10(32 |B_in| / (N b^2))
  = 52.7300 dB, met within 0.01 dB by both.
- The ideal records: notch_db 50 dB or more at k = 511 (review case R7)
  and at k = 509.
- No figure: all +1 (the dead loop), all -1, 2047 rows of n 2048, a tone
  2 dB low, 1.1 dB low and 1.1 dB high; a tone 0.9 dB low gives figures.
- Errors, exit 1 with the file and line: no file, no header, a header
  without k, a word in place of a number, a row one field short, n 2000,
  a tone whose bins leave 0 .. N/2.
- `-spectrum` (the plot's data): a coherent tone of amplitude 0.5 at bin
  509 reads 10 log10(0.125 x 4/6 / 0.5) = -7.7815 dBFS at its bin and
  -13.8021 dBFS beside it, with N/2 + 1 lines; a record of 2047 rows is an
  error naming the count and writes no file; -spectrum without a file is
  a usage error.

## Noise transfer function

tests/loop_bench.test runs the bench with an ideal quantizer in place of
the cell (tests/cases/ideal_quantizer.spice: the input difference sampled
as trk falls, its sign on the outputs while lat is high; bench-only, never
a signed-off block), through `signoff sim --schematic` on a scratch copy,
2048 decisions at tt, and checks the loop against its equations:

- loop-bench-1: the record obeys the two resonator equations at every
  sample to 1e-3, every decision is the sign
  of r2, no capture is undecided, and the post prints the tone within 0.1
  dB of -6.02 dBFS and notch_db of 50 dB or more.
- loop-bench-2, a second calculation of the NTF from the record: q[n] =
  y[n] + x[n-2] (the output less STF x) equals e through (1+z^-2)^2,
  e[n] + 2e[n-2] + e[n-4], with e = y - r2 (to 1e-3); and the power of q
  (periodic Hann window) in fs/4 +- fs/256 equals the analytic
  |1+z^-2|^4 = 16 cos^4(2 pi m / N) applied bin by bin to the spectrum of
  e, within 1 dB, as does each octave band from 8 bins off fs/4 to the
  band's ends. `tclsh tests/loop_bench.test` prints the figures; run
  after the commit that gave the check the post's own power per bin
  (whose scale drops out of every comparison): identity error 5.3e-5; in
  the band q -77.80 dB against -77.15 dB computed (0.64 dB); octave bands
  from 8, 16, 32, 64, 128 and 256 bins off fs/4: 0.23, 0.003, 0.011,
  0.004, 0.000 and 0.000 dB apart (the same gaps as at 2dc5e70).
- loop-bench-3: the same check fails a record whose filter feeds 1.5 y
  back in place of 2 y.
- loop-bench-4: a dead loop (outp held high: every decision a one) prints
  no notch_db and no sqnr_db, so both rows fail (the second review's case
  S2).

Bin by bin within 4 bins of fs/4 the two spectra differ by up to 12 dB:
the window's main lobe spreads each bin over three, and |NTF|^2 changes
by 9 dB or more from one bin to the next there. The band's power and the
octave bands are compared, not single bins.

## Results

**Run:** `signoff sim signoff/quantizer.toml loop --corner tt,ss_hot,ff_cold
--samples 0 -j 3` on a clone of 2dc5e70 with the layout built from it
(capacitance-only extraction, the three runs side by side on three cores
of the development machine of doc/budget.md). The sign-off of `.ci/run`
on a fresh clone of 2dc5e70 pinned to two cores (doc/budget.md, section
Two-core CI run (issue 16)) gave the same figures to the last digit and
the same tt record byte for byte; its run times were 614, 608 and 617 s.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| notch_db (loop_notch) | 55.97 dB | 57.66 dB | 60.02 dB | >= 30 dB |
| sqnr_db (loop_sqnr, stretch) | 65.55 dB | 67.25 dB | 69.62 dB | >= 80 dB, printed only |
| tone_dbfs | -6.0186 | -6.0186 | -6.0185 | -6.02 +- 1 dB (the post's gate) |
| loop_undecided | 0 | 0 | 0 | - |
| loop_wrong (largest input, mV at the pins) | 0 | 5 (0.73 mV) | 0 | - |
| loop_r1_max, loop_r2_max (DAC units) | 2.15, 3.81 | 2.14, 3.75 | 2.16, 3.88 | - |
| run wall-s (one thread, 2,082 cycles) | 776 | 755 | 784 | - |

Every corner meets loop_notch by 26 dB or more. The notch of the loop
around the cell lies within the spread of single records of the ideal
loop (56.1 and 58.4 dB above): the cell's offset, kickback and finite
decision time do not show at this resolution. At ss_hot five decisions
went against the sign of r2 that the cell sampled, each on an input of
0.73 mV or less at the pins; the cell's systematic offset there is
0.23 mV, and the previous cycle's input, up to 0.39 V differential, may
leave some memory (doc/quantizer.md, section Per corner: the cycle bench's
kickback at ss_hot is 2.6 mV at the pins):
such errors are shaped by the NTF like the quantization error itself.
No capture was undecided: every decision had both outputs apart by the
capture edge.

loop_sqnr is missed at every corner, by 10 to 14 dB, as the ideal loop
misses it (section FFT figures): the stretch row asks more than a
second-order 1-bit loop at -6 dBFS gives at OSR 64.

## Spectrum

`make loop-plot` draws doc/loop_spectrum_tt.png (tools/loop_spectrum.gp,
gnuplot) from the committed record of the tt run
(tests/cases/loop/extracted_tt.rec) through `sucsize fft -spectrum`, the
power per bin in dBFS.

![spectrum of the tt run](loop_spectrum_tt.png)

## Loop study

The loop study (`make loop-study`: `sucsize size loop -requirements
designs/loop/requirements.tcl -out build/loop/requirements.tcl -report
build/loop/report.md`, lib/sucsize/size/loop.tcl) turns the loop's own
requirements into the OTA's: designs/ota/requirements.tcl, the table with
which the OTA's note (doc/ota.md) opens. It is a behavioural model of the
same loop in Tcl, with every part that the OTA and the quantizer set as a
parameter, deterministic analyses that spend a share of the allowed loss
each, and a simulation that confirms the whole. Every figure below is from
`make loop-study` at 367c44a (build/loop/report.md) unless the text names
another run.

### The model

The loop is the one above (the paper's section 2.2), with each resonator
the delay-based one of its Figure 5: two SC delay cells in a loop, a and r.
The states are scaled: r1 by k1 = 1/2 and r2 by k2 = 1/4
(designs/loop/requirements.tcl says why), in units of one DAC level, FS =
0.8 V differential:

    a1[m] = -(r1[m-1] + k1 x[m-1] - k1 y[m-1])            r1[m] = a1[m-1]
    a2[m] = -(r2[m-1] + (k2/k1) r1[m-1] + k2 x[m-1] - 2 k2 y[m-1])
                                                            r2[m] = a2[m-1]

Unscaled, these are the bench's equations (section Loop equations and
coefficients); tests/loop_bench.test loop-bench-5 drives the model from
the bench's record with the ideal comparator and finds the first 256
decisions equal, r2 within 7.9e-3 units (the difference grows by about
3e-5 a cycle: the lossless resonators keep it, as in section Step and
tolerance).

**The delay cell** (the paper's Figure 6, -C1/C2 z^-1), as the model
takes it. The text copy of the paper has no figure, so this is the study's
choice, stated because finite gain and slew act differently in the two
forms:

- C2 is reset while lat is high, and the output settles **from zero** in
  the transfer window while trk is high. Finite DC gain A is then a static
  gain error, 1/(1 + 1/(A beta)), with no memory of the last output, and
  the step that slews is the whole output value (the largest state value,
  0.898 V), not the change from the last cycle (1.577 V at most, recorded
  too). A cell that settled from its last value would turn the gain error
  into a leak of the last output and slew on the change.
- The input capacitors are doubled: one pair samples while trk is high,
  the other transfers the sample of the cycle before, so that one OTA
  gives a whole cycle of delay (two single-phase cells in a loop would
  resonate at fs/2).
- The DAC's capacitors take +-FS in the transfer phase, so y[m-1],
  captured 0.4 ns before the window opens, enters without a further delay,
  as in the bench.
- beta = C2 / (C2 + 1.25 sum C1): the summing node carries the input
  capacitors and a parasitic allowance of 25 % of them. beta is 0.286 for
  a1 (C1 for r1, x and y: 1, 0.5 and 0.5 of C2), 0.444 for r1 and r2, and
  0.262 for a2 (1, 0.5, 0.25 and 0.5).
- Settling in the window T = 2.30 - 0.10 = 2.20 ns (trk's high time less
  an allowance for the switches' edges): slewing at SR while the error
  exceeds SR tau, then single-pole settling, tau = 1/(2 pi f_c), f_c =
  beta GBW; the output clips at the swing; each cell adds the kT/C noise
  of its sampling capacitors and of C2's reset, and the OTA's noise
  (fixed seed: record i uses seed 1 + i).

**The quantizer** decides on r2 plus its offset, its input noise (Box-
Muller on Tcl's seeded rand), and a hysteresis of half its width toward
the last decision. Its decision delay is placed by the phase table: the
DAC captures 2.10 ns after lat rises, and the decision_time row allows
2.0 ns at 1 mV, so with a regeneration time constant of 0.2 ns (an
allowance) an input under 1 mV x exp(-0.1/0.2) = 0.607 mV decides after
the capture, and the capture then gives -1 (both outputs low), as the
bench's DAC logic does.

Each record runs 64 start-up cycles and 16,384 decisions of a coherent
tone at bin 4,073 (n/4 - 23: odd, and 3k and 5k alias outside the band),
-6.02 dBFS; the 32 records of every mean differ in the tone's phase,
spread over half a turn. Not over a whole turn: the ideal loop is odd, so
a phase half a turn further gives every decision of the other sign and the
same spectrum (tests/loop_study.test phase-1), and the first draft's 32
records were 16 pairs of repeats.

### The linearised loop

With a unit-gain quantizer (y = r2/k2 + e), cell gains g and w = z^-1,
P = g_a1 g_r1 w^2, Q = g_a2 g_r2 w^2 and Den = 1 + P - Q:

    NTF = (1 + P)(1 + Q) / Den          STF = -Q / Den
    from r1: -Q / Den                   from a1: -Q g_r1 w / Den
    from r2: (1 + P) / Den              from a2: (1 + P) g_r2 w / Den

(with every g = 1: NTF = (1 + z^-2)^2 and STF = -z^-2). A noise injected
at a cell's output (unscaled: divided by its resonator's k) reaches the
band as its variance times (1/pi) int |H|^2 over fs/4 +- fs/256; for the
first resonator's cells that is 1/64 of it, unshaped, for the second's
31 dB less. A gain error moves the NTF's zeros inside the
unit circle (radius sqrt(G)), and its cost is the rise of the NTF's band
integral and the fall of the tone through the STF.

### Shares

The 1 dB allowed against the ideal loop is 10^0.1 - 1 = 25.89 % of the
ideal loop's in-band noise power (designs/loop/requirements.tcl; shares
that do not add up to it within 0.01 % are an error). The plan's example
split (kT/C 10 %, the quantizer's three items 1.5 % each, the OTA's four
2.8 % each) was the first draft's; the study moved three of them:

| share | % | plan's example | spent by (analysis) |
|---|---|---|---|
| kT/C | 10.00 | 10 | the sampling capacitors (70 %) and the OTAs' noise (30 %) |
| quantizer offset | 5.00 | 1.5 | 3 x 5.0 mV (offset_sigma row): 0.19 dB = 4.5 %, standard error 0.06 dB, over 256 records (section Analyses) |
| quantizer noise | 0.10 | 1.5 | 0.5 mV rms (input_noise row), linearised NTF: 0.0009 % |
| quantizer delay | 0.60 | 1.5 | the decision_time row placed by the phase table, linearised NTF: 0.43 % |
| OTA DC gain | 2.85 | 2.8 | linearised NTF: 2.46 % at 63 dB |
| OTA settling | 2.85 | 2.8 | linearised NTF: 2.73 % at 590 MHz |
| OTA slew | 2.25 | 2.8 | the largest step slews within 25 % of the window; confirmed, not computed |
| OTA swing | 2.24 | 2.8 | no clipping at the largest state value + 20 %; confirmed, not computed |

How they were tightened: the offset's 1.5 % (0.065 dB) could not hold what
256 records with the offset alone lost, so it takes 5 %; the quantizer's
noise and delay give up what their analyses do not spend, and slew and
swing, which no analysis spends (their criteria are a slewing time and a
margin), give up 0.55 and 0.56 %. DC gain, settling and kT/C, the shares
that set the OTA's figures, are the plan's, so the table of doc/ota.md
did not move.

### The ideal loop

32 records of 16,384 decisions (mean, standard error of the mean):

| figure | mean | standard error |
|---|---|---|
| sqnr_db at OSR 64 (fs/4 +- fs/256) | 69.87 dB | 0.15 dB |
| SQNR at OSR 200 (fs/4 +- fs/800) | 94.93 dB | 0.27 dB |
| notch_db | 60.27 dB | 0.15 dB |
| largest state value (r1, a1) | 0.898 V (1.12 FS) | - |
| largest state value (r2, a2) | 0.844 V | - |
| largest change in one cycle | 1.577 V | - |

The ideal loop does **not** reach the locked stretch row loop_sqnr (80 dB
at OSR 64): it gives 69.87 dB, 10 dB short, so no impairment of the OTA or
the quantizer is to blame for the bench's 65.6 to 69.6 dB. At OSR 200 it
gives 94.9 dB, above the paper's 85 dB peak; the tone (0.28 MHz from fs/4)
lies just outside that band, and the figure is its power over the noise in
fs/4 +- fs/800. The in-band noise of one record varies by about 0.9 dB rms
(design review C3), which the 0.15 dB standard error of 32 records shows.

### Analyses

Each gives the least value on its grid that keeps its cost within its
share, and the value one step short (tests/loop_study.test checks both):

- **DC gain** 63 dB (2.46 %; 62 dB gives 3.11 %). In closed form, near fs/4
  |1 + G w^2|^2 = delta^2 + 4 phi^2 with delta = 1 - G, so the band
  integral rises by (5/12)(delta_1^2 + delta_2^2)/phi_m^2, phi_m = pi/128:
  2.40 % at 63 dB (test gain-2).
- **Linear settling**: f_c = beta GBW at least 590 MHz, so that a step
  slewing its allowed quarter of the window still settles in the 1.65 ns
  left: residue exp(-6.12) = 0.221 %, 2.73 % of noise (580 MHz gives
  3.37 %; in closed form 2.69 %, test settling-3).
- **Swing**: 1.08 V differential peak, the largest state value 0.898 V
  plus 20 %.
- **Slew**: 1,100 V/us, so that the largest step slews for 24.8 % of the
  window at tau = 0.27 ns (1,090 V/us: 25.2 %).
- **kT/C**: a cell's output holds 2 kT (sum C1 + C2)/C2^2 (each side kT
  per capacitor; C2's reset counted), at 398 K (125 C, the hottest
  corner). The least total capacitance with 7 % of the ideal noise
  (9.2e-10 FS^2 in the band: the mean in-band noise power of the ideal
  records, 1.314e-8 FS^2, times 0.07) gives C2 = 6.19 pF in the first resonator and
  0.35 pF in the second (C_j = sqrt(alpha_j / w_j) sum sqrt(alpha_i w_i) /
  budget, rounded up to 10 fF). The OTA's load follows: the next cell's
  sampling capacitor plus 20 % (the output parasitic allowance) and C2 in
  series with the summing node. Second calculations: the hand figure of
  one cell (test ktc-2, within 2 %), and the model's linearised loop run
  in the time domain with the kT/C noise alone (unit-gain quantizer, no
  tone): +0.19 dB from the analysis over 4 records (test ktc-3).
- **OTA noise**: 0.50 nV/rtHz differential at f_c = 590 MHz, the other
  30 % of the kT/C share: a cell's output holds S_n pi f_c / (2 beta^2)
  (test ota-noise-2 integrates the single pole numerically).
- **Quantizer noise** (0.5 mV rms at the quantizer, 0.000625 FS of the
  scaled r2) through the NTF: 0.0009 % of its 0.1 %.
- **Quantizer delay**: 0.0786 % of the ideal decisions have 0 < r2 <
  0.607 mV; each such capture gives -1 for +1, an error of 2 shaped by the
  NTF like the quantization error: 0.43 % of its 0.6 %.
- **Quantizer offset**: the linearised NTF puts a DC offset at DC, far
  from the band, so it does not apply, and the loss comes from records.
  The study's 32 with the offset alone at 3 x 5.0 mV (0.019 FS) lost
  0.17 dB, standard error 0.18 dB, which cannot resolve a share. 256
  records (`bin/sucsize size loop -alone q_offset -records 256` at
  e0cf595's model, 4.5 core-min) lost **0.19 dB, standard error 0.06 dB**:
  the offset does cost the loop, three standard errors above zero, and
  more than the plan's 0.1 dB. The offset's share is 5 % (0.21 dB) for
  that reason (section Shares). The plan's next release, an auto-zeroed
  preamplifier, would cut it.

So the locked quantizer table costs the loop 0.0009 % for its noise and
0.43 % for its decision delay, each far under 0.1 dB, and 0.19 dB for its
offset at 3 sigma, over 0.1 dB.

### Confirmation

Every impairment on at once at the requirements found (the OTA's gain,
settling, slew and swing in every cell, every kT/C and OTA noise source,
the quantizer's offset at 3 sigma, its noise, a hysteresis of 1 mV and the
late window), the 32 tone phases of the ideal records, each with its own
seed: mean loss **0.07 dB**, standard error 0.21 dB, within the 1 dB
(SQNR 69.80 dB at OSR 64 and 84.37 dB at OSR 200; 678,560 cell transfers
slewed, none clipped, 744 late captures over 524,288 decisions). The
shares needed no tightening.

The breakdown, each group alone over the same 32 records
(`bin/sucsize size loop -alone LIST` at 5f2a108, whose model differs from
b890f1f's only in that its late window did not act; the rows with q_delay
are from b890f1f and later):

| impairments on | mean loss | standard error | the analyses' shares spent |
|---|---|---|---|
| gain | -0.11 dB | 0.22 dB | 2.46 % (0.11 dB) |
| settling | -0.01 dB | 0.21 dB | under 2.73 % (the full window: every step that does not slew settles for 2.2 ns) |
| slew | -0.38 dB | 0.24 dB | - |
| swing | 0.00 dB | 0.00 dB | - (no clipping: the records are the ideal ones) |
| gain, settling, slew, swing | -0.37 dB | 0.19 dB | - |
| kT/C | 0.33 dB | 0.23 dB | 7 % (0.29 dB) |
| OTA noise | 0.04 dB | 0.21 dB | 3 % (0.13 dB) |
| kT/C, OTA noise | 0.22 dB | 0.24 dB | 10 % (0.41 dB) |
| quantizer noise | 0.01 dB | 0.03 dB | 0.0009 % |
| quantizer hysteresis 1 mV | -0.05 dB | 0.06 dB | - |
| quantizer delay | -0.03 dB | 0.04 dB | 0.43 % (0.02 dB) |
| quantizer offset, noise, hysteresis, delay | 0.11 dB | 0.20 dB | - |

Two groups ran again over 256 records (`bin/sucsize size loop -alone
gain -records 256` and `-alone q_hyst -records 256` at 7ddd030, one core
each): the DC gain of 63 dB alone, **-0.17 dB, standard error 0.07 dB**
(a gain of 0.17 dB, where the analysis spends 0.11 dB), and the 1 mV
hysteresis alone 0.01 dB, standard error 0.02 dB. So the linearised
analysis of a gain error is conservative, and by more than its own
figure: a 1-bit quantizer's error is not white near fs/4 (its gain is not
1, so it carries part of r2; section Tests), and a small leak in the
resonators lowers that part in the band. The requirement stays the
analysis's; a lower DC gain than 63 dB may well hold the loss, but no
analysis here shows it, and one record or a short mean cannot (design
review LS9).

What the 32-record means show, and what they do not: every mean lies
within two standard errors of its analysis, and none resolves a share of
0.1 dB. The
deterministic impairments even read negative: a small change of the cells
moves the 1-bit loop onto another trajectory, and a record's in-band noise
varies by about 0.9 dB from one trajectory to the next, so the paired
loss of one record scatters by about 1.2 dB and the mean of 32 by 0.2 dB
(design review C3). The requirements therefore come from the analyses;
the simulation confirms that everything at once stays far inside the 1 dB,
and it does not rank the shares.

### Tests

tests/loop_study.test: the requirements file (missing, garbled, an
unknown, missing or doubled name, a value that is no number, a wrong unit,
an even tone bin, shares 0.02 % over and under: exit 2 naming it); each
analysis at its result and one step past it; the grid search's edges;
the worst cell in both orders; the confirmation's verdict just inside and
just past 1 dB and with no figure; the short form end to end; the model's
impairments acting (late captures, clipping, slewing, the slew model at a
hand-computed point); and the second calculations: the NTF's band
integral against its closed form (1e-6), the ideal model's noise shape
(q = y + x[n-2] against |1+z^-2|^4 applied to e's spectrum: within 0.02 dB
over the band and in each quarter), the notch floor at 40 dB of DC gain
against the pole radius ((1 - G)^4: -47.78 dB measured, -47.90 dB by
hand), kT/C against the linear loop, and tools/fftcheck.py on a model
record (within 0.1 dB of `sucsize fft`). The first drafts of the noise
shape and the notch floor took e as white and missed: by 17 dB in the
quarter of the band that holds the tone, and 50.6 against 55.1 dB for the
floor below the Nyquist mean. A 1-bit quantizer's gain is not 1, so its
error carries part of r2, which peaks near fs/4; shape-1 and notch-1 take
e's measured spectrum, as loop-bench-2 does, and the first drafts stay as
listed misses (shape-white-1, notch-white-1 in tests/misses). The
largest state is picked over the cells in both orders (state-1, state-2),
and a cell with no figure is an error (state-3). loop-bench-5
(tests/loop_bench.test) is the comparison with the bench above.

### Cost

96 records of 16,448 cycles (32 ideal, 32 offset-only, 32 confirmation),
one process: 63 core-s on the development machine (`make loop-study` after
the commit that transforms each record as N/2 complex points, user +
system 63.3 s, 63.6 s wall; 92 to 105 core-s before it, with the N-point
transform). CI runs it beside the sizing stage (doc/budget.md, section
Issue 22).
