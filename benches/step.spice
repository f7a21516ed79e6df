* drtia bench step: mid-band transimpedance of every code; drtia derives the
* size of each 4 dB step (step_err = step - 4 dB) and the absolute error
* (zt_err = zt - (60 + 4k) dBOhm).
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
ac lin 1 1e6 1e6
let zt = db(v(outp)-v(outm))
echo "RESULT zt @CODE@ $&zt"
*@end-code
.endc
.end
