v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ELTP transconductor, balanced outputs, 15 slices in four groups} -220 -1640 0 0 0.5 0.5 {}
T {Each group has its own two tail nodes, so a slice that is on runs at the unit current whatever the code.
Gates and drains of the input fingers are common to all groups. Mirrors, level shifts and the copy mirror are shared.} -220 -1590 0 0 0.25 0.25 {layer=4}
C {devices/iopin.sym} -220 -1500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -220 -500 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -220 -710 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -220 -670 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 2600 -910 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 2600 -1160 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -40 -540 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} 520 -540 0 0 {name=p8 lab=vbt0}
C {devices/ipin.sym} 1080 -540 0 0 {name=p9 lab=vbt1}
C {devices/ipin.sym} 1640 -540 0 0 {name=p10 lab=vbt2}

N -220 -1500 1320 -1500 {lab=vdd}
N -220 -500 2480 -500 {lab=vss}
N -220 -710 1680 -710 {lab=inp}
N -220 -670 2160 -670 {lab=inn}
N 60 -970 1740 -970 {lab=drain1}
N 180 -940 1860 -940 {lab=drain2}
N 420 -910 2600 -910 {lab=outp}
N 240 -880 1980 -880 {lab=mid}
C {devices/lab_wire.sym} 1700 -970 0 0 {name=l1 sig_type=std_logic lab=drain1}
C {devices/lab_wire.sym} 1820 -940 0 0 {name=l2 sig_type=std_logic lab=drain2}
C {devices/lab_wire.sym} 1960 -880 0 0 {name=l3 sig_type=std_logic lab=mid}

T {fixed group: 8 slices on vbn} 0 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 40 -800 0 0 {name=M1F[7:0]
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 -800 0 1 {name=M2F[7:0]
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 280 -800 0 0 {name=M3F[7:0]
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 440 -800 0 1 {name=M4F[7:0]
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8.sym} 100 -600 0 0 {name=M5F[7:0]
L=2
W=13.5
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
C {sky130_fd_pr/nfet3_01v8.sym} 340 -600 0 0 {name=M6F[7:0]
L=2
W=13.5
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
N 60 -770 60 -740 {lab=tail1f}
N 180 -770 180 -740 {lab=tail1f}
N 60 -740 180 -740 {lab=tail1f}
N 120 -740 120 -630 {lab=tail1f}
N 300 -770 300 -740 {lab=tail2f}
N 420 -770 420 -740 {lab=tail2f}
N 300 -740 420 -740 {lab=tail2f}
N 360 -740 360 -630 {lab=tail2f}
N 120 -570 120 -500 {lab=vss}
N 360 -570 360 -500 {lab=vss}
N 220 -800 260 -800 {lab=mid}
N 240 -800 240 -880 {lab=mid}
N 300 -830 300 -880 {lab=mid}
N 60 -830 60 -970 {lab=drain1}
N 180 -830 180 -940 {lab=drain2}
N 420 -830 420 -910 {lab=outp}
N 20 -800 0 -800 {lab=inp}
N 0 -800 0 -710 {lab=inp}
N 460 -800 480 -800 {lab=inn}
N 480 -800 480 -670 {lab=inn}
N 80 -600 40 -600 {lab=vbn}
N 40 -600 40 -540 {lab=vbn}
N 40 -540 300 -540 {lab=vbn}
N 300 -540 300 -600 {lab=vbn}
N 300 -600 320 -600 {lab=vbn}
N 40 -540 -40 -540 {lab=vbn}
C {devices/lab_wire.sym} 90 -740 0 0 {name=l4 sig_type=std_logic lab=tail1f}
C {devices/lab_wire.sym} 330 -740 0 0 {name=l5 sig_type=std_logic lab=tail2f}
T {M1 to M4: lvt 0.9/12 per finger at iref/22 (0.45 uA), about 3.6 uS
each with the real tails, so 11 slices give Gm 19.6 uS per side at tt
and codes 0 to 7 cover ff_cold to ss_hot. Vov 0.23 V at tt} 0 -1030 0 0 0.2 0.2 {layer=4}
T {M5, M6: the tail unit, nfet 13.5/2 at iref/11, the same device as
the bias diode. W/L 6.75 keeps Vdsat near 70 mV at ss_hot, so the
tails stay 50 mV out of triode at the signal peak} 40 -470 0 0 0.2 0.2 {layer=4}

T {trim bit 0: 1 slice on vbt0} 560 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 -800 0 0 {name=M1T0
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 760 -800 0 1 {name=M2T0
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 840 -800 0 0 {name=M3T0
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 -800 0 1 {name=M4T0
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8.sym} 660 -600 0 0 {name=M5T0
L=2
W=13.5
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
C {sky130_fd_pr/nfet3_01v8.sym} 900 -600 0 0 {name=M6T0
L=2
W=13.5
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
N 620 -770 620 -740 {lab=tail1t0}
N 740 -770 740 -740 {lab=tail1t0}
N 620 -740 740 -740 {lab=tail1t0}
N 680 -740 680 -630 {lab=tail1t0}
N 860 -770 860 -740 {lab=tail2t0}
N 980 -770 980 -740 {lab=tail2t0}
N 860 -740 980 -740 {lab=tail2t0}
N 920 -740 920 -630 {lab=tail2t0}
N 680 -570 680 -500 {lab=vss}
N 920 -570 920 -500 {lab=vss}
N 780 -800 820 -800 {lab=mid}
N 800 -800 800 -880 {lab=mid}
N 860 -830 860 -880 {lab=mid}
N 620 -830 620 -970 {lab=drain1}
N 740 -830 740 -940 {lab=drain2}
N 980 -830 980 -910 {lab=outp}
N 580 -800 560 -800 {lab=inp}
N 560 -800 560 -710 {lab=inp}
N 1020 -800 1040 -800 {lab=inn}
N 1040 -800 1040 -670 {lab=inn}
N 640 -600 600 -600 {lab=vbt0}
N 600 -600 600 -540 {lab=vbt0}
N 600 -540 860 -540 {lab=vbt0}
N 860 -540 860 -600 {lab=vbt0}
N 860 -600 880 -600 {lab=vbt0}
N 600 -540 520 -540 {lab=vbt0}
C {devices/lab_wire.sym} 650 -740 0 0 {name=l6 sig_type=std_logic lab=tail1t0}
C {devices/lab_wire.sym} 890 -740 0 0 {name=l7 sig_type=std_logic lab=tail2t0}

T {trim bit 1: 2 slices on vbt1} 1120 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1160 -800 0 0 {name=M1T1[1:0]
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1320 -800 0 1 {name=M2T1[1:0]
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1400 -800 0 0 {name=M3T1[1:0]
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1560 -800 0 1 {name=M4T1[1:0]
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8.sym} 1220 -600 0 0 {name=M5T1[1:0]
L=2
W=13.5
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
C {sky130_fd_pr/nfet3_01v8.sym} 1460 -600 0 0 {name=M6T1[1:0]
L=2
W=13.5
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
N 1180 -770 1180 -740 {lab=tail1t1}
N 1300 -770 1300 -740 {lab=tail1t1}
N 1180 -740 1300 -740 {lab=tail1t1}
N 1240 -740 1240 -630 {lab=tail1t1}
N 1420 -770 1420 -740 {lab=tail2t1}
N 1540 -770 1540 -740 {lab=tail2t1}
N 1420 -740 1540 -740 {lab=tail2t1}
N 1480 -740 1480 -630 {lab=tail2t1}
N 1240 -570 1240 -500 {lab=vss}
N 1480 -570 1480 -500 {lab=vss}
N 1340 -800 1380 -800 {lab=mid}
N 1360 -800 1360 -880 {lab=mid}
N 1420 -830 1420 -880 {lab=mid}
N 1180 -830 1180 -970 {lab=drain1}
N 1300 -830 1300 -940 {lab=drain2}
N 1540 -830 1540 -910 {lab=outp}
N 1140 -800 1120 -800 {lab=inp}
N 1120 -800 1120 -710 {lab=inp}
N 1580 -800 1600 -800 {lab=inn}
N 1600 -800 1600 -670 {lab=inn}
N 1200 -600 1160 -600 {lab=vbt1}
N 1160 -600 1160 -540 {lab=vbt1}
N 1160 -540 1420 -540 {lab=vbt1}
N 1420 -540 1420 -600 {lab=vbt1}
N 1420 -600 1440 -600 {lab=vbt1}
N 1160 -540 1080 -540 {lab=vbt1}
C {devices/lab_wire.sym} 1210 -740 0 0 {name=l8 sig_type=std_logic lab=tail1t1}
C {devices/lab_wire.sym} 1450 -740 0 0 {name=l9 sig_type=std_logic lab=tail2t1}

T {trim bit 2: 4 slices on vbt2} 1680 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1720 -800 0 0 {name=M1T2[3:0]
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1880 -800 0 1 {name=M2T2[3:0]
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1960 -800 0 0 {name=M3T2[3:0]
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2120 -800 0 1 {name=M4T2[3:0]
L=12
W=0.9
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
C {sky130_fd_pr/nfet3_01v8.sym} 1780 -600 0 0 {name=M5T2[3:0]
L=2
W=13.5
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
C {sky130_fd_pr/nfet3_01v8.sym} 2020 -600 0 0 {name=M6T2[3:0]
L=2
W=13.5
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
N 1740 -770 1740 -740 {lab=tail1t2}
N 1860 -770 1860 -740 {lab=tail1t2}
N 1740 -740 1860 -740 {lab=tail1t2}
N 1800 -740 1800 -630 {lab=tail1t2}
N 1980 -770 1980 -740 {lab=tail2t2}
N 2100 -770 2100 -740 {lab=tail2t2}
N 1980 -740 2100 -740 {lab=tail2t2}
N 2040 -740 2040 -630 {lab=tail2t2}
N 1800 -570 1800 -500 {lab=vss}
N 2040 -570 2040 -500 {lab=vss}
N 1900 -800 1940 -800 {lab=mid}
N 1920 -800 1920 -880 {lab=mid}
N 1980 -830 1980 -880 {lab=mid}
N 1740 -830 1740 -970 {lab=drain1}
N 1860 -830 1860 -940 {lab=drain2}
N 2100 -830 2100 -910 {lab=outp}
N 1700 -800 1680 -800 {lab=inp}
N 1680 -800 1680 -710 {lab=inp}
N 2140 -800 2160 -800 {lab=inn}
N 2160 -800 2160 -670 {lab=inn}
N 1760 -600 1720 -600 {lab=vbt2}
N 1720 -600 1720 -540 {lab=vbt2}
N 1720 -540 1980 -540 {lab=vbt2}
N 1980 -540 1980 -600 {lab=vbt2}
N 1980 -600 2000 -600 {lab=vbt2}
N 1720 -540 1640 -540 {lab=vbt2}
C {devices/lab_wire.sym} 1770 -740 0 0 {name=l10 sig_type=std_logic lab=tail1t2}
C {devices/lab_wire.sym} 2010 -740 0 0 {name=l11 sig_type=std_logic lab=tail2t2}

T {low-voltage PMOS mirrors} 100 -1560 0 0 0.3 0.3 {}
N 120 -1450 120 -1500 {lab=vdd}
N 320 -1450 320 -1500 {lab=vdd}
N 520 -1450 520 -1500 {lab=vdd}
N 720 -1450 720 -1500 {lab=vdd}
N 1120 -1450 1120 -1500 {lab=vdd}
N 1320 -1450 1320 -1500 {lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 100 -1420 0 0 {name=M13
L=5
W=12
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
C {sky130_fd_pr/pfet3_01v8.sym} 300 -1420 0 0 {name=M14
L=5
W=12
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
C {sky130_fd_pr/pfet3_01v8.sym} 500 -1420 0 0 {name=M15
L=5
W=12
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
C {sky130_fd_pr/pfet3_01v8.sym} 700 -1420 0 0 {name=M16
L=5
W=12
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
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -1420 0 0 {name=M17
L=5
W=12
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
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -1420 0 0 {name=M18
L=5
W=12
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
N 80 -1420 60 -1420 {lab=mirror1}
N 60 -1420 60 -1240 {lab=mirror1}
N 280 -1420 260 -1420 {lab=mirror1}
N 260 -1420 260 -1240 {lab=mirror1}
N 480 -1420 460 -1420 {lab=mirror1}
N 460 -1420 460 -1240 {lab=mirror1}
N 680 -1420 660 -1420 {lab=mirror1}
N 660 -1420 660 -1240 {lab=mirror1}
N -80 -1240 660 -1240 {lab=mirror1}
N 1080 -1420 1060 -1420 {lab=mirror2}
N 1060 -1420 1060 -1240 {lab=mirror2}
N 1280 -1420 1260 -1420 {lab=mirror2}
N 1260 -1420 1260 -1240 {lab=mirror2}
N 920 -1240 1260 -1240 {lab=mirror2}
N 120 -1390 120 -970 {lab=drain1}
N 320 -1390 320 -880 {lab=mid}
N 520 -1390 520 -910 {lab=outp}
N 720 -1390 720 -1080 {lab=copy}
N 1120 -1390 1120 -940 {lab=drain2}
N 1320 -1390 1320 -1160 {lab=outn}
N 720 -1080 2400 -1080 {lab=copy}
N 1320 -1160 2600 -1160 {lab=outn}
C {devices/lab_wire.sym} 400 -1240 0 0 {name=l12 sig_type=std_logic lab=mirror1}
C {devices/lab_wire.sym} 1200 -1240 0 0 {name=l13 sig_type=std_logic lab=mirror2}
C {devices/lab_wire.sym} 2000 -1080 0 0 {name=l14 sig_type=std_logic lab=copy}
T {M13 to M18: pfet 12/5, 60 um2 for matching. W/L 2.4 keeps the
mirror gate above 0.15 V at the code 7 peak at ss_cold, so the
follower's sink stays saturated, and no more gm than that
because the mirror is the second noise source after the inputs} 1380 -1480 0 0 0.2 0.2 {layer=4}

T {level shift of the M1 branch} -220 -1380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -60 -1300 0 1 {name=M21
L=1
W=2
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
C {sky130_fd_pr/nfet3_01v8.sym} -100 -1150 0 0 {name=M23[5:0]
L=2
W=13.5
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
N -80 -1330 -80 -1500 {lab=vdd}
N -40 -1300 120 -1300 {lab=drain1}
N -80 -1270 -80 -1180 {lab=mirror1}
N -120 -1150 -160 -1150 {lab=vbn}
N -80 -1120 -80 -1090 {lab=vss}
C {devices/lab_pin.sym} -160 -1150 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -80 -1090 0 0 {name=l16 sig_type=std_logic lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1340 0 0 {name=C1 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -1270 0 0 {name=R1
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 120 -1370 200 -1370 {lab=drain1}
N 200 -1310 200 -1300 {lab=damp1}
C {devices/lab_wire.sym} 200 -1310 0 0 {name=l36 sig_type=std_logic lab=damp1}
N 180 -1270 160 -1270 {lab=vss}
C {devices/lab_pin.sym} 160 -1270 0 0 {name=l34 sig_type=std_logic lab=vss}

T {level shift of the M2 branch} 780 -1380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 940 -1300 0 1 {name=M22
L=1
W=2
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
C {sky130_fd_pr/nfet3_01v8.sym} 900 -1150 0 0 {name=M24[5:0]
L=2
W=13.5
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
N 920 -1330 920 -1500 {lab=vdd}
N 960 -1300 1120 -1300 {lab=drain2}
N 920 -1270 920 -1180 {lab=mirror2}
N 880 -1150 840 -1150 {lab=vbn}
N 920 -1120 920 -1090 {lab=vss}
C {devices/lab_pin.sym} 840 -1150 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 920 -1090 0 0 {name=l18 sig_type=std_logic lab=vss}
T {M21, M22: lvt 2/1 followers hold each mirror gate about 0.6 V
below its drain, so M1 and M2 keep their drains near 1.1 V.
M23, M24: six tail units on vbn each, 5.4 uA at every code.
With one unit the follower's pole sat near 3 MHz, under the loop's
crossing once the drains carried their extracted load. The sink also
slews the damping MIM at wake-up: three units left node 2 settling
in 3.0 us at ss_cold, six units in 1.6 us} 340 -1215 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 -1340 0 0 {name=C2 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 -1270 0 0 {name=R2
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
N 1120 -1370 1180 -1370 {lab=drain2}
N 1180 -1310 1180 -1300 {lab=damp2}
C {devices/lab_wire.sym} 1180 -1310 0 0 {name=l37 sig_type=std_logic lab=damp2}
N 1160 -1270 1140 -1270 {lab=vss}
C {devices/lab_pin.sym} 1140 -1270 0 0 {name=l35 sig_type=std_logic lab=vss}
T {C1, C2 60 x 60 (about 7 pF) in series with R1, R2 (res_high_po
0.35 x 12, about 12 kOhm) carry each mirror drain onto its gate past the
follower above 2 MHz, so the drain's 0.3 pF of wiring sees one dominant
pole. Without them the follower loops ring and break into a relaxation
oscillation. A 50 x 50 MIM left 1.0 dB of Gm peaking at ff_hot, and a
resistor of 8 or 20 um instead of 12 um raised the worst corner by 0.1 dB} 1380 -1300 0 0 0.2 0.2 {layer=4}

T {copy of the M1 branch into outn} 2200 -1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2340 -1020 0 1 {name=M19
L=8
W=2.5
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
C {sky130_fd_pr/nfet3_01v8.sym} 2460 -1020 0 0 {name=M20
L=8
W=2.5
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
N 2360 -1020 2440 -1020 {lab=copy}
N 2400 -1080 2400 -1020 {lab=copy}
N 2320 -1080 2320 -1050 {lab=copy}
N 2480 -1050 2480 -1160 {lab=outn}
N 2320 -990 2320 -500 {lab=vss}
N 2480 -990 2480 -500 {lab=vss}
T {M19, M20: nfet 2.5/8, W/L 0.31 for about 0.3 V of
overdrive at tt (less gm and noise current than the first
cut's 4/8) with room for M16 at the code 7 peak at ss_hot.
Short, so the copy pole stays above 10 MHz and outn keeps
its excess phase under 2 deg at ss_hot} 2200 -1300 0 0 0.2 0.2 {layer=4}

T {wire loads from gm_cell's extraction} 0 -400 0 0 0.3 0.3 {}
T {Each load is the net's total extracted capacitance in the drawn gm_cell, coupling
included, so the mirror and midpoint loops see what the layout puts there. The
drain and damping nets leave out the 0.31 pF between the two plates of their
own MIM, which lies across the 7 pF MIM and not from either plate to ground} 0 -460 0 0 0.2 0.2 {layer=4}
C {devices/capa.sym} 0 -300 0 0 {name=C3 m=1 value=191.4f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 120 -300 0 0 {name=C4 m=1 value=221.4f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 240 -300 0 0 {name=C5 m=1 value=77.8f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 360 -300 0 0 {name=C6 m=1 value=85.1f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 480 -300 0 0 {name=C7 m=1 value=107.1f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 600 -300 0 0 {name=C8 m=1 value=118.4f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 720 -300 0 0 {name=C9 m=1 value=130.9f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 840 -300 0 0 {name=C10 m=1 value=140.5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 960 -300 0 0 {name=C11 m=1 value=353.9f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 1080 -300 0 0 {name=C12 m=1 value=111.4f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 1200 -300 0 0 {name=C13 m=1 value=111.7f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 1320 -300 0 0 {name=C14 m=1 value=152.8f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 1440 -300 0 0 {name=C15 m=1 value=141.7f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 1560 -300 0 0 {name=C16 m=1 value=44.9f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 1680 -300 0 0 {name=C17 m=1 value=110.9f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 1800 -300 0 0 {name=C18 m=1 value=109.8f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l19 sig_type=std_logic lab=tail1f}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l20 sig_type=std_logic lab=tail2f}
C {devices/lab_pin.sym} 240 -330 0 1 {name=l21 sig_type=std_logic lab=tail1t0}
C {devices/lab_pin.sym} 360 -330 0 1 {name=l22 sig_type=std_logic lab=tail2t0}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l23 sig_type=std_logic lab=tail1t1}
C {devices/lab_pin.sym} 600 -330 0 1 {name=l24 sig_type=std_logic lab=tail2t1}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l25 sig_type=std_logic lab=tail1t2}
C {devices/lab_pin.sym} 840 -330 0 1 {name=l26 sig_type=std_logic lab=tail2t2}
C {devices/lab_pin.sym} 960 -330 0 1 {name=l27 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1080 -330 0 1 {name=l28 sig_type=std_logic lab=drain1}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l29 sig_type=std_logic lab=drain2}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l30 sig_type=std_logic lab=mirror1}
C {devices/lab_pin.sym} 1440 -330 0 1 {name=l31 sig_type=std_logic lab=mirror2}
C {devices/lab_pin.sym} 1560 -330 0 1 {name=l32 sig_type=std_logic lab=copy}
C {devices/lab_pin.sym} 1680 -330 0 1 {name=l38 sig_type=std_logic lab=damp1}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l39 sig_type=std_logic lab=damp2}
N 0 -270 0 -240 {lab=vss}
N 120 -270 120 -240 {lab=vss}
N 240 -270 240 -240 {lab=vss}
N 360 -270 360 -240 {lab=vss}
N 480 -270 480 -240 {lab=vss}
N 600 -270 600 -240 {lab=vss}
N 720 -270 720 -240 {lab=vss}
N 840 -270 840 -240 {lab=vss}
N 960 -270 960 -240 {lab=vss}
N 1080 -270 1080 -240 {lab=vss}
N 1200 -270 1200 -240 {lab=vss}
N 1320 -270 1320 -240 {lab=vss}
N 1440 -270 1440 -240 {lab=vss}
N 1560 -270 1560 -240 {lab=vss}
N 1680 -270 1680 -240 {lab=vss}
N 1800 -270 1800 -240 {lab=vss}
N -80 -240 1800 -240 {lab=vss}
C {devices/lab_pin.sym} -80 -240 0 0 {name=l33 sig_type=std_logic lab=vss}
