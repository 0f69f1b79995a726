* Trip check: the decision at two constant inputs, the second simulation of the cycle bench's trip
*
* Test input written for tests/cycle_bench.test, which copies it into a
* scratch copy of the project as a bench of its own and sets vlo and vhi to
* the cycle bench's offset_mv -/+ 0.2 mV (the two let lines). Each input is held for two clock
* cycles, as the first cut's bisection held it, and the decision is read at
* the second capture instant (9.6 ns): high_at_lo and high_at_hi are 1 when
* outp is the high output. A trip found to 0.2 mV gives 0 and 1.
.param vin = 0

vsup   vdd   0 {vdd}
vgnd   vss   0 0
iref   ibias vss 50u
vtrk   trk   0 pulse({vdd} 0 2.275n 50p 50p 2.65n 5n)
vlat   lat   0 pulse(0 {vdd} 2.475n 50p 50p 2.35n 5n)
bsrc_p src_p 0 v = 0.9 + {vin}/2
bsrc_n src_n 0 v = 0.9 - {vin}/2
rsrc_p src_p inp 1k
rsrc_n src_n inn 1k
c_outp outp  0 10f
c_outn outn  0 10f

xdut inp inn outp outn trk lat ibias vdd vss quantizer

.control
set noaskquit
* the inputs, in volts, -/+ 0.2 mV about 0 unless the test sets them
let vlo = -0.0002
let vhi = 0.0002
alterparam vin = $&vlo
reset
tran 50p 10n
meas tran plo find v(outp) at=9.6n
meas tran nlo find v(outn) at=9.6n
let high_at_lo = plo gt nlo
print high_at_lo
destroy all
alterparam vin = $&vhi
reset
tran 50p 10n
meas tran phi find v(outp) at=9.6n
meas tran nhi find v(outn) at=9.6n
let high_at_hi = phi gt nhi
print high_at_hi
.endc
.end
