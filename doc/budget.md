# Sign-off budget

CI must end within 60 minutes on a machine of two cores: 7,200 core-s at
most, budgeted at 6,350 (section Stages). This
document records what each part of the sign-off costs, measured, and what
sets that cost. Every figure names the run that made it.

Terms. A **core-second** (core-s) is user plus system time of a process and
its children (`/usr/bin/time`). signoff runs each simulation as one ngspice
process with one thread (`set num_threads=1`), as many side by side as the
cores it is given. A run's cost is a **fixed part** (model load, netlist
expansion, operating point) plus a part per 5 ns clock cycle, **c**, the
cost per cycle of the extracted quantizer. "Alone" means one run on an
otherwise idle machine (load average about 1); eight runs side by side on
eight cores each run slower than one alone.

Machine of every measurement below: this project's development machine of
20 December 2026, 8 cores (Intel Xeon at 2.00 GHz, one thread per core),
24 GiB. The same command alone varied by up to 15 % between runs at
different times of that day (the first cut's cycle run: 63.9 core-s at
02:25, 56.2 at 02:55); the issue that asked for this repair measured 48
core-s for it on the machine it was run on.

## The cycle bench: first cut and repair

The first cut's cycle bench found the trip point by bisection, restarting
the transient for each of 12 steps (two cycles each, from a new operating
point), then ran 4 decision cycles and 11 current cycles: 14 transients, 39
cycles, 10 ps maximum step. The repaired bench (datasheet, section
Benches) runs one transient of 17 cycles at a 50 ps maximum step; its trip
search is a successive approximation driven by the decision sampled inside
that transient.

Cost of one run alone, `signoff sim signoff/quantizer.toml cycle --corner
CORNER --samples 0` (user + system, fixed part and signoff's own work
included), on the capacitance-only netlist extracted from the layout of
8c16386 (the layout of every later commit here draws the same GDS):

| bench | commit | corner | core-s | machine load |
|---|---|---|---|---|
| first cut (39 cycles, 10 ps) | cb4bd4e | tt | 63.9 | alone, load average 0.8 |
| first cut | cb4bd4e | tt | 56.2 | alone, load average 1.4 |
| repaired (17 cycles, 50 ps) | 9416e13 | tt | 15.4 | alone, load average 1.3 |
| repaired | 9416e13 | tt | 16.4 | alone, load average 1.3 |
| repaired | 9416e13 | ss_hot | 18.6 | alone, load average 1.2 |

The issue's limit for one run alone is 20 core-s: met, with 18 % to spare
at ss_hot.

Figures of both benches on that same extracted netlist (cells.spice of the
two runs compared equal). First cut: `signoff run signoff/quantizer.toml`
at cb4bd4e; repaired: the `signoff sim` runs of the table above.

| figure | corner | first cut (cb4bd4e) | repaired (9416e13) | difference | allowed |
|---|---|---|---|---|---|
| offset_mv | tt | 0.1270 mV | 0.0775 mV | -0.050 mV | 0.1 mV |
| t_decide_ns | tt | 0.96869 ns | 0.96831 ns | -0.04 % | 2 % |
| idd_ma | tt | 1.64440 mA | 1.64443 mA | +0.002 % | 1 % |
| kickback_mv | tt | 3.0088 mV | 2.9609 mV | -1.6 % | 5 % |
| offset_mv | ss_hot | 0.1270 mV | 0.0775 mV | -0.050 mV | 0.1 mV |
| t_decide_ns | ss_hot | 1.27569 ns | 1.27587 ns | +0.01 % | 2 % |
| idd_ma | ss_hot | 1.67353 mA | 1.67378 mA | +0.01 % | 1 % |
| kickback_mv | ss_hot | 2.0026 mV | 2.0109 mV | +0.4 % | 5 % |

Why the trips differ by 0.05 mV: the first cut held the input for two
cycles before each decision it read (a static trip, to 0.02 mV); the search
changes the input every cycle (by 0.16 mV before its ninth decision). Its
ninth decision, at +0.1245 mV, came out high although the static trip is
+0.127 mV, so the cycle before a decision moves the trip by a few
microvolts at least. A probe with a tenth search step (one more cycle; not
kept) put the trip at 0.0858 mV, between 0.047 and 0.125 mV. Both are well
inside the 0.2 mV resolution that the offset row needs (5 % of the 4 mV
design target).

What was tried on the way (each on the same netlist at tt):

| attempt | result |
|---|---|
| the search state integrated by a current pulse into a capacitor (the 50 ps boundary ramp of the first cut's patterns) | steps 1 % too large at every other boundary (the pulse's edges fell between time points), estimate 0.046 mV; replaced |
| three sample-and-hold nodes, each relaxing to its target through 0.1 S into 1 pF (10 ps) inside its window | steps exact to 0.05 %, estimate 0.0775 mV; kept |
| ten search steps, 18 cycles | estimate 0.0858 mV, one more cycle (0.87 core-s); not kept, since nine steps give 0.16 mV as the cycle bench needs |
| kickback window running into the first decision step at 55 ns | 10.3 mV, read from the input's own step; the window ends at 54.97 ns |

## Fixed part and cost per cycle, c

The repaired deck as signoff wrote it for tt (run.sp and cells.spice of
the runs above), run by ngspice alone with signoff's start-up file
(`SPICE_USERINIT_DIR`, one thread), stopped after 1 cycle and after 17;
c = (T17 - T1) / 16 and the fixed part = T1 - c. The resistive netlist
comes from a scratch copy of the configuration with `parasitics = "rc"`
on the cell (`signoff extract`, then `signoff sim`), at the same commit.

| netlist | MOS fingers | capacitors | resistors | nodes | T1 core-s | T17 core-s | fixed part | c (core-s per cycle) |
|---|---|---|---|---|---|---|---|---|
| capacitance only (as signed off today) | 210 | 178 | 0 | 28 | 2.02, 1.78 | 15.71, 15.79 | 1.0 | 0.87 |
| with wire resistance | 210 | 703 | 7,580 | 1,161 | 17.5 | 258.8 | 2.4 | 15.1 |

(The resistive 17-cycle run ran while a two-core CI run used two other
cores.) Beside them: the repaired bench's figures at tt move with wire
resistance to t_decide_ns 1.0604 ns (+9.5 %), kickback_mv 3.145 mV, idd_ma
1.6035 mA; the trip estimate stays 0.077 mV.

**What sets c today.**
- Capacitance only, c = 0.87: device evaluation. ngspice's own count
  (`rusage all`, the 17-cycle run) gave 8,600 iterations over 2,817 time
  points (166 a cycle, 100 of them forced by the 50 ps maximum step), and
  the matrix load, that is the BSIM4 evaluation of 210 transistor fingers,
  took 85 % of the time. 118 of the 210 fingers are the buffer: its tail
  mirror has 64 fingers and its pair 48, four devices in the schematic.
  The re-sized quantizer's lower current needs fewer fingers, and a finger
  may be wider than the widest table point.
- With wire resistance, c = 15.1: the matrix. Factorisation took 67 % of
  the run (174 of 258 s), the load 19 % and the solve 11 %, for 9,796
  iterations over 3,257 time points, so each iteration cost 17 times as
  much as on the capacitance-only netlist. 6,336 of the 7,580 resistors
  (84 %) are the supplies: vdd has 4,913 resistors on 373 nodes and vss
  1,423 on 113; the largest signal net, buf_src, has 321. 404 resistors
  are above 1 Gohm. The supply mesh of the layout, not the devices, sets
  c once wire resistance is extracted.

The budget needs c <= 0.3 core-s with wire resistance for the
whole sign-off to fit: the netlist above is 50 times over it. The
configuration still extracts capacitance only, as the budget allows until
the quantizer is completed; the re-sized quantizer has to bring both the
fingers and the supply mesh down before `parasitics = "rc"` is set.

## Stages

The budget's stage table with what was measured. Measured column: the
two-core CI run at b363c86 (section below) for the sign-off rows (the
first cut; the re-sized quantizer's sign-off stage is in section Two-core
CI run (issue 4)), and the two-core run at 05adcdd for the tables, tests,
sizing and tool-check rows. For the benches, "run wall-s" is the sum
of the wall seconds of each bench's runs as `.ci/times` reads them from the
run folders; with two runs on two cores and one thread a run, a run's wall
seconds are close to its core-seconds. Budget column: the budget's formula,
runs x (fixed part + cycles x c); at c = 0.87 (capacitance only, measured
above) where it has a c term.

| stage | runs | fixed part (core-s) | cycles a run | measured | budget | budget at c = 0.87 |
|---|---|---|---|---|---|---|
| tables (`make tables`: 60 MOS sets, passives, mismatch) | 60 + 3 + 12 ngspice processes | - | - | 548 core-s, 278 s wall (two-core run at 05adcdd) | 900 with the tests, tool check | 900 |
| tests (`make test`) | 20 files, 512 cases | - | - | 177 core-s, 162 s wall (same run) | in the 900 above | |
| sizing (`make sizes`) | 1 process | - | - | 65 core-s (same run) | in the 900 above | |
| tool check (`make check-tool`) | 17 ngspice runs | - | - | 8 core-s (same run) | in the 900 above | |
| layout (`make layout`) | 1 | - | - | 2 core-s | 100, with DRC, LVS and extraction | 100 |
| DRC, LVS, extraction (inside the sign-off) | 1 each | - | - | 17 s wall (11 + 3 + 3, signoff's report) | in the 100 above | |
| cycle bench | 127 (7 corners, 3 x 40 samples) | 1.0 | 17 | 1,398 run wall-s, 11.0 a run (8.4 to 23.9) | 508 + 2,032 c | 2,276 |
| track bench | 47 (7 corners, 40 samples) | about 1 (AC, no cycles) | - | 48 run wall-s | 212 | 212 |
| noise bench | 47 | not built | 110 | - | 282 + 5,170 c | 4,780 |
| loop bench | 3 | not built | 2,112 | - | 12 + 6,336 c | 5,524 |
| faults | about 16 | not built | - | - | 100 + 112 c | 197 |
| sign-off stage, whole | | | | 1,455 core-s, 731 s wall | | |
| total | | | | 1,513 core-s (stage sum) | 2,114 + 13,650 c | 13,989 |

Today's CI fits: 19.2 minutes on two cores with the tables, the sizing and
the tool check (run at 05adcdd below), 23.8 minutes at b2d224b with the
first cut, 13.2 minutes before the tables. The budgeted total
does not: with the noise and loop benches at the first cut's c (0.87) it
comes to about 14,000 core-s, twice the 7,200 that 60 minutes on two cores
allow (about 9,300 at the re-sized quantizer's 0.53), and with wire
resistance (c = 15.1 for the first cut, 10.0 re-sized) to about 200,000 and
140,000. The budget meets 6,350 core-s at
c = 0.31, which is why c <= 0.3 with wire resistance is the re-sized
quantizer's design figure.

The first cut's sign-off, measured again on this machine at cb4bd4e (fresh
clone, 8 cores, `/usr/bin/time signoff run signoff/quantizer.toml`, with
this repair's own simulations running beside it on the same cores for part
of the time, load average up to 10): 9,256 core-s, 1,270 s wall; its 127
cycle runs took 100 s wall each at most. The issue that asked for this
repair measured 12,928 core-s (1,665 s wall) for the same stage on 8 cores,
and the first cut's closing note 3,137 core-s (395 s wall on 8 cores, load
not recorded). On this machine one first-cut cycle run alone costs 56 to
64 core-s, so 127 of them cannot add up to 3,137: that figure came from a
faster machine or a count that missed runs, and this document does not use
it.

Over the whole sign-off, the two benches were compared on the same
extracted netlist (cells.spice of both runs equal), every figure of every
corner and sample: first cut's bench at cb4bd4e (the run just above),
repaired bench in the two-core CI run (b363c86). Largest differences:
decision time 1.2 % (tt sample 12), kickback 3.5 % (ff_hot), supply
current 0.02 %, track bandwidth 0 (the track bench is unchanged), offset
sigma 0.24 % (ff_cold); the trip point of one sample, over all 127 cycle
runs, moved by -0.107 mV to +0.088 mV (mean -0.003 mV), and one sample (tt
sample 7: 2.529 mV against 2.422 mV) moved by more than 0.1 mV. That is the
search's 0.08 mV resolution plus the cycle-before effect above; it changes
the offset sigma by 0.003 mV at ss_hot.

## Two-core CI run

`.ci/run` on a fresh clone of b363c86 with a copy of shared/ beside it,
`CI=true`, an empty HOME, `taskset -c 0,1 bash .ci/run` (signoff takes its
core count from the affinity, so it ran two simulations at a time), on this
machine with nothing else on those two cores (one resistive timing run of
the section above ran on another core during part of it). Exit 0, 56
passed, 0 failed, SIGNOFF OPEN with exactly the three pending spec rows.

| stage | core-s | wall-s |
|---|---|---|
| test | 56 | 55 |
| layout | 2 | 2 |
| signoff | 1,455 | 731 |
| whole `.ci/run` (`/usr/bin/time`) | 1,515 | 791 |

The two-core bound that `.ci/run` printed, serial 58 + sign-off 1,455 / 2 +
longest run 23.9 / 2 = 797 s (13.3 minutes), and the measured 791 s agree
within 1 %. 791 s is 13.2 minutes of the 60 that CI may take on two cores;
the pending row `sucsize:ci_time` is removed on this run.

**How the bound is made.** `.ci/run` prints it with `.ci/times
SIGNOFF_DIR RC_DIR STAGES_TSV REFERENCE_TSV BUDGET_DOC`
(build/signoff/quantizer, build/signoff/quantizer_rc.sim.cycle+track,
build/ci/stages.tsv, build/ci/reference.tsv, doc/budget.md); the runs in
this document printed it as it was at their commits, with fewer stages
and, before issue 21, without the reference workload (section Issue 21). Every run folder in the sign-off's folder, and in the folder of
the wire-resistance runs that `signoff sim signoff/quantizer_rc.toml
cycle track` writes, holds run.log.cmd, written as the run starts, and
run.log, last written as it ends; their times give the run's wall seconds
(one ngspice thread a run). The wire-resistance benches are printed with
"_rc" after the name (cycle_rc, track_rc), the capacitance-only ones
without. The stage file has one line a stage: name, core-s, wall-s, exit
code (tabs); the stages tables, test, layout, signoff, rc and reference
must be there. `.ci/times` prints the stage table with its sum, the runs
of each bench (count, summed and longest wall seconds) and the bound:
serial core-s (layout and the reference workload, and sizes and the
layout check when there: one process each) + the core-s of the stages
that keep both cores busy (tables: one ngspice process a set, nproc at
once; test: the test files side by side, nproc at once; the tool check
when there: its 15 .op runs the same way; sign-off; rc: its six runs side
by side) / 2 + the longest run of either folder / 2. It is a bound, not a
measurement. It then prints this host's reference figure, the slowest
host's (the one line of this document that begins "Slowest host's
reference figure:"), their ratio, and the bound times that ratio, or
times 1 when this host is the slower (it is then the slowest seen, and
the line says that this document's figure is out of date). It exits 2,
with the reason, on a wrong argument count (with its usage line), a
missing sign-off folder, rc folder or stage file, a run folder with no
log, no run folder at all in either folder, a missing required stage, a
stage line that does not parse, a missing or garbled reference file, or
a budget document with no slowest host's figure, two, or one that does
not parse or is zero. tests/ci_times.test runs it on small sign-off
and rc folders that it builds, whose run folders' command and log files
carry set modification times (`touch -d @SECONDS`), with a stage file;
it sources .ci/stage.sh in bash in a scratch folder, with a fake time
command that writes the time file each case asks for, or none; and it
runs .ci/reference with a fake ngspice and a fake GNU time first on PATH
(the least of five runs, least first and least last; 47 decisions of 48;
a garbled or missing time line; a kit folder with no models).

## Two-core CI run with the tables (issue 3)

`.ci/run` on a fresh clone of b2d224b with a copy of shared/ beside it,
`CI=true`, an empty HOME, `taskset -c 0,1`, on the same machine, with at
most short test runs of this issue on the other six cores. Exit 0, 336
passed, 0 failed, one listed miss (the lookup's pfet_01v8 gds between
table lengths, the tables document), SIGNOFF OPEN with exactly the three
pending spec rows.

| stage | core-s | wall-s |
|---|---|---|
| tables | 653 | 331 |
| test | 107 | 94 |
| layout | 2 | 2 |
| signoff | 1,978 | 996 |
| whole `.ci/run` (`/usr/bin/time`) | 2,741 | 1,426 |

1,426 s is 23.8 minutes of the 60. The bound that `.ci/run` printed, serial
109 + (tables 653 + sign-off 1,978) / 2 + longest run 23.3 / 2 = 1,436 s,
is within 1 % of it. The tables stage is 60 sets of about 10.4 core-s each
(the characteriser printed 623.7 core-s for them, 2 at once, 316.5 s wall)
plus the passive and mismatch decks and the make rules.

The sign-off stage cost 1,978 core-s here against 1,455 at b363c86, with
the same benches, layout and netlists: the 127 cycle runs summed 1,919 run
wall-s against 1,398 (+37 %), the 47 track runs 55 against 48. Nothing in
the sign-off's inputs changed between the two runs; the machine ran them
at different times of the day, and this document's opening paragraph
records a 15 % spread of the same command between times of one day. The
cause of the larger spread here was not found. c was not measured again:
this issue changes no design or bench.

## The re-sized quantizer (issue 4)

The sizing tool re-sized the quantizer (sizing notes, section The quantizer
as sized). c measured again with the method of section Fixed part and cost
per cycle, c: the tt cycle deck as `signoff sim` wrote it at ad1f7d9, run
by ngspice alone with signoff's start-up file (one thread), stopped after
1 cycle and after 17, in a scratch worktree of ad1f7d9 (`make netlist
layout`; the resistive netlist from a scratch copy of the configuration
with `parasitics = "rc"`, `signoff extract` and `signoff sim`). Load
average 0.2 to 0.8 at the start of the timed runs; the capacitance-only
runs were repeated three times because they spread by about 25 %.

| netlist (ad1f7d9, tt) | MOS fingers | capacitors | resistors | nodes | T1 core-s | T17 core-s | fixed part | c (core-s per cycle) |
|---|---|---|---|---|---|---|---|---|
| capacitance only (as signed off) | 200 | 178 | 0 | 28 | 1.31, 1.69, 1.21 | 10.10, 11.03, 8.61 | 0.9 | 0.53 (0.43 to 0.61) |
| with wire resistance | 200 | 701 | 7,966 | 1,135 | 10.30, 8.83 | 168.27, 170.30 | about 0 (within the spread) | 10.0 (9.87 to 10.09) |

Beside them, the same method on an intermediate design (f5fa681: the
buffer tail at 50 fingers, the smallest latch; 196 fingers) gave 0.46 and
7.9 core-s per cycle, and 0.52 and 7.7 when repeated in the session of the
table above.

- Capacitance only: c = 0.53 against the first cut's 0.87. The buffer has
  104 of the 200 fingers (tail 48 in place of 64, pair 2 x 28 in place of
  2 x 24); ngspice counted 9,554 iterations over 3,225 time points, the
  matrix load (the BSIM4 evaluation) 69 % of the time, as before.
- With wire resistance: c = 10.0 against 15.1, still 33 times the budget's
  0.3. Factorisation took 65 % (109 of 168 s) over 9,726 iterations, 17 ms
  an iteration against 0.84 to 1.05 ms capacitance-only. The supplies carry
  6,807 of the 7,966 resistors (vdd 5,398 on 383 nodes, vss 1,409 on 99);
  the next nets are buf_src (296), ibias (166) and buf_a, buf_b (73, 72).
  Against f5fa681 the resistive c rose from 7.7 to 10.0 with the fill-in of
  the factorisation (37,684 against 34,309 entries), as the latch tail, its
  PMOS cross pair and the lat_b buffer gained fingers on both supplies.
  The supply mesh of the layout, not the devices, sets c with wire
  resistance; the sizing does not reach it.
- Bench figures at tt on the two netlists: t_decide_ns 1.0153 and 1.1037 ns
  (+8.7 % with wire resistance), kickback_mv 3.2575 and 3.2673 mV, idd_ma
  1.3530 and 1.3370 mA, trip estimate 0.2338 mV on both.

What the issue adds to CI: the sizing (`make sizes`, one process), the
tool check (`make check-tool`, 17 ngspice runs of a second or less each),
the tests of the sizing (tests/size.test runs the sizing once more, to its
error) and, in the sign-off stage, the rebuilt check and the fault
lookup_gds_for_gm (a copy of the project and one more tool check).

## Two-core CI run (issue 4)

`.ci/run` on a fresh clone of 05adcdd (the re-sized quantizer; later
commits of the issue changed tests' words, documents and one helper of the
sizing, which gives the same sizes) with a copy of shared/ beside it,
`CI=true`, an empty HOME, `taskset -c 0,1`, on the same machine while
other work used the other six cores. Exit 0; 512 passed, 0 failed, one
listed miss (the lookup's pfet_01v8 gds between table lengths); rebuilt,
faults, lock, drc, lvs and pex passed; SIGNOFF OPEN with exactly the three
pending spec rows.

| stage | core-s | wall-s |
|---|---|---|
| tables | 548 | 278 |
| test | 177 | 162 |
| sizes | 65 | 65 |
| check (tool check) | 8 | 5 |
| layout | 2 | 2 |
| signoff | 1,256 | 640 |
| whole `.ci/run` (`/usr/bin/time`) | 2,057 | 1,153 |

1,153 s is 19.2 minutes of the 60. The bound that `.ci/run` printed, serial
(test, layout, sizes) 244 + (tables 548 + tool check 8 + sign-off 1,256) /
2 + longest run 18.0 / 2 = 1,159 s, is within 1 % of it. The sign-off
stage cost 1,256 core-s against 1,978 at b2d224b: the 127 cycle runs summed
1,200 run wall-s against 1,919, the capacitance-only c having fallen from
0.87 to 0.53.

## Issue 13: KLU, 10 um fingers, wire resistance at three corners

Machine of every figure in this section: this session's development
machine of 20 December 2026, 8 cores (Intel Xeon Processor at 2.60 GHz,
one thread per core), 24 GiB; not the machine of the sections above. The
same decks run about 2.4 times faster here: the design of e99bb2b, which
the issue measured at c = 0.47 (KLU) and 0.53 (Sparse) on its machine,
gives 0.20 and 0.22 here (table below). Figures from the two machines are
not compared with each other; each comparison below is made on this one.

### KLU

`[spice] options = "klu"` in signoff/quantizer.toml (and in
signoff/quantizer_rc.toml): every deck signoff writes starts `.option
seed=1 klu`. Comparison on the same extracted netlist (cells.spice of both
runs compared equal): `signoff sim signoff/quantizer.toml cycle track
--corner tt,ss_hot --samples 0`, and the same with a scratch copy of the
configuration without [spice] (build/klu_cmp, not committed), on the
layout of c77996d's sizes.

| figure | corner | Sparse 1.3 (default) | KLU | difference |
|---|---|---|---|---|
| t_decide_ns | tt | 1.1900860 ns | 1.1900860 ns | none |
| t_decide_ns | ss_hot | 1.5652860 | 1.5652860 | none |
| idd_ma | tt | 1.3598340 mA | 1.3598340 mA | none |
| idd_ma | ss_hot | 1.3950700 | 1.3950700 | none |
| kickback_mv | tt | 3.392329 mV | 3.392329 mV | none |
| kickback_mv | ss_hot | 2.582699 | 2.582699 | none |
| offset_mv | tt | 0.07747007 mV | 0.07747007 mV | none |
| offset_mv | ss_hot | 0.0774692 | 0.0774692 | none |
| f3db_ghz | tt | 1.578944 GHz | 1.578944 GHz | none |
| f3db_ghz | ss_hot | 1.198926 | 1.198926 | none |
| gain_db | tt | 7.1927563 dB | 7.1927563 dB | none |
| gain_db | ss_hot | 7.2266252 | 7.2266252 | none |

Every figure agrees to every digit printed. ngspice 45 refuses a noise
analysis under KLU (design review B6): no deck runs `.noise` yet, and the
noise bench will set `option sparse` before its `op` and `noise`.

### Cost per cycle, c (issue 13)

Method of section Fixed part and cost per cycle, c: the cycle deck and
cells.spice as `signoff sim` wrote them at tt and ss_hot, run by ngspice
alone with signoff's start-up file (`SPICE_USERINIT_DIR` on its spice
folder: one thread), stopped after 1 cycle (`tran 50p 5n`) and after 17;
c = (T17 - T1) / 16, fixed part = T1 - c; three runs of each (two with
wire resistance), T the mean, load average 1.0 to 1.4 (the run itself).
The solver is set in the deck's `.option` line, the rest of the deck as
signoff wrote it. e99bb2b's netlists come from a scratch copy of that
commit (`git archive`, `make netlist layout`, `signoff sim`).

| design | netlist | solver | MOS fingers | corner | T1 core-s | T17 core-s | fixed part | c |
|---|---|---|---|---|---|---|---|---|
| c77996d (10 um fingers) | capacitance only | KLU | 148 | tt | 0.41 | 2.76 | 0.27 | **0.147** (0.142 to 0.154) |
| | | KLU | | ss_hot | 0.39 | 2.72 | 0.25 | **0.145** (0.141 to 0.153) |
| | | Sparse | | tt | 0.41 | 3.04 | 0.25 | 0.164 |
| | | Sparse | | ss_hot | 0.42 | 2.92 | 0.27 | 0.156 |
| | wire resistance (6,770 R) | KLU | 148 | tt | 1.97 | 18.44 | 0.94 | 1.03 |
| e99bb2b (5 um fingers) | capacitance only | KLU | 206 | tt | 0.49 | 3.70 | 0.29 | 0.201 |
| | | KLU | | ss_hot | 0.50 | 3.65 | 0.30 | 0.197 |
| | | Sparse | | tt | 0.55 | 4.10 | 0.32 | 0.222 |
| | | Sparse | | ss_hot | 0.57 | 3.93 | 0.36 | 0.210 |
| | wire resistance (7,966 R) | KLU | 206 | tt | 1.77 | 20.96 | 0.57 | 1.20 |

(MOS fingers: the X lines of the extracted cells.spice, dummies included.)

- **c = 0.147 core-s a cycle** at tt and 0.145 at ss_hot, capacitance only
  with KLU: within the 0.30 goal. On this machine the design of e99bb2b
  gives 0.20, so the re-size cut c by 27 %; it had met the goal here
  already, and the goal's 0.47 to 0.30 gap of the issue was mostly the
  other machine's. Fewer fingers do it: 148 extracted MOS fingers against
  206 (the buffer tail 24 in place of 48, the pair 14 a side in place of
  28, the bias and preamplifier-tail mirrors halved), the device
  evaluation being most of the time (section The re-sized quantizer).
  Attempts: one (10 um fingers for the bias mirror and the buffer, with
  the smaller latch that the extended list gave); no second was needed.
- KLU saves 10 % a cycle on the capacitance-only netlist (0.147 against
  0.164 at tt) and about 6 times on the resistive one (the issue measured
  64 against 186 core-s for one run on its machine).
- With wire resistance c is 1.03 (1.20 for e99bb2b): the supply mesh, not
  the devices, still sets it (6,770 resistors, against 7,966); it is paid
  only in the rc stage's three runs of each bench.

### Two-core CI run (issue 13)

`.ci/run` on a fresh clone of c77996d with a copy of shared/ beside it,
`CI=true`, an empty HOME, `taskset -c 0,1 bash .ci/run` (signoff and the
test runner take their core count from the affinity), on this session's
machine with nothing else running. Exit 0; 574 passed, 0 failed, three
listed misses (tests/misses); rebuilt, lock, drc, lvs and pex passed; spec
open on exactly the three pending rows; faults open on latch_half_width
alone (pending, not caught); the rc stage met every row at its three
corners. **632.7 s wall (10.5 minutes)**, 1,034 core-s of stages.

| stage | core-s | wall-s | the same stage at 05adcdd (issue 4, the machine of the sections above) |
|---|---|---|---|
| tables (60 sets with the 10 um point) | 317 | 159 | 548 core-s, 278 s |
| test (the files side by side) | 103 | 77 | 177, 162 (one file at a time) |
| sizes | 132 | 132 | 65, 65 |
| check (tool check) | 4 | 2 | 8, 5 |
| layout | 1 | 1 | 2, 2 |
| signoff (with KLU; 134 cycle, 54 track runs, 3 faults) | 414 | 220 | 1,256, 640 |
| rc (six runs with wire resistance) | 63 | 40 | not run |
| whole `.ci/run` (`/usr/bin/time`) | 1,034 (user + system) | 633 | 2,057, 1,153 |

| bench | runs | run wall-s (sum) | longest run |
|---|---|---|---|
| cycle | 134 | 396 | 8.6 |
| track | 54 | 19 | 1.1 |
| faults | 2 | 25 | 21.1 |
| cycle_rc | 3 | 55 | 19.0 |
| track_rc | 3 | 4 | 1.3 |

The bound that `.ci/run` printed, serial (layout, sizes) 133 + (tables 317
+ test 103 + tool check 4 + sign-off 414 + rc 63) / 2 + longest run 21.1
/ 2 = 594 s, is 6 % under the measured 633 s: it is not a bound for this
run. The test stage took 77 s wall against the 52 s that half its
core-seconds give, since one file, tests/size.test, runs the sizing and
takes most of the stage alone; the sign-off and rc stages took 13 and 9 s
more than half their core-seconds. `sucsize:ci_time` stays off the pending
list: the measured 10.5 minutes is the figure, 49.5 minutes inside the 60.

The sizes stage doubled against 05adcdd (132 against 65 s): the latch rule
now evaluates up to 84 candidates, each with the charging-time model, and
the sizing prints the half-width latch at every corner. It is a serial
stage (one process).

An 8-core run of `.ci/run` on a fresh clone of f89ac2f (the commit before
c77996d) ended with exit 1: its rebuilt check found the committed
sizes.tcl's two buffer-load comment lines written before the wiring
estimate per um (1.203 against 1.202 GHz in an `eq` text; no size
differed), and its test stage failed seven cases: five that read ngspice-log
fixtures that .gitignore had kept out of the commit
(tests/cases/lookup_random/*.log) and two layout tests that read the first
cut's bias width; c77996d and the commits before it fixed all three. Its stages took 1,423 core-s and 408 s wall on 8 cores.

**Budget with the benches still to come**, runs x (fixed part + cycles x
c), at c = 0.147 and a fixed part of 0.27 core-s (section Cost per cycle,
c (issue 13)); the noise bench's fixed part also holds its `op` and
`noise` under Sparse, taken at 2 core-s until measured; the loop at
c_loop = c, since its own is not measured:

| stage | runs | core-s |
|---|---|---|
| today's stages (the two-core run above) | | 1,034 |
| noise bench | 47 x (2 + 110 c) | 854 |
| loop bench | 3 x (2 + 2,112 c) | 937 (one run 312) |
| bound on two cores: 633 s measured + (854 + 937) / 2 + 312 / 2 | | 1,685 s (28 minutes) |

This projection is not a measurement; the noise and loop issues measure
their own runs.

## Issue 14: the noise bench

The noise bench (benches/noise.sp; doc/quantizer.md, section Noise bench)
runs 154 clock cycles at a 50 ps maximum step: 13 in its first transient
(trip search and gain steps, no noise) and 141 in its second (100
decisions at the trip, 40 for the P(1) cross-check, one start-up cycle),
after four `.noise` analyses under Sparse. The design did not change, so
c stands as measured in section Cost per cycle, c (issue 13): 0.147 at
tt, 0.145 at ss_hot.

**One run alone**: the tt and ss_hot decks and cells.spice as `signoff
sim signoff/quantizer.toml noise --corner tt,ss_hot --samples 0` wrote
them at 9202fb6, run by ngspice with signoff's start-up file
(`SPICE_USERINIT_DIR` on its spice folder: one thread), pinned to one
core while the two-core CI run below used two others (load average 2.8);
one run each:

| deck | corner | core-s |
|---|---|---|
| the whole run | tt | 20.35 |
| the whole run | ss_hot | 20.40 |
| the run cut before its first transient (model load, four operating points, four `.noise` analyses) | tt | 0.55 |
| the run cut after its first transient (13 cycles) | tt | 2.31 |

So the fixed part is 0.55 core-s, the first transient 0.136 core-s a
cycle and the second 0.128 (18.0 core-s for 141 cycles): the noise
sources (`trrandom`, a step every 5 ns) cost nothing that shows beside
the cycle bench's c.

**Two-core CI run (issue 14)**: `.ci/run` on a fresh clone of 9202fb6
with a copy of shared/ beside it, `CI=true`, an empty HOME, `taskset -c
0,1 bash .ci/run`, on this session's machine (8 cores, Intel Xeon at
2.60 GHz), another CI run of the same commit on cores 2 to 7 for its
first 11 minutes. Exit 0; 617 passed, 0
failed, three listed misses; rebuilt, lock, drc, lvs and pex passed; spec
open on loop_notch alone; faults open on latch_half_width alone (pending,
not caught); the rc stage met every row. **1,340 s wall (22.3 minutes)**,
2,379 core-s of stages:

| stage | core-s | wall-s | issue 13's run (c77996d) |
|---|---|---|---|
| tables | 407 | 207 | 317, 159 |
| test | 134 | 95 | 103, 77 |
| sizes | 166 | 166 | 132, 132 |
| check | 4 | 2 | 4, 2 |
| layout | 1 | 1 | 1, 1 |
| signoff (134 cycle, 54 track, 47 noise runs, 3 faults) | 1,600 | 824 | 414, 220 |
| rc | 68 | 44 | 63, 40 |
| whole `.ci/run` (`/usr/bin/time`) | 2,379 (user + system) | 1,340 | 1,034, 633 |

| bench | runs | run wall-s (sum) | longest run |
|---|---|---|---|
| cycle | 134 | 543 | 9.3 |
| track | 54 | 26 | 1.1 |
| noise | 47 | 1,028 | 29.1 |
| faults | 2 | 27 | 22.6 |
| cycle_rc | 3 | 59 | 19.9 |
| track_rc | 3 | 4 | 1.4 |

The noise bench's 47 runs (seven corners, 40 samples at tt) add about
1,190 core-s to the sign-off stage and 600 s to its wall time; a noise run
took 21.9 s on average two at a time against 20.4 alone. The printed bound,
1,288 s, is 4 % under the measured 1,340 s, as in issue 13 and for the
same reason (the test stage runs tests/size.test alone for most of it).
The tables stage took 28 % more than in issue 13's run: the other CI run
shared the machine's memory and caches then (that run, on six cores,
took 339 core-s for its tables, 62 s wall, and 679 s for the whole
`.ci/run`, exit 0).

The P(1) cycles, 40 of the 154, gate nothing: at 0.128 core-s a cycle
they cost about 240 core-s of the sign-off, a lever for the loop issue if
its runs do not fit.

**Budget with the loop still to come**, at c_loop = c = 0.147 (its own is
not measured) and a fixed part of 2 core-s: 3 x (2 + 2,112 x 0.147) = 937
core-s, one run 312; on two cores 1,340 s + 937 / 2 + 312 / 2 = 1,965 s
(33 minutes). A projection, not a measurement.

## Issue 15: the layout check, common-centroid pairs, met4 straps

Machine of every figure in this section: this session's development
machine (8 cores, Intel Xeon at 2.60 GHz).

**The straps alone.** Before: a scratch copy of 812ca3e with the layout
library split into its parts and the inner nets labelled (the geometry of
812ca3e). After: the same with the met4 straps (doc/layout.md, section
Floorplan). Each side ran `signoff sim signoff/quantizer_rc.toml cycle
track --corner tt,ss_hot --samples 0` (wire resistance), `signoff sim
signoff/quantizer.toml cycle track --corner tt,ss_hot --samples 0`
(capacitance only) and `signoff run signoff/quantizer.toml --only
drc,lvs,pex` (both sides DRC and LVS clean). The rc extraction is not
repeatable to the last digit (the same GDS extracted again gave tt
1.3005 to 1.3056 ns): the wire-resistance decision times are the mean of
several `signoff sim` runs, with their range.

| figure | before | after (straps) |
|---|---|---|
| t_decide_ns tt, wire resistance | 1.3048 (6 runs: 1.3005 to 1.3056) | 1.3031 (3 runs: 1.3031 to 1.3033) |
| t_decide_ns ss_hot, wire resistance | 1.6857 (4 runs: 1.6782 to 1.6866) | 1.6844 (1.6843 to 1.6844) |
| t_decide_ns tt / ss_hot, capacitance only | 1.1901 / 1.5653 | 1.1973 / 1.5744 (+0.60 / +0.58 %) |
| f3db_ghz tt / ss_hot, wire resistance | 1.467 / 1.1401 | 1.464 / 1.1382 |
| f3db_ghz tt / ss_hot, capacitance only | 1.5789 / 1.1989 | 1.5746 / 1.1956 |
| resistors in the rc cells.spice | 6,782 (on vdd 4,359, vss 1,555) | 7,167 (vdd 4,454, vss 1,845) |
| wiring, capacitance only (quantizer.wiring_fF) | 774.3 fF | 817.6 fF |
| c with wire resistance, tt (runs 4 to 9 of 9, interleaved, load 0.8 to 1.0) | 1.31 core-s | 1.28 core-s |

So the straps did not shorten the decision measurably with wire
resistance, and lengthened it by 0.6 % with capacitance only (their
capacitance). Why: with every vdd and vss resistor of the before rc
netlist set to 1 mohm the decision at tt takes 1.2539 ns against 1.3048,
so the supply resistance costs about 4 %; the straps cut that part from
0.051 to 0.043 ns, and their capacitance gives back about 0.007 ns. A DC
solution of the extracted supply networks puts the latch's effective vdd
resistance at 29.9 ohm before and 28.9 after (vss 15.4 and 13.8), about 60
% of it inside the latch's own groups, between the met2 supply tracks and
the devices (Magic's resistance extraction gives 75 to 106 ohm to four
connections there that are drawn as one met1 vertical with five or six
contacts), where no strap reaches. Variants drawn on the way (single runs
with wire resistance): straps crossing every spine column, +1.34 % with
capacitance only, 8,304 resistors; straps over the edge columns only,
+0.09 %, 6,347 resistors, 1.3076 ns with wire resistance. The straps
kept are those that cross no latch, preamplifier, hold or buffer-output
column.

**c of this design** (common-centroid pairs and straps, the layout of
9a7f5bf): method of section Cost per cycle, c (issue 13), on the tt cycle
deck and cells.spice of the run that the datasheet names (`.ci/run` on a
fresh clone of 9a7f5bf), against the before netlist above, on an idle
machine (load average under 1), T17 runs interleaved one before one
after. The first three T17 runs of each side (4.73, 3.88 and 3.34 core-s
before; 2.96, 3.38 and 3.30 after), made one side after the other as the
machine settled after CI, spread too widely and are left out:

| netlist | MOS fingers | T1 core-s (runs) | T17 core-s (runs) | c |
|---|---|---|---|---|
| before (812ca3e's geometry), capacitance only | 151 | 0.455 (0.46, 0.45; a first run of 0.55 left out as a cold start) | 2.855 (2.93, 2.86, 2.81, 2.82) | **0.150** |
| this design, capacitance only | 155 | 0.465 (0.46, 0.47; a first run of 0.51 left out) | 2.903 (2.90, 2.91, 2.90, 2.90) | **0.152** |
| this design, wire resistance (8,409 resistors) | 155 | 1.88 (1.99, 1.85) | 30.4 (22.2, 35.7, 33.6, 35.0, 26.1) | 1.78 (1.27 to 2.1) |

c = 0.152 core-s a cycle with capacitance only, within the 0.30 goal and
1 % over the design before; the 4 more MOS fingers (the latch input
pair's four dummies; MOS lines of the extracted cells.spice) cost
little. The wire-resistance runs of one deck spread from 22 to 36
core-s on an idle machine, as the straps' runs did (18.8 to 34.1 s); c
with wire resistance is paid only in the rc stage's three cycle runs.

**Stages**: `.ci/run` on a fresh clone of 9a7f5bf, 8 cores, empty HOME,
CI=true; exit 0, 655 passed, 0 failed, three listed misses:

| stage | core-s | wall-s |
|---|---|---|
| tables | 369 | 50 |
| test (with tests/layout_check.test, 24 cases, and tests/layout_picture.test, 9) | 154 | 69 |
| sizes | 140 | 140 |
| check (tool check) | 4 | 1 |
| layout | 1 | 1 |
| layoutcheck (`make check-layout`) | 0 (0.26 s wall alone) | 0 |
| signoff (134 cycle, 54 track, 47 noise runs; 4 faults, preamp_uncentroid's a layout build and the check) | 1,911 | 261 |
| rc | 85 | 30 |
| sum | 2,664 | |

The printed two-core bound was 1,422 s (23.7 minutes). The layout check
and its fault add under 5 core-s; the longer noise runs (38.1 s longest
on 8 busy cores) come from the machine's load, not from the design, whose
c moved by 1 %.

**Two-core CI run (issue 15)**: `.ci/run` on a fresh clone of 755ee62
(the layout of 9a7f5bf and its documents) with a copy of shared/ beside
it, `CI=true`, an empty HOME, `taskset -c 0,1 bash .ci/run`, while
another CI run of the same commit used cores 2 to 7 for its first 10
minutes (that run, on six cores: exit 0, the same verdict and the same
sign-off figures as the run of 9a7f5bf that the datasheet names). Exit 0; 655 passed, 0 failed, three listed misses; rebuilt,
lock, drc, lvs and pex passed; the layout check passed; spec open on
loop_notch alone; faults open on latch_half_width alone (preamp_uncentroid
caught); the rc stage met every row. **1,296 s wall (21.6 minutes)**,
2,300 core-s (`/usr/bin/time` of the whole `.ci/run`, user + system):

| stage | core-s | wall-s | issue 14's run (9202fb6) |
|---|---|---|---|
| tables | 333 | 168 | 407, 207 |
| test | 134 | 95 | 134, 95 |
| sizes | 159 | 159 | 166, 166 |
| check | 5 | 3 | 4, 2 |
| layout | 1 | 1 | 1, 1 |
| layoutcheck | 0 | 0 | not run |
| signoff (134 cycle, 54 track, 47 noise runs; 4 faults) | 1,588 | 819 | 1,600, 824 |
| rc | 79 | 49 | 68, 44 |

| bench | runs | run wall-s (sum) | longest run |
|---|---|---|---|
| cycle | 134 | 474 | 8.8 |
| track | 54 | 28 | 1.0 |
| noise | 47 | 1,081 | 27.5 |
| faults | 2 | 26 | 22.1 |
| cycle_rc | 3 | 69 | 24.6 |
| track_rc | 3 | 5 | 1.9 |

The printed bound, 1,243 s, is 4 % under the measured 1,296 s, as in
issues 13 and 14. The layout check costs nothing that shows; the stages
are within a few per cent of issue 14's. With the loop still to come (3
runs of 2,112 cycles at c = 0.152 and a fixed part of 2 core-s: 969
core-s, one run 323), the projection is 1,296 + 969 / 2 + 323 / 2 = 1,942
s (32 minutes), a projection, not a measurement.

## Issue 21: the budget on the slowest host

Machine of every figure in this section: this session's development
machine, 8 cores, Intel Xeon at 2.00 GHz (the slowest host seen; the
host of issues 14 and 15 was an Intel Xeon at 2.60 GHz and ran the same
work about 2.4 times faster). Every run here is one ngspice thread.

### Reference workload

Hosts differ in speed, and the same host varies from one moment to the
next: on this machine the reference deck below took 2.27 to 3.85 core-s
over 15 runs made one after another at a load average of about 2, in two
groups (near 2.3 to 2.6 and near 3.1 to 3.3 core-s), and a noise run
37.5 to 67.6 core-s. A budget held on the slowest host needs that host's
speed, measured on work that no design change touches (the design
review's finding C5: a deck on today's layout would carry the design's
own change of cost into the host ratio).

The reference, tests/cases/ci_reference: a frozen copy of the quantizer's
schematic as committed at 0e1c180 (44 instances, 155 fingers drawn) and a
fixed deck, 48 clock cycles at tt, 27 C, KLU, 50 ps maximum step, the
input +-5 mV alternating a cycle so that the output toggles every cycle.
It loads the kit's tt model files by name through a link to
$PDK_ROOT/sky130A/libs.tech/combined/continuous that `.ci/reference`
makes in its run folder. BSIM4 evaluation and KLU solves of the same
devices dominate it as they dominate the benches.

`.ci/reference OUT` runs it five times and writes the least core-s of the
five (a busy core only ever adds time): CI's stage reference, run after
the rc stage, when nothing else runs. It fails (exit 2, no figure) when
ngspice, GNU time or the kit is missing, a run fails, or a run's log does
not hold its 48 decisions.

`.ci/times` scales the two-core bound by the slowest host's reference
figure over this host's, never by less than 1. The slowest host's figure
is the line below; it is read by `.ci/times`, and tests/ci_times.test
checks that this document holds exactly one such line and that it parses.

Slowest host's reference figure: 2.29 core-s (`.ci/reference`, four calls one after another on this machine idle, load average 0.8: least of five runs 2.29, 2.30, 2.33 and 2.38 core-s; the same calls earlier in the day under the load of other runs gave 2.57 to 3.38)

c and c_loop in slow-host core-s are figures measured on such a host, or
measured elsewhere and multiplied by the same ratio.

**How far one host's figure moves.** The least of five is meant to be
this host's fast phase. Of the 15 calls of `.ci/reference` made today,
eight gave 2.24 to 2.57 core-s (four on the idle machine at 17:13, the
first two-core CI run, the eight-core CI runs of 08b262d and 9971ec7,
one at 16:19), four gave 2.75 to 3.38 (three under the load of other
runs at 15:55 and 16:19, and the second two-core CI run at 19:26), and
three met a slow phase that lasted through all five runs: 3.78 core-s in
the eight-core CI run of 7d85a78 (18:20) and 4.04 and 3.45 in two calls
on the idle machine just after it (18:24). Single runs of the deck, and of the cycle bench's 17-cycle deck
beside them, moved by up to 1.7 times from one run to the next with
nothing else running (18:26: reference 2.35 to 4.02 core-s, the cycle
deck 5.77 to 9.43, the two not moving together), so a CI run's stage
times hold a mixture of fast and slow phases, while its reference figure
is its fast phase when the five runs find one. When they do not, this
host reads slower than the slowest recorded; `.ci/times` then holds the
factor at 1 (the bound is this host's own, as measured) and says that
either the host is slower or the runs met a slow phase. The eight-core
run of 7d85a78 printed that line; its stages summed 4,614 core-s against
4,530 for 08b262d, whose reference was 2.51 (the sign-off 9 % more, the
tables 20 % less): the slow phase of its reference did not last through
its stages.

### Sizing stage

`make sizes` runs one process, `sucsize size quantizer`. Its cost alone,
`/usr/bin/time -f "%U %S %e" tclsh bin/sucsize size quantizer -out
build/size/sizes.tcl -report build/size/report.txt`, on the development
machine of this document, each commit twice in a row, nothing else of the
project running (other work on the machine; load average at the start of
each run given):

| commit | run | user s | system s | core-s | wall s | load average |
|---|---|---|---|---|---|---|
| 0e1c180 (before) | 1 | 202.34 | 68.10 | 270.4 | 270.7 | 0.99 |
| 0e1c180 (before) | 2 | 213.68 | 70.28 | 284.0 | 284.1 | 1.24 |
| fd16cca (after) | 1 | 49.07 | 2.96 | 52.0 | 52.1 | 1.69 |
| fd16cca (after) | 2 | 50.22 | 2.91 | 53.1 | 53.1 | 1.42 |

The sizes file and the report of all four runs are byte for byte those of
0e1c180 (`cmp`; the sizes file is the committed designs/quantizer/sizes.tcl).
The aim of this change was a third of the cost before (110 core-s, set
against the 350 core-s measured when it was asked for); fd16cca takes a
fifth of 0e1c180's.

Where the time went at 0e1c180 (calls counted and timed by a wrapper
around the procs, a run of 447 s by its own clock, kept out of the tree):

| what | calls | time (wrapper's clock) | why |
|---|---|---|---|
| lookups, forward | 170,059 | 102 s | most from the latch's stack solve (the input pair's bisection, 137,414) |
| lookups, inverse (ID/W) | 102,821 | 310 s | gm and id blended over the whole VGS axis, gm never read |
| table set read (18 MB) | 3,096 | 102 s | one resident set; the lookups alternate devices and corners |
| the latch (LatchStackCurrent) | 536 | 224 s | 16 bisection steps, each a stack solve of some 20 lookups |

At fd16cca the lookups keep the values of the grid points they have read
(doc/tables.md, section Lookup): 76 set reads and 7,670 kept points for
the whole sizing, where 0e1c180 read 3,096 sets; the blend of a column
sums the same terms in the same order, one expression a VGS index. The
device procs (mos, diode, pair_dc) keep their answers (doc/sizing.md):
235,717 lookups remain, where 0e1c180 made 272,880. The 76, 7,670 and
235,717 were counted by a run of fd16cca's code with the same kind of
wrapper. The stages table above and the CI runs' tables are older runs
and are left as measured.

### Noise bench at half its cost

The noise bench at 0e1c180 ran 154 clock cycles at a 50 ps maximum
step: 13 in its first transient, 141 in its second (one start-up cycle,
100 decisions at the trip, 40 for the P(1) cross-check), after four
`.noise` analyses of 241 points each. In the two-core bound of the run
that asked for this repair its 47 runs held 3,121 of the sign-off's
4,452 core-s. f63e2be changes three things, and keeps the 100
decisions, the estimator, its withholding rules and the 50 ps step:

1. **P(1) out of the sign-off's runs.** The second transient runs 101
   cycles. A parameter of the deck, p1_pairs (0 in the sign-off), adds 2
   p1_pairs cycles for the cross-check; `make noise-p1` sets 20 through
   `signoff sim ... --at p1_pairs=20`, whose parameter line comes after
   the deck's and wins. The datasheet (doc/quantizer.md, section Noise
   bench) keeps the study's result with its run.
2. **The trip search's windows end with the search.** Its three window
   sources pulsed every cycle of both transients, and every pulse edge
   is a breakpoint, after which ngspice cuts the step and restarts at
   first order: 12 breakpoints a cycle that the second transient, which
   holds the input at the trip, has no use for. A pulse count of 9 (the
   pulse's eighth value) ends them after the search. ngspice's `rusage
   all` at the end of a tt run (the second transient's statistics;
   `reset` starts them again): 22,903 time points and 69,680 iterations
   in 141 cycles at 0e1c180 (162 points a cycle), 13,852 and 43,679 in
   101 cycles at f63e2be (137 a cycle); 100 points a cycle are the
   50 ps step's own.
3. **`.noise` at 10 points a decade, not 40**, from 1 MHz to 1 THz: every
   term moves by 0.39 to 0.40 % at tt, ss_hot and ff_hot (table below).
   The four analyses cost little either way: the run cut after them
   (model load, operating points, `.noise`) took 1.46 core-s with 40
   points a decade and 1.25 with 10 (three runs each, tt).

The grid, `tools/noise_grid.sh RUN_DIR GRID...` on the run folders of the
tt, ss_hot and ff_hot noise runs of `.ci/run` on a fresh clone of
0e1c180 on this machine (the deck at 0e1c180, its `.noise` lines
changed to each grid); the three terms are those the deck refers to the
input (the latch's before its division by the transient gain, which no
grid touches):

| grid | corner | vn_trk_mv | vn_pre_mv | onoise_lat_mv | each against 40 a decade |
|---|---|---|---|---|---|
| 40 a decade, 1 MHz to 1 THz (0e1c180) | tt | 0.167756 | 0.0965558 | 0.641808 | |
| 20 a decade | tt | 0.167888 | 0.0966337 | 0.642318 | +0.08 / +0.08 / +0.08 % |
| **10 a decade (f63e2be)** | tt | 0.168415 | 0.0969452 | 0.644358 | **+0.39 / +0.40 / +0.40 %** |
| 5 a decade | tt | 0.170528 | 0.0981936 | 0.652535 | +1.65 / +1.70 / +1.67 % |
| 10 a decade, to 300 GHz | tt | 0.164715 | 0.0958997 | 0.631136 | -1.81 / -0.68 / -1.66 % |
| 40 a decade (0e1c180) | ss_hot | 0.19015 | 0.118737 | 0.759771 | |
| **10 a decade (f63e2be)** | ss_hot | 0.190901 | 0.119214 | 0.762798 | **+0.39 / +0.40 / +0.40 %** |
| 5 a decade | ss_hot | 0.193311 | 0.120742 | 0.772503 | +1.66 / +1.69 / +1.68 % |
| 10 a decade, to 300 GHz | ss_hot | 0.18731 | 0.117762 | 0.748657 | -1.49 / -0.82 / -1.46 % |
| 40 a decade (0e1c180) | ff_hot | 0.234092 | 0.22573 | 0.759214 | |
| **10 a decade (f63e2be)** | ff_hot | 0.23501 | 0.226625 | 0.762232 | **+0.39 / +0.40 / +0.40 %** |
| 5 a decade | ff_hot | 0.237957 | 0.229494 | 0.771909 | +1.65 / +1.67 / +1.67 % |
| 10 a decade, to 300 GHz | ff_hot | 0.229981 | 0.2229 | 0.747099 | -1.76 / -1.25 / -1.60 % |

Five points a decade or a stop at 300 GHz move the terms by more than
1 %; ten points to 1 THz is as far as the cut goes. tests/noise_bench.test
runs the tool on the tt run of its schematic sign-off: on the deck's own
grid it prints the three terms that the run printed (noise-grid-1), a
coarser grid moves them (-2), and a deck whose analyses ngspice refuses,
a folder without the run's files, a garbled grid and no grid fail (-2b,
-3 to -5).

**Cost of one run alone**, tt: the deck and cells.spice as `signoff sim
signoff/quantizer.toml noise --corner tt --samples 0` wrote them at
0e1c180 and at f63e2be (the same extracted netlist), run by ngspice with
signoff's start-up lines (one thread), one after the other:

| time of day, load average | 0e1c180 (core-s) | f63e2be (core-s) | ratio |
|---|---|---|---|
| 16:15, 3 to 4 (a helper's sizing runs) | 67.3, 50.7 | 37.5, 29.1 | 0.56, 0.57 |
| 17:00, 1.5 to 2 | 39.8, 39.2, 37.5 | 23.8, 24.6, 23.4 | 0.60, 0.63, 0.62 |

**Not half: 0.56 to 0.63 of the cost before.** The issue asked for half
or less from the P(1) cycles and the `.noise` points; the `.noise`
analyses are 4 % of a run (1.46 core-s), not the share that would make
up the rest, and with the 50 ps step 100 of the 137 time points of a
cycle are fixed. One more cut was tried and not kept: a 100 ps maximum
step in both transients (a scratch copy of the tt deck at 16:05, after
cuts 1 and 2) took 31 % fewer time points and moved the figure by
-0.6 % (0.193972 against 0.195064 mV), but moved the latch's gain at the
instant it acts, through which the latch term is referred, from 20.04
to 23.56 (+17.6 %) and the gain at the sampling instant from 9.690 to
9.240 (-4.6 %). The latch term is 0.206 of the 0.385 mV summed at
ff_hot (doc/quantizer.md, section Per corner), so an 18 % error there
would move ff_hot's figure by about 4 %: the step stays 50 ps, as the
plan sets it for this bench.

**The sign-off's figures, before and after**, all 47 runs (7 corners, 40
samples at tt): the sign-off of `.ci/run` on a fresh clone of 0e1c180 on
this machine (8 cores, 16:14) against that of the two-core run of
e07777e below (values.csv of each):

| corner | 0e1c180 (mV) | e07777e (mV) | change |
|---|---|---|---|
| tt | 0.192442 | 0.195834 | +1.76 % |
| ss_hot | 0.224474 | 0.231732 | +3.23 % |
| ss_cold | 0.136395 | 0.136934 | +0.40 % |
| ff_hot (the worst) | 0.375343 | 0.380445 | +1.36 % |
| ff_cold | 0.169544 | 0.170217 | +0.40 % |
| sf | 0.192811 | 0.193551 | +0.38 % |
| fs | 0.216612 | 0.217321 | +0.33 % |
| 40 samples at tt | worst 0.229257 (sample 22) | worst 0.233008 (sample 22) | +0.67 % to +2.37 %, mean +1.68 % |

Every change is within the figure's 7.1 % statistical error (100
decisions); the source sizes moved with the grid (+0.4 %), and the same
noise draws meet other time points once the windows' breakpoints are
gone, which moves each run by a percent or two, all 47 upward here. The
P(1) study that `make noise-p1` runs and its result are in the
datasheet (doc/quantizer.md, section Noise bench).

### c on the slowest host

Method of section Cost per cycle, c (issue 13): the tt cycle deck and
cells.spice of the sign-off of `.ci/run` on a fresh clone of 0e1c180 on
this machine, run by ngspice alone with signoff's start-up lines, stopped
after 1 cycle (T1) and after 17 (T17), c = (T17 - T1) / 16. The same
commands spread widely with the machine's moment:

| time of day, load average | T1 core-s | T17 core-s | c from the least of each |
|---|---|---|---|
| about 16:35, a helper's sizing runs on other cores (load not recorded) | 1.29, 1.54, 1.50, 1.27 | 8.69, 9.70, 9.67, 10.26 | 0.46 |
| 17:06, about 1.5 | 1.01, 0.88, 0.87, 0.82, 1.83, 0.91, 1.34 | 5.94, 7.50, 6.19, 6.37, 6.53, 7.18, 5.96 | **0.32** |

So c is 0.32 core-s a cycle on the slowest host at its fastest (the
moment whose reference figure this document records), against 0.152 on
the host of issue 15: over the budget's 0.30 goal once stated in
slow-host core-s, as the design review's finding C2 foresaw. The loop's
c_loop must then come from its own coarser step (the plan allows it for
the loop alone, compared once with 50 ps), not from the quantizer's c.

### Two-core CI run (issue 21)

`.ci/run` on a fresh clone of e07777e with a copy of shared/ beside it,
`CI=true`, an empty HOME, `taskset -c 0,1 /usr/bin/time -v bash
.ci/run`, on this machine, with this session's own light work (editing,
a few short runs) on cores 2 to 7. Exit 0; 682 passed, 0 failed, three
listed misses; the tool check passed; rebuilt, lock, drc, lvs and pex
passed; spec open on loop_notch alone; faults open on latch_half_width
alone (pending, not caught); the rc stage met every row. **1,911 s wall
(31.9 minutes)**, 3,607 core-s (user + system of the whole `.ci/run`).
Beside it, the run that asked for this repair (its figures as the issue
gives them: a fresh clone of 0e1c180 on an 8-core Intel Xeon at 2.00
GHz) and `.ci/run` on a fresh clone of 0e1c180 on this machine, 8 cores
(16:14, with this session's studies on the same cores for part of it;
exit 0, 1,369 s wall):

| stage | e07777e, two cores: core-s | wall-s | 0e1c180, this machine, 8 cores: core-s | 0e1c180, the issue's figures: core-s |
|---|---|---|---|---|
| tables | 594 | 299 | 711 | 907 |
| test | 212 | 108 | 292 | 358 |
| sizes | 60 | 60 | 317 | 353 |
| check | 7 | 4 | 9 | 11 |
| layout | 1 | 1 | 2 | 2 |
| layoutcheck | 0 | 0 | 1 | not given |
| signoff (134 cycle, 54 track, 47 noise runs; 4 faults) | 2,563 | 1,324 | 4,315 | 4,452 |
| rc | 154 | 98 | 197 | 181 |
| reference | 12 | 12 | not run | not run |
| sum | 3,603 | | 5,844 | 6,264 |

| bench | runs | run wall-s (sum) | longest run | 0e1c180, this machine, 8 cores: run wall-s, longest |
|---|---|---|---|---|
| cycle | 134 | 1,009 | 23.1 | 1,481, 20.5 |
| track | 54 | 48 | 3.2 | 69, 2.4 |
| noise | 47 | 1,496 | 44.2 | 3,829, 96.5 |
| faults | 2 | 66 | 56.0 | 53, 43.1 |
| cycle_rc | 3 | 135 | 47.7 | 172, 57.9 |
| track_rc | 3 | 8 | 3.0 | 14, 4.8 |

What `.ci/times` printed: two-core bound 1,866 s (31.1 minutes) =
serial 73 (layout, sizes, layout check, reference) + (tables 594 + test
212 + tool check 7 + sign-off 2,563 + rc 154) / 2 + longest run 56.0
(faults) / 2; reference workload 2.24 core-s on this host (least of
2.30, 2.24, 2.36, 2.29, 2.37) against the 2.29 recorded above, factor
1.022; **the bound scaled to the slowest host 1,908 s (31.8 minutes)**.
The measured 1,911 s is within 0.2 % of the scaled bound and 2.4 %
over the unscaled one. The run that asked for this repair printed 3,348 s
(55.8 minutes); 0e1c180 on this machine printed 3,130 s (52.2 minutes).

So the scaled bound is 31.8 minutes, within the 40 that today's benches
may take. A second pinned two-core run, in a slow phase of the machine
(below), took 39.8 minutes and printed 39.0: within the 40 as well, with
no room left, and `sucsize:ci_time` stays off the pending list. Where the
time went: the noise bench's 47 runs took 1,496 run wall-s two at a time
(31.8 s a run) against 3,829 at 0e1c180 eight at a time (81.5 s a run,
on a busier machine); the sizing 60 core-s against 317. The largest
parts now are the sign-off's cycle runs (1,009 run wall-s), the noise
runs (1,496) and the tables (594 core-s).

The same `.ci/run` on eight cores prints a larger bound, since eight runs
side by side each cost more core-s than two: on a fresh clone of 08b262d
(this machine, 8 cores, CI=true, an empty HOME; exit 0, 688 passed, 0
failed, the same verdict, 763 s wall) the stages summed 4,530 core-s
(sign-off 3,159 against 2,563 on two cores; the noise runs 40.0 s each
against 31.8), the bound printed 2,337 s (39.0 minutes), and the
reference, 2.51 core-s (least of 3.11, 3.60, 3.02, 2.70, 2.51, right
after the sign-off), came out above the recorded 2.29, so the bound was
held at factor 1 (section Reference workload, on how far one host's
figure moves). The next eight-core run, on a fresh clone of 7d85a78 (exit
0, 688 passed, 0 failed, 796 s wall), printed 2,382 s (39.7 minutes),
its reference 3.78 core-s, factor 1 again. A bound from an eight-core run
overstates the two-core time; the pinned two-core run above is the
measurement that decides `sucsize:ci_time`.

**Second two-core CI run, in a slow phase**: `.ci/run` on a fresh clone
of 9971ec7 (e07777e with the grid tool's fix and tests, the reworded
slow-phase line of `.ci/times` and documents), the same command, pinned
to cores 0 and 1,
nothing else of this session running. Exit 0; 688 passed, 0 failed,
three listed misses; the same verdict, and a values.csv equal to the
first run's line for line. **2,386 s wall (39.8 minutes)**,
4,519 core-s of the whole `.ci/run`. The machine was in a slower phase
than for the first run: its reference read 2.80 core-s (least of 4.12,
3.82, 3.55, 2.80, 2.96), the tables took 428 s wall against 299, and the
eight-core run of the same commit just before it had printed 44.9
minutes (reference 2.42 as the least of 4.04, 4.55, 4.17, 2.42, 4.14).

| stage | core-s | wall-s | first run (e07777e): core-s, wall-s |
|---|---|---|---|
| tables | 845 | 428 | 594, 299 |
| test | 248 | 127 | 212, 108 |
| sizes | 78 | 79 | 60, 60 |
| check | 12 | 7 | 7, 4 |
| layout | 2 | 2 | 1, 1 |
| layoutcheck | 0 | 0 | 0, 0 |
| signoff | 3,140 | 1,612 | 2,563, 1,324 |
| rc | 172 | 108 | 154, 98 |
| reference | 17 | 17 | 12, 12 |
| sum | 4,514 | | 3,603 |

| bench | runs | run wall-s (sum) | longest run |
|---|---|---|---|
| cycle | 134 | 1,095 | 20.7 |
| track | 54 | 44 | 2.6 |
| noise | 47 | 2,003 | 51.8 |
| faults | 2 | 84 | 72.2 |
| cycle_rc | 3 | 150 | 53.5 |
| track_rc | 3 | 11 | 4.1 |

Printed: two-core bound 2,342 s (39.0 minutes) = serial 97 + (845 + 248 +
12 + 3,140 + 172) / 2 + longest run 72.2 (faults) / 2; the reference
above the recorded 2.29, so factor 1 and 39.0 minutes scaled. The
measured 2,386 s is 1.9 % over the bound. The noise runs (2,003 run
wall-s, 42.6 s a run) and the cycle runs (1,095) are still the largest
parts of the sign-off, and with the tables (845 core-s) they hold the
bound.

**Budget with the loop still to come**, in slow-host core-s: the loop's
three runs of 2,112 cycles take two rounds on two cores, about 2 x 2,112
x c_loop s (the design review's finding C2). At the 0.25 the plan
allows, 1,056 s: from the first run 1,908 + 1,056 = 2,964 s (49.4
minutes), from the run in the slow phase 2,386 + 1,056 = 3,442 s (57.4
minutes). At the quantizer's own c on this host, 0.32 (section c on the
slowest host), 1,352 s: 3,260 s (54.3 minutes) and 3,738 s (62.3
minutes, over the 60). Projections, not measurements: the loop must bring
c_loop to 0.25 or less on the slowest host by its own step, and in the
machine's slow phase that leaves under three minutes to spare.

## Issue 16: the loop bench

The closed fs/4 loop (benches/loop.sp, doc/loop.md) adds three runs of
2,082 cycles to the sign-off: loop_notch and loop_sqnr share them at tt,
ss_hot and ff_cold. Their cost is the budget's largest single item.

### c_loop

The loop's cost per cycle, one ngspice thread, the deck and netlist that
signoff wrote at tt for 2dc5e70 (`signoff sim signoff/quantizer.toml loop
--corner tt,ss_hot,ff_cold --samples 0 -j 3`), by the method of section c
on the slowest host: the deck stopped after 50 cycles (loop_n 16) and
after 114 (loop_n 80), ngspice alone on one core with signoff's start-up
lines, each ten times in turn, c_loop = (T114 - T50) / 64 from the least
of each:

| deck | runs | least core-s | all core-s |
|---|---|---|---|
| 50 cycles | 10 | 14.45 | 14.45, 16.59, 17.41, 17.74, 18.53, 18.61, 19.44, 20.27, 21.94, 23.36 |
| 114 cycles | 10 | 30.05 | 30.05, 38.31, 38.92, 39.52, 40.96, 41.62, 42.38, 44.90, 44.98, 45.04 |

c_loop = (30.05 - 14.45) / 64 = **0.244 core-s a cycle** on this machine
at its fastest moments, with a fixed part of about 2.2 core-s; the
reference workload read 2.51 core-s (least of 3.42, 3.83, 2.88, 2.51,
2.59) right after, so on the slowest host at the moment its recorded
2.29 core-s was taken, 0.244 x 2.29 / 2.51 = **0.22**: the plan's c_loop
of 0.22, and under the 0.25 that the design review's finding C2 allows.
The spread is wide: the medians give (41.3 - 18.6) / 64 = 0.35. The three
whole runs of that call, side by side on three cores while a two-core CI
run used two others, took 776 (tt), 755 (ss_hot) and 784 s (ff_cold) of
wall time for 2,082 cycles, 0.36 to 0.38 s a cycle, at a moment whose
reference read 3.74 core-s just before and 2.74 just after.

What a cycle costs and why (doc/loop.md, section Step and tolerance):
about 470 Newton iterations a cycle with the bench's 400 ps maximum step
and reltol 3e-3, against 736 for the first draft (50 ps, reltol 1e-3);
the XSPICE parts that the issue asks for cost about 150 of them (any
event-driven instance does). The 50 ps and default-tolerance run of the
comparison took 1,161 s at tt against 776.

### Two-core CI run (issue 16)

`.ci/run` on a fresh clone of 2dc5e70 with a copy of shared/ beside it,
`CI=true`, an empty HOME, `taskset -c 0,1 /usr/bin/time -v bash
.ci/run`, on this machine, while this session's studies of the loop (the
three-corner `signoff sim` call and the c_loop runs above, the
comparison run at 50 ps, each on cores of its own) ran on cores 2 to 7
for most of it. Exit 0; 739 passed, 0 failed, three listed misses; the
tool check passed; lock, rebuilt, drc, lvs, pex and spec passed, every
binding row met, loop_notch among them (55.97, 57.66 and 60.02 dB, the
figures of the three-corner call to the last digit, and the tt record
byte for byte the same); the stretch row loop_sqnr missed (65.55 to
69.62 dB against 80); faults open on latch_half_width alone (pending);
the rc stage met every row. **3,536 s wall (58.9 minutes)**, 6,215
core-s of the whole `.ci/run`.

| stage | core-s | wall-s | issue 21's second run (9971ec7, slow phase): core-s, wall-s |
|---|---|---|---|
| tables | 841 | 429 | 845, 428 |
| test | 278 | 142 | 248, 127 |
| sizes | 81 | 81 | 78, 79 |
| check | 12 | 8 | 12, 7 |
| layout | 2 | 2 | 2, 2 |
| layoutcheck | 1 | 1 | 0, 0 |
| signoff | 4,831 | 2,755 | 3,140, 1,612 |
| rc | 149 | 98 | 172, 108 |
| reference | 17 | 17 | 17, 17 |
| sum | 6,212 | | 4,514 |

| bench | runs | run wall-s (sum) | longest run |
|---|---|---|---|
| cycle | 134 | 1,187 | 22.3 |
| track | 54 | 44 | 2.0 |
| noise | 47 | 1,760 | 49.3 |
| loop | 3 | 1,840 | 617.5 |
| faults | 2 | 60 | 51.7 |
| cycle_rc | 3 | 131 | 47.1 |
| track_rc | 3 | 9 | 3.1 |

The loop's runs: tt 614 s and ss_hot 608 s side by side, then ff_cold
617 s, alone on the second core while the fault checks ran on the first;
2,082 cycles each, 0.29 to 0.30 s a cycle. Printed: two-core bound 3,465 s
(57.8 minutes) = serial 101 + (841 + 278 + 12 + 4,831 + 149) / 2 +
longest run 617.5 (loop) / 2; the reference 2.96 core-s (least of 3.40,
4.03, 2.96, 3.25, 3.10) above the recorded 2.29, so factor 1 and 57.8
minutes scaled. The measured 3,536 s is 2.0 % over the bound.

So the loop fits: 58.9 minutes measured on two cores of this machine in a
slow phase (its tables took 429 s, as in issue 21's slow run, and the
reference read 2.96), within the 60, and `sucsize:ci_time` stays off the
pending list. It leaves about a minute: the loop's three runs added 1,691
core-s to the sign-off against issue 21's slow run and 19 minutes of its
wall time (2,755 s against 1,612; the whole run 3,536 against 2,386 s),
about the 2 x 2,082 x c_loop = 1,230 s of the design review's finding
C2 at the 0.295 s a cycle of this run's loop runs. Issue 21's fast-phase
run (31.9 minutes) with the same 19 minutes would end near 51. What is left
to cut lies in the loop (any XSPICE instance costs about a third of its
iterations; doc/loop.md, section Step and tolerance), the noise runs
(1,760 run wall-s) and the cycle runs (1,187).

## Issue 22: the loop study

The loop study (`make loop-study`; doc/loop.md, section Loop study) makes
the OTA's requirements again in every CI run, since signoff's rebuilt
check compares them with the committed designs/ota/requirements.tcl. It
changes no design and no bench, so c and c_loop stay as sections Issue 21
and Issue 16 give them; what it adds is a stage of its own and its tests.

### The study's line in the bound

One run of the study: 96 records of 16,448 cycles of the behavioural
model (32 ideal records, 32 with the quantizer's offset alone, 32 with
every impairment on: 1,579,008 model cycles) and 96 Hann-windowed
transforms of 16,384 points, in one process, with no ngspice. Measured
alone on this machine: 63 core-s (`make loop-study` at fb132b2, user +
system 63.3 s, 63.6 s wall); 92 core-s at 5f2a108, before fb132b2
transformed the real record as N/2 complex points, which halved the FFT's
cost and left the requirements the same to the last digit.

CI runs it beside the sizing (`.ci/run`: the study in the background,
`make sizes` in the foreground, one process each), so on two cores the
pair takes the longer of the two, and `.ci/times` counts the larger of the
two stages in the serial part of the bound (tests/ci_times.test times-2e
and times-2f, either one the larger):

    serial = layout + max(sizes, study) + layout check + reference

At fb132b2 the study (74 core-s in CI) ends before the sizing (96), so it
adds nothing to the bound. Its tests add about 25 core-s to the test
stage (303 core-s against 278 in issue 16's run), about 12 s to the
bound: tests/loop_study.test (32 s alone) and the loop bench's fifth case,
which reuses the first case's run.

### Two-core CI runs (issue 22)

Each `.ci/run` on a fresh clone with a copy of shared/ beside it,
`CI=true`, an empty HOME, `taskset -c 0,1 /usr/bin/time -v bash .ci/run`,
on this machine, with nothing else running but, in the first run's
first 8 minutes, two studies of `sucsize size loop -alone ... -records
256` on cores 5 and 6:

| stage | 7ddd030: core-s, wall-s | fb132b2: core-s, wall-s | issue 16's run at 2dc5e70: core-s, wall-s |
|---|---|---|---|
| tables | 816, 415 | 832, 420 | 841, 429 |
| test | 327, 167 | 303, 154 | 278, 142 |
| sizes | 87, 88 | 96, 96 | 81, 81 |
| study (beside sizes) | 105, 105 | 74, 75 | - |
| check | 10, 6 | 11, 7 | 12, 8 |
| layout, layout check | 3, 3 | 3, 3 | 3, 3 |
| signoff | 5,647, 3,269 | 5,959, 3,481 | 4,831, 2,755 |
| rc | 212, 135 | 205, 131 | 149, 98 |
| reference | 20, 20 | 20, 20 | 17, 17 |
| sum of core-s | 7,227 | 7,503 | 6,212 |
| loop runs tt, ss_hot, ff_cold (wall-s) | 899, 892, 821 | 853, 826, 920 | 614, 608, 617 |
| reference workload, least of five | 3.70 core-s (4.43, 4.45, 3.89, 3.70, 3.78) | 3.33 core-s (4.17, 3.33, 4.54, 3.44, 4.24) | 2.96 core-s |
| printed two-core bound (factor 1) | 4,084 s (68.1 min) | 4,234 s (70.6 min) | 3,465 s (57.8 min) |
| **measured wall** | **68.8 min** | **72.0 min** | **58.9 min** |

Both exited 0: 787 passed, 0 failed and three listed misses at 7ddd030;
792 passed, 0 failed and five listed misses at fb132b2 (two of them the
loop study's first drafts, listed after 7ddd030); the tool check
passed; lock, rebuilt (3 of 3, the OTA's requirements among them), pex,
lvs, drc and spec passed, every binding row met, loop_notch at 55.97,
57.66 and 60.02 dB as in issue 16; faults open on latch_half_width alone
(pending); the rc stage met every row.

**Neither run ended within 60 minutes.** The machine was in a slow phase
all evening: the reference workload, which no design change touches, read
3.70 and 3.33 core-s against the 2.29 recorded for the slowest host, and
the loop's runs, the same deck and netlist as issue 16's (the same
figures to the last digit), took 821 to 920 s against 608 to 617. The
bound scaled by that ratio would read 42.1 and 48.5 minutes (issue 16's
run: 44.7), but `.ci/times` never scales down, and by the plan's rule a
measured two-core run over 60 minutes puts `sucsize:ci_time` back on the
pending list; it stands there with these figures. The loop study is not
what tips it: it adds nothing to the bound beside the sizing, and its
tests about 12 s; at issue 16's phase the whole would read about 58.1
minutes of bound. What is left to cut lies, as before, in the loop bench
(2,599 run wall-s at fb132b2), the noise runs (2,035) and the cycle runs
(1,277).

## Issue 31: the offset row at five corners

The locked limits bind offset_sigma at tt, ss_hot, ss_cold, ff_hot and
ff_cold in place of three corners, so the sign-off's cycle bench runs 40
more samples at each of two more corners: 207 cycle runs in place of 127.
The design changed too (the preamplifier pair at 8 x 2/0.5 um, the
latch's cross-coupled pairs larger; doc/sizing.md, section The quantizer
as sized).

### c (issue 31)

Method of section c on the slowest host: the tt cycle deck and
cells.spice that signoff wrote, run by ngspice alone with signoff's
start-up file, stopped after 1 cycle (`tran 50p 5n`, T1) and after 17
(the deck's own `tran 50p 85n`, T17); the two designs' decks in turn,
five times each, c = (T17 - T1) / 16 from the least of each. The new
design's deck is that of `signoff run signoff/quantizer.toml` on the
working tree at 77b4afd (the same figures as the datasheet's run); the
design of 435f3a2's
from `signoff sim signoff/quantizer.toml cycle --corner tt --samples 0`
on a scratch copy of that commit with its layout built.

| design | extracted MOS fingers | T1 core-s (least; all) | T17 core-s (least; all) | c from the least | c from the means |
|---|---|---|---|---|---|
| 77b4afd | 152 | 0.77; 0.77, 1.13, 0.82, 1.03, 1.07 | 4.98; 5.29, 4.98, 6.76, 5.14, 5.00 | **0.263** | 0.279 |
| 435f3a2 | 155 | 0.92; 0.92, 1.39, 0.97, 1.24, 1.14 | 5.05; 6.82, 7.10, 6.07, 5.05, 5.70 | 0.258 | 0.314 |

The reference workload read 2.33 core-s right after (least of 2.86,
2.45, 2.50, 2.37, 2.33; `.ci/reference`), so on the slowest host at the
moment its recorded 2.29 core-s was taken c is 0.263 x 2.29 / 2.33 =
**0.26**: within the 0.30 goal, and the same as the design before within
the spread of the runs. The larger latch and the longer preamplifier
pair did not change the cost per cycle measurably; three fewer fingers
were extracted.

### What the issue adds to the bound

- Cycle runs: 80 more, each of a fixed part and 17 cycles, about 0.8 +
  17 x 0.26 = 5.2 core-s alone on the slowest host, about 420 core-s in
  all, 210 s on two cores; the parallel part of the bound grows by that.
- Sizing stage: 72 core-s in the CI run below (one process); 96 in the
  two-core CI run of fb132b2 (issue 22), at another moment of the
  machine. The buffer step drops the candidates whose preamplifier pair
  leaves saturation before their offset is taken, and the latch step
  screens the offset before the decision-time solve. The study beside it
  (43 core-s) ends first.
- Tests: tests/size.test's new cases, a few seconds; just-past-1 sizes the
  quantizer once against the tight limits, as before.

### CI run (issue 31)

`.ci/run` on a fresh clone of 77b4afd, 8 cores, an empty HOME, CI=true,
a copy of shared/ beside it, on this session's machine: exit 0, 22.4
minutes wall; 810 passed, 0 failed, five listed misses; tool check PASS;
SIGNOFF OPEN on the faults check alone (latch_half_width, pending); the
rc stage met every row.

| stage | core-s | wall-s |
|---|---|---|
| tables | 622 | 85 |
| test | 311 | 62 |
| study (beside sizes) | 43 | 43 |
| sizes | 72 | 72 |
| check | 10 | 3 |
| layout, layout check | 3 | 3 |
| signoff | 5,084 | 1,037 |
| rc | 173 | 62 |
| reference | 16 | 16 |
| sum of core-s | 6,334 | |

Bench runs: cycle 214 (1,688 run wall-s, the longest 14.7 s), noise 47
(1,564), loop 3 (1,713, the longest 599 s), track 54 (47), faults 2 (37),
cycle_rc 3 (150), track_rc 3 (13). The printed two-core bound is 3,491 s
(58.2 minutes); the reference workload read 2.54 core-s (least of 2.88,
2.54, 2.93, 3.76, 3.81), over the recorded 2.29, so `.ci/times` did not
scale it. Not run in this issue: `.ci/run` pinned to two cores, so
`sucsize:ci_time` stands as section Issue 22 gives it; the bound sits
1.8 minutes under the 60, with the 80 new cycle runs in it.

## Issue 35: the decision after the loop's largest input

The cycle bench puts 390 mV of the other sign before each 1 mV decision
(cycles 12 and 14; 50 mV before): the same 17 cycles, so the cost of a
cycle run is the design's. The design changed: the preamplifier's output
at 0.30 V, its pair at 12 x 2/0.35 um, the buffer pair at 12 fingers
(doc/sizing.md, section The quantizer as sized); 156 MOS fingers
extracted against 152.

### c (issue 35)

Method of section c on the slowest host, with signoff's start-up file:
the tt cycle deck and cells.spice of `signoff run signoff/quantizer.toml`
on the working tree before 5c6a86c (its 247 values equal the CI run's
below), run by ngspice alone, stopped after 1 cycle (`tran 50p 5n`, T1)
and after 17 (the deck's own `tran 50p 85n`, T17), five times each in
turn, c = (T17 - T1) / 16 from the least of each; the reference workload
(`.ci/reference`) right after each set. The machine was in a slow and
uneven phase (the reference read 4.06 and 3.82 core-s against the
recorded 2.29):

| set | T1 core-s (least; all) | T17 core-s (least; all) | c from the least | reference right after | c on the slowest host |
|---|---|---|---|---|---|
| first | 1.16; 1.55, 1.16, 1.39, 1.67, 1.28 | 9.63; 10.09, 9.63, 11.71, 10.93, 10.32 | 0.529 | 4.06 (4.09, 4.86, 4.72, 4.10, 4.06) | 0.30 |
| second | 1.41; 1.44, 1.41, 1.42, 1.66, 1.77 | 6.97; 9.76, 8.74, 9.01, 6.97, 9.32 | 0.348 | 3.82 (3.82, 4.07, 4.25, 4.25, 4.40) | 0.21 |

Against the design before, in the same phase: the ss_hot cycle decks of
this design and of 87fac18 (its layout, this bench), measured side by
side, five times each, gave c 0.366 (this design; T1 0.82, T17 6.68, the
least) and 0.389 (87fac18; T1 1.34, T17 7.56). This design costs what
the one before did within the spread of the runs; c on the slowest host
is 0.21 to 0.30 by the two sets, within the 0.30 goal and no better
measured than issue 31's 0.26 in this phase.

### What the issue adds to the bound

- Sizing stage: 130 core-s in the CI run below (72 in issue 31's): the
  preamplifier's output common mode is searched over five values, each
  with its buffer step, and the first cut's latch is evaluated at up to
  seven corners for each (doc/sizing.md, section Recovery). The study
  beside it (70 core-s) ends first.
- Tests: tests/cycle_bench.test cycle-13 to -15 (the bench on a
  bench-only quantizer with memory, ideal elements, a few seconds each)
  and probe-1, -2 (one schematic cycle run at tt and the probe's two
  runs); tests/noise_bench.test noise-bench-2b (one noise run on the
  schematic); tests/size.test recovery-1 to -8 and tests/check_tool.test
  heldoff-*, under a second in all. The test stage took 422 core-s
  (311 in issue 31's run, in a faster phase).
- Sign-off: the same runs; the cycle bench's 17 cycles are unchanged.

### CI run (issue 35)

`.ci/run` on a fresh clone of 5c6a86c, 8 cores, an empty HOME, CI=true,
a copy of shared/ beside it, on this session's machine: exit 0, 27.7
minutes wall; 831 passed, 0 failed, six listed misses; tool check PASS;
layout check PASS; SIGNOFF OPEN on the faults check alone
(latch_half_width, pending); the rc stage met every row.

| stage | core-s | wall-s |
|---|---|---|
| tables | 882 | 123 |
| test | 422 | 123 |
| study (beside sizes) | 70 | 70 |
| sizes | 130 | 130 |
| check | 11 | 4 |
| layout, layout check | 2 | 2 |
| signoff | 5,958 | 1,194 |
| rc | 169 | 62 |
| reference | 18 | 18 |
| sum of core-s | 7,662 | |

Bench runs: cycle 214 (2,026 run wall-s, the longest 16.8 s), noise 47
(1,960), loop 3 (1,848, the longest 642.2 s), track 54 (57), faults 2
(47), cycle_rc 3 (144), track_rc 3 (13). The printed two-core bound is
4,192 s (69.9 minutes). The reference workload read 2.73 core-s (least of
2.73, 2.80, 3.87, 3.59, 4.48), over the recorded 2.29, so `.ci/times` did
not scale it; scaled by 2.29 / 2.73 it would be 58.6 minutes. Every stage
ran slower than in issue 31's run (tables 882 against 622 core-s, the
test stage 422 against 311, the loop's longest run 642 against 599 s),
with the design's cost a cycle unchanged (section c above): the phase of
the machine. Not run in this issue: `.ci/run` pinned to two cores, so
`sucsize:ci_time` stands on signoff/pending with this run's bound.
