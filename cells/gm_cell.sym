v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -180 80 240 {}
L 4 -100 -140 -80 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=inp dir=in}
T {inp} -75 -146 0 0 0.2 0.2 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inn dir=in}
T {inn} -75 -106 0 0 0.2 0.2 {}
L 4 80 -140 100 -140 {}
B 5 97.5 -142.5 102.5 -137.5 {name=outp dir=out}
T {outp} 75 -146 0 1 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=outn dir=out}
T {outn} 75 -106 0 1 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=refp dir=in}
T {refp} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=refn dir=in}
T {refn} -75 -6 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbn dir=in}
T {vbn} -75 74 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vbt0 dir=in}
T {vbt0} -75 114 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vbt1 dir=in}
T {vbt1} -75 154 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=vbt2 dir=in}
T {vbt2} -75 194 0 0 0.2 0.2 {}
L 4 0 -200 0 -180 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd dir=inout}
T {vdd} -10 -176 0 0 0.2 0.2 {}
L 4 0 240 0 260 {}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
T {vss} -10 222 0 0 0.2 0.2 {}
T {@symname} -50 40 0 0 0.3 0.3 {}
T {@name} 85 -205 0 0 0.25 0.25 {}
