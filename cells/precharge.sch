v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Precharge: integrator nodes to the input common mode while pre is high} -320 -160 0 0 0.5 0.5 {}
T {pre inverter} -320 60 0 0 0.3 0.3 {}
T {divider} 100 -100 0 0 0.3 0.3 {}
T {node switches} 780 -100 0 0 0.3 0.3 {}
T {estimated wire loads} 1840 120 0 0 0.3 0.3 {}
T {The lvt n-switch carries the mid-rail case at ss_cold, where the p-switch is off, and the p-switch
takes a node that starts near vdd, where the n-switch is off. Off, every gate is 0.9 V beyond its
channel, so the nodes see junction leakage only.} -320 540 0 0 0.25 0.25 {}
N -140 120 -140 150 {}
N -140 210 -140 235 {}
N -140 235 -140 260 {}
N -140 320 -140 350 {}
N -180 180 -200 180 {}
N -200 180 -200 290 {}
N -200 290 -180 290 {}
N -200 290 -200 380 {}
N -140 235 -60 235 {}
N -60 235 -60 330 {}
N -300 380 -200 380 {}
N -200 380 80 380 {}
N 80 380 460 380 {}
N 460 380 760 380 {}
N 760 380 1060 380 {}
N 1060 380 1360 380 {}
N 1360 380 1660 380 {}
N -60 330 220 330 {}
N 220 330 600 330 {}
N 600 330 900 330 {}
N 900 330 1200 330 {}
N 1200 330 1500 330 {}
N 1500 330 1800 330 {}
N 1800 330 1880 330 {}
N 190 270 570 270 {}
N 570 270 870 270 {}
N 870 270 1170 270 {}
N 1170 270 1470 270 {}
N 1470 270 1770 270 {}
N 1770 270 1920 270 {}
N 190 0 190 70 {}
N 190 130 190 170 {}
N 170 100 150 100 {}
N 20 170 120 170 {}
N 120 170 190 170 {}
N 190 170 260 170 {}
N 120 230 190 230 {}
N 190 230 260 230 {}
N 190 230 190 270 {}
N 80 200 80 380 {}
N 220 200 220 330 {}
N 570 0 570 70 {}
N 570 130 570 170 {}
N 550 100 530 100 {}
N 400 170 500 170 {}
N 500 170 570 170 {}
N 570 170 640 170 {}
N 500 230 570 230 {}
N 570 230 640 230 {}
N 570 230 570 270 {}
N 460 200 460 380 {}
N 600 200 600 330 {}
N 800 170 870 170 {}
N 870 170 940 170 {}
N 870 0 870 170 {}
N 800 230 870 230 {}
N 870 230 940 230 {}
N 870 230 870 270 {}
N 760 200 760 380 {}
N 900 200 900 330 {}
N 1100 170 1170 170 {}
N 1170 170 1240 170 {}
N 1170 0 1170 170 {}
N 1100 230 1170 230 {}
N 1170 230 1240 230 {}
N 1170 230 1170 270 {}
N 1060 200 1060 380 {}
N 1200 200 1200 330 {}
N 1400 170 1470 170 {}
N 1470 170 1540 170 {}
N 1470 0 1470 170 {}
N 1400 230 1470 230 {}
N 1470 230 1540 230 {}
N 1470 230 1470 270 {}
N 1360 200 1360 380 {}
N 1500 200 1500 330 {}
N 1700 170 1770 170 {}
N 1770 170 1840 170 {}
N 1770 0 1770 170 {}
N 1700 230 1770 230 {}
N 1770 230 1840 230 {}
N 1770 230 1770 270 {}
N 1660 200 1660 380 {}
N 1800 200 1800 330 {}
C {devices/ipin.sym} -300 380 0 0 {name=p7 lab=pre}
C {devices/iopin.sym} -140 120 3 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -140 350 1 0 {name=p9 lab=vss}
C {devices/iopin.sym} 190 0 3 0 {name=p1 lab=inp}
C {devices/iopin.sym} 570 0 3 0 {name=p2 lab=inn}
C {devices/iopin.sym} 870 0 3 0 {name=p3 lab=x1p}
C {devices/iopin.sym} 1170 0 3 0 {name=p4 lab=x1n}
C {devices/iopin.sym} 1470 0 3 0 {name=p5 lab=x2p}
C {devices/iopin.sym} 1770 0 3 0 {name=p6 lab=x2n}
C {devices/lab_wire.sym} -60 330 0 0 {name=l1 sig_type=std_logic lab=pre_b}
C {devices/lab_wire.sym} 1920 270 0 0 {name=l2 sig_type=std_logic lab=cm}
C {devices/lab_wire.sym} 20 170 0 1 {name=l3 sig_type=std_logic lab=div_p}
C {devices/lab_wire.sym} 400 170 0 1 {name=l4 sig_type=std_logic lab=div_n}
C {sky130_fd_pr/pfet3_01v8.sym} -160 180 0 0 {name=M1
L=0.5
W=1
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} -160 290 0 0 {name=M2
L=0.5
W=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {drives 24 um of p-switch
gate in about 1 ns} -320 410 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 190 100 0 0 {name=R1
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 100 0 0 {name=l5 sig_type=std_logic lab=vss}
T {11 kOhm, CM time
constant about 60 ns} 210 10 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 570 100 0 0 {name=R2
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 530 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 100 200 0 0 {name=M3
L=0.15
W=4
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 240 200 0 0 {name=M4
L=0.15
W=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {switches sit next to cm, so both
halves see the same on-resistance} 60 410 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 480 200 0 0 {name=M5
L=0.15
W=4
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 620 200 0 0 {name=M6
L=0.15
W=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 780 200 0 0 {name=M7
L=0.15
W=8
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 920 200 0 0 {name=M8
L=0.15
W=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {n: 1.9 kOhm at ss_cold and 0.9 V,
short L for low charge
p: pulls a node from vdd
through the n-switch dead zone} 740 410 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1080 200 0 0 {name=M9
L=0.15
W=8
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 1220 200 0 0 {name=M10
L=0.15
W=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1380 200 0 0 {name=M11
L=0.15
W=8
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 1520 200 0 0 {name=M12
L=0.15
W=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1680 200 0 0 {name=M13
L=0.15
W=8
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet3_01v8.sym} 1820 200 0 0 {name=M14
L=0.15
W=4
body=vdd
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/capa.sym} 1920 300 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1880 360 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1880 390 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/capa.sym} 20 200 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 20 230 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 200 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 230 0 0 {name=l10 sig_type=std_logic lab=vss}
