* drtia bench noise: input-referred current noise of every code.
* Measures: ein100 (density at 100 MHz, A/rtHz), ein_int (integrated from
* 1 MHz to 300 MHz, A rms).
* Bench-only ideal elements: supply, code drivers, photodiode current source
* (noiseless; the photodiode's own shot noise is not included).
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
noise v(outp,outm) Iin lin 1 1e8 1e8
let ein100 = inoise_spectrum
echo "RESULT ein100 @CODE@ $&ein100"
noise v(outp,outm) Iin dec @PPD@ 1e6 3e8
let einint = inoise_total
echo "RESULT ein_int @CODE@ $&einint"
setplot previous
wrdata @OUT@/noise_@CODE@.dat inoise_spectrum
*@end-code
.endc
.end
