* drtia bench driver op: DC operating point of the 50 Ohm driver.
* The driver sits as in the chain: fed by the shared bias drtia_rx_bias, its
* inputs on the outputs of an idle drtia_vga (code 000000, input common mode
* 0.57 V) through the bench's input sources, each output AC-coupled (1 uF)
* into 50 Ohm. The driver has a supply source of its own (Vdr).
* Measures: idd (driver supply current), vos (differential DC offset at the
* output pins), vocm (their common mode), headroom vds - vdsat of the current
* sinks (hr_sink) and the followers (hr_fol), and the smaller (hr_min).
* Bench-only ideal elements: supplies, the input sources, the coupling capacitors.
Vdd vdd 0 @VDD@
Vdr vddr 0 @VDD@
XB vdd 0 ibias ivt ivn ivc idr drtia_rx_bias
Vicm icm 0 0.57
Xv vdd 0 icm icm vop vom ivt ivn ivc 0 0 0 0 0 0 drtia_vga
Vip inp vop dc 0
Vim inm vom dc 0
X1 vddr 0 inp inm outp outm idr drtia_driver
Ccp outp lp 1u
Ccm outm lm 1u
Rlp lp 0 50
Rlm lm 0 50
.control
*@each-code
op
let idd = -i(vdr)
let vos = v(outp)-v(outm)
let vocm = (v(outp)+v(outm))/2
let hrs = abs(@m.x1.xca.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xca.msky130_fd_pr__nfet_01v8[vdsat])
let hrx = abs(@m.x1.xcb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xcb.msky130_fd_pr__nfet_01v8[vdsat])
if hrx < hrs
  let hrs = hrx
end
let hrf = abs(@m.x1.xfa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xfa.msky130_fd_pr__nfet_01v8[vdsat])
let hrx = abs(@m.x1.xfb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xfb.msky130_fd_pr__nfet_01v8[vdsat])
if hrx < hrf
  let hrf = hrx
end
let hrmin = hrs
if hrf < hrmin
  let hrmin = hrf
end
echo "RESULT idd @CODE@ $&idd"
echo "RESULT vos @CODE@ $&vos"
echo "RESULT vocm @CODE@ $&vocm"
echo "RESULT hr_sink @CODE@ $&hrs"
echo "RESULT hr_fol @CODE@ $&hrf"
echo "RESULT hr_min @CODE@ $&hrmin"
*@end-code
.endc
.end
