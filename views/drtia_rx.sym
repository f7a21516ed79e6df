v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 300 -80 300 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=INP dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=INM dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTM dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=B1 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=B2 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=B3 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=B4 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=G1 dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=G2 dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=G3 dir=in}
B 5 -102.5 217.5 -97.5 222.5 {name=G4 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=G5 dir=in}
B 5 -102.5 257.5 -97.5 262.5 {name=G6 dir=in}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {INP} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {INM} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {B1} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {B2} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {B3} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {B4} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
T {G1} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
T {G2} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
T {G3} -75 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
T {G4} -75 214 0 0 0.2 0.2 {}
L 4 -100 240 -80 240 {}
T {G5} -75 234 0 0 0.2 0.2 {}
L 4 -100 260 -80 260 {}
T {G6} -75 254 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {OUTP} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {OUTM} 75 14 0 1 0.2 0.2 {}
T {@symname} -40 305 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
