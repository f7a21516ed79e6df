* drtia bench rx pulse: small-signal step response of the receiver chain
* into its 50 Ohm loads, for the AGC's code pairs CORE:VGA. Set-up as
* benches/rx_ac.spice. A photocurrent step (50 ps edges, at 5 ns) sized per
* pair for about 20 mV differential across the loads (from |Zt| at 10 MHz).
* Measures: ovs (overshoot, %: the peak from 5 to 12 ns over the settled
* response at the peak's time; the settled response is the exponential
* through its means over 12-16 ns and 20-24 ns, which takes out the droop of
* the VGA's AC coupling, a 2 MHz corner: 76 ns).
* Bench-only ideal elements: supply, code drivers, photodiode current
* sources, the coupling capacitors.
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
Ipls inm inp dc 0 pulse(0 1u 5n 50p 50p 100n 200n)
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
ac lin 1 1e7 1e7
let a = 0.02/mag(v(lp)-v(lm))
alter @ipls[pulse] = [ 0 $&a 5n 50p 50p 100n 200n ]
tran @PTMAX@ 30n 0 @PTMAX@
let vd = v(lp)-v(lm)
@OVS@
*@end-code
.endc
.end
