* Lookup at a random point: sky130_fd_pr__@DEVICE@ at @CORNER@, @TEMP@ C, one operating point
*
* Template for tests/lookup_random.test, which fills the fields written as
* a name between two at signs and runs the deck in its run folder. The
* models field becomes the lines of ::sucsize::ngspice::model_lines at the
* corner: the continuous model files the tables were made from. Sources as in the characteriser's deck: source
* at 0, gate and drain at VGS and VDS as signed for the device, body at
* -VSB. One finger, no junction areas, as the tables' instances.
@MODELS@
.temp @TEMP@

vg g 0 @VG@
vd d 0 @VD@
vb b 0 @VB@
xm1 d g 0 b sky130_fd_pr__@DEVICE@ w=@W@ l=@L@ nf=1

.control
op
print @m.xm1.msky130_fd_pr__@DEVICE@[id]
print @m.xm1.msky130_fd_pr__@DEVICE@[gm]
print @m.xm1.msky130_fd_pr__@DEVICE@[gds]
.endc
.end
