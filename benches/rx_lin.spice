* drtia bench rx lin: linearity of the receiver chain into its 50 Ohm loads,
* for the AGC's code pairs CORE:VGA (the spec rows name the pairs run).
* Set-up as benches/rx_ac.spice. Two transients per pair, as
* benches/driver_lin.spice but driven by the photocurrent:
* 1. two equal tones at 95 and 105 MHz, each set to 31.25 mV peak
*    differential across the loads (a 125 mVppd envelope, the stated output):
*    im3 (dBc), vout_pp, vsw_im3 (envelope at which IM3 would reach -38 dBc,
*    the chain's limit, extrapolated with IM3's 2 dB/dB slope).
* 2. one 100 MHz tone stepped in 2 dB levels from -6 to +16 dB around
*    62.5 mV peak differential at the loads: vsw_1db, the swing across the
*    loads (Vpp differential) at 1 dB gain compression, whichever block
*    compresses first.
* Bench-only ideal elements: supply, code drivers, the photocurrent tone
* sources and staircase (behavioural B source), the coupling capacitors.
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
Vst stamp 0 dc 0
Iin1 inm inp dc 0 ac 1 sin(0 1n 95meg)
Iin2 inm inp dc 0 sin(0 1n 105meg)
Bst inm inp i = v(stamp)*@STAIR@*sin(2*pi*1e8*time)
Ccp outp lp 1u
Ccm outm lm 1u
Rlp lp 0 50
Rlm lm 0 50
.control
set im3ref = -38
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
alter vst dc=0
ac lin 1 95e6 95e6
let a1 = 0.03125/mag(v(lp)-v(lm))
alter @iin1[sin] = [ 0 $&a1 95e6 ]
ac lin 1 105e6 105e6
let a2 = 0.03125/mag(v(lp)-v(lm))
alter @iin2[sin] = [ 0 $&a2 105e6 ]
ac lin 1 100e6 100e6
let a0 = 0.0625/mag(v(lp)-v(lm))
set a0v = "$&a0"
tran @TSTEP@ @TSTOP@ @TSTART@ @TMAX@
let vd = v(lp)-v(lm)
@IM3DFT@
alter @iin1[sin] = [ 0 0 95e6 ]
alter @iin2[sin] = [ 0 0 105e6 ]
alter vst dc = $a0v
tran @TSTEP@ @STAIRSTOP@ 0 @TMAX@
let vd = v(lp)-v(lm)
@P1DB@
*@end-code
.endc
.end
