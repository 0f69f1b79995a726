* cycle.sp: clocked quantizer at 200 MHz, trip point, decision time, kickback, current
*
* Phase table (one 5 ns period; times are 50 % crossings, edges 50 ps 0-100 %):
*   trk rises (track)        0.00 ns
*   trk falls (hold)         2.30 ns
*   lat rises (decide)       2.50 ns
*   DAC capture              4.60 ns   (2.10 ns after lat rises)
*   lat falls (reset)        4.90 ns   (outputs return low)
*   next trk rise            5.00 ns   (2.50 ns after lat rises)
* The input source changes only at trk rising edges (cycle boundaries).
*
* Input through 1 kohm per side, common mode 0.9 V; the differential source
* is vtrip + pattern. Runs, 39 clock cycles in all:
*  1. trip point: bisection over 12 two-cycle runs at a constant input between
*     -40 mV and +40 mV; the decision is read at cycle 2's capture instant.
*     offset_mv = the input-referred trip point. A trip at either end of the
*     range prints no figure. kickback_mv = peak |v(pin) - v(source)| at
*     either pin over all 12 runs (the input is constant there, so any
*     difference is disturbance from the block).
*  2. decision after an opposite decision (4 cycles): trip - 50 mV, trip + 1 mV,
*     trip + 50 mV, trip - 1 mV. Each 1 mV decision follows a large one of the
*     other sign at full clock rate, so latch or preamp memory shows as a wrong
*     or slow decision. t_decide_ns = worse of lat 50 % to the rising output's
*     50 % crossing in cycles 2 and 4; printed only when all four decisions are
*     right at their capture instants.
*  3. supply current (11 cycles): +-50 mV about the trip, alternating every
*     cycle so that the decision toggles; idd_ma = mean current out of vdd over
*     cycles 2 to 11, printed only when all ten decisions are right. The bias
*     reference is drawn from vdd through the block's bias diode, so it is in
*     this current once.

.param vtrip = 0
.param a_dec = 0
.param a_tog = 0

vsup   vdd   0 {vdd}
vgnd   vss   0 0
iref   ibias vss 50u
vtrk   trk   0 pulse({vdd} 0 2.275n 50p 50p 2.65n 5n)
vlat   lat   0 pulse(0 {vdd} 2.475n 50p 50p 2.35n 5n)

* unit patterns, 50 ps steps at the cycle boundaries
vpat_dec pat_dec 0 pwl(0 -50m 4.975n -50m 5.025n 1m 9.975n 1m 10.025n 50m
+                      14.975n 50m 15.025n -1m 20n -1m)
vpat_tog pat_tog 0 pulse(-50m 50m 4.975n 50p 50p 4.95n 10n)
bdm    dm    0 v = {vtrip} + {a_dec}*v(pat_dec) + {a_tog}*v(pat_tog)
bsrc_p src_p 0 v = 0.9 + v(dm)/2
bsrc_n src_n 0 v = 0.9 - v(dm)/2
rsrc_p src_p inp 1k
rsrc_n src_n inn 1k
c_outp outp  0 10f
c_outn outn  0 10f

xdut inp inn outp outn trk lat ibias vdd vss quantizer

.control
set noaskquit
* ---- 1. trip point by bisection
let lo = -0.04
let hi = 0.04
let kick = 0
let step = 0
while step lt 12
  let mid = (lo + hi)/2
  alterparam vtrip = $&mid
  alterparam a_dec = 0
  alterparam a_tog = 0
  reset
  tran 10p 10n
  let kp = vecmax(abs(v(inp) - v(src_p)))
  let kn = vecmax(abs(v(inn) - v(src_n)))
  if kp gt kick
    let kick = kp
  end
  if kn gt kick
    let kick = kn
  end
  meas tran dp find v(outp) at=9.6n
  meas tran dn find v(outn) at=9.6n
  if dp gt dn
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let step = step + 1
end
let trip = (lo + hi)/2
let kickback_mv = 1000*kick
print kickback_mv
if (lo gt -0.0399) and (hi lt 0.0399)
  let offset_mv = 1000*trip
  print offset_mv
else
  echo "trip point outside +-40 mV: no offset figure"
end

* ---- 2. 1 mV decisions right after a large opposite one
alterparam vtrip = $&trip
alterparam a_dec = 1
alterparam a_tog = 0
reset
tran 10p 20n
let vh = 0.5*v(vdd)[0]
meas tran p1 find v(outp) at=4.6n
meas tran n1 find v(outn) at=4.6n
meas tran p2 find v(outp) at=9.6n
meas tran n2 find v(outn) at=9.6n
meas tran p3 find v(outp) at=14.6n
meas tran n3 find v(outn) at=14.6n
meas tran p4 find v(outp) at=19.6n
meas tran n4 find v(outn) at=19.6n
let right = (p1 lt vh) and (n1 gt vh) and (p2 gt vh) and (n2 lt vh)
let right = right and (p3 gt vh) and (n3 lt vh) and (p4 lt vh) and (n4 gt vh)
if right
  meas tran tp trig v(lat) val=$&vh rise=2 targ v(outp) val=$&vh td=7.5n rise=1
  meas tran tn trig v(lat) val=$&vh rise=4 targ v(outn) val=$&vh td=17.5n rise=1
  let t_decide_ns = 1e9*tp
  if tn gt tp
    let t_decide_ns = 1e9*tn
  end
  print t_decide_ns
else
  echo "a decision after an opposite one was wrong: no decision-time figure"
  print p1 n1 p2 n2 p3 n3 p4 n4
end
destroy all

* ---- 3. mean supply current with the decision toggling every cycle
alterparam a_dec = 0
alterparam a_tog = 1
reset
tran 10p 55n
let vh = 0.5*v(vdd)[0]
let wrong = 0
let k = 1
while k lt 11
  let tcap = 5e-9*k + 4.6e-9
  meas tran op find v(outp) at=$&tcap
  meas tran on find v(outn) at=$&tcap
* odd cycles are +50 mV: outp high
  let odd = k - 2*floor(k/2)
  if odd gt 0.5
    if (op lt vh) or (on gt vh)
      let wrong = wrong + 1
    end
  else
    if (op gt vh) or (on lt vh)
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end
meas tran isup avg i(vsup) from=5n to=55n
if wrong lt 0.5
  let idd_ma = -1000*isup
  print idd_ma
else
  echo "the decision did not toggle every cycle: no current figure"
end
.endc
.end
