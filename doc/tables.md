# MOS characterisation tables

The sizing tool reads transistor behaviour from tables, not from equations:
`sucsize characterise` sweeps each device of the kit in ngspice and stores
the operating-point quantities on a fixed grid (plan: *sucsize:
architecture*, section 3.1; grid and quantities fixed by the design review
of that plan, findings R1, R2 and R3). The tables are generated, never
committed: `make tables` builds all of them into build/tables, and CI does
the same before the tests.

    make tables                                      # 60 sets into build/tables
    bin/sucsize characterise -set nfet_01v8 tt 27    # one set
    bin/sucsize plot                                 # gm/ID, gm/gds, fT PNGs into build/plots

## What a set holds

One file per set, `build/tables/<device>/<corner>_<temp>.tbl`:

| item | values |
|---|---|
| devices | nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt |
| corners | tt, ss, ff, sf, fs |
| temperatures | -40, 27, 125 C |
| sets | 4 x 5 x 3 = 60 |
| models | the kit's continuous FET models, `$PDK_ROOT/sky130A/libs.tech/combined/continuous` (the files `signoff` includes; not the binned library) |
| instance | `sky130_fd_pr__<device> w=W l=L nf=1`, source grounded; one finger of width W |

### Grid

| axis | values | unit | why |
|---|---|---|---|
| W (finger width) | 0.42, 1, 2, 5, 10 | um | narrow-width effects (R2: gm/W at W 1 um is 18 % below W 5 um); 10 um for the sizing's widest fingers, characterised since the kit's models are binned in width at 7 um (B8: a 10 um finger is not two 5 um fingers) |
| L | 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 | um | 0.35 um is the shortest the specification allows |
| VSB | 0 to 1.2 in 0.2 steps | V | hold-node body bias up to 1.2 V (R1) |
| VDS | 0, 0.01, 0.025, 0.05, then 0.1 to 1.8 in 0.1 steps | V | switches and inverters at VDS = 0 (R1) |
| VGS | 0 to 1.8 in 0.025 steps (73 points) | V | |

5 x 8 x 7 x 22 x 73 = 449,680 grid points a set, 10 quantities each
(359,744 before the 10 um point; `make tables` at 7413e81 on this
session's machine: 60 sets, 8 at once, 358 core-s, 55 s wall).

### Quantities

| name | unit | ngspice source | meaning |
|---|---|---|---|
| id | A | @m[id] | drain current |
| gm | S | @m[gm] | dId/dVGS |
| gds | S | @m[gds] | dId/dVDS |
| gmb | S | @m[gmbs] | dId/dVBS |
| vth | V | @m[vth] | threshold voltage |
| cgg | F | @m[cgg] | intrinsic gate capacitance (BSIM4 cggb; no overlap) |
| cgg_total | F | @m[cgg] + @m[cgso] + @m[cgdo] | what the gate presents to its driver (R3) |
| cgs | F | @m[cgs] | BSIM4 cgsb (a transcapacitance; negative in strong inversion) |
| cgd | F | @m[cgd] | BSIM4 cgdb |
| cdd | F | @m[cdd] | BSIM4 cddb |

Derived on reading (plots, lookup): gm/ID (1/V), ID/W (A/um), gm/gds (V/V),
fT = gm / (2 pi cgg_total) (Hz).

### PMOS: magnitudes

PMOS tables use the same axes as NMOS, as magnitudes: the deck applies
-VGS, -VDS and +VSB to the device, and the axis values are |VGS|, |VDS|,
|VSB|. Stored id and vth are positive for a PMOS that conducts: ngspice's
BSIM4 already reports a PMOS's @m[id] and @m[vth] positive, and the
characteriser stores them as given (the first converter negated them and
stored -|id|, -|vth|; main's commit d855f90 removed the negation).
tests/pmos_sign.test characterises a small pfet_01v8 set and compares its
id with |i(vd)| of an ngspice .op of the same instance (within 1e-4) and
its vth with the .op's vth; it also checks that |vth| rises from VSB 0 to
0.6 V. Conductances and capacitances need no sign rule.

### cgg and cgg_total (design review R3)

BSIM4's cgg leaves out the overlap capacitances cgso and cgdo, which load
the gate's driver as much as the channel charge does; sizing uses
cgg_total, and the specification's check compares against cgg. The second
simulation, tests/cgg.test, measures the gate capacitance another way: an
ngspice AC run at 1 MHz with a 1 V AC source on each gate and drain and body
on ideal DC sources, C = Im(Ig) / (2 pi f x 1 V). 28 points a device: tt,
27 C, L 0.35 um, W 1 and 5 um, VSB 0, VDS 0 and 0.9 V, VGS 0, 0.3, 0.5,
0.7, 0.9, 1.2, 1.8 V (grid points; no interpolation). The error is
(table - AC) / AC.

Run: `tclsh tests/cgg.test`, branch plots at commit f3fb028, on the sets in
build/tables at that time.

| figure | condition | device | limit | measured (worst point) | margin |
|---|---|---|---|---|---|
| cgg_total error | 28 points | nfet_01v8 | within 5 % | +1.76 % (W 1 um, VGS 1.8 V, VDS 0.9 V) | 3.24 % |
| cgg_total error | 28 points | pfet_01v8 | within 5 % | +2.62 % (W 1 um, VGS 1.8 V, VDS 0.9 V) | 2.38 % |
| cgg_total error | 28 points | nfet_01v8_lvt | within 5 % | +1.61 % (W 1 um, VGS 1.2 V, VDS 0.9 V) | 3.39 % |
| cgg_total error | 28 points | pfet_01v8_lvt | within 5 % | +2.94 % (W 1 um, VGS 1.2 V, VDS 0.9 V) | 2.06 % |

At VDS = 0 and in cutoff the two agree to the last printed digit; the
error grows in saturation, where the table's cgg_total reads high by up
to 3 %.

The intrinsic cgg alone, against the same AC runs (the R3 case):

| device | worst | least | every point more than 5 % low? |
|---|---|---|---|
| nfet_01v8 | -39.1 % (W 5 um, VGS 0, VDS 0.9 V) | -16.0 % (W 1 um, VGS 1.8 V, VDS 0) | yes |
| nfet_01v8_lvt | -41.8 % (W 5 um, VGS 0, VDS 0.9 V) | -17.1 % (W 5 um, VGS 1.8 V, VDS 0) | yes |
| pfet_01v8 | -16.3 % (W 1 um, VGS 0.3 V, VDS 0) | -3.9 % (W 1 um, VGS 1.8 V, VDS 0.9 V) | no |
| pfet_01v8_lvt | -5.1 % (W 1 um, VGS 0, VDS 0.9 V) | -0.03 % (W 5 um, VGS 0.9 V, VDS 0.9 V) | no |

So a table that dropped the overlap terms would fail the 5 % check on
every device, but for pfet_01v8_lvt only at its cutoff points and by
0.1 %: there the overlap is a small share of the gate capacitance, and the
check separates cgg from cgg_total barely. The review's "about 21 %" is an
NMOS figure; for the PMOS devices the overlap is 0 to 16 %.

### File format

A text header (`sucsize-table 1`, then one `key value` line each: kit,
device, corner, temperature, generator and its version, model folder,
axes, layout, quantities, units, encoding, value count, and `axis NAME`
lines), the line `end`, then the values as little-endian 32-bit floats in
the order of the `layout` line (vsb, vds, vgs, quantity, w, l; the last
varying fastest). About 14 MB a set. `::sucsize::table::read FILE` refuses
a file whose header lacks a key, whose counts disagree or whose data is
short or long; `::sucsize::table::value T Q IDX` gives one stored value.

## Plots

`sucsize plot [-tables DIR] [-out DIR] [-devices L]` draws, for each
device, gm/ID against ID/W, gm/gds against gm/ID and fT against gm/ID, the
five corners as five colours, at 27 C, |VDS| 0.9 V, VSB 0, W 1 um, with L
0.35 um (solid) and 1 um (dashed). Every point is a grid point read
directly (VGS over its 73 values); no interpolation. A point whose id, gm,
gds or cgg_total is zero or negative is left out and counted in the
printed summary. Data files and gnuplot scripts go to build/plots (not
committed); a missing gnuplot, a gnuplot error or warning, or a missing
PNG is an error. tests/plot.test compares three rows of the nfet_01v8 tt,
L 0.35 um data with a hand calculation from the stored values.

The two figures below were made by `bin/sucsize plot` (gnuplot 6.0.2,
pngcairo) at commit f3fb028 of branch plots (plot code of commit 79dfd7d),
from the NMOS sets in build/tables (the NMOS conversion is the same from
commit 547ef39 to d855f90). The run printed `nfet_01v8: 730 grid points
(5 corners x 2 L x VGS), 730 plotted, 0 left out`, and the same for the
other three devices.

![nfet_01v8: gm/ID against ID/W, five corners, L 0.35 and 1 um](tables_nfet_01v8_gmid_idw.png)

![nfet_01v8: fT against gm/ID, five corners, L 0.35 and 1 um](tables_nfet_01v8_ft_gmid.png)

Read from the data files of that run (nfet_01v8, tt, 27 C, W 1 um, |VDS|
0.9 V):

| VGS (V) | L (um) | gm/ID (1/V) | ID/W (A/um) | fT (GHz) | gm/gds |
|---|---|---|---|---|---|
| 0.5 | 0.35 | 23.8 | 3.85e-8 | 0.083 | 69.9 |
| 0.9 | 0.35 | 7.14 | 2.17e-5 | 10.0 | 53.6 |
| 1.8 | 0.35 | 1.23 | 2.61e-4 | 19.5 | 7.68 |
| 0.9 | 1 | 6.16 | 1.10e-5 | 1.81 | 81.5 |

The weak-inversion plateau of gm/ID is 26.8 /V at L 0.35 um and 29.5 /V at
L 1 um (VGS 0). gm/ID against ID/W hardly moves with the corner (the five
curves of one L lie within a line width over most of the range), as a
gm/ID chart should. At a fixed VGS the corners differ more: at VGS 0.9 V,
L 0.35 um, fT is 8.75 GHz at ss and 11.4 GHz at ff against 10.0 GHz at tt,
while the fT curves drawn against gm/ID lie close together (second figure).

Seen in build/plots/pfet_01v8_gmgds_gmid.png (not committed): for
pfet_01v8 at L 0.35 um, gm/ID stays between 16.6 and 16.3 /V from VGS 0.725
to 0.825 V (tt: 16.57, 16.39, 16.33, 16.31, 16.28 /V), so gm/gds drawn
against gm/ID shows a step there in every corner (the flat stretch sits
about 50 mV earlier at fs and 50 mV later at sf). In every curve of the run
gm/ID still falls with VGS at each grid step above VGS 0.3 V (checked on
the data files with awk), but an inverse lookup from gm/ID to VGS is poorly
conditioned in that range. Not investigated further.

## Lookup

`::sucsize::lookup::lookup DEV QTY -corner C -temp T -w W -L L -vgs V -vds V
-vsb V ?-nf N?` (command line `sucsize lookup DEV QTY ...`) interpolates any
stored quantity or a derived one (gmid = gm/id, gmgds = gm/gds, idw = id/W,
cggw = cgg_total/W, ft = gm / (2 pi cgg_total)) over W, L, VSB, VDS and VGS,
multilinear on the 32 grid points around the request. gm, gds and |id| are
interpolated in their logarithms, with weights in log W and log L (power
law) where all 32 values are above zero, linearly otherwise (id and gm are
exactly 0 at VDS = 0). Terminal voltages are given as the device shows them
in a simulation: a PMOS has its three voltages negated, then a device at
VDS < 0 has drain and source swapped (VGS' = VGS - VDS, VSB' = VSB + VDS,
VDS' = -VDS), so the switch of the design review's R1 case at VDS =
-1e-9 V is on the grid. A request off the grid beyond a rounding allowance
(1 uV on a voltage, 1e-9 relative on W and L) is an error naming the axis
and its range; an unknown device, quantity, corner or kit is an error
naming what is known. Temperatures between -40, 27 and 125 C are
interpolated linearly (in logarithms for id, gm and gds); the corner never
is. `-gmid G` (no -vgs) looks up at the VGS where gm/ID = G on the branch
from peak gm/ID upward; `lookup_vgs DEV -gmid G` and `-idw J` return that
VGS; `lookup_worst DEV QTY -corners L -pick min|max` returns the corner and
value.

One set is loaded at a time. `bin/sucsize lookup --memory nfet_01v8 tt 27`
at 2bb21be: **14,196 kB** resident for one loaded set (VmRSS 6,580 kB
before, 20,776 kB after; the file is 14,390,791 bytes). A forward lookup
took about 0.6 ms and a gm/ID inverse about 10 ms on this machine (the
lookup branch's own timing at 7a322f2).

What the lookups have read of a set is kept while another set is
loaded: the values of each stored quantity at each (W, L, VSB, VDS) grid
point met, over the whole VGS axis, keyed by the set's id (a set gets a
new id when its file's inode, mtime or size changes, so a rewritten set
is read again). A missing point reads its set; then the points of id,
gm, gds, cgg and cgg_total there are taken together. `drop` forgets them
with the resident set; past 10,000 points (9 kB a point of id, gm or gds,
5 kB of another quantity) they are forgotten and read again as needed.
The sizing, which alternates devices and corners, read a whole set 3,096
times at 0e1c180 and 76 times at fd16cca (doc/budget.md, section Sizing
stage). The answers are the stored values blended in the same order: the
same to the last digit.

Second simulation (lookup midpoint tests, an ngspice .op of the kit device
at a point off the grid in every axis: W 1.5 um, L 0.6 um, |VGS| 0.8125 V,
|VDS| 0.65 V, |VSB| 0.3 V, tt, 27 C; limit 15 %, the tool check's):

| device | id | gm | gds | vth | cgg_total |
|---|---|---|---|---|---|
| nfet_01v8 | -4.19 % | -3.61 % | +3.63 % | +0.32 % | -0.18 % |
| pfet_01v8 | +10.40 % | +10.51 % | +6.34 % | -0.99 % | +0.95 % |

Listed miss (tests/misses): pfet_01v8 gds with only L off the grid (L
0.6 um, W 1 um, VGS -0.8 V, VDS -0.6 V, VSB -0.2 V, weak inversion) is
27.6 % above ngspice's; the L cell from 0.5 to 0.75 um is too coarse for
gds there (39 % with weights linear in L). A finer L axis would close it;
until then a PMOS sized at an L between table points in weak inversion
gets its gds from the nearer table L with that error in mind.

## Passive tables (design review R8)

`sucsize characterise -passives` (`make passives`, three ngspice
processes) writes build/tables/passive/{res_high_po,cap_mim_m3_1}_{low,nom,high}.tsv.
Each deck loads the passive corner with the MOS corner that the
specification pairs with it (high with ss, nom with tt, low with ff): the
resistor's body width takes the poly-width parameter from the FET corner,
which moves R by 3.4 % at W 0.35 um between tt and ss (0.4 % at 2.85 um).
res_high_po, at the kit's widths 0.35, 0.69, 1.41, 2.85 and 5.73 um and at
-40, 27 and 125 C: R = head + per_um x L, from an .op at L 0.5 and 50 um,
with the straight line checked at 4.6 and 20 um (residual below 1e-6 %),
and the capacitance to the body from an AC run. cap_mim_m3_1: area, edge
and offset terms from an AC run at several sizes (the model has no
temperature term; the three temperatures give the same figures).
`::sucsize::passive::r_high_po W L -corner ss_hot` (or `-res high -temp
125`) and `c_mim W L -corner ...` read them; `-corner` takes the
specification's corner names from its limits file.

Second simulation and hand calculation (passive tests second-R, second-C,
hand-R, at ss_hot: ss models, res high, cap high, 125 C):

| figure | condition | table | direct ngspice | error |
|---|---|---|---|---|
| R of res_high_po | W 2.85 um, L 4.6 um (the quantizer's buffer load) | 793.590 ohm | 793.588 ohm (.op) | +0.0003 % |
| C of cap_mim_m3_1 | 10 x 10 um | 234.0609 fF | 234.0612 fF (AC, 10 MHz) | -0.0002 % |

The hand calculation of the same R from the model formula and the kit's
parameter values gives 793.590 ohm.

## Mismatch coefficients

`sucsize characterise -mismatch` (`make mismatch`) writes
build/tables/mismatch.tsv: for each device and each of three sizes (1/0.5,
2/1, 5/2 um, nf = 1), one ngspice process with 100 pairs, the kit's
per-instance mismatch draws on (fixed seed per deck), one .op at |VGS|
1.5 V, |VDS| 1.2 V; dVT from the two devices' vth, dbeta/beta = dId/Id +
(gm/Id) dVT, sigma over the 100 pairs, and A_VT, A_beta fitted through the
three sizes (sigma of a pair's difference = A / sqrt(W L)). Twelve
processes, 26 core-s (the passive branch's run at a0665fb). One process a
device and size rather than one a device, because ngspice's subcircuit
expansion grows faster than the instance count: 600 instances in one deck
took 13.7 s to expand, 200 about 2.4 s (same run).

From `make tables` at 3724690 (seed 1), against the hand calculation from
the model's formula (the threshold draw's coefficient times its geometry
factors, times sqrt 2 for a pair, over sqrt(W L)):

| device | A_VT fit (mV um) | A_VT hand (mV um) | difference | A_beta (% um) |
|---|---|---|---|---|
| nfet_01v8 | 5.08 | 5.64 | -10.0 % | 0.15 |
| nfet_01v8_lvt | 7.37 | 7.72 | -4.5 % | 0.26 |
| pfet_01v8 | 8.08 | 8.28 | -2.4 % | 0.10 |
| pfet_01v8_lvt | 14.61 | 15.40 | -5.2 % | 0.42 |

The differences are the spread of 100 pairs (a run at seed 101 gave +0.6,
-4.3, -10.7 and +2.6 %). The kit's continuous models draw mismatch in the
threshold only, so A_beta is what the threshold draw does to the current
beyond gm/ID x dVT (its correlation with dVT is 0.998 to 1.000 in
magnitude), not a beta draw of its own. The kit scales nfet_01v8's draw
with the size (1.51 times at 1/0.5 um against 1.04 at 5/2 um), so one A_VT
under-states a small nfet_01v8 by about 22 %; sizing reads the per-size
sigmas of the file.

## Benchmark

    make bench-tables

rebuilds all 60 sets into a scratch folder (build/bench-tables, removed
afterwards; never build/tables), prints the characteriser's summary, keeps
its per-set rows in build/bench-tables.tsv, and fails when any set fails.
`BENCH_TABLES_OPTS` passes options on (`-jobs N`, a subset with
`-devices`, `-corners`, `-temps`).

Run: `make bench-tables` at 2bb21be, on this project's development machine
(8 cores, Intel Xeon at 2.00 GHz, load average 1.3 at the start, nothing
else running).

| figure | value |
|---|---|
| processes at once (-jobs, default nproc) | 8 |
| sets, processes | 60, 60 |
| points | 359,744 a set, 21,584,640 in all (10 quantities each) |
| core-seconds (sum over sets) | 622.4 (10.4 a set) |
| wall seconds | 81.6 |
| slowest set, wall seconds | 12.2 |
| floor (slowest set x sets / processes at once) | 91.6 s |
| wall / floor | 0.89 |

The ratio is below 1 because the floor as defined takes the slowest set
for every set: the mean set took 10.4 core-s, 15 % less than the slowest.
Against the mean (622.4 core-s / 8 = 77.8 s) the wall time is 1.05 times
the least it could be. A set costs about 9 core-s of ngspice and 2 of
conversion in Tcl. The ngspice part, measured on one set (nfet_01v8, tt,
27 C, at 547ef39) with its deck cut down: 9 s whole, 7.5 s without the
raw-file writes, 4.4 s without the saved device parameters as well, so
the sweep itself is about half. The two-core CI run (the budget document)
gives the stage's time on two cores: 623.7 core-s and 316.5 s wall for
the 60 sets, 2 at once (fresh clone of b2d224b, `taskset -c 0,1`).
