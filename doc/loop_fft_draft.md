# FFT figures (draft section of the loop note)

Draft of the loop note's section FFT figures, to be merged into it.

The loop bench's post, `sucsize fft` (lib/sucsize/fft.tcl), reads the record
that benches/loop.sp writes into its run folder, loop.rec, and prints three
figures: `tone_dbfs`, `notch_db` (judged by the row loop_notch, at least
30 dB) and `sqnr_db` (the stretch row loop_sqnr, 80 dB, printed only).
tools/fftcheck.py computes the same three figures a second time from the
same record, with its own reader and numpy's real FFT; it shares no code
with the Tcl post. tests/fft.test holds the two within 0.1 dB of each other
on every record in tests/cases/loop.

## The record

Line 1 is `# loop record:` followed by key value pairs: n (the decisions the
record must hold), k (the tone's bin), amp (the tone's amplitude in DAC
units) and start (the start-up cycles dropped before the record). n, k and
amp are required; other keys are ignored. Line 2 names the columns (the
first is the scale t); then one row per decision. Only column y enters the
figures: the decision as the DAC gives it, +1 or -1 (0 for an undecided
capture). Numbers are ngspice's e-notation or plain decimals.

## Definitions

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

## Why Hann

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

## Why k = 509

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

## Print rules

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

## The ideal loop's figures

Records made by tests/cases/loop/ideal_loop.tcl, a discrete-time model of
the bench's loop with an ideal quantizer (the loop's equations, states from
0, 64 start-up decisions dropped), amp 0.5, phase 0.3 rad, N = 2048; the
commands that made them are in tests/cases/loop/README. Figures from
`bin/sucsize fft RECORD` and `python3 tools/fftcheck.py RECORD` at 20889ce
(tclsh 8.6.16 with tcllib's math::fourier 1.0.3; numpy 2.4.6):

| figure | record | limit | sucsize fft | fftcheck.py | margin |
|---|---|---|---|---|---|
| tone_dbfs | ideal_n2048_k509.rec | -6.02 +- 1 dB | -6.0186 dBFS | -6.0186 dBFS | 0.998 dB |
| notch_db | ideal_n2048_k509.rec | >= 30 dB (loop_notch); >= 50 dB (test) | 58.4107 dB | 58.4107 dB | 28.41 dB; 8.41 dB |
| sqnr_db | ideal_n2048_k509.rec | >= 80 dB (stretch) | 68.0052 dB | 68.0052 dB | -11.99 dB |
| tone_dbfs | ideal_n2048_k511.rec | -6.02 +- 1 dB | -6.0203 dBFS | -6.0203 dBFS | 1.000 dB |
| notch_db | ideal_n2048_k511.rec | >= 50 dB (review case R7) | 56.0554 dB | 56.0554 dB | 6.06 dB |
| sqnr_db | ideal_n2048_k511.rec | >= 80 dB (stretch) | 65.6477 dB | 65.6477 dB | -14.35 dB |

The stretch row loop_sqnr is not met by the ideal loop: a 1-bit loop with
NTF (1+z^-2)^2 at -6 dBFS gives 68.0 dB at k = 509 by these definitions, so
no quantizer in this loop reaches 80 dB. The row gates nothing; it is
written here so that a measured sqnr_db near 68 dB is read as the loop's
limit, not the quantizer's.

## Tests

tests/fft.test (`tclsh tests/fft.test`, about 14 s on the machine of this
draft, run alone) runs both commands through their command lines:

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
