* Loop bench: the closed fs/4 bandpass loop around the quantizer
*
* One transient of loop_start + loop_n + 2 clock cycles (32 + 2048 + 2 =
* 2082 in the sign-off's runs) at fs = 200 MHz, maximum step loop_step
* (400 ps) and reltol 3e-3 (doc/loop.md, section Step and tolerance,
* compares them with 50 ps and ngspice's default). The loop
* note (doc/loop.md) gives the loop's equations, the coefficients and the
* timing; the bench's post, `sucsize fft`, reads the record that this deck
* writes into its run folder (loop.rec) and prints notch_db and sqnr_db.
*
* Everything here but the cell is the bench's and ideal:
*   clock    one XSPICE digital clock (d_osc, 200 MHz) through digital delays,
*            inverters and gates gives trk (high 0 to 2.3 ns), lat (2.5 to
*            4.9 ns) and the DAC's capture clock (2.1 ns after lat rises),
*            the phase table of the datasheet; dac_bridge drives the cell's
*            trk and lat pins with 50 ps edges, whose 50 % crossings fall
*            25 ps after the digital events; the flops capture at the
*            digital edge itself, so the capture clock is lat's digital
*            edge delayed by 2.125 ns, 2.1 ns after lat's 50 % crossing
*   DAC      adc_bridge on each output (threshold vdd/2), a d_dff on each
*            clocked at the capture edge; the flop of outp drives the DAC
*            (dac_bridge, +1 for a one, -1 for a zero); the flop of outn
*            only counts captures where both flops agree (an undecided
*            latch: both outputs low, or both high)
*   filter   two resonators 1/(1+z^-2) made of four delay cells, each a
*            master sample-and-hold on phase A (from the capture edge to
*            lat's fall) and a slave on phase B (trk high): switch,
*            capacitor and a controlled source that reads it; the levels
*            are in units of the DAC level (+-1)
*   drive    the second resonator's output r2, 100 mV differential a DAC
*            unit (doc/loop.md, section Levels), around 0.9 V, through
*            1 kohm to each input pin; each output loaded with 10 fF
*
* Loop equations (doc/loop.md): a z^-1 -> -z^-2 transform of a second-order
* lowpass loop whose input also feeds its second integrator, so that
* NTF = (1+z^-2)^2 and STF = -z^-2:
*   r1[n] = -r1[n-2] - (x[n-2] - y[n-2])
*   r2[n] = -r2[n-2] - (r1[n-2] + x[n-2] - 2 y[n-2])
*   y[n]  = the decision on r2[n], as the DAC holds it (+-1)
* Each delay cell is z^-1: its master samples in cycle n-1 what its slave
* gives in cycle n. The quantizer samples r2[n] as trk falls in cycle n and
* the DAC holds its decision from the capture edge of cycle n, so the
* decision's own delay (2.3 ns of a 5 ns cycle) sits inside the cycle that
* the equations give it, and the coefficients need no correction for it.

.param loop_n = 2048
.param loop_start = 32
.param loop_k = 509
.param loop_amp = 0.5
.param loop_phase = 30
.param loop_step = 400p
.param loop_unit = 0.1

vsup   vdd   0 {vdd}
vgnd   vss   0 0
iref   ibias vss 50u

* ---- clock: one digital clock, high for 2.5 ns of each 5 ns cycle
vctl   ctl   0 1
aclk   ctl   clk      osc
.model osc d_osc(cntl_array=[0 2] freq_array=[200e6 200e6] duty_cycle=0.5
+                init_phase=149.4 rise_delay=1e-12 fall_delay=1e-12)
* trk = clk and not clk delayed by 2.3 ns; lat = not clk and not clk delayed
* by 4.9 ns; capture = lat delayed by 2.125 ns; phase A = capture and lat.
* The first rise comes at 0.425 ns, which puts the record's instants (4.55
* ns after trk's 50 % rise) on whole multiples of 5 ns
aclk23 clk   clk23    dly23
aclk49 clk   clk49    dly49
ainv0  clk   clkb     inv
ainv23 clk23 clk23b   inv
ainv49 clk49 clk49b   inv
atrk   [clk clk23b]   trk_d   and2
alat   [clkb clk49b]  lat_d   and2
acap   lat_d cap_d    dly21
apha   [cap_d lat_d]  pha_d   and2
.model dly23 d_buffer(rise_delay=2.3e-9 fall_delay=2.3e-9)
.model dly49 d_buffer(rise_delay=4.9e-9 fall_delay=4.9e-9)
.model dly21 d_buffer(rise_delay=2.125e-9 fall_delay=2.125e-9)
.model inv   d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model and2  d_and(rise_delay=1e-12 fall_delay=1e-12)
aphase [trk_d lat_d pha_d] [trk lat pha] clkout
.model clkout dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* ---- the cell
rsrc_p src_p inp 1k
rsrc_n src_n inn 1k
c_outp outp  0 10f
c_outn outn  0 10f
xdut inp inn outp outn trk lat ibias vdd vss quantizer

* ---- DAC logic: both outputs captured, outp's flop drives the DAC
aoutp  [outp outn] [bitp_a bitn_a] outbridge
.model outbridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
affp   bitp_a cap_d nul nul bitp bitpb dff
affn   bitn_a cap_d nul nul bitn bitnb dff
.model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0
+                rise_delay=1e-12 fall_delay=1e-12)
anul   nul   zero
.model zero d_pulldown(load=0)
adac   [bitp bitn] [y yn] dac
.model dac dac_bridge(out_low=-1 out_high=1 out_undef=0 t_rise=50p t_fall=50p)

* the deck's parameters as nodes, which the control section reads
v_lvn  lvn   0 {loop_n}
v_lvs  lvs   0 {loop_start}
v_lvk  lvk   0 {loop_k}
v_lva  lva   0 {loop_amp}
v_lvu  lvu   0 {loop_unit}

* ---- input: coherent tone k fs / N, loop_amp of the DAC level (0.5: -6 dBFS)
vx     x     0 sin(0 {loop_amp} {loop_k*200e6/loop_n} 0 0 {loop_phase})

* ---- loop filter: delay cells, master on phase A, slave on phase B (trk)
.model swa sw(vt={vdd/2} vh=0 ron=2k roff=1e15)
.subckt delay in out pha phb
s_m   in_b  m    pha 0 swa
c_m   m     0    10f
e_m   m_b   0    m 0 1
s_s   m_b   s    phb 0 swa
c_s   s     0    10f
e_s   out   0    s 0 1
e_in  in_b  0    in 0 1
.ends
* resonator 1: a1 = -(r1 + x - y) delayed; r1 = a1 delayed
b_in1  in1 0 v = -(v(r1) + v(x) - v(y))
x_a1   in1 a1 pha trk delay
x_r1   a1  r1 pha trk delay
* resonator 2: a2 = -(r2 + r1 + x - 2 y) delayed; r2 = a2 delayed
b_in2  in2 0 v = -(v(r2) + v(r1) + v(x) - 2*v(y))
x_a2   in2 a2 pha trk delay
x_r2   a2  r2 pha trk delay
* the sampled input, for the record only
x_xs   x   xs pha trk delay
* drive of the cell
b_src_p src_p 0 v = 0.9 + {loop_unit/2}*v(r2)
b_src_n src_n 0 v = 0.9 - {loop_unit/2}*v(r2)

* the loop's own tolerance (doc/loop.md, section Step and tolerance): three
* times ngspice's default reltol, compared once with the default and a 50 ps
* step on a record of 256 decisions
.options reltol=3e-3
.tran 5n {(loop_start + loop_n + 2)*5n} 0 {loop_step}

.control
set noaskquit
save y yn r1 r2 xs lvn lvs lvk lva lvu
run
* the record: every vector at 4.55 ns into each clock cycle (the clock is
* set so that this is a whole number of 5 ns periods), when every state
* holds: the DAC changes at the capture edge (4.6 ns) and the slaves while
* trk is high. Sample m holds r2[m-1], and y[m-2] and xs[m-2] of the
* cycle before, so decision n is read from sample n + 2 and r2[n] from
* sample n + 1.
linearize y yn r1 r2 xs lvn lvs lvk lva lvu
set lin = $curplot
let n_dec = lvn[0]
let n_start = lvs[0]
let k_tone = lvk[0]
let amp = lva[0]
let unit_v = lvu[0]
let lo = n_start + 2
let hi = n_start + n_dec + 1
let y_rec = y[lo,hi]
let yn_rec = yn[lo,hi]
let x_rec = xs[lo,hi]
let u_rec = r2[lo - 1,hi - 1]
let r1_rec = r1[lo - 1,hi - 1]
let t_rec = time[lo,hi]
* an undecided capture: both flops hold one value
let loop_undecided = length(y_rec)*mean(abs(y_rec + yn_rec) gt 1)
* a wrong decision: the DAC's sign against the sign of r2 that the cell
* sampled (a decision on an input within the cell's offset and noise)
let wrong = (y_rec*u_rec) lt 0
let loop_wrong = length(y_rec)*mean(wrong)
let loop_wrong_max_mv = 1000*unit_v*vecmax(abs(u_rec)*wrong)
let loop_r1_max = vecmax(abs(r1_rec))
let loop_r2_max = vecmax(abs(u_rec))
print loop_undecided loop_wrong loop_wrong_max_mv loop_r1_max loop_r2_max
echo "# loop record: n $&n_dec k $&k_tone amp $&amp start $&n_start" > loop.rec
setplot new
let t = {$lin}.t_rec
let y = {$lin}.y_rec
let yn = {$lin}.yn_rec
let u = {$lin}.u_rec
let x = {$lin}.x_rec
let r1 = {$lin}.r1_rec
setscale t
set appendwrite
set wr_singlescale
set wr_vecnames
wrdata loop.rec y yn u x r1
.endc
.end
