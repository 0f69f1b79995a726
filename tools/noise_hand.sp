* Noise hand check: per-device .noise contributions of the quantizer at tt
*
* A second reading of the noise bench's sizing terms (benches/noise.sp, step
* 1), device by device, so that each term of the bench can be traced to the
* devices that make it. The deck reads the netlist under test from the file
* cells.spice in the folder where ngspice runs: copy there either
*   designs/quantizer/quantizer.spice   (the committed schematic), or
*   the cells.spice that `signoff sim signoff/quantizer.toml noise --corner
*   tt` writes beside its run.sp (the extracted netlist the bench runs on)
* and run, from that folder, with PDK_ROOT naming the folder that holds
* sky130A:
*     ngspice -b <repo>/tools/noise_hand.sp > noise_hand.log
*     tclsh <repo>/tools/noise_hand_groups.tcl cells.spice noise_hand.log
* The deck names no device: the extracted netlist numbers its devices anew
* (X0, X1, ...) at each extraction, so the grouping by role is done by
* tools/noise_hand_groups.tcl from each device's nets in cells.spice
* (its -gact option takes the latch's gain below, for the hand sum; its
* -selftest runs its own short cases). Nothing reads the output in CI; the
* figures go into the sizing notes (doc/sizing.md) with the run that made
* them.
*
* Corner: tt, 27 C, 1.8 V, no mismatch: the model files are those that
* signoff's header loads for the tt corner (the kit's continuous models), so
* that the devices are the ones the bench's run saw.
*
* Four .noise analyses (Sparse: ngspice 45 refuses .noise under KLU), each
* dec 40 from 1 MHz to 1 THz as the bench, with one volt of differential
* input (vpat ac 1) and the bench's sources (1 kohm, noisy=0, at a 0.9 V
* common mode):
*   1 hold      v(hold_a) - v(hold_b), trk high, lat low
*   2 pre       v(pre_a) - v(pre_b),   trk high, lat low
*   3 pre_lat   v(pre_a) - v(pre_b),   trk high, lat high at the balanced point
*   4 latch     v(la) - v(lb),         trk high, lat high at the balanced point
* The last argument of each .noise (1) asks ngspice for every device's
* contribution, so the integrated-noise plot holds onoise_total.<device>
* (rms volts at the output over the whole band) for each noisy device;
* `print all` writes them to the log after a line "==== run K ...", with
* the gain at 1 MHz (gain_1mhz, output over input noise, as the bench).
* The latch's gain is the bench's transient gain g_act (17.48 V/V at tt on
* the extracted netlist, as benches/noise.sp printed it under
* `signoff sim signoff/quantizer.toml noise`), given here as a number since
* this deck runs no transient.
*
* For the hold node's kT/C, the operating point with trk high, lat low
* prints (`show`) every MOS's cgg, cgs, cgd, cgb, capbs and capbd and every
* capacitor's value; the grouping script adds those at hold_a to the
* netlist's own capacitors there.

.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
* the netlist under test, from the folder where ngspice runs (see above;
* ngspice 45 looks there before the deck's own folder)
.include cells.spice

vsup   vdd   0 {vdd}
vgnd   vss   0 0
iref   ibias vss 50u
vtrk   trk   0 dc {vdd}
vlat   lat   0 dc 0
vpat   pat   0 dc 0 ac 1
bsrc_p src_p 0 v = 0.9 + v(pat)/2
bsrc_n src_n 0 v = 0.9 - v(pat)/2
* the benches' 1 kohm source resistance, without thermal noise: the figures
* are the block's own noise
rsrc_p src_p inp 1k noisy=0
rsrc_n src_n inn 1k noisy=0
c_outp outp  0 10f
c_outn outn  0 10f

xdut inp inn outp outn trk lat ibias vdd vss quantizer

* the latch's balanced point with lat high, as in the bench: an unstable
* equilibrium that the operating point reaches only from near it
.nodeset v(xdut.la)=0.85 v(xdut.lb)=0.85

.control
set noaskquit
set num_threads=1
option sparse

* ==== the operating point with trk high, lat low: device capacitances
op
echo "==== op trk high, lat low"
show m : cgg cgs cgd cgb capbs capbd
show c : capacitance
let v_hold_a = v(xdut.hold_a)
let v_pre_a = v(xdut.pre_a)
print v_hold_a v_pre_a
echo "==== op end"
* the bench's transient gain from the input pins to v(la) - v(lb) at the
* instant the latch acts (V/V)
setplot const
let g_act = 17.48

* ==== the four noise runs
let k = 1
while k le 4
  if k eq 1
    echo "==== run 1 hold: v(hold_a) - v(hold_b), trk high, lat low"
    noise v(xdut.hold_a,xdut.hold_b) vpat dec 40 1e6 1e12 1
  end
  if k eq 2
    echo "==== run 2 pre: v(pre_a) - v(pre_b), trk high, lat low"
    noise v(xdut.pre_a,xdut.pre_b) vpat dec 40 1e6 1e12 1
  end
  if k eq 3
    alter vlat dc = 1.8
    op
    let la_bal = v(xdut.la)
    let lb_bal = v(xdut.lb)
    print la_bal lb_bal
    if abs(la_bal - lb_bal) gt 0.05
      echo "the latch left its balanced point with lat high: runs 3 and 4 are not the bench's"
    end
    if la_bal lt 0.3
      echo "the latch left its balanced point with lat high: runs 3 and 4 are not the bench's"
    end
    echo "==== run 3 pre_lat: v(pre_a) - v(pre_b), trk high, lat high, balanced"
    noise v(xdut.pre_a,xdut.pre_b) vpat dec 40 1e6 1e12 1
  end
  if k eq 4
    echo "==== run 4 latch: v(la) - v(lb), trk high, lat high, balanced"
    noise v(xdut.la,xdut.lb) vpat dec 40 1e6 1e12 1
  end
  set p_int = $curplot
  * every device's integrated contribution (rms V at the output)
  print all
  * the gain at 1 MHz and the bench's trapezoid integral of the spectrum
  setplot previous
  set p_sp = $curplot
  let n = length(frequency)
  let f = frequency
  let df = f[1,n-1] - f[0,n-2]
  let sh = onoise_spectrum^2
  let hh = onoise_spectrum/inoise_spectrum
  let i_trap = mean(df*(sh[1,n-1] + sh[0,n-2])/2)*(n-1)
  let gain_1mhz = hh[0]
  setplot $p_int
  let gain_1mhz = {$p_sp}.gain_1mhz
  let onoise_total_mv = 1000*onoise_total
  let onoise_trap_mv = 1000*sqrt({$p_sp}.i_trap)
  print gain_1mhz onoise_total_mv onoise_trap_mv
  echo "==== run end"
  if k eq 1
    set p_hold = $p_sp
  end
  if k eq 2
    set p_pre = $p_sp
  end
  if k eq 3
    set p_prelat = $p_sp
  end
  if k eq 4
    set p_lat = $p_sp
  end
  setplot const
  let k = k + 1
end
alter vlat dc = 0

* ==== the bench's way: the stage's own share as the spectrum less the
* upstream spectrum times the gain ratio squared, trapezoid-integrated
setplot $p_pre
let own = sh - {$p_hold}.sh*(hh/{$p_hold}.hh)^2
let i_own = mean(df*(own[1,n-1] + own[0,n-2])/2)*(n-1)
let bench_pre_own_mv = 1000*sqrt(i_own)
let bench_pre_own_in_mv = bench_pre_own_mv/hh[0]
let bench_trk_in_mv = 1000*sqrt({$p_hold}.i_trap)/{$p_hold}.hh[0]
print bench_trk_in_mv bench_pre_own_mv bench_pre_own_in_mv
setplot $p_lat
let own = sh - {$p_prelat}.sh*(hh/{$p_prelat}.hh)^2
let i_own = mean(df*(own[1,n-1] + own[0,n-2])/2)*(n-1)
let bench_lat_own_mv = 1000*sqrt(i_own)
let bench_lat_own_in_mv = bench_lat_own_mv/const.g_act
print bench_lat_own_mv bench_lat_own_in_mv
setplot const
let b_trk = {$p_pre}.bench_trk_in_mv
let b_pre = {$p_pre}.bench_pre_own_in_mv
let b_lat = {$p_lat}.bench_lat_own_in_mv
let bench_sum_mv = sqrt(b_trk^2 + b_pre^2 + b_lat^2)
print bench_sum_mv
.endc
.end
