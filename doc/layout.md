# Quantizer layout notes

How the layout of the clocked quantizer is organised, and why. The layout
is drawn whole by a Magic Tcl generator, layout/quantizer.tcl, on the layout
library layout/lib.tcl (namespace `layoutlib`), in the sky130A technology
at magscale 1 2. `make layout` runs it in build/layout, as `magic -dnull
-noconsole -rcfile $MAGICRC ../../layout/quantizer.tcl` (MAGICRC is the
kit's sky130A.magicrc under $PDK_ROOT), and it writes
build/layout/quantizer.gds, quantizer.mag with the kit's device cells
beside it as .mag files, and the floorplan table quantizer.floorplan
(section Floorplan), then quits; none of them is committed. These
notes are written from the generator's source at the commit of this file;
the figures of the drawn block (area, DRC, LVS) are in the quantizer
datasheet, with the run that made them.

## The layout library

layout/lib.tcl sources the library's parts from layout/lib/, in this
order, so that another generator (the OTA's, or a test layout) can take
the parts it needs:

| part | what it holds |
|---|---|
| base.tcl | the namespace and its state, the rule-derived dimensions (um), the units, and the drawing primitives (`rect`, `wire`, `record`) |
| netlist.tcl | the schematic reader and the sizes file's sizes (`read_netlist`, `take_sizes`, `param`, `node`) |
| devices.tcl | the kit's generator cells (`gencell`, `mos_cell`, `res_cell`), row items (`mos`, `mos_units`, `mos_chunks`, `pack`, `dummy`, `res`) and the MIM capacitor's placement (`cap_place`) |
| rows.tcl | rows, channels and groups (`row_terms`, `place_row`, `chan_plan`, `group_plan`, `group_place`) and the matched pairs' rows (`centroid_rows`, `centroid_units`) |
| rings.tcl | tap rings, the supply edge columns, via stacks and the met4 supply straps (`tap_ring`, `edge_columns`, `stack_m1_m3`, `stack_m1_m4`, `supply_straps`) |
| route.tcl | the spine, the routing, labels and the generator's own checks (`spine_place`, `route`, `net_label`, `check_shorts`, `check_all_drawn`) |

The layout check's test layout tests/cases/layout_check/kit_pair.tcl draws
a pair of kit cells with this library (`centroid_rows`, `group_plan`,
`group_place`, the spine and routing).

## What the generator draws from

- **Sizes from sizes.tcl, nets from the schematic.** Device sizes live
  only in designs/quantizer/sizes.tcl (the sizing notes, doc/sizing.md),
  which the schematic writer and the layout both read. The generator
  sources the tool's own reader (lib/sucsize/sizes.tcl) inside Magic's
  Tcl, reads sizes.tcl with `::sucsize::sizes::read`, and takes every
  `w`, `l` and `m` from it; from the schematic,
  designs/quantizer/quantizer.spice (subckt `quantizer`, written by
  `sucsize netlist` from sizes.tcl and designs/quantizer/topology.spice),
  it takes only the devices, their models and their nets. Each
  transistor is drawn as its `m` fingers of width `w` and length `l`,
  each resistor and capacitor at its `w` and `l`. Before it draws, the
  generator compares the schematic's own `w`, `l`, `m` and `mult` and
  its models with sizes.tcl, device by device (numbers equal within
  1e-9 relative), and stops with an error (`layoutlib::take_sizes`) that
  names every device that differs, every schematic device that sizes.tcl does not size and every
  sized device that the schematic lacks: such a schematic was written
  from other sizes, and LVS would compare the layout with a schematic of
  another design. A resized design (new sizes.tcl, schematic written
  again) redraws without a change to the layout sources; `make layout`
  redraws when sizes.tcl changes. At the end the generator counts the
  fingers it placed per device and stops with an error if any transistor
  or resistor is not drawn exactly once (the two hold capacitors are
  placed by name), so a device that the floorplan forgets cannot pass as
  a smaller one.
- **Device geometry from the kit only.** Every transistor, resistor and
  capacitor is a kit generator cell (`magic::gencell` for the MOSFETs,
  cap_mim_m3_1, res_high_po), one cell per size. There is no standard cell
  and no kit macro; rings, taps, wells and all routing are painted by the
  generator.
- **Transistors without their own guard ring**, gate contacts on top only,
  so that the bottom of every row is free for source and drain. A
  multi-finger device shorter than the kit's 0.26 um contact limit gets
  its gate contacts alternately top and bottom from the kit, which the
  bottom channel cannot take; such a device is drawn as single fingers.
- **Rows no wider than 26 um.** Long devices (the buffer tail) are folded
  into several rows so that they do not set the block's width alone, and
  so that p-diffusion in the middle of a row stays within 15 um of its
  n-tap ring (latch-up rule LU.3); at 30 um the tail of an earlier size
  broke that rule.

## Floorplan

One column of groups, centred on the block's vertical axis, from the input
side at the bottom to the output side at the top. Each group is a set of
rows inside one closed tap ring: an n-tap ring to vdd around the PMOS
groups (with the n-well under the whole group), a p-tap ring to vss around
the NMOS groups. The ring carries li and met1 over its whole length, so it
is also the group's supply rail. Every group is drawn as wide as the
widest, so that the ring sides line up under the supply columns at the
block's edges; groups are 2.5 um apart. The block is also at least as
wide as the spine (section Rows, channels and the spine) needs to keep
1 um of met3 (rule `spine_gap`) between its outermost columns and the
vdd edge columns: the groups' width follows their rows, the spine's
width its column slots, and with narrow rows under many slots the
outermost pair columns (xa, xb) fall on the vdd columns, which shorts
xa and xb to vdd, or come closer than met3.2 allows. The generator
first runs the group placement without drawing, to find the tracks'
heights (which do not depend on the width) and so the spine, then draws
at the wider of the two widths.

| group (bottom to top) | ring | devices | why |
|---|---|---|---|
| g_in_p | n-tap, vdd | bias mirror, preamplifier tail and buffer tail (folded), then the buffer pair xm_buf_a/b in two-finger units | the input side; the pair is interdigitated (section Matched devices) |
| g_th | p-tap, vss | resistor loads of the buffer and the preamplifier; track-and-hold switches with their half-size charge-return dummies | the input side, next to the buffer, in signal order |
| g_pre | n-tap, vdd | preamplifier pair xm_pre_a/b, common centroid | a closed guard ring of its own around the preamplifier pair, whose offset and noise the input sees first (section Matched devices; the layout check judges it) |
| g_lat_p | n-tap, vdd | latch input pair and tail; latch cross-coupled PMOS; PMOS of both output inverters | with g_lat_n, the whole latch in two rings |
| g_lat_n | p-tap, vss | latch cross-coupled NMOS and the four reset NMOS; NMOS of both output inverters | |
| g_clk_p, g_clk_n | n-tap and p-tap | the phase buffers (lat_b, trk_b, trk_d, trk_x) | out of the latch's rings, so that no clock runs beside one half of the latch only |

The phase buffers sit at the top, above the latch. Their nets are shared
nets, so their columns lie on the axis or in mirrored pairs about it
(section Symmetry), and trk_d and trk_x pass the preamplifier and latch
groups on both sides alike on their way down to the switches in g_th. The
source comments before this document said that the phase buffers sat
between the track-and-hold and the preamplifier, next to the switches; the
generator has placed them at the top since the mirror-symmetric layout
(commit 71a6f7e), and these notes describe the generator as it is.

The generator writes this floorplan as a table, quantizer.floorplan
beside the GDS: a header line that starts with `#`, then one line a group,
bottom to top, of tab-separated fields: the group, its ring's kind (ntap
or ptap) and net, the ring's outer box x0, y0, x1, y1 in um, and the
group's devices, comma-separated in the order they are placed (`dummy`
for the dummy fingers). The pictures (section Pictures) read it.

The latch nets (xa, xb, la, lb, la_n, lb_n, outp, outn) stay inside
g_lat_p and g_lat_n, on short columns near the axis, so that their
capacitance is the devices' and little more: the decision time is set by
the capacitance on these nodes (the sizing notes, section Latch).

**Hold capacitors.** The two MIM capacitors sit outside the vss supply
columns, hold_a's on the left and hold_b's its mirror image on the right,
level with the middle of the hold tracks. The met3 bottom plate abuts the
vss column (the generator stops if the schematic puts the bottom plate on
another net), and the top plate reaches the hold net's column over met4.

**Supplies.** Supplies leave each ring at both sides, in every row band
(where no met2 track runs), to met3 columns at the block's two edges,
mirror images of each other: vdd's over the sides of the n-tap rings,
vss's 1 um outside the p-tap rings, reached by short pieces of met1.

**Met4 supply straps** (`layoutlib::supply_straps`, layout/lib/rings.tcl)
lie over the edge columns and over the rings:

- over each edge column, met4 as wide as the column (1.2 um), from the
  net's lowest ring strap to its highest, tied down by via3 along the
  whole overlap (1.12 um areas, three cuts across);
- over each ring's top and bottom sides, 1.0 um met4 straps, set over the
  side and inward so that the block grows no taller, tied to their edge
  column by via3 and to the ring by met1-to-met4 via stacks
  (`layoutlib::stack_m1_m4`; 68 of them, up to 1.2 um long, mostly three
  cuts a via level, at a 3 um pitch, only where the met2 and met3 of
  other nets leave 0.3 and 0.6 um);
- each strap keeps 0.6 um (twice rule met4.2) from met4 of another net,
  so the vdd strap breaks where the vss ring straps and the hold wires
  cross it, and the vss strap around the hold capacitors;
- the ring straps cross no met3 column of the latch, preamplifier, hold
  and buffer-output nets (xa, xb, la, lb, la_n, lb_n, outp, outn, pre_a,
  pre_b, hold_a, hold_b, buf_a, buf_b) and keep 1.2 um from them, since
  met4 over those columns adds to the capacitance that sets the decision
  time and the track bandwidth. Over the latch, preamplifier and buffer
  rings this leaves a middle piece tied down by stacks, and stubs at the
  edge columns.

met4 and via3 are mirror-symmetric about the axis. The capacitors' own
met4 (top plate and the bottom plate's via3 strip) is recorded for the
short check, which therefore sees the straps against it. What the straps
changed in the decision time, with wire resistance and without, is in
the budget document (doc/budget.md), section Issue 15: they did not
shorten it measurably.

## Rows, channels and the spine

The routing is planned so that no net can short to another whatever the
sizes are, and so that the generator needs no router:

- Devices sit in rows, gate contacts on top, source and drain met1 stripes
  at the bottom.
- Above each row runs a gate channel and below it a source-and-drain
  channel, each a stack of horizontal met2 tracks at a 0.48 um pitch, one
  track per net in that channel.
- A met1 vertical joins every terminal to its net's track.
- A met3 column per net, in the spine around the axis, joins the tracks of
  that net in different channels and groups. Nets whose vertical spans do
  not overlap (with 1 um clearance) share a column's x.
- Met1 never crosses met1, met2 never crosses met2 and met3 never crosses
  met3, so every crossing is between two layers and no two nets touch.

A net seen in only one channel needs no column; a net in more than one
channel, or tied to a capacitor, gets one. Each channel lists its tracks
nearest the row first: nets shared by both halves, then split pairs, then
the group's supply, then crossed pairs fenced by a second supply track
(section Symmetry).

## Symmetry

The block is drawn about a vertical axis at x = 0. Every group and row is
centred on it, each B device is the mirror image of its A twin, and the
routing is mirrored too, because after extraction a capacitance that one
half has and the other lacks is an offset. The quantizer datasheet
(section Per corner) records the systematic offset after extraction:
11.5 mV at tt before the layout was made mirror-symmetric, 0.077 mV at tt
in the datasheet's run (the search's resolution is 0.08 mV).

- **Shared nets** (tails, clocks, bias) have their columns on the axis, or
  as a mirrored pair of columns either side of it; the columns of an a/b
  pair are mirror images further out. Pair columns are set twice the
  shared pitch apart (1.6 um), because side by side over the latch la
  beside la_n, or xa beside outn, would couple a node to its own
  inverter's output.
- **Split pairs.** Where a channel holds an a net only left of the axis
  and its b twin only right of it, the two share one track height.
- **Crossed pairs.** Where both nets reach across the axis (the
  interdigitated and common-centroid pairs, the latch's cross-coupling),
  each gets a full track; the pair is fenced by supply tracks on both
  sides and its order is swapped from one channel to the next, so that
  both nets see the same neighbours and the longer verticals fall to each
  net in turn.
- **Quiet tracks.** The buffer outputs buf_a and buf_b carry the
  track-and-hold pole, so their tracks keep an empty track on either side
  and see their neighbours at twice the pitch. A quiet pair needs no
  supply track before it: the group's supply track alone closes the
  channel beyond it. The sizing notes, section Buffer, give what the
  buffer's wiring cost before and after.
- **Supplies** leave each ring at both sides to the mirrored edge columns.

## Matched devices

The three matched pairs are drawn common centroid, so that a gradient
across the group (oxide thickness, implant, temperature) moves both
devices alike, and each row is its own mirror image with A and B swapped,
so that the routing stays mirror-symmetric (section Symmetry).

- **Buffer pair** (g_in_p, `layoutlib::centroid_units`): in two-finger
  units, source - gate - drain - gate - source, so that one drain region
  serves two fingers: half the drain junction of single fingers and no
  drain sidewall along the gates, which keeps the buffer output light.
  The rows come in pairs. In the first row the left half runs A B A ...
  and the right half is its mirror image with A and B swapped (flipped);
  the second row is the first with A and B swapped slot by slot, so that
  over the two rows each device fills every slot once and both centroids
  fall on the same point. The buffer has 7 units a device (m = 14): an
  odd unit count cannot be split that way, so one unit of each device is
  drawn as two single fingers at the ends of the rows (A's at the left of
  the first row and the right of the second, B's opposite).
- **Preamplifier pair** (g_pre, `layoutlib::centroid_rows`): single
  fingers over two rows, the top row A B B A A B B A ..., the row below
  its complement, each device split evenly between the rows.
- **Latch input pair** (g_lat_p, `layoutlib::centroid_units`): two
  two-finger units a device in two rows, A B over B A, with the latch
  tail's four fingers split one to each end of both rows, inside the
  dummies.
- **Dummies.** Every row of a matched pair ends in a dummy finger at both
  ends, shaped like the pair's fingers, with every terminal on the ring's
  supply (vdd for the PMOS pairs), so that it is off, LVS drops it as a
  shorted device, and the edge fingers of the pair see the same
  neighbourhood as the inner ones.
- **Latch cross-coupled pairs and output inverters**: the B devices are
  the A devices' mirror images in the same rows.

Before the layout check existed, the buffer pair was interdigitated
(A B A B ... over B A B A ...) and the latch input pair was drawn as A
and B side by side, mirror images. The check found their centroids
0.281 um and 6.500 um apart in x (run of `make check-layout` on the
layout of commit 812ca3e with the inner net labels added, the geometry
unchanged); both were redrawn as above. What the redraw
cost in decision time and bandwidth is in the quantizer datasheet,
section Layout.

## Ports and net labels

Every port of the subckt is labelled on metal in the top cell, in the
subckt's pin order: on its met3 column where the net has one (a supply on
its left edge column), else on its first met2 track. Every inner net is
labelled the same way, without being made a port, so that the layout
check (below) and anyone reading the GDS find nets by their schematic
names; LVS is indifferent to those labels (signoff's lvs check passes
with them).

## Layout check

`make check-layout` runs layout/check.py (KLayout's Python module) on the
built GDS with the match file layout/quantizer.match, which names the
supplies (`rails vdd vss`: the n-tap rail, the off rail of a PMOS pair,
and the p-tap rail) and each matched pair by its gate nets (`pair preamp
pmos hold_a hold_b`, `pair buffer pmos inp inn`, `pair latch_in pmos
pre_a pre_b`). CI runs it as the stage `layoutcheck`, after the layout
and before the sign-off.

It extracts the flattened GDS itself, with KLayout's netlist extraction
on the sky130 drawing layers (diffusion and tap split by poly, poly less
the resistor bodies, licon, li1, mcon, met1 to met5 and their vias, a
via3 on capm reaching the MIM top plate, not the met3 bottom plate), and
names the nets from the text labels on the label and pin datatypes. A
finger is one gate (poly over diffusion), PMOS under p-implant, NMOS
under n-implant; its net is its poly's. For each pair it checks:

1. **Centroids.** The area-weighted centroid of NET_A's fingers and that
   of NET_B's fingers coincide within 0.01 um in x and in y (a difference
   of exactly 0.01 um passes).
2. **End dummies.** Every matched row (the fingers of the pair's type
   whose vertical span meets a pair finger's, inside the same ring) ends
   at its left and its right in a finger whose gate is on the off rail
   (vdd for PMOS, vss for NMOS).
3. **Tap ring.** The innermost closed tap ring around all of the pair's
   fingers is an n-tap ring on vdd for a PMOS pair, a p-tap ring on vss
   for an NMOS pair. A ring with a gap is not closed; the finding names
   the open tap shape around the pair.

It prints a line per pair (finger counts, both centroids, the
difference), a line per finding (`finding: pair NAME: ...` with its place
in um), and last `layout check: PASS (...)`, or `layout check: FAIL (N
findings; worst centroid difference D um, pair NAME)` with exit 1. It
exits 2 with `layout check: ERROR: ...` on a missing or unreadable GDS, a
GDS with more than one top cell, a missing match file or one with a line
it does not parse, a pair net that no label names or that gates no
finger of the pair's type, and on any crash.

Its tests are in tests/layout_check.test, on small layouts drawn for them
(tests/cases/layout_check/; section Test layouts of the layout check). The fault `preamp_uncentroid`
(tests/faults/preamp_uncentroid.patch) places the preamplifier pair
A A ... B B in both rows; signoff's faults check applies it to a copy,
builds the layout there and runs `make check-layout`, which must print
`layout check: FAIL`. On the fault's layout the check finds the two
centroids 7.98 um apart in x; the layout stays DRC and LVS clean (both
runs of signoff on a scratch copy with the patch applied).

**Hand check of the centroids.** The check's centroid figures were
compared once with a calculation from the generator's own placement, not
from KLayout's extraction: the instance positions of the kit cells in
build/layout/quantizer.mag (each cell's box centre through its
transform, Magic's internal unit 0.005 um) and the row patterns that the
generator's procs lay down.
- Preamplifier pair (g_pre): two rows of 14 single-finger cells at a
  266-unit (1.33 um) pitch, the dummies at both ends. In common centroid
  each device fills all 12 inner slots once over the two rows, so both
  centroids lie on the axis: difference 0, as the check prints. With the
  fault's A A ... B B rows, A fills slots 0 to 5 of both rows (mean x =
  -1463 + 266 x 2.5 = -798 units = -3.990 um) and B slots 6 to 11
  (+3.990 um): 7.980 um, as the check prints (centroids -3.990 and 3.990
  um).
- Buffer pair before issue 15 (the layout of 812ca3e): two-finger units
  at a 394-unit (1.97 um) pitch, rows of 8 and 6 units. A's units sit at
  -1379, -591, 197 and 985 units in the first row and -591, 197 and 985
  in the second: a sum of -197 units over 7 units, -0.1407 um, and B the
  mirror image: a difference of 0.2814 um, as the check printed.

What the check does not do: it judges only the pairs that the match file
names, the rows of those pairs and their innermost ring; it does not
check the latch's cross-coupled pairs or the inverters (mirror images,
not common centroid), the n-well under the n-tap ring, the spacing of
the dummies, or the routing's symmetry.

## Test layouts of the layout check

tests/layout_check.test runs layout/check.py on small layouts, each a
Magic script in tests/cases/layout_check/. Each layout is drawn once per
run of the test file, by `magic -dnull -noconsole -rcfile
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc SCRIPT` in a folder of
its own under the file's scratch folder (layout_check_PID under $TMPDIR,
else under build/test), where the script writes NAME.gds. The check then
runs on that GDS with a match file from tests/cases/layout_check/:
`$PYTHON_EXE layout/check.py LAYOUT.gds MATCHFILE` (python3 when
PYTHON_EXE is not set). A missing check.py, Magic, PDK_ROOT or Python
makes every case that needs it fail.

**Plain paint.** Every layout but kit_pair sources draw.tcl there: Magic
paint in internal units (200 to the um after `snap internal`), rows of
single gates, each W 1.0 um by L 0.15 um so that all have the same area,
on a 0.7 um pitch; their gate contacts joined per net by met1 tracks; the
gates on the ring's net (the dummies) joined by li to a tap ring around
the rows; the nets labelled. These layouts are not DRC clean and are not
meant to be: the check reads gates (poly over diffusion), implants, taps,
contacts and labels. A row is `{TYPE SIDE FINGERS ?ISLANDS?}`:

| field | values |
|---|---|
| TYPE | p (pdiff) or n (ndiff) |
| SIDE | top or bot: where the gate contacts, tracks and ring ties go |
| FINGERS | one entry per gate, left to right: NET, or {NET DX DY} with DX and DY the gate's shift in internal units from its place on the 0.7 um pitch |
| ISLANDS | 1: each gate on its own diffusion (needed for a DY shift); 0 (default): one diffusion under the whole row |

The offsets are the drawn ones: moving one of a net's two gates by S um
moves that net's centroid by S/2 um (a DX of 2 units, 0.01 um, moves it
0.005 um). In the rows below, D is a dummy, A the pair's first net (ina)
and B its second (inb).

| layout | drawn | the check (tests/layout_check.test) |
|---|---|---|
| pmos_pass | pmos pair ina/inb in one row D A B B A D, dummies on vdd, in a closed n-tap ring on vdd; the right ina gate 0.01 um right, so ina's centroid is 0.005 um right of inb's | passes (within the 0.01 um limit) |
| pmos_limit | as pmos_pass, the right ina gate 0.02 um right: centroids 0.010 um apart | passes, on the limit |
| pmos_past | as pmos_pass, the right ina gate 0.025 um right: 0.0125 um apart | fails, just past the limit |
| pmos_off | as pmos_pass, the right ina gate 0.04 um right: 0.02 um apart in x | fails |
| pmos_offy | as pmos_pass, each gate on its own diffusion, the right ina gate 0.04 um up: 0.02 um apart in y, none in x | fails |
| pmos_noleft | as pmos_pass without the left dummy: the row starts with an ina gate | fails at that gate |
| pmos_noright | as pmos_pass without the right dummy: the row ends in an ina gate | fails at that gate |
| pmos_wrongrail | as pmos_pass (centroids equal), the right dummy gated to vss (the nmos rail) instead of vdd | fails at that gate |
| pmos_gap | as pmos_pass (centroids equal), a 0.5 um gap in the n-tap ring's right side | fails: no closed ring |
| pmos_ringvss | as pmos_pass (centroids equal), the closed n-tap ring on vss; the dummies on vdd by a track of their own | fails, naming vss |
| pmos_ptapring | as pmos_pass (centroids equal), a closed p-tap ring (tap in psdm) on vdd around the pmos row, the nwell around the row only | fails, naming the p-tap |
| nmos_pass | nmos pair ina/inb, row D A B B A D, dummies on vss, in a closed p-tap ring on vss; ina's centroid 0.005 um right of inb's | passes |
| nmos_wrongrail | as nmos_pass (centroids equal), the right dummy gated to vdd (the pmos rail) instead of vss | fails at that gate |
| two_pairs_a | two pmos pairs in one n-tap ring on vdd: ina/inb in the bottom row 0.02 um apart, inc/ind in the top row 0.04 um apart | fails; the summary names inc/ind's pair, listed first or second |
| two_pairs_b | as two_pairs_a with the offsets swapped: ina/inb 0.04 um apart, inc/ind 0.02 um | fails; the summary names ina/inb's pair, listed first or second |
| kit_pair | kit cells through the layout library (below) | passes |

**kit_pair** (kit_pair.tcl) is a pmos pair drawn with the kit's device
cells through the project's layout library (layout/lib.tcl), as
layout/quantizer.tcl draws its common-centroid pairs: two rows, the top
one D A B D and the one under it D B A D (the order
`layoutlib::centroid_rows` gives for m = 2), each device's right-hand
finger mirrored, dummies with every terminal on vdd, one closed n-tap
ring on vdd, and tracks, spine and edge columns routed and every net
labelled by the library. Its devices are set in the script rather than
read from a schematic: xm_a (gate ina, drain da) and xm_b (gate inb,
drain db), source src, w 1 um, l 0.5 um, m 2. It writes kit_pair.gds, and
the kit's cells as .mag, in the folder it runs in.

| match file | pairs |
|---|---|
| pmos.match | p1, pmos, ina against inb: the single-pair pmos layouts |
| nmos.match | n1, nmos, ina against inb: the nmos layouts |
| two_pairs_ab.match, two_pairs_cd.match | pab (ina/inb) and pcd (inc/ind), pab first or pcd first |
| kit_pair.match | pin, pmos, ina against inb (xm_a and xm_b) |
| garbled.match | as pmos.match, with a second pair line that lacks its second net: exit 2 |
| nolabel.match | ina against inc, a net that no label of pmos_pass names: exit 2 |
| nofingers.match | ina against vss, which pmos_ringvss labels on its ring but on no gate: exit 2 |

## Pictures

`make pictures` runs layout/picture.py (KLayout's Python modules
klayout.db and klayout.lay) as `picture.py GDS FLOORPLAN OUTDIR` on
build/layout/quantizer.gds and the floorplan table beside it
(quantizer.floorplan, section Floorplan), and writes the datasheet's two
pictures into doc/:

- **doc/quantizer_layout.png**, 700 x 1800 px: the whole cell quantizer,
  with a title and the cell's size in um above it, each hold capacitor's
  top-plate net beside the capacitor, a bracket over each group's ring
  with the group's name on the right, and the legend and a scale bar
  below.
- **doc/quantizer_preamp.png**, 1200 x 900 px: the preamplifier group
  g_pre, in a window of its ring box from the floorplan enlarged by 1 um
  on each side; a title with the ring's kind, its net and the group's
  devices; above the ring, the net of each met3 spine column (a met3
  shape more than four times as tall as wide); under the rows, each
  gate's net as a letter, row by row (D for a gate on the ring's net, the
  dummies; A, B, C, E, ... for the other nets in name order; ? for a gate
  on a net that no label names), with a key; the legend and a scale bar
  on the right.

Layers, bottom to top as KLayout draws them: nwell, diff, tap, poly, li1,
met1, met2, met3, capm and met4 in both pictures; the contacts and via
cuts (licon, mcon, via, via2, via3) in the preamplifier picture only,
since hundreds of small squares turn the whole block grey. capm lies over
met3 so that the capacitors are not lost in their bottom plates, and the
metals are sparse hatches so that the devices under the spine stay in
sight. A layer is drawn, and listed in the legend, only where the
picture's window holds a shape on it. The colours and stipples are the
script's own, not KLayout's default palette. The annotations (titles,
labels, brackets, legend text) go on layers 1000/0 to 1000/3 and 1000/9
of a scratch copy of the layout, outside sky130A's layer map.

The net names come from the GDS's own labels, through the layout check's
extraction (layout/check.py, section Layout check): the name of the net
at a point inside each gate (poly), spine column (met3) or capacitor top
plate (capm); where several labels meet on one net they are joined by
commas.

picture.py exits 2 with a line `picture.py: ...` on input it cannot use:
a wrong argument count (it prints its usage line), a GDS that is missing,
unreadable or not a GDS, one without a cell named quantizer or with that
cell empty, one with shapes on the annotation layers; a floorplan that
cannot be read, a line that is not 8 tab-separated fields, an empty
group, ring or net, a ring corner that is not a number, an empty or
inverted ring box, a group given twice, no g_pre line; a g_pre ring box
outside the layout; a picture's window with no shape on the layers
drawn. It draws the preamplifier picture first, so that only the last
of these, found in the whole block, can come after a PNG is written. It
exits 1 when a PNG cannot be written, and prints each PNG's path, size in
px and bytes.

The same GDS and floorplan give the same PNG bytes with KLayout 0.30.12:
tests/layout_picture.test (case picture-same-bytes) compares the bytes of
two runs. The view is set to draw with one worker (`drawing-workers` 1).
The test stage runs before the layout is built, so each case of that file
makes its own GDS with klayout.db (a box on diff 65/20 and one on met1
68/20, in a cell named quantizer) and a floorplan of one g_pre line, then
runs picture.py on them. The Python is $PYTHON_EXE when set, else
python3; one of them must import klayout.db and klayout.lay, or every
case fails (none is skipped). Its scratch files go under
build/test/layout_picture_PID and are removed at the end.

## What is checked and what is not

- The generator itself stops on a device that it has no drawing rule for,
  on a schematic whose sizes, models or devices differ from sizes.tcl
  (tests/layout_sizes.test runs Magic on edited copies: each case stops
  and names the device), on a finger count that does not match sizes.tcl,
  on a matched pair of unequal finger counts, on supply rings of unequal
  width, on a supply terminal inside a ring of the other supply, and on
  metal of two nets that overlaps or touches on one layer
  (`layoutlib::check_shorts`).
  That last check sees the metal that the generator paints (tracks,
  verticals, spine and edge columns, via pads, rings' met1) and the
  capacitors' met3 plates; it does not see the metal inside the kit's
  device cells, and it does not check spacing, which is DRC's. Its cases
  and those of the spine's width are in tests/layout_spine.test, which
  runs without Magic.
- DRC, LVS and extraction are signoff's, on the built GDS; the quantizer
  datasheet gives the run and its verdict.
- The layout check (section Layout check) judges the matched pairs'
  centroids, end dummies and tap rings on the built GDS.
