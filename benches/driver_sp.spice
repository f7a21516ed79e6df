* drtia bench driver sp: the 50 Ohm driver as a two-port into 50 Ohm.
* Set-up as benches/driver_op.spice. Each output pin drives a 50 Ohm port
* (Rlp, Rlm) through 1 uF; the ports' sources Vpp, Vpm (ac 0 at first) stand
* for the incident wave.
* 1. Forward: 1 V differential from Vip, Vim in series with the idle VGA's
*    outputs, so the source impedance is the VGA's (its loads, about 1 kOhm
*    per side); s21 is the differential voltage across the two 50 Ohm ports
*    over that 1 V (dB at 100 MHz; the transfer of a voltage-driven driver
*    into its terminated load), bw its upper -3 dB frequency from 10 MHz,
*    flat its max - min from 80 to 120 MHz.
* 2. Reverse: input sources off, a differential 1 V from the port sources
*    (+0.5 V, -0.5 V) through the 2 x 50 Ohm ports: the differential output
*    reflection s22 = 2 Vd/Vs - 1 (reference 100 Ohm differential, 50 Ohm per
*    side), in dB at 100 MHz; zout = the driver's output impedance per side
*    (Ohm, magnitude) from s22.
* Bench-only ideal elements: supplies, the input and port sources, the
* coupling capacitors.
Vdd vdd 0 @VDD@
Vdr vddr 0 @VDD@
XB vdd 0 ibias ivt ivn ivc idr drtia_rx_bias
Vicm icm 0 0.57
Xv vdd 0 icm icm vop vom ivt ivn ivc 0 0 0 0 0 0 drtia_vga
Vip inp vop dc 0 ac 0.5
Vim inm vom dc 0 ac 0.5 180
X1 vddr 0 inp inm outp outm idr drtia_driver
Ccp outp lp 1u
Ccm outm lm 1u
Rlp lp pp 50
Rlm lm pm 50
Vpp pp 0 dc 0 ac 0
Vpm pm 0 dc 0 ac 0 180
.control
*@each-code
alter @vip[acmag] = 0.5
alter @vim[acmag] = 0.5
alter @vpp[acmag] = 0
alter @vpm[acmag] = 0
ac dec @PPD@ 1e6 3e10
let s21 = db(v(lp)-v(lm))
meas ac s21_100 find s21 at=1e8
meas ac s21_10 find s21 at=1e7
let lim = s21_10 - 3
meas ac bw when s21=lim fall=last
echo "RESULT s21 @CODE@ $&s21_100"
echo "RESULT bw @CODE@ $&bw"
ac lin 9 80e6 120e6
let sf = db(v(lp)-v(lm))
let flat = vecmax(sf) - vecmin(sf)
echo "RESULT flat @CODE@ $&flat"
alter @vip[acmag] = 0
alter @vim[acmag] = 0
alter @vpp[acmag] = 0.5
alter @vpm[acmag] = 0.5
ac lin 1 1e8 1e8
let g = 2*(v(lp)-v(lm)) - 1
let s22 = db(g)
let z = 50*mag((1+g)/(1-g))
echo "RESULT s22 @CODE@ $&s22"
echo "RESULT zout @CODE@ $&z"
*@end-code
.endc
.end
