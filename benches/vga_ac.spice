* drtia bench vga ac: small-signal gain of the VGA, every code.
* Set-up as benches/vga_op.spice (shared bias, input common mode 0.57 V,
* driver and 50 Ohm loads on the output); a 1 V differential
* input (Vip, Vim +-0.5 V).
* Measures: gain (dB at 100 MHz, the IF), g10 (dB at 10 MHz), bw (upper -3 dB
* frequency from g10), fl (lower -3 dB frequency: the AC coupling inside the
* VGA), peak (maximum above g10), flat (max - min of the gain from 80 to
* 120 MHz: a 20 MHz channel at the IF with margin); drtia derives step_err
* (each step minus 4 dB) and gain_err (gain minus 4k dB).
* Bench-only ideal elements: supplies, code drivers, the input sources.
Vdd vdd 0 @VDD@
Vdv vddv 0 @VDD@
XB vdd 0 ibias ivt ivn ivc idr drtia_rx_bias
Vicm icm 0 0.57
Vip inp icm dc 0 ac 0.5
Vim inm icm dc 0 ac -0.5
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
ac dec @PPD@ 1e4 5e9
let gdb = db(v(outp)-v(outm))
meas ac g100 find gdb at=1e8
meas ac g10 find gdb at=1e7
meas ac gmax max gdb
let lim = g10 - 3
meas ac bw when gdb=lim fall=last
meas ac fl when gdb=lim rise=1
let peak = gmax - g10
echo "RESULT gain @CODE@ $&g100"
echo "RESULT g10 @CODE@ $&g10"
echo "RESULT bw @CODE@ $&bw"
echo "RESULT fl @CODE@ $&fl"
echo "RESULT peak @CODE@ $&peak"
ac lin 9 80e6 120e6
let gf = db(v(outp)-v(outm))
let flat = vecmax(gf) - vecmin(gf)
echo "RESULT flat @CODE@ $&flat"
*@end-code
.endc
.end
