* drtia bench vga op: DC operating point of the VGA, every code.
* The VGA sits as in the chain: fed by the shared bias drtia_rx_bias, loaded
* by the driver and its 50 Ohm loads, its input at 0.57 V, the core's output
* common mode at typ (drtia sim op: vocm), at every corner: the chain's
* benches (rx_*) hold the real interface over PVT. The VGA has a supply source
* of its own (Vdv). The core's 0.45 pF photodiode (-cpd) plays no part here.
* Measures: idd (VGA supply current, its references included), vos (differential
* output offset), vos20 (the same with the core's worst output offset, 20 mV,
* at the input), vocm (output common mode), headroom vds - vdsat of the
* stage-1 tail (hr_t1), stage-2 tails (hr_t2), stage-1 pair and its bleed
* sources (hr_p1), stage-2 pair (hr_p2) and the smallest of them (hr_min).
* Bench-only ideal elements: supplies, code drivers, the input sources Vicm, Vip, Vim.
Vdd vdd 0 @VDD@
Vdv vddv 0 @VDD@
XB vdd 0 ibias ivt ivn ivc idr drtia_rx_bias
Vicm icm 0 0.57
Vip inp icm dc 0
Vim inm icm dc 0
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
alter vip dc=0
alter vim dc=0
op
let idd = -i(vdv)
let vos = v(outp)-v(outm)
let vocm = (v(outp)+v(outm))/2
let hrt1 = abs(@m.x1.xt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xt1.msky130_fd_pr__nfet_01v8[vdsat])
let hrt2 = abs(@m.x1.xt2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xt2a.msky130_fd_pr__nfet_01v8[vdsat])
let hrx = abs(@m.x1.xt2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xt2b.msky130_fd_pr__nfet_01v8[vdsat])
if hrx < hrt2
  let hrt2 = hrx
end
let hrp1 = abs(@m.x1.xp1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xp1a.msky130_fd_pr__nfet_01v8[vdsat])
let hrx = abs(@m.x1.xp1b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xp1b.msky130_fd_pr__nfet_01v8[vdsat])
if hrx < hrp1
  let hrp1 = hrx
end
let hrx = abs(@m.x1.xb1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xb1a.msky130_fd_pr__pfet_01v8[vdsat])
if hrx < hrp1
  let hrp1 = hrx
end
let hrx = abs(@m.x1.xb1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xb1b.msky130_fd_pr__pfet_01v8[vdsat])
if hrx < hrp1
  let hrp1 = hrx
end
let hrp2 = abs(@m.x1.xn2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xn2a.msky130_fd_pr__nfet_01v8[vdsat])
let hrx = abs(@m.x1.xn2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xn2b.msky130_fd_pr__nfet_01v8[vdsat])
if hrx < hrp2
  let hrp2 = hrx
end
let hrmin = hrt1
if hrt2 < hrmin
  let hrmin = hrt2
end
if hrp1 < hrmin
  let hrmin = hrp1
end
if hrp2 < hrmin
  let hrmin = hrp2
end
echo "RESULT idd @CODE@ $&idd"
echo "RESULT vos @CODE@ $&vos"
echo "RESULT vocm @CODE@ $&vocm"
echo "RESULT hr_t1 @CODE@ $&hrt1"
echo "RESULT hr_t2 @CODE@ $&hrt2"
echo "RESULT hr_p1 @CODE@ $&hrp1"
echo "RESULT hr_p2 @CODE@ $&hrp2"
echo "RESULT hr_min @CODE@ $&hrmin"
alter vip dc=0.01
alter vim dc=-0.01
op
let vos20 = v(outp)-v(outm)
echo "RESULT vos20 @CODE@ $&vos20"
*@end-code
.endc
.end
