* drtia bench rx channel: what the EVM estimate (drtia evm, method a) reads
* from the receiver chain at each signal level, with the AGC's code pair for
* it (one block per level, named by the level). Set-up as benches/rx_ac.spice.
* 1. AC response across the loads over the OFDM channel: 53 points,
*    100 MHz +- 26 x 312.5 kHz (the 52 subcarriers and the centre), written
*    as h_TAG.dat (frequency, real, imaginary; V/A).
* 2. Input-referred noise density at the same frequencies: n_TAG.dat (A/rtHz).
* 3. Two equal tones at 95 and 105 MHz, each of the level's rms photocurrent
*    (the two tones then have the OFDM signal's rms), a 100 ns settling
*    and a 200 ns window written as t_TAG.dat (256 samples), from which drtia
*    reads the third-order intermodulation at 85 and 115 MHz.
* Bench-only ideal elements: supply, code drivers, photodiode current sources
* (noiseless: the photodiode's shot noise is not included), the coupling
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
Itt1 inm inp dc 0 sin(0 1n 95meg)
Itt2 inm inp dc 0 sin(0 1n 105meg)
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
@IDCALTER@
alter @itt1[sin] = [ 0 0 95e6 ]
alter @itt2[sin] = [ 0 0 105e6 ]
ac lin 53 @FLO@ @FHI@
let h = v(lp)-v(lm)
wrdata @OUT@/h_@TAG@.dat h
noise v(lp,lm) iin lin 53 @FLO@ @FHI@
setplot previous
wrdata @OUT@/n_@TAG@.dat inoise_spectrum
alter @itt1[sin] = [ 0 @AMP@ 95e6 ]
alter @itt2[sin] = [ 0 @AMP@ 105e6 ]
tran 781.25p 300n 100n @CTMAX@
let vd = v(lp)-v(lm)
linearize vd
wrdata @OUT@/t_@TAG@.dat vd
echo "RESULT done @TAG@ 1"
*@end-code
.endc
.end
