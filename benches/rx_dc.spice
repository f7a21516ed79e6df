* drtia bench rx dc: the receiver chain with the photodiode's average (DC)
* current, for the AGC's code pairs CORE:VGA. At each pair the DC current is
* the largest the AGC gives that pair (the level at the top of its window,
* levels.tcl: 425 uA at 0000:000000, 2 dB of optical power less per pair,
* 4.25 uA at 1111:111111). Set-up as benches/rx_ac.spice.
* Measures: dzt (transimpedance to the loads at 100 MHz with the DC current
* less without it, dB), vpd (the photodiode's reverse bias V(INM) - V(INP)
* with it: negative is forward bias), vcore (the core's differential DC
* output with it), fl (lower -3 dB corner of the transimpedance with it:
* the DC-cancellation loop's high-pass and the VGA's AC coupling), lfpk
* (the transimpedance's maximum from 1 kHz to 10 MHz over its 10 MHz value,
* dB: the loop's high-pass peaking, its stability), idd (supply current
* with it).
* Bench-only ideal elements: supply, code drivers, photodiode current
* sources (signal and DC), the coupling capacitors.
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
Iavg inm inp dc 0
Ccp outp lp 1u
Ccm outm lm 1u
Rlp lp 0 50
Rlm lm 0 50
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
alter iavg dc=0
ac lin 1 1e8 1e8
let z0 = db(v(lp)-v(lm))
set z0v = "$&z0"
alter iavg dc=@IDCK@
op
let vpd = v(inm)-v(inp)
let vcore = v(x1.cop)-v(x1.com)
let idd = -i(vdd)
echo "RESULT vpd @CODE@ $&vpd"
echo "RESULT vcore @CODE@ $&vcore"
echo "RESULT idd @CODE@ $&idd"
ac dec @PPD@ 1e3 1e9
let zdb = db(v(lp)-v(lm))
meas ac z1 find zdb at=1e8
meas ac z10 find zdb at=1e7
meas ac zlf max zdb from=1e3 to=1e7
let lim = z10 - 3
meas ac fl when zdb=lim rise=1
let dzt = z1 - $z0v
let lfpk = zlf - z10
echo "RESULT dzt @CODE@ $&dzt"
echo "RESULT fl @CODE@ $&fl"
echo "RESULT lfpk @CODE@ $&lfpk"
*@end-code
.endc
.end
