* drtia bench im3: two-tone intermodulation of every code.
* Two equal tones at 95 MHz and 105 MHz from the photodiode current source.
* A small-signal run at both tones first sets each tone to 75 mV peak at the
* differential output, so the two-tone envelope is 300 mVppd differential.
* The tone and product amplitudes are single-bin DFTs over a window of a whole
* number of periods of all four frequencies (no FFT padding, no window): the
* window's N samples are t0 .. t0 + (N-1) dt, the end point left out (it is
* the start point again; counting it twice leaked -74 dB of each tone into
* the product bins at 40 ps). tstep sets the sample grid, tmax the solver's
* largest step; measured at typ, every code agrees within 0.02 dB with a
* 10 ps grid and 10 ps steps.
* Measures: im3 (worst of the 85 MHz and 115 MHz products relative to its
* neighbouring tone, dBc), vout_pp (measured envelope, V peak-to-peak).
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
Iin1 inm inp dc 0 ac 1 sin(0 1u 95meg)
Iin2 inm inp dc 0 sin(0 1u 105meg)
Clp outp 0 @CLOAD@
Clm outm 0 @CLOAD@
.control
set specwindow=hanning
*@each-code
alter vb1 dc=@B1@
alter vb2 dc=@B2@
alter vb3 dc=@B3@
alter vb4 dc=@B4@
ac lin 1 95e6 95e6
let a1 = @VTONE@/mag(v(outp)-v(outm))
alter @iin1[sin] = [ 0 $&a1 95e6 ]
ac lin 1 105e6 105e6
let a2 = @VTONE@/mag(v(outp)-v(outm))
alter @iin2[sin] = [ 0 $&a2 105e6 ]
tran @TSTEP@ @TSTOP@ @TSTART@ @TMAX@
let vd = v(outp)-v(outm)
let vpp = vecmax(vd) - vecmin(vd)
echo "RESULT vout_pp @CODE@ $&vpp"
linearize vd
let np = length(vd) - 2
let vw = vd[0,np]
let tt = time[0,np] - time[0]
let w1 = 2*pi*95e6*tt
let w2 = 2*pi*105e6*tt
let w3 = 2*pi*85e6*tt
let w4 = 2*pi*115e6*tt
let t1 = db(2*sqrt(mean(vw*cos(w1))^2 + mean(vw*sin(w1))^2))
let t2 = db(2*sqrt(mean(vw*cos(w2))^2 + mean(vw*sin(w2))^2))
let p1 = db(2*sqrt(mean(vw*cos(w3))^2 + mean(vw*sin(w3))^2))
let p2 = db(2*sqrt(mean(vw*cos(w4))^2 + mean(vw*sin(w4))^2))
let i1 = p1 - t1
let i2 = p2 - t2
let im3 = i1
if i2 > i1
  let im3 = i2
end
echo "RESULT im3 @CODE@ $&im3"
fft vd
let mg = db(mag(vd))
wrdata @OUT@/im3_@CODE@.dat mg
*@end-code
.endc
.end
