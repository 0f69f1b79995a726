* Ideal quantizer: a bench-only stand-in for the cell, for the loop bench's
* tests (tests/loop_bench.test). It has the cell's ports; it samples the
* input difference as trk falls and gives the sign on outp or outn while
* lat is high, with no delay, offset or noise, so that the loop around it is
* the ideal loop of doc/loop.md. Made of ideal elements: it is never part
* of a signed-off block.
.subckt quantizer inp inn outp outn trk lat ibias vdd vss
e_diff  diff  vss inp inn 1
s_track diff  held trk vss sw_track
c_held  held  vss 0.1p
b_outp  outp  vss v = v(lat, vss)*u(v(held, vss))
b_outn  outn  vss v = v(lat, vss)*u(-v(held, vss))
* the bench draws 50 uA out of ibias
r_bias  vdd   ibias 10k
.model sw_track sw(vt=0.9 vh=0 ron=100 roff=1e12)
.ends
