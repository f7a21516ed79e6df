* drtia bench rx op: DC operating point of the receiver chain drtia_rx, for
* the AGC's code pairs CORE:VGA. Photodiode (Cpd) between INP and INM; each
* output pin AC-coupled (1 uF) into 50 Ohm.
* Measures: idd (receiver supply current: core, VGA, driver, shared bias),
* vos (differential DC offset at the output pins), vos20 (the same with a DC
* photocurrent that gives the core its worst output offset, 20 mV: the VGA's
* AC coupling must stop it), vocm (output pins' common mode), hr_min (the
* smallest vds - vdsat of the VGA's tails and pairs and the driver's sinks
* and followers), and the shared bias's mirror errors (fractions):
* ib_core (the core's bias current over the reference Ib in drtia_rx_bias,
* less 1), ib_vga (the VGA's stage-1 tail over 8 Ib, less 1), ib_drv (the
* driver's sink XCA over 40 Ib, less 1).
* Bench-only ideal elements: supply, code drivers, photodiode current source,
* the coupling capacitors.
* Also: vpd (the photodiode's reverse bias, V(INM) - V(INP): negative is
* forward bias; INM is its cathode) and vcore (the core's differential DC
* output), which a DC photocurrent (-idc) moves.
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
Iin inm inp dc 0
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
let vocm = (v(outp)+v(outm))/2
let ib = @ID(x1.xbias.xn0)@
let ibc = @ID(x1.xbias.xpc)@/ib - 1
let ibv = @ID(x1.xvga.xt1)@/(8*ib) - 1
let ibd = @ID(x1.xdrv.xca)@/(40*ib) - 1
@RXHR@
echo "RESULT idd @CODE@ $&idd"
echo "RESULT vos @CODE@ $&vos"
echo "RESULT vocm @CODE@ $&vocm"
echo "RESULT hr_min @CODE@ $&hrmin"
echo "RESULT ib_core @CODE@ $&ibc"
echo "RESULT ib_vga @CODE@ $&ibv"
echo "RESULT ib_drv @CODE@ $&ibd"
let vpd = v(inm)-v(inp)
let vcore = v(x1.cop)-v(x1.com)
echo "RESULT vpd @CODE@ $&vpd"
echo "RESULT vcore @CODE@ $&vcore"
alter iin dc=1e-6
op
let i20 = 0.02*1e-6/(v(x1.cop)-v(x1.com))
set i20v = "$&i20"
alter iin dc = $i20v
op
let vos20 = v(outp)-v(outm)
echo "RESULT vos20 @CODE@ $&vos20"
*@end-code
.endc
.end
