* Cycle bench: trip point, decision time, kickback and supply current at 200 MHz
*
* One transient of 17 clock cycles (5 ns each), 50 ps maximum step. The
* datasheet's bench section (doc/quantizer.md, "Benches") describes the runs,
* the phase table and why each figure is withheld when a decision is wrong.
*
*   cycles  1- 9  trip search: successive approximation over +-40 mV, driven
*                 by the decision sampled at each capture instant (4.6 ns)
*   cycles 10-11  input held at the trip found: kickback (from 2 ns into
*                 cycle 10, after the last 0.08 mV search step has settled)
*   cycles 12-15  trip - 390 mV, trip + 1 mV, trip + 390 mV, trip - 1 mV:
*                 each 1 mV decision right after one of the other sign on
*                 the largest input that the closed loop presents (0.39 V
*                 differential, doc/loop.md, section Levels)
*   cycles 16-17  trip + 50 mV, trip - 50 mV: supply current, output toggling
*
* The search is made of ideal elements of the bench, not of the block: three
* sample-and-hold nodes, each a 1 pF capacitor pulled to its target through
* 0.1 S while its window is open (time constant 10 ps, windows of 80 to
* 150 ps, so each settles to within 4e-4 of its step):
*   dq  the sign of the decision, +1 for outp high, around the capture instant
*   nx  the next estimate, st - 40 mV / 2^k x dq after decision k (k = 1..9)
*   st  the trip estimate, which takes nx at the cycle boundary as trk
*       rises, so the input changes only there; it starts at 0 mV

vsup   vdd   0 {vdd}
vgnd   vss   0 0
iref   ibias vss 50u
vtrk   trk   0 pulse({vdd} 0 2.275n 50p 50p 2.65n 5n)
vlat   lat   0 pulse(0 {vdd} 2.475n 50p 50p 2.35n 5n)

* ---- search
vsmp   smp   0 pulse(0 1 4.55n 10p 10p 80p 5n)
bdq    0 dq  i = v(smp)*(tanh((v(outp) - v(outn))/0.02) - v(dq))*0.1
cdq    dq    0 1p
rdq    dq    0 1e12
* step sizes, each changed mid-cycle while no window is open
vstep  sstep 0 pwl(0 20m 7.5n 20m 7.51n 10m 12.5n 10m 12.51n 5m 17.5n 5m
+                  17.51n 2.5m 22.5n 2.5m 22.51n 1.25m 27.5n 1.25m 27.51n 0.625m
+                  32.5n 0.625m 32.51n 0.3125m 37.5n 0.3125m 37.51n 0.15625m
+                  42.5n 0.15625m 42.51n 0.078125m 47.5n 0.078125m 47.51n 0)
vnxw   nxw   0 pulse(0 1 4.7n 10p 10p 150p 5n)
bnx    0 nx  i = v(nxw)*(v(st) - v(sstep)*v(dq) - v(nx))*0.1
cnx    nx    0 1p
rnx    nx    0 1e12
vupd   upd   0 pulse(0 1 4.95n 10p 10p 130p 5n)
bst    0 st  i = v(upd)*(v(nx) - v(st))*0.1
cst    st    0 1p
rst    st    0 1e12

* ---- patterns after the search (cycle k spans (k-1)*5 ns to k*5 ns), 50 ps
* steps at the cycle boundaries
vpat   pat   0 pwl(0 0 54.975n 0 55.025n -390m 59.975n -390m 60.025n 1m
+                  64.975n 1m 65.025n 390m 69.975n 390m 70.025n -1m
+                  74.975n -1m 75.025n 50m 79.975n 50m 80.025n -50m 85n -50m)
bsrc_p src_p 0 v = 0.9 + (v(st) + v(pat))/2
bsrc_n src_n 0 v = 0.9 - (v(st) + v(pat))/2
rsrc_p src_p inp 1k
rsrc_n src_n inn 1k
c_outp outp  0 10f
c_outn outn  0 10f

xdut inp inn outp outn trk lat ibias vdd vss quantizer

.control
set noaskquit
tran 50p 85n
let vh = 0.5*v(vdd)[0]

* ---- trip point: the estimate after nine decisions, +-0.08 mV; +-39.92 mV
* means that all nine had one sign, a trip beyond the search's +-39.84 mV
meas tran trip find v(st) at=52.5n
if abs(trip) lt 0.0399
  let offset_mv = 1000*trip
  print offset_mv
else
  echo "every search decision had one sign, trip beyond +-39.84 mV: no offset figure"
end

* ---- kickback: input constant from 45 ns; the last search step (0.08 mV)
* has settled 2 ns later, before the lat edge of cycle 10
let kick_p = abs(v(inp) - v(src_p))
let kick_n = abs(v(inn) - v(src_n))
meas tran kp max kick_p from=47n to=54.97n
meas tran kn max kick_n from=47n to=54.97n
let kickback_mv = 1000*kp
if kn gt kp
  let kickback_mv = 1000*kn
end
print kickback_mv

* ---- decisions at 1 mV right after a large opposite one (cycles 12 to 15)
meas tran p12 find v(outp) at=59.6n
meas tran n12 find v(outn) at=59.6n
meas tran p13 find v(outp) at=64.6n
meas tran n13 find v(outn) at=64.6n
meas tran p14 find v(outp) at=69.6n
meas tran n14 find v(outn) at=69.6n
meas tran p15 find v(outp) at=74.6n
meas tran n15 find v(outn) at=74.6n
let right = (p12 lt vh) and (n12 gt vh) and (p13 gt vh) and (n13 lt vh)
let right = right and (p14 gt vh) and (n14 lt vh) and (p15 lt vh) and (n15 gt vh)
if right
  meas tran tp trig v(lat) val=$&vh rise=13 targ v(outp) val=$&vh td=62.5n rise=1
  meas tran tn trig v(lat) val=$&vh rise=15 targ v(outn) val=$&vh td=72.5n rise=1
  let t_decide_ns = 1e9*tp
  if tn gt tp
    let t_decide_ns = 1e9*tn
  end
  print t_decide_ns
else
  echo "a decision after an opposite one was wrong: no decision-time figure"
  print p12 n12 p13 n13 p14 n14 p15 n15
end

* ---- supply current over cycles 16 and 17, the decision toggling
meas tran p16 find v(outp) at=79.6n
meas tran n16 find v(outn) at=79.6n
meas tran p17 find v(outp) at=84.6n
meas tran n17 find v(outn) at=84.6n
let toggled = (p16 gt vh) and (n16 lt vh) and (p17 lt vh) and (n17 gt vh)
meas tran isup avg i(vsup) from=75n to=85n
if toggled
  let idd_ma = -1000*isup
  print idd_ma
else
  echo "the decision did not toggle every cycle: no current figure"
end
.endc
.end
