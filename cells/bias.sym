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
B 4 -80 -120 80 120 {}
L 4 -80 -80 -100 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=iref dir=in}
T {iref} -75 -86 0 0 0.2 0.2 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=trim0 dir=in}
T {trim0} -75 -46 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim1 dir=in}
T {trim1} -75 -6 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=trim2 dir=in}
T {trim2} -75 34 0 0 0.2 0.2 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=bias_en dir=in}
T {bias_en} -75 74 0 0 0.2 0.2 {}
L 4 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vbn dir=out}
T {vbn} 75 -86 0 1 0.2 0.2 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbt0 dir=out}
T {vbt0} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbt1 dir=out}
T {vbt1} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=vbt2 dir=out}
T {vbt2} 75 34 0 1 0.2 0.2 {}
L 4 -20 -120 -20 -140 {}
B 5 -22.5 -142.5 -17.5 -137.5 {name=vdd dir=inout}
T {vdd} -30 -116 0 0 0.2 0.2 {}
L 4 -20 120 -20 140 {}
B 5 -22.5 137.5 -17.5 142.5 {name=vss dir=inout}
T {vss} -30 102 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 85 -145 0 0 0.25 0.25 {}
