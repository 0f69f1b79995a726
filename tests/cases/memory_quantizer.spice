* Quantizer with memory: a bench-only stand-in for the cell, for the cycle
* bench's tests (tests/cycle_bench.test). It has the cell's ports. Like
* tests/cases/ideal_quantizer.spice it samples the input difference as trk
* falls and gives its sign on outp or outn while lat is high, but it adds
* mem times the input of the cycle before to what it decides on: a
* comparator that keeps a fraction of its last input, as a preamplifier
* that has not recovered from it does. mid takes the held difference while
* lat is high, and prev takes mid while trk is high (when mid still holds
* the last cycle's), so that each decision sees the input of the cycle
* before. Made of ideal elements: it is never part of a signed-off block.
* The tests set mem (a fraction) on its .param line.
.subckt quantizer inp inn outp outn trk lat ibias vdd vss
.param mem=0
e_diff  diff  vss inp inn 1
s_track diff  held trk vss sw_track
c_held  held  vss 0.1p
e_held  held_b vss held vss 1
s_mid   held_b mid  lat vss sw_track
c_mid   mid   vss 0.1p
e_mid   mid_b vss mid vss 1
s_prev  mid_b prev trk vss sw_track
c_prev  prev  vss 0.1p
b_outp  outp  vss v = v(lat, vss)*u(v(held, vss) + mem*v(prev, vss))
b_outn  outn  vss v = v(lat, vss)*u(-v(held, vss) - mem*v(prev, vss))
* the bench draws 50 uA out of ibias
r_bias  vdd   ibias 10k
.model sw_track sw(vt=0.9 vh=0 ron=100 roff=1e12)
.ends
