* drtia bench psrr: supply rejection of every code.
* A 1 V AC source on VDD; no input current. The photodiode has a 50 fF
* package capacitance from one terminal to ground, the unbalance a
* real photodiode brings (on its anode, INP), so supply ripple can turn
* differential.
* Measures: psrr1m, psrr100m = -20 log10 |v(outp)-v(outm)| / |vdd| in dB at
* 1 MHz and 100 MHz (larger is better); pscm100m = same for the output
* common mode at 100 MHz.
* Bench-only ideal elements: supply, code drivers.
Vdd vdd 0 dc @VDD@ ac 1
@BIAS@
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
X1 vdd 0 inp inm outp outm ibias b1 b2 b3 b4 drtia_core
Cpd inp inm @CPD@
@INPUT@
Cpk inp 0 50f
Clp outp 0 @CLOAD@
Clm outm 0 @CLOAD@
.control
*@each-code
alter vb1 dc=@B1@
alter vb2 dc=@B2@
alter vb3 dc=@B3@
alter vb4 dc=@B4@
ac lin 1 1e6 1e6
let p1 = -db(v(outp)-v(outm))
echo "RESULT psrr1m @CODE@ $&p1"
ac lin 1 100e6 100e6
let p2 = -db(v(outp)-v(outm))
let c2 = -db((v(outp)+v(outm))/2)
echo "RESULT psrr100m @CODE@ $&p2"
echo "RESULT pscm100m @CODE@ $&c2"
*@end-code
.endc
.end
