* CI reference workload: a fixed clocked transient that times the host
*
* .ci/reference runs this deck three times, one ngspice thread, and keeps
* the least core-seconds (user + system): the host's speed on the work that
* dominates the sign-off, BSIM4 evaluation and KLU solves of the quantizer in
* a 50 ps-step transient. Nothing here follows the design: the netlist is a
* frozen copy of the schematic at 0e1c180 (quantizer_0e1c180.spice), the
* models are the kit's tt files named below, and the stimulus is fixed, so a
* change of the design or of the benches leaves this deck's cost alone
* (doc/budget.md, section Reference workload). Do not edit: a changed deck
* needs the slowest host's figure in doc/budget.md measured again.
*
* 48 clock cycles of 5 ns at 200 MHz, tt, 27 C, input +-5 mV alternating a
* cycle, so that the output toggles every cycle as in the cycle bench's
* current cycles. The deck prints the decisions it read, and .ci/reference
* fails a run whose log does not hold all 48 or that ngspice stopped.
*
* `kit` is a link to $PDK_ROOT/sky130A/libs.tech/combined/continuous that
* .ci/reference makes in the run folder (a deck cannot read the environment).

.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include kit/parameters_fet_tt.spice
.include kit/parameters_res_nom.spice
.include kit/parameters_cap_nom.spice
.include kit/models_global.spice
.include kit/models_fet.spice
.include kit/models_resistors.spice
.include kit/models_capacitors.spice
.include quantizer_0e1c180.spice
.temp 27

vsup   vdd   0 1.8
vgnd   vss   0 0
iref   ibias vss 50u
vtrk   trk   0 pulse(1.8 0 2.275n 50p 50p 2.65n 5n)
vlat   lat   0 pulse(0 1.8 2.475n 50p 50p 2.35n 5n)
* +5 mV in odd cycles, -5 mV in even ones, stepping as trk rises
vin    vin   0 pulse(5m -5m 4.975n 50p 50p 4.95n 10n)
bsrc_p src_p 0 v = 0.9 + v(vin)/2
bsrc_n src_n 0 v = 0.9 - v(vin)/2
rsrc_p src_p inp 1k
rsrc_n src_n inn 1k
c_outp outp  0 10f
c_outn outn  0 10f

xdut inp inn outp outn trk lat ibias vdd vss quantizer

.control
set noaskquit
option klu
tran 50p 240n
let k = 1
while k le 48
  let tc = (k - 1)*5n + 4.6n
  meas tran vo find v(outp) at=$&tc
  let bit = vo gt 0.9
  echo "reference_decision $&k $&bit"
  let k = k + 1
end
.endc
.end
