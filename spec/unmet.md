# Not yet met

The one list of figures the project does not yet meet: a spec row at some
corner, or a figure of the brief not yet built. CI prints it on every run
(`tests/all.tcl`). A row leaves this list only when the check that holds
the figure passes; no release is cut while the list holds a row.

| id | figure | where | source | issue |
|----|--------|-------|--------|-------|
| matrix-im3-cold | IM3 <= -40 dBc | 1.62 V, -40 C, every MOS corner (worst ff-hh -32.7 dBc); info point cold (ss-hh 1.62 V -40 C) code 0000 -36.7 dBc | measured by issue 10's author on the schematic; cold point by `drtia check -points cold` | 10 |
| matrix-peak | peaking <= 1 dB | code 0000, ss-hh 1.98 V -40 C: 1.24 dB | issue 10, schematic | 10 |
| matrix-zt | transimpedance error <= 3 dB | ff-ll 1.62 V -40 C: -3.26 dB | issue 10, schematic | 10 |
| matrix-att100 | attenuation at 100 MHz <= 1 dB | ff-hh 1.62 V 125 C: 1.07 dB | issue 10, schematic | 10 |
| matrix-cm | output common mode <= 30 mV | ss/sf/tt-ll 1.62 V 125 C: 32 to 39 mV | issue 10, schematic | 10 |
| corner-matrix | every row over 5 MOS x 3 R x 3 VDD x 3 T (`make signoff`) | not built | - | 10 |
| junction-c | MOS instances with AD/AS/PD/PS (schematic junction capacitance) | not built | - | 10 |
| rc-view | R+C extraction, each capacitance counted once (the rc view is C-only) | not built | - | 10 |
| lvs-units | LVS that counts every unit and finger | not built | - | 11 |
| layout-checks | guard-ring contacts, mirror symmetry, antenna and floating metal | not built | - | 11 |
| lef-routes | a LEF that passes the OpenROAD routing test | not built | - | 11 |
| phase2-table | VGA and 50 Ohm driver table (gain range, swing, S22, IM3, noise) | not built | - | 12 |
| phase2-circuits | VGA, driver, shared bias, drtia_rx at transistor level | not built | - | 12 |
| phase2-layout | the receiver laid out, DRC/LVS clean, table met after R+C extraction | not built | - | 13 |
| cpd-sweep | photodiode capacitance 0.3 to 0.6 pF at every corner | not built | - | 14 |
| evm | 64-QAM EVM under 3 % over 20 dB of optical input | not built | - | 14 |
| rx-datasheet | receiver datasheet, model and views | not built | - | 14 |
