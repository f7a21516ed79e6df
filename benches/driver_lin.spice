* drtia bench driver lin: linearity of the 50 Ohm driver into its loads.
* Set-up as benches/driver_op.spice. Two transients:
* 1. two equal tones at 95 and 105 MHz, each set (by a small-signal run at its
*    frequency) to 31.25 mV peak differential across the 50 Ohm loads: a
*    125 mVppd envelope at the loads, the chain's stated output (the top of
*    the AGC's 4 dB window, docs/hand-analysis-rx.md). im3: worst
*    product at 85 or 115 MHz relative to its neighbouring tone (dBc),
*    vout_pp (measured envelope at the loads), vsw_im3 (envelope at which IM3
*    would reach -46 dBc, the driver's share of the chain's budget,
*    extrapolated with IM3's 2 dB/dB slope).
* 2. one 100 MHz tone stepped in 2 dB levels from -6 to +16 dB around
*    62.5 mV peak differential at the loads: vsw_1db, the swing across the loads
*    (Vpp differential) at 1 dB gain compression.
* Bench-only ideal elements: supplies, the tone sources, the staircase
* (behavioural B sources), the coupling capacitors.
Vdd vdd 0 @VDD@
Vdr vddr 0 @VDD@
XB vdd 0 ibias ivt ivn ivc idr drtia_rx_bias
Vicm icm 0 0.57
Xv vdd 0 icm icm vop vom ivt ivn ivc 0 0 0 0 0 0 drtia_vga
Vst stamp 0 dc 0
Vip1 inp x1p dc 0 ac 0.5 sin(0 1u 95meg)
Vip2 x1p x2p dc 0 sin(0 1u 105meg)
Bsp x2p vop v = 0.5*v(stamp)*@STAIR@*sin(2*pi*1e8*time)
Vim1 inm x1m dc 0 ac -0.5 sin(0 -1u 95meg)
Vim2 x1m x2m dc 0 sin(0 -1u 105meg)
Bsm x2m vom v = -0.5*v(stamp)*@STAIR@*sin(2*pi*1e8*time)
X1 vddr 0 inp inm outp outm idr drtia_driver
Ccp outp lp 1u
Ccm outm lm 1u
Rlp lp 0 50
Rlm lm 0 50
.control
set im3ref = -46
*@each-code
alter vst dc=0
ac lin 1 95e6 95e6
let h1 = 0.03125/mag(v(lp)-v(lm))/2
alter @vip1[sin] = [ 0 $&h1 95e6 ]
alter @vim1[sin] = [ 0 -$&h1 95e6 ]
ac lin 1 105e6 105e6
let h2 = 0.03125/mag(v(lp)-v(lm))/2
alter @vip2[sin] = [ 0 $&h2 105e6 ]
alter @vim2[sin] = [ 0 -$&h2 105e6 ]
ac lin 1 100e6 100e6
let a0 = 0.0625/mag(v(lp)-v(lm))
set a0v = "$&a0"
tran @TSTEP@ @TSTOP@ @TSTART@ @TMAX@
let vd = v(lp)-v(lm)
@IM3DFT@
alter @vip1[sin] = [ 0 0 95e6 ]
alter @vim1[sin] = [ 0 0 95e6 ]
alter @vip2[sin] = [ 0 0 105e6 ]
alter @vim2[sin] = [ 0 0 105e6 ]
alter vst dc = $a0v
tran @TSTEP@ @STAIRSTOP@ 0 @TMAX@
let vd = v(lp)-v(lm)
@P1DB@
*@end-code
.endc
.end
