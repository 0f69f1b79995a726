## Tool check

(Section for the sizing notes, kept in its own file because the sizing
notes are being edited on another branch; to be merged there.)

`sucsize check tool` (`make check-tool`) sets the tables and the lookup
against ngspice on the schematic itself (plan: *sucsize: architecture*,
section 3.4; rules from the design review of that plan, findings R1, R2,
R3 and R9).

    make check-tool                    # 15 runs, nproc ngspice processes at once
    make check-tool JOBS=2             # the same, two at once
    bin/sucsize check tool -corners tt -temps 27      # one run while working

### What it compares

| item | what the check does |
|---|---|
| circuit | `.subckt quantizer` of designs/quantizer/quantizer.spice, every MOS (38 of its 44 devices) |
| bias | vdd 1.8 V, inp = inn = 0.9 V, 50 uA drawn out of ibias to vss |
| phase | track held: trk 1.8 V, lat 0 V |
| corners | tt ss ff sf fs x -40, 27, 125 C: 15 ngspice `.op` runs, one thread each |
| passives | the res/cap corner the limits file pairs with the process: ss with high, ff with low, tt sf fs with nom (printed by the run) |
| prediction | the tables at the device's finger W and L and its terminal voltages (node voltages of its drain, gate, source and body in the same `.op`), one finger, times m |
| simulated | ngspice's @m[gm], [gds], [cgg] of the device (one BSIM device with m = fingers, so whole-device figures) |
| cgg | the intrinsic cgg (BSIM4 cggb), as the specification's check asks, not cgg_total |
| error | predicted / simulated - 1; a miss is \|error\| > 15 %; 15 % exactly passes |
| sizing intent (R9) | each `intent` line of sizes.tcl against an `.op` at its specification corner (process, temperature, res, cap from the limits file) and phase; decide = trk 0 V, lat 1.8 V, inp = inn, refused unless the latch nodes la and lb agree within 1 mV |
| output | every miss (device, corner, temperature, quantity, predicted, simulated, error), worst first; the worst error per quantity; a summary line; build/check-tool/report.tsv with a row per device, corner, temperature and quantity |

Terminal voltages are taken from the node voltages, not from @m[vgs],
[vds], [vbs]: ngspice gives those at the device's inner nodes, behind the
source and drain series resistance (1.2 mV from the node voltages on the
buffer pair at tt, 27 C), and in the NMOS frame for a PMOS, while the
tables' axes are the voltages applied to the kit subcircuit's terminals.

Rules (design review R1), each device printed with the rule and the runs
where it applied:

| condition | compared | why |
|---|---|---|
| \|VDS\| < 10 mV | gds, cgg | gm/ID is undefined there (switches, inverters at a rail) |
| otherwise, \|ID\| below 1 nA per um of total width (W x m) | cgg | cutoff |
| otherwise | gm, gds, cgg | |

The VDS rule is judged first: a device at VDS near 0 carries next to no
current whether its channel is on or off, so the current says nothing
about cutoff there (a switch at VDS = 0 would otherwise be called cut off
and lose its gds comparison).

Exit status: 0 no miss; 1 any miss; 2 when the check cannot reach a
verdict: no ngspice, a missing table, a failed run, an unparsed or short
`.op` print-out, a schematic or sizes file it cannot read or that disagree
on a device, an intent line at a corner the limits file lacks, a latch off
balance in the decide phase, or a device operating point outside the
tables' grid. A device outside the grid is listed (`OUTSIDE` lines) and
the check goes on with the others; the exit is 2 unless something else
missed (a miss is a verdict, so the exit is then 1).

tests/check_tool.test holds the compare rule at 15 % exactly and just past,
the worst pick and the miss order over unequal errors in both orders, the
R1 rules at their edges, a garbled, short and missing `.op` print-out, a
missing ngspice, a failed run, a missing table, a device outside the grid,
an intent miss, an intent corner the limits file lacks and a latch off
balance, and a small cell (tests/cases/check_tool/rules.spice, tt, 27 C)
with a switch at VDS = 0, two inverters at a rail and NMOS diodes at each
table width (0.42, 1, 2, 5 um) and one between (1.5 um). Five ngspice runs.

### Result on the first cut

Run: `make check-tool JOBS=2` at commit dd66620 (branch toolcheck), on
the tables in build/tables (a copy of the main checkout's), this machine
(8 cores, two ngspice processes at once).

| figure | condition | limit | measured | margin |
|---|---|---|---|---|
| verdict | 15 runs | exit 0 | exit 2: 4 devices outside the tables' grid in every run | not met |
| gm error, worst | 170 comparisons | within 15 % | -9.84 % (xm_rst_xa, fs, 125 C) | 5.16 % |
| gds error, worst | 408 comparisons | within 15 % | +3.05 % (xm_buf_tail, fs, -40 C) | 11.95 % |
| cgg error, worst | 510 comparisons | within 15 % | +0.68 % (xm_buf_tail, sf, -40 C) | 14.32 % |
| misses | 1,088 comparisons | 0 | 0 | |
| device points not compared | 570 (38 MOS x 15) | 0 | 60 (outside the grid) | not met |
| intent lines | sizes.tcl | | none yet (interim sizes.tcl) | not run |
| time | 15 runs | | 4.08 s wall, 7.0 core-s in all (ngspice 5.7 core-s) | |

Of the 570 device points, 170 were compared on gm, gds and cgg, 238 on
gds and cgg (|VDS| < 10 mV: the track switches and their dummies, the
latch's reset devices and cross-coupled pairs, one device of each
inverter), 102 on cgg only (cutoff), and 60 not at all:

| device | model, finger | operating point (track phase, all 15 runs) | tables' axis |
|---|---|---|---|
| xm_swd_a, xm_swd_b | nfet_01v8, 1/0.35 um | VGS -0.30 to -0.56 V (gate on trk_x, low; source and drain on the hold node) | VGS 0 to 1.8 V |
| xm_lat_pa, xm_lat_pb | pfet_01v8_lvt, 2/0.35 um | \|VSB\| 1.78 to 1.80 V (source on xa/xb, reset to vss; body on vdd) | VSB 0 to 1.2 V |

These are correct devices in the track phase (the charge-injection
dummies held off below their source, and the latch's PMOS with their
sources reset to ground), at operating points the tables were not built
for: design review R1 extended VSB to 1.2 V for the hold node and started
VDS at 0, but did not reach a gate below the source or a PMOS source at
vss. The check makes no allowance for them: either the tables grow (VGS
below 0 and VSB to 1.8 V, which the characteriser's grid check refuses
today for VGS) or the plan gives such devices a rule of their own. Neither
is done here.

The largest error that passes has a cause found from the run's operating
point: xm_rst_xa/b at fs, 125 C carry the latch tail's off-state leakage
(14 uA, 7 uA a side) through a reset switch in triode, at VDS 16.7 mV,
between the 10 and 25 mV grid points. gm is near proportional to VDS
there, and the lookup blends gm in logarithms: 3.80 uS against ngspice's
4.22 uS. The lookup's own values at the two grid points (2.53 and
6.33 uS, same device and voltages) blended linearly give 4.22 uS (+0.1 %).
The next, xm_buf_tail at sf, -40 C (-6.7 % in gm), has 0.15 V across it,
between the 0.1 and 0.2 V points, in triode; not looked into further.

### The fault lookup_gds_for_gm

tests/faults/lookup_gds_for_gm.patch makes the lookup return gds when gm is
asked. Applied by hand to a scratch worktree of dd66620 (`patch -p1`,
build/tables linked), `make check-tool JOBS=2` printed 170 miss lines, all
gm (-98.2 % to +10,446 %, none under 51 % in magnitude), the worst first, and `tool check: FAIL, 170
misses beyond 15.0 % ...`; the tool exited 1 (make: Error 1). On the rules
test cell (`bin/sucsize check tool -schematic
tests/cases/check_tool/rules.spice -sizes
tests/cases/check_tool/rules_sizes.tcl -corners tt -temps 27 -jobs 2`) the
clean copy exits 0 and the patched one exits 1 with 14 gm misses of 14.

The fault has no `[[fault]]` entry in signoff/quantizer.toml yet, and its
pending row stays: signoff's fault check needs the command to pass on a
clean copy, and on the first cut `make check-tool` exits 2. Tried in a
scratch worktree with the entry added (`name`, `patch`, `command = "make
check-tool"`, `says = "tool check: FAIL"`): `signoff run
signoff/quantizer.toml --only faults` (11 s, two cores) gave `error
lookup_gds_for_gm: the command fails without the fault` and SIGNOFF FAIL.
The entry goes in when the clean check passes.

Not done here: `make check-tool` is not yet a stage of .ci/run. As a
stage it would fail CI on the first cut (exit 2, above); the pending row
`sucsize:tool_check` says so until the grid question is settled.
