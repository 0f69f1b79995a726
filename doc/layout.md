# Quantizer layout notes

How the layout of the clocked quantizer is organised, and why. The layout
is drawn whole by a Magic Tcl generator, layout/quantizer.tcl, on the layout
library layout/lib.tcl (namespace `layoutlib`), in the sky130A technology
at magscale 1 2. `make layout` runs it in build/layout and writes
build/layout/quantizer.gds and quantizer.mag; neither is committed. These
notes are written from the generator's source at the commit of this file;
the figures of the drawn block (area, DRC, LVS) are in the quantizer
datasheet, with the run that made them.

## What the generator draws from

- **Sizes from sizes.tcl, nets from the schematic.** Device sizes live
  only in designs/quantizer/sizes.tcl (*sucsize: architecture*, section
  1), which the schematic writer and the layout both read. The generator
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
  1e-9 relative), and stops with an error that names every device that
  differs, every schematic device that sizes.tcl does not size and every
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
| g_pre | n-tap, vdd | preamplifier pair xm_pre_a/b, common centroid | the architecture (*sucsize: architecture*, section 4.3) asks for a closed guard ring around this pair |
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
vss's 1 um outside the p-tap rings, reached by short pieces of met1. There
are no met4 supply straps, although the architecture (*sucsize:
architecture*, section 4.3) plans them: the met1 of the rings and the met3
edge columns carry the supplies.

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
11.5 mV at tt before the layout was made mirror-symmetric, 0.127 mV at tt
in the datasheet's run.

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
(tests/cases/layout_check/). The fault `preamp_uncentroid`
(tests/faults/preamp_uncentroid.patch) places the preamplifier pair
A A ... B B in both rows; signoff's faults check applies it to a copy,
builds the layout there and runs `make check-layout`, which must print
`layout check: FAIL`. On the fault's layout the check finds the two
centroids 7.98 um apart in x; the layout stays DRC and LVS clean (both
runs of signoff on a scratch copy with the patch applied).

What the check does not do: it judges only the pairs that the match file
names, the rows of those pairs and their innermost ring; it does not
check the latch's cross-coupled pairs or the inverters (mirror images,
not common centroid), the n-well under the n-tap ring, the spacing of
the dummies, or the routing's symmetry.

## Ports

Every port of the subckt is labelled on metal in the top cell, in the
subckt's pin order: on its met3 column where the net has one (a supply on
its left edge column), else on its first met2 track.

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
