* drtia bench rx ofdm: the OFDM waveform through the receiver chain (drtia
* evm, method b) at one signal level, with the AGC's code pair for it.
* Set-up as benches/rx_ac.spice. The photocurrent is one 64-QAM OFDM
* symbol as the sum of its 52 subcarriers (drtia writes one sine source per
* subcarrier, 100 MHz + k x 312.5 kHz, amplitude and phase of its symbol),
* periodic in 3.2 us, so the symbol's cyclic prefix is the waveform itself;
* the chain's input noise is a white source at the density the noise
* analysis gives over the channel (ngspice has no device noise in a
* transient): Gaussian samples every 0.25 ns drawn by drtia from the seed,
* a piecewise-linear current (ngspice's trnoise takes no seed). After a
* settling time the differential voltage across the loads is written over
* one symbol (8192 samples) as ofdm.dat; drtia demodulates it by FFT.
* Bench-only ideal elements: supply, code drivers, the subcarrier and noise
* current sources, the coupling capacitors.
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
@TONES@
@NOISE@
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
tran @OTSTEP@ @OTSTOP@ @T0@ @OTMAX@
let vd = v(lp)-v(lm)
linearize vd
wrdata @OUT@/ofdm.dat vd
echo "RESULT done @CODE@ 1"
*@end-code
.endc
.end
