* Track bench: track-and-hold bandwidth, track phase held
* Figures: f3db_ghz, the -3 dB frequency of the differential hold-capacitor
* voltage over the differential input-pin voltage; gain_db, the same ratio at
* 1 MHz (the buffer's gain A_b, printed so that a load change shows up).
* The input is driven through 1 kohm per side; the ratio is taken at the pins,
* so the source resistance and the pin capacitance are not part of the figure.

vsup   vdd   0 {vdd}
vgnd   vss   0 0
iref   ibias vss 50u
vtrk   trk   0 {vdd}
vlat   lat   0 0
vinp   src_p 0 dc 0.9 ac 0.5
vinn   src_n 0 dc 0.9 ac 0.5 180
rsrc_p src_p inp 1k
rsrc_n src_n inn 1k
c_outp outp  0 10f
c_outn outn  0 10f

xdut inp inn outp outn trk lat ibias vdd vss quantizer

.control
ac dec 40 1e6 100e9
let h = mag(v(xdut.hold_a) - v(xdut.hold_b)) / mag(v(inp) - v(inn))
let h0 = h[0]
let gain_db = 20*log10(h0)
let h3 = h0/sqrt(2)
meas ac f3 when h=$&h3 fall=1
let f3db_ghz = f3/1e9
print gain_db
print f3db_ghz
.endc
.end
