* drtia bench rx noise: input-referred current noise of the receiver chain at
* 100 MHz, for the AGC's code pairs CORE:VGA, and what the VGA and driver add.
* Set-up as benches/rx_ac.spice (50 Ohm loads, AC-coupled).
* Measures: ein100 (noise across the 50 Ohm loads referred to the photocurrent,
* A/rtHz), ein_core (the core's own output noise, in the chain, referred to the
* photocurrent), ein_rise (20 log ein100/ein_core, dB: what the VGA and the
* driver add, referred to the photodiode).
* Bench-only ideal elements: supply, code drivers, photodiode current source
* (noiseless; the photodiode's own shot noise is not included), the coupling
* capacitors.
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
noise v(x1.cop,x1.com) iin lin 1 1e8 1e8
let ec = inoise_spectrum
set ecv = "$&ec"
noise v(lp,lm) iin lin 1 1e8 1e8
let ein = inoise_spectrum
let rise = 20*log10(ein/$ecv)
echo "RESULT ein100 @CODE@ $&ein"
echo "RESULT ein_core @CODE@ $ecv"
echo "RESULT ein_rise @CODE@ $&rise"
*@end-code
.endc
.end
