* drtia bench op: DC operating point of every gain code.
* Measures: idd (supply current of core and bias reference), vos (differential
* output offset, no input current), vocm (output common mode), cm_err (vocm
* minus the core's own common-mode reference vcm), vocm1 and vocm2 (common mode
* of the stage-1 and stage-2 outputs), and the headroom vds - vdsat of the
* tail (hr_tK) and of the load sinks (hr_sK) of each stage K, the smallest
* over the stage's devices (every finger on the extracted view); hr_tail and
* hr_sink are the smallest over the three stages.
* vpd: the photodiode's reverse bias V(INM) - V(INP) (negative is forward; a DC
* photocurrent, -idc, moves it).
* Bench-only ideal elements: supply and code drivers.
Vdd vdd 0 @VDD@
@BIAS@
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
X1 vdd 0 inp inm outp outm ibias b1 b2 b3 b4 drtia_core
Cpd inp inm @CPD@
@INPUT@
.control
*@each-code
alter vb1 dc=@B1@
alter vb2 dc=@B2@
alter vb3 dc=@B3@
alter vb4 dc=@B4@
op
let idd = -i(vdd)
let vos = v(outp)-v(outm)
let vocm = (v(outp)+v(outm))/2
let cmerr = vocm - v(x1.vcm)
echo "RESULT idd @CODE@ $&idd"
echo "RESULT vos @CODE@ $&vos"
echo "RESULT vocm @CODE@ $&vocm"
echo "RESULT cm_err @CODE@ $&cmerr"
let vpd = v(inm)-v(inp)
echo "RESULT vpd @CODE@ $&vpd"
let vocm1 = (v(x1.a_p)+v(x1.a_m))/2
let vocm2 = (v(x1.b_p)+v(x1.b_m))/2
echo "RESULT vocm1 @CODE@ $&vocm1"
echo "RESULT vocm2 @CODE@ $&vocm2"
@HEADROOM@
*@end-code
.endc
.end
