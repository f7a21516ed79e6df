* drtia bench cmfb: the common-mode loop of each of the three stages, every code.
* The netlist variant drtia writes for this bench breaks each stage's CMFB at
* the gate of its sense device XCB (Lbrk/Cbrk/Vinj inside each stage: a gate
* takes no current, so the break does not load the loop). While one stage
* is measured, the other two loops are closed: their Lbrk is set to 1 pH
* and their Cbrk to 1 aF, and only the measured stage's source has ac 1.
* Measures, stage k = 1, 2 (cmfbk_*) and 3 (cmfb_*, the output loop):
* loop gain at 1 kHz (dB), unity-gain frequency, phase margin (degrees);
* cm_err (output common mode minus vcm, V). A loop whose gain stays under
* 0 dB at every frequency has no unity-gain crossing and cannot oscillate:
* it is reported with ugf 0 and phase margin 180 degrees.
* Bench-only ideal elements: supply, code drivers, the loop-break probes.
Vdd vdd 0 @VDD@
@BIAS@
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
X1 vdd 0 inp inm outp outm ibias b1 b2 b3 b4 drtia_core
Cpd inp inm @CPD@
@INPUT@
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
alter @LB1@ = 1e9
alter @CB1@ = 1
alter @LB2@ = 1e-12
alter @CB2@ = 1e-18
alter @LB3@ = 1e-12
alter @CB3@ = 1e-18
alter @@INJ1@[acmag] = 1
ac dec @PPD@ 1e3 1e10
let t = -v(x1.xs1.cm)/v(x1.xs1.cmx)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac tdc find tdb at=1e3
meas ac tpk max tdb
if tpk > 0
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm = 180 + phu
else
let ugf = 0
let pm = 180
end
echo "RESULT cmfb1_dc @CODE@ $&tdc"
echo "RESULT cmfb1_ugf @CODE@ $&ugf"
echo "RESULT cmfb1_pm @CODE@ $&pm"
alter @@INJ1@[acmag] = 0
alter @LB1@ = 1e-12
alter @CB1@ = 1e-18
alter @LB2@ = 1e9
alter @CB2@ = 1
alter @LB3@ = 1e-12
alter @CB3@ = 1e-18
alter @@INJ2@[acmag] = 1
ac dec @PPD@ 1e3 1e10
let t = -v(x1.xs2.cm)/v(x1.xs2.cmx)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac tdc find tdb at=1e3
meas ac tpk max tdb
if tpk > 0
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm = 180 + phu
else
let ugf = 0
let pm = 180
end
echo "RESULT cmfb2_dc @CODE@ $&tdc"
echo "RESULT cmfb2_ugf @CODE@ $&ugf"
echo "RESULT cmfb2_pm @CODE@ $&pm"
alter @@INJ2@[acmag] = 0
alter @LB1@ = 1e-12
alter @CB1@ = 1e-18
alter @LB2@ = 1e-12
alter @CB2@ = 1e-18
alter @LB3@ = 1e9
alter @CB3@ = 1
alter @@INJ3@[acmag] = 1
ac dec @PPD@ 1e3 1e10
let t = -v(x1.xs3.cm)/v(x1.xs3.cmx)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac tdc find tdb at=1e3
meas ac tpk max tdb
if tpk > 0
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
let pm = 180 + phu
else
let ugf = 0
let pm = 180
end
echo "RESULT cmfb_dc @CODE@ $&tdc"
echo "RESULT cmfb_ugf @CODE@ $&ugf"
echo "RESULT cmfb_pm @CODE@ $&pm"
alter @@INJ3@[acmag] = 0
*@end-code
.endc
.end
