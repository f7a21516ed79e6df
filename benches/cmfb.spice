* drtia bench cmfb: the output common-mode loop of every code.
* The netlist variant drtia writes for this bench breaks stage 3's CMFB at the
* gate of its sense device (Lbrk/Cbrk/Vinj inside drtia_stage3: a gate takes
* no current, so the break does not load the loop).
* Measures: cmfb_dc (loop gain at 1 kHz, dB), cmfb_ugf (unity-gain frequency),
* cmfb_pm (phase margin, degrees), cm_err (output common mode minus vcm, V).
* Bench-only ideal elements: supply, code drivers, the loop-break probe.
Vdd vdd 0 @VDD@
@BIAS@
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
X1 vdd 0 inp inm outp outm ibias b1 b2 b3 b4 drtia_core
Cpd inp inm @CPD@
Clp outp 0 @CLOAD@
Clm outm 0 @CLOAD@
.control
*@each-code
alter vb1 dc=@B1@
alter vb2 dc=@B2@
alter vb3 dc=@B3@
alter vb4 dc=@B4@
op
let cmerr = (v(outp)+v(outm))/2 - v(x1.vcm)
echo "RESULT cm_err @CODE@ $&cmerr"
ac dec @PPD@ 1e3 1e10
let t = -v(x1.xs3.cm)/v(x1.xs3.cmx)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac tdc find tdb at=1e3
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm = 180 + phu
echo "RESULT cmfb_dc @CODE@ $&tdc"
echo "RESULT cmfb_ugf @CODE@ $&ugf"
echo "RESULT cmfb_pm @CODE@ $&pm"
*@end-code
.endc
.end
