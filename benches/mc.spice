* drtia bench mc: one Monte Carlo sample, every gain code, in one ngspice run.
* The deck header carries .option seed=N and a model section with mismatch on
* (for example ss_mm), so every device draws its own mismatch once, at parse
* time, and all codes see the same chip.
* Measures: idd, vos, cm_err (operating point) and zt, bw, att100, peak (ac);
* drtia derives step_err and zt_err from zt.
* Bench-only ideal elements: supply, code drivers, photodiode current source.
Vdd vdd 0 @VDD@
@BIAS@
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
X1 vdd 0 inp inm outp outm ibias b1 b2 b3 b4 drtia_core
Cpd inp inm @CPD@
@INPUT@
Iin inm inp dc 0 ac 1
Clp outp 0 @CLOAD@
Clm outm 0 @CLOAD@
.control
*@each-code
alter vb1 dc=@B1@
alter vb2 dc=@B2@
alter vb3 dc=@B3@
alter vb4 dc=@B4@
op
let idd = -i(vdd)
let vos = v(outp)-v(outm)
let cmerr = (v(outp)+v(outm))/2 - v(x1.vcm)
echo "RESULT idd @CODE@ $&idd"
echo "RESULT vos @CODE@ $&vos"
echo "RESULT cm_err @CODE@ $&cmerr"
ac dec @PPD@ 1e5 5e9
let ztdb = db(v(outp)-v(outm))
meas ac zt find ztdb at=1e6
meas ac ztmax max ztdb
meas ac zt100 find ztdb at=1e8
let lim = zt - 3
meas ac bw when ztdb=lim fall=last
let peak = ztmax - zt
let att100 = zt - zt100
echo "RESULT zt @CODE@ $&zt"
echo "RESULT bw @CODE@ $&bw"
echo "RESULT att100 @CODE@ $&att100"
echo "RESULT peak @CODE@ $&peak"
*@end-code
.endc
.end
