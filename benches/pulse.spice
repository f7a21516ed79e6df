* drtia bench pulse: small-signal step response of every gain code.
* Photodiode model: current source plus Cpd between INP and INM (floating),
* as benches/ac.spice. A photocurrent step (50 ps edges, at 5 ns) sized per
* code for about 20 mV differential at the output (from |Zt| at 1 MHz).
* Measures: ovs (overshoot, %: the peak from 5 to 12 ns over the settled
* response at the peak's time; the settled response is the exponential
* through its means over 12-16 ns and 20-24 ns, flat for the DC-coupled
* core, so the same measure serves an AC-coupled chain).
* Bench-only ideal elements: supply, code drivers, photodiode current sources.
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
Ipls inm inp dc 0 pulse(0 1u 5n 50p 50p 100n 200n)
Clp outp 0 @CLOAD@
Clm outm 0 @CLOAD@
.control
*@each-code
alter vb1 dc=@B1@
alter vb2 dc=@B2@
alter vb3 dc=@B3@
alter vb4 dc=@B4@
ac lin 1 1e6 1e6
let a = 0.02/mag(v(outp)-v(outm))
alter @ipls[pulse] = [ 0 $&a 5n 50p 50p 100n 200n ]
tran @PTMAX@ 30n 0 @PTMAX@
let vd = v(outp)-v(outm)
@OVS@
*@end-code
.endc
.end
