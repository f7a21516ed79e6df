* drtia bench rx mc: one Monte Carlo sample of the receiver chain drtia_rx,
* every AGC pair CORE:VGA, in one ngspice run (drtia mc -block rx). The deck
* header carries .option seed=N and a model section with mismatch on (for
* example ss_mm), so every device of the core, the VGA, the driver and the
* shared bias draws its own mismatch once, at parse time, and all pairs see
* the same chip. Set-up as benches/rx_op.spice and rx_ac.spice: photodiode
* (Cpd) between INP and INM, each output pin AC-coupled (1 uF) into 50 Ohm.
* Measures, operating point: idd; vos (differential DC offset at the output
* pins, no photocurrent: the VGA's stage-2 and the driver's offsets, the
* core's being stopped by the VGA's AC coupling); vos_vga (the VGA's output
* offset, at the driver's inputs); vos_core (the core's output offset, with
* its own mismatch); vocm (the output pins' common mode) and vocm_vga (the
* VGA's output common mode, the driver's input); the shared bias's mirror
* errors ib_core, ib_vga, ib_drv (as rx_op). One small-signal run at two
* frequencies (a decade sweep from 1 mHz to 100 MHz): at 1 mHz the DC transfer of the photocurrent to the core's
* output offset (dvc) and to the offset at the output pins (dvo), which give
* vos20, the offset at the output pins with a DC photocurrent that sets the
* core's output offset, its own included, to 20 mV (vos + dvo (20 mV -
* vos_core)/dvc: both offsets are linear in the photocurrent at these
* levels); at 100 MHz zt, the transimpedance to the loads (dBOhm; drtia
* derives step_err and zt_err from it as for rx_ac).
* Bench-only ideal elements: supply, code drivers, photodiode current
* source, the coupling capacitors.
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
alter iin dc=0
op
let idd = -i(vdd)
let vos = v(outp)-v(outm)
let vosv = v(x1.vop)-v(x1.vom)
let vosc = v(x1.cop)-v(x1.com)
let vocm = (v(outp)+v(outm))/2
let vocmv = (v(x1.vop)+v(x1.vom))/2
let ib = @ID(x1.xbias.xn0)@
let ibc = @ID(x1.xbias.xpc)@/ib - 1
let ibv = @ID(x1.xvga.xt1)@/(8*ib) - 1
let ibd = @ID(x1.xdrv.xca)@/(40*ib) - 1
echo "RESULT idd @CODE@ $&idd"
echo "RESULT vos @CODE@ $&vos"
echo "RESULT vos_vga @CODE@ $&vosv"
echo "RESULT vos_core @CODE@ $&vosc"
echo "RESULT vocm @CODE@ $&vocm"
echo "RESULT vocm_vga @CODE@ $&vocmv"
echo "RESULT ib_core @CODE@ $&ibc"
echo "RESULT ib_vga @CODE@ $&ibv"
echo "RESULT ib_drv @CODE@ $&ibd"
set vosc0 = "$&vosc"
set vos0 = "$&vos"
ac dec 1 1e-3 1e8
let vo = v(outp) - v(outm)
let vc = v(x1.cop) - v(x1.com)
let vl = v(lp) - v(lm)
let dvo = real(vo[0])
let dvc = real(vc[0])
let vos20 = $vos0 + dvo*(0.02 - ($vosc0))/dvc
echo "RESULT vos20 @CODE@ $&vos20"
let zdb = db(vl)
meas ac zt find zdb at=1e8
echo "RESULT zt @CODE@ $&zt"
*@end-code
.endc
.end
