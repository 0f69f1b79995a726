* Noise bench: input-referred rms noise of the decision
*
* Two transients in one run, 50 ps maximum step; 13 + 101 = 114 clock
* cycles of 5 ns in the sign-off's runs, 40 more with the P(1) cross-check
* (p1_pairs = 20, `make noise-p1`). The datasheet's bench section
* (doc/quantizer.md, "Noise bench") describes the runs and why a figure is
* withheld; `sucsize noise` (the bench's post) reads the record that this
* deck prints and prints vn_rms_mv.
*
* 1. Sizing, at the run's own corner, temperature and mismatch sample, with
*    ngspice's Sparse solver (ngspice 45 refuses a noise analysis under
*    KLU, which the sign-off header sets; doc/design_review.rst, B6).
*    Each term is the .noise output integrated from 1 MHz to 1 THz (10
*    points a decade: doc/budget.md, section Noise bench at half its cost,
*    compares it with 40) and referred to the input pins:
*      track   hold-capacitor difference with trk high (buffer, switch and
*              hold node), through the track gain at 1 MHz
*      preamp  preamplifier difference, the track chain's share taken out
*              (its spectrum at the hold node times the hold-to-preamplifier
*              gain squared), through the gain to the preamplifier at 1 MHz
*      latch   latch difference v(la) - v(lb) at the latch's enabled,
*              balanced bias (lat high, found from a .nodeset), the share of
*              the preamplifier and track chain taken out, through the gain
*              from the input pins to the latch difference at the instant the
*              latch acts: when v(la) + v(lb) first reaches 80 % of twice its
*              balanced value after the lat edge (measured in transient 1)
*    One transient noise source in series with each input pin carries the
*    sum: trrandom, a gaussian value a cycle, stepping as trk rises, so
*    that the value the track-and-hold samples is the source's own and the
*    differential variance is the summed input-referred variance. (A 50 ps
*    trnoise source, white to 10 GHz, cost 2.8 times as much a cycle on
*    this circuit, and stops ngspice with "timestep too small" at any
*    other source's breakpoint on its 50 ps grid: doc/quantizer.md,
*    section Noise bench.)
* 2. Transient 1, KLU, no noise, 13 cycles:
*      cycles  1- 9  trip search as in the cycle bench (+-40 mV, 9 steps)
*      cycles 10-13  trip + 1 mV, - 1 mV, + 4 mV, - 4 mV: the gain from the
*                    input pins to the latch difference at the sampling
*                    instant (0.40 ns after the lat edge) and its linearity
*                    (the 4 mV gain against the 1 mV gain)
* 3. Transient 2, KLU, noise sources on, 101 + 2 p1_pairs cycles, the input
*    held at the trip found:
*      cycle   1     start-up, not read
*      cycles  2-101 at the trip: 100 decisions, the latch difference at the
*                    sampling instant (the figure)
*      cycles 102-   only when p1_pairs > 0 (`make noise-p1` sets 20; the
*                    sign-off runs none): trip + d, trip - d in turn,
*                    p1_pairs each, d the summed sigma: P(1) on each side,
*                    a cross-check that gates nothing
*
* Record lines (read by `sucsize noise`):
*   noise_gain TS_NS D_P1 D_M1 D_P4 D_M4   latch difference (V) at the
*                                          sampling instant in cycles 10-13
*   noise_dec K OFFSET_MV D BIT             cycle, input offset from the trip,
*                                          latch difference (V), decision
*                                          (1: outp high)
*
* Each input pin is driven through 1 kohm, as in the other benches, from an
* ideal source at a 0.9 V common mode; the resistors carry no thermal noise
* (noisy=0: the row is the block's own noise). The search, the patterns and
* the noise sources are ideal elements of the bench, as in the cycle bench.
* Every breakpoint of the bench's own sources lies 25 ps off a multiple of
* 50 ps, and each transient ends off the noise sources' 5 ns steps: where a
* breakpoint met a step of a transient noise source, ngspice 45 stopped
* with "timestep too small".

.param na_s = 0
.param trip = 0
.param dp = 0
.param t2 = 0
* decisions each side of the trip for the P(1) cross-check: none in the
* sign-off; `make noise-p1` gives 20 (signoff sim --at p1_pairs=20, whose
* .param comes after this one and wins). The control block reads it from
* the node p1n.
.param p1_pairs = 0
vp1n   p1n   0 {p1_pairs}

vsup   vdd   0 {vdd}
vgnd   vss   0 0
iref   ibias vss 50u
vtrk   trk   0 dc {vdd} pulse({vdd} 0 2.275n 50p 50p 2.65n 5n)
vlat   lat   0 dc 0 pulse(0 {vdd} 2.475n 50p 50p 2.35n 5n)

* ---- trip search of transient 1 (the cycle bench's, cycles 1 to 9); its
* three windows open in those 9 cycles alone (a pulse's count, the 8th
* value), so that their edges put no breakpoint into transient 2
vsmp   smp   0 pulse(0 1 4.525n 50p 50p 50p 5n 9)
bdq    0 dq  i = v(smp)*(tanh((v(outp) - v(outn))/0.02) - v(dq))*0.1
cdq    dq    0 1p
rdq    dq    0 1e12 noisy=0
vstep  sstep 0 pwl(0 20m 7.525n 20m 7.575n 10m 12.525n 10m 12.575n 5m
+                  17.525n 5m 17.575n 2.5m 22.525n 2.5m 22.575n 1.25m 27.525n 1.25m
+                  27.575n 0.625m 32.525n 0.625m 32.575n 0.3125m 37.525n 0.3125m
+                  37.575n 0.15625m 42.525n 0.15625m 42.575n 0.078125m 47.525n 0.078125m
+                  47.575n 0)
vnxw   nxw   0 pulse(0 1 4.725n 50p 50p 100p 5n 9)
bnx    0 nx  i = v(nxw)*(v(st) - v(sstep)*v(dq) - v(nx))*0.1
cnx    nx    0 1p
rnx    nx    0 1e12 noisy=0
vupd   upd   0 pulse(0 1 4.925n 50p 50p 100p 5n 9)
bst    0 st  i = v(upd)*(v(nx) - v(st))*0.1
cst    st    0 1p
rst    st    0 1e12 noisy=0

* ---- transient 1 gain steps (cycles 10 to 13); also the input of every
* .noise analysis (ac 1: one volt of differential input)
vpat   pat   0 dc 0 ac 1 pwl(0 0 44.975n 0 45.025n 1m 49.975n 1m 50.025n -1m
+                  54.975n -1m 55.025n 4m 59.975n 4m 60.025n -4m)

* ---- transient 2: +-d in turn from cycle 102 (505 ns) when p1_pairs > 0,
* and the noise
vp1    p1    0 pwl(0 0 504.975n 0 505.025n 1)
valt   alt   0 pulse(1 -1 509.975n 50p 50p 4.95n 10n)
* one gaussian value a cycle and pin (sigma na_s), stepping at each cycle
* boundary as trk rises
vnzp   nzp   0 dc 0 trrandom(2 5n 0 {na_s} 0)
vnzn   nzn   0 dc 0 trrandom(2 5n 0 {na_s} 0)

bsrc_p src_p 0 v = 0.9 + (({1 - t2})*(v(st) + v(pat)) + {t2}*({trip} + {dp}*v(alt)*v(p1)))/2 + {t2}*v(nzp)
bsrc_n src_n 0 v = 0.9 - (({1 - t2})*(v(st) + v(pat)) + {t2}*({trip} + {dp}*v(alt)*v(p1)))/2 + {t2}*v(nzn)
* the benches' 1 kohm source resistance, without thermal noise: the row is
* the block's own noise
rsrc_p src_p inp 1k noisy=0
rsrc_n src_n inn 1k noisy=0
c_outp outp  0 10f
c_outn outn  0 10f

xdut inp inn outp outn trk lat ibias vdd vss quantizer

* the latch's balanced point with lat high (an unstable equilibrium that
* the operating point reaches only from near it); with lat low the reset
* switches hold both nodes at vss whatever the start
.nodeset v(xdut.la)=0.85 v(xdut.lb)=0.85

.control
set noaskquit

* ==== 1. sizing (Sparse)
option sparse

* -- track chain: hold difference, trk high, lat low (the sources' dc)
noise v(xdut.hold_a, xdut.hold_b) vpat dec 10 1e6 1e12
setplot previous
let n = length(frequency)
let f = frequency
let df = f[1,n-1] - f[0,n-2]
let sh = onoise_spectrum^2
let hh = onoise_spectrum/inoise_spectrum
let i_trk = mean(df*(sh[1,n-1] + sh[0,n-2])/2)*(n-1)
let g_trk = hh[0]
let var_trk = i_trk/g_trk^2
set p_trk = $curplot

* -- preamplifier: its difference, the track chain's share taken out
noise v(xdut.pre_a, xdut.pre_b) vpat dec 10 1e6 1e12
setplot previous
let sp = onoise_spectrum^2
let hp = onoise_spectrum/inoise_spectrum
let own = sp - {$p_trk}.sh*(hp/{$p_trk}.hh)^2
let i_pre = mean({$p_trk}.df*(own[1,{$p_trk}.n-1] + own[0,{$p_trk}.n-2])/2)*({$p_trk}.n-1)
let g_pre = hp[0]
let var_pre = i_pre/g_pre^2
let own_min = vecmin(own)
set p_pre = $curplot

* -- latch: lat high, at its balanced point
op
let vdd_v = v(vdd)
alter vlat dc = $&vdd_v
op
set p_op = $curplot
let la_bal = v(xdut.la)
let lb_bal = v(xdut.lb)
let np1 = v(p1n)
print la_bal lb_bal np1
if abs(la_bal - lb_bal) gt 0.05
  echo "the latch did not stay at its balanced point with lat high: no noise figure"
  set withheld
end
if la_bal lt 0.3
  echo "the latch did not stay at its balanced point with lat high: no noise figure"
  set withheld
end
noise v(xdut.pre_a, xdut.pre_b) vpat dec 10 1e6 1e12
setplot previous
let sq = onoise_spectrum^2
let hq = onoise_spectrum/inoise_spectrum
set p_q = $curplot
noise v(xdut.la, xdut.lb) vpat dec 10 1e6 1e12
setplot previous
let sl = onoise_spectrum^2
let hl = onoise_spectrum/inoise_spectrum
let own = sl - {$p_q}.sq*(hl/{$p_q}.hq)^2
let i_lat = mean({$p_trk}.df*(own[1,{$p_trk}.n-1] + own[0,{$p_trk}.n-2])/2)*({$p_trk}.n-1)
let own_min = vecmin(own)
set p_lat = $curplot
alter vlat dc = 0
setplot const

* ==== 2. transient 1 (KLU, no noise): trip and gains
option klu
tran 50p 64.9n
set p_t1 = $curplot
meas tran trip_v find v(st) at=46n
if abs(trip_v) ge 0.0399
  echo "every search decision had one sign, trip beyond +-39.84 mV: no noise figure"
  set withheld
end
let dl = v(xdut.la) - v(xdut.lb)
let sl2 = v(xdut.la) + v(xdut.lb)
* sampling instant: 0.40 ns after the lat edge (50 %) of each cycle
meas tran d10 find dl at=47.9n
meas tran d11 find dl at=52.9n
meas tran d12 find dl at=57.9n
meas tran d13 find dl at=62.9n
echo "noise_gain 0.40 $&d10 $&d11 $&d12 $&d13"
* the instant the latch acts: v(la) + v(lb) reaches 80 % of twice its
* balanced value after the lat edge of cycle 10 (+1 mV); the nodes settle
* a few per cent under the operating point's value before they part
let g_act = 0
let sum_act = 0.8*({$p_op}.la_bal + {$p_op}.lb_bal)
meas tran t_act when sl2=$&sum_act rise=1 td=47.5n
let t_act_rel = t_act - 47.5n
let t_act_11 = t_act + 5n
meas tran a10 find dl at=$&t_act
meas tran a11 find dl at=$&t_act_11
let g_act = abs(a10 - a11)/2m
let t_act_ns = 1e9*t_act_rel
print t_act_ns g_act

* ==== sizes (a term that could not be computed stays 0 and withholds the
* figure: a noise analysis that ngspice refused leaves its vectors unset)
let vn_trk_mv = 0
let vn_pre_mv = 0
let vn_lat_mv = 0
let g_trk = {$p_trk}.g_trk
let g_pre = {$p_pre}.g_pre
let vn_trk_mv = 1000*sqrt({$p_trk}.var_trk)
let vn_pre_mv = 1000*sqrt({$p_pre}.var_pre)
let vn_lat_mv = 1000*sqrt({$p_lat}.i_lat)/g_act
let onoise_hold_mv = 1000*sqrt({$p_trk}.i_trk)
let onoise_pre_mv = 1000*sqrt({$p_pre}.i_pre)
let onoise_lat_mv = 1000*sqrt({$p_lat}.i_lat)
let vn_sized_mv = sqrt(vn_trk_mv^2 + vn_pre_mv^2 + vn_lat_mv^2)
if vn_trk_mv le 0 or vn_pre_mv le 0 or vn_lat_mv le 0 or g_act le 0
  echo "a noise term or the latch's gain was not computed: no noise figure"
  set withheld
end
* the differential source's variance is the sum; half of it per pin
let na_pin = 1e-3*vn_sized_mv/sqrt(2)
let na_pin_mv = 1000*na_pin
print onoise_hold_mv g_trk vn_trk_mv
print onoise_pre_mv g_pre vn_pre_mv
print onoise_lat_mv g_act vn_lat_mv
print vn_sized_mv na_pin_mv
let trip_mv = 1000*trip_v
print trip_mv

* ==== 3. transient 2 (KLU, noise on), held at the trip; 101 cycles, and
* 2 p1_pairs more for the P(1) cross-check
let dp_v = 1e-3*vn_sized_mv
let n_cyc = 101 + 2*{$p_op}.np1
let t2_stop = n_cyc*5n - 0.1n
set n_cyc = "$&n_cyc"
set t2_stop = "$&t2_stop"
if $?withheld
  echo "no transient with noise"
else
  alterparam na_s = $&na_pin
  alterparam trip = $&trip_v
  alterparam dp = $&dp_v
  alterparam t2 = 1
  reset
  option klu
  tran 50p $t2_stop
  let dl = v(xdut.la) - v(xdut.lb)
  let vh = 0.5*v(vdd)[0]
  let k = 2
  while k le $n_cyc
    let ts = (k - 1)*5n + 2.9n
    let tc = (k - 1)*5n + 4.6n
    meas tran dk find dl at=$&ts
    meas tran vo find v(outp) at=$&tc
    let bit = vo gt vh
    let off_mv = 0
    if k ge 102
      let off_mv = 1000*{$p_t1}.dp_v
      if (k % 2) eq 1
        let off_mv = -1000*{$p_t1}.dp_v
      end
    end
    echo "noise_dec $&k $&off_mv $&dk $&bit"
    let k = k + 1
  end
end
.endc
.end
