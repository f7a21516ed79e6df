* drtia bench vga noise: input-referred differential voltage noise of the VGA
* at 100 MHz, every code, driven from an ideal (0 Ohm) source.
* Set-up as benches/vga_op.spice.
* Measures: en100 (V/rtHz at 100 MHz). The chain's figure (the VGA driven by
* the core, referred to the photodiode) is benches/rx_noise.spice.
* Bench-only ideal elements: supplies, code drivers, the input sources (noiseless).
Vdd vdd 0 @VDD@
Vdv vddv 0 @VDD@
XB vdd 0 ibias ivt ivn ivc idr drtia_rx_bias
Vicm icm 0 0.57
Vip inp icm dc 0 ac 1
Vim inm icm dc 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0
Vg6 g6 0 0
X1 vddv 0 inp inm outp outm ivt ivn ivc g1 g2 g3 g4 g5 g6 drtia_vga
Xd vdd 0 outp outm dp dm idr drtia_driver
Ccp dp lp 1u
Ccm dm lm 1u
Rlp lp 0 50
Rlm lm 0 50
.control
*@each-code
alter vg1 dc=@G1@
alter vg2 dc=@G2@
alter vg3 dc=@G3@
alter vg4 dc=@G4@
alter vg5 dc=@G5@
alter vg6 dc=@G6@
noise v(outp,outm) vip lin 1 1e8 1e8
let en100 = inoise_spectrum
echo "RESULT en100 @CODE@ $&en100"
*@end-code
.endc
.end
