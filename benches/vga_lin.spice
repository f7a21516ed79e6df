* drtia bench vga lin: linearity of the VGA, every code.
* Set-up as benches/vga_op.spice. Two transients per code:
* 1. two equal tones at 95 and 105 MHz, each set (by a small-signal run at its
*    frequency) to 75 mV peak differential at the VGA output: a 300 mVppd
*    envelope, the level the AGC holds there. im3: worst product at 85 or
*    115 MHz relative to its neighbouring tone (dBc), vout_pp (measured
*    envelope), vsw_im3 (envelope at which IM3 would reach -46 dBc, the VGA's
*    share of the chain's budget, extrapolated with IM3's 2 dB/dB slope).
* 2. one 100 MHz tone stepped in 2 dB levels from -6 to +16 dB around a
*    150 mV peak differential output: vsw_1db, the output swing (Vpp
*    differential) at 1 dB gain compression.
* The DFTs are single bins over whole numbers of periods (see benches/im3.spice).
* Bench-only ideal elements: supplies, code drivers, the tone sources and the
* staircase (behavioural B sources), Vicm.
Vdd vdd 0 @VDD@
Vdv vddv 0 @VDD@
XB vdd 0 ibias ivt ivn ivc idr drtia_rx_bias
Vicm icm 0 0.57
Vst stamp 0 dc 0
Vip1 inp x1p dc 0 ac 0.5 sin(0 1u 95meg)
Vip2 x1p x2p dc 0 sin(0 1u 105meg)
Bsp x2p icm v = 0.5*v(stamp)*@STAIR@*sin(2*pi*1e8*time)
Vim1 inm x1m dc 0 ac -0.5 sin(0 -1u 95meg)
Vim2 x1m x2m dc 0 sin(0 -1u 105meg)
Bsm x2m icm v = -0.5*v(stamp)*@STAIR@*sin(2*pi*1e8*time)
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
set im3ref = -46
*@each-code
alter vg1 dc=@G1@
alter vg2 dc=@G2@
alter vg3 dc=@G3@
alter vg4 dc=@G4@
alter vg5 dc=@G5@
alter vg6 dc=@G6@
alter vst dc=0
ac lin 1 95e6 95e6
let h1 = 0.075/mag(v(outp)-v(outm))/2
alter @vip1[sin] = [ 0 $&h1 95e6 ]
alter @vim1[sin] = [ 0 -$&h1 95e6 ]
ac lin 1 105e6 105e6
let h2 = 0.075/mag(v(outp)-v(outm))/2
alter @vip2[sin] = [ 0 $&h2 105e6 ]
alter @vim2[sin] = [ 0 -$&h2 105e6 ]
ac lin 1 100e6 100e6
let a0 = 0.15/mag(v(outp)-v(outm))
set a0v = "$&a0"
tran @TSTEP@ @TSTOP@ @TSTART@ @TMAX@
let vd = v(outp)-v(outm)
@IM3DFT@
alter @vip1[sin] = [ 0 0 95e6 ]
alter @vim1[sin] = [ 0 0 95e6 ]
alter @vip2[sin] = [ 0 0 105e6 ]
alter @vim2[sin] = [ 0 0 105e6 ]
alter vst dc = $a0v
tran @TSTEP@ @STAIRSTOP@ 0 @TMAX@
let vd = v(outp)-v(outm)
@P1DB@
*@end-code
.endc
.end
