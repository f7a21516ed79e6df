* drtia bench ac: small-signal transimpedance of every gain code.
* Photodiode model: current source plus Cpd between INP and INM (floating).
* Measures: zt (dBOhm at 1 MHz), bw (-3 dB from zt), att100 (zt minus |Zt| at
* 100 MHz), peak (maximum of |Zt| above zt).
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
wrdata @OUT@/ac_@CODE@.dat ztdb
*@end-code
.endc
.end
