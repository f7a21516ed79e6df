* drtia bench rx ac: small-signal transfer of the receiver chain from the
* photocurrent to the 50 Ohm loads, for the AGC's code pairs CORE:VGA.
* Photodiode: current source plus Cpd between INP and INM (as the core's
* benches); each output pin drives a 50 Ohm port (Rlp, Rlm) through 1 uF.
* Measures: zt (differential voltage across the two 50 Ohm loads over the
* photocurrent, dBOhm at 100 MHz, the IF), bw (upper -3 dB frequency from the
* 10 MHz value), peak (maximum above the 10 MHz value), flat (max - min from
* 80 to 120 MHz), s22 (differential output reflection at 100 MHz with the
* photocurrent off and a differential 1 V from the port sources Vpp, Vpm:
* 2 Vd/Vs - 1, reference 50 Ohm per side), zout and zout_im (the output
* impedance per side that reflection gives, 50 (1 + S22)/(1 - S22), real and
* imaginary part), vicm (the inputs' DC common mode); ac_CODE.dat, |Zt| in
* dBOhm against frequency (drtia views fits the chain's model to it);
* drtia derives step_err (each pair's step minus 4 dB) and zt_err (zt minus
* 54 + 4k dBOhm).
* Bench-only ideal elements: supply, code drivers, photodiode current source,
* the port sources, the coupling capacitors.
Vdd vdd 0 @VDD@
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0
Vg6 g6 0 0
X1 vdd 0 inp inm outp outm b1 b2 b3 b4 g1 g2 g3 g4 g5 g6 drtia_rx
Cpd inp inm @CPD@
@INPUT@
Iin inm inp dc 0 ac 1
Ccp outp lp 1u
Ccm outm lm 1u
Rlp lp pp 50
Rlm lm pm 50
Vpp pp 0 dc 0 ac 0
Vpm pm 0 dc 0 ac 0 180
.control
*@each-code
alter vb1 dc=@B1@
alter vb2 dc=@B2@
alter vb3 dc=@B3@
alter vb4 dc=@B4@
alter vg1 dc=@G1@
alter vg2 dc=@G2@
alter vg3 dc=@G3@
alter vg4 dc=@G4@
alter vg5 dc=@G5@
alter vg6 dc=@G6@
alter @iin[acmag] = 1
alter @vpp[acmag] = 0
alter @vpm[acmag] = 0
op
let vicm = (v(inp)+v(inm))/2
echo "RESULT vicm @CODE@ $&vicm"
ac dec @PPD@ 1e5 5e9
let zdb = db(v(lp)-v(lm))
wrdata @OUT@/ac_@CODE@.dat zdb
meas ac zt find zdb at=1e8
meas ac z10 find zdb at=1e7
meas ac zmax max zdb
let lim = z10 - 3
meas ac bw when zdb=lim fall=last
let peak = zmax - z10
echo "RESULT zt @CODE@ $&zt"
echo "RESULT bw @CODE@ $&bw"
echo "RESULT peak @CODE@ $&peak"
ac lin 9 80e6 120e6
let zf = db(v(lp)-v(lm))
let flat = vecmax(zf) - vecmin(zf)
echo "RESULT flat @CODE@ $&flat"
alter @iin[acmag] = 0
alter @vpp[acmag] = 0.5
alter @vpm[acmag] = 0.5
ac lin 1 1e8 1e8
let gam = 2*(v(lp)-v(lm)) - 1
let s22 = db(gam)
let zo = 50*(1+gam)/(1-gam)
let zor = real(zo)
let zoi = imag(zo)
echo "RESULT s22 @CODE@ $&s22"
echo "RESULT zout @CODE@ $&zor"
echo "RESULT zout_im @CODE@ $&zoi"
*@end-code
.endc
.end
