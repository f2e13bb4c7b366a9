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
B 4 -80 -100 80 100 {}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=inout}
T {inp} -75 -66 0 0 0.2 0.2 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=inout}
T {inn} -75 -26 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=x1p dir=inout}
T {x1p} 75 -66 0 1 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=x1n dir=inout}
T {x1n} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=x2p dir=inout}
T {x2p} 75 14 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=x2n dir=inout}
T {x2n} 75 54 0 1 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pre dir=in}
T {pre} -75 14 0 0 0.2 0.2 {}
L 4 -20 -100 -20 -120 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdd dir=inout}
T {vdd} -30 -96 0 0 0.2 0.2 {}
L 4 -20 100 -20 120 {}
B 5 -22.5 117.5 -17.5 122.5 {name=vss dir=inout}
T {vss} -30 82 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 85 -125 0 0 0.25 0.25 {}
