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
B 4 -80 -140 80 160 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inp dir=in}
T {inp} -75 -106 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=in}
T {inn} -75 -66 0 0 0.2 0.2 {}
L 4 80 -100 100 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=outp dir=out}
T {outp} 75 -106 0 1 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=outn dir=out}
T {outn} 75 -66 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbn dir=in}
T {vbn} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbt0 dir=in}
T {vbt0} -75 54 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbt1 dir=in}
T {vbt1} -75 94 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vbt2 dir=in}
T {vbt2} -75 134 0 0 0.2 0.2 {}
L 4 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
T {vdd} -10 -136 0 0 0.2 0.2 {}
L 4 0 160 0 180 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {vss} -10 142 0 0 0.2 0.2 {}
T {@symname} -40 20 0 0 0.3 0.3 {}
T {@name} 85 -165 0 0 0.25 0.25 {}
