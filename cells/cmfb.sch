v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Common-mode feedback: differential-difference pairs compare (xp+xn)/2 with (refp+refn)/2} -100 -1240 0 0 0.4 0.4 {}
T {An eighth of each pair sum is returned to xp and xn, as sources from refsum and as sinks from xsum.
Each pair's tail is 8 + code tail units on the ELTP's four bias lines, so the correction range stays
at half the ELTP branch current per side at every code. The sense gates go straight to xp and xn.} -100 -1200 0 0 0.25 0.25 {layer=4}
C {devices/iopin.sym} -100 -1100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 -160 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 1240 -720 0 0 {name=p3 lab=xp}
C {devices/iopin.sym} 1240 -760 0 0 {name=p4 lab=xn}
C {devices/ipin.sym} -100 -560 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -100 -590 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} -100 -290 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -100 -260 0 0 {name=p8 lab=vbt0}
C {devices/ipin.sym} -100 -230 0 0 {name=p9 lab=vbt1}
C {devices/ipin.sym} -100 -200 0 0 {name=p10 lab=vbt2}

N -100 -1100 900 -1100 {lab=vdd}
N -100 -160 1200 -160 {lab=vss}
N 40 -720 1240 -720 {lab=xp}
N 460 -760 1240 -760 {lab=xn}
N -100 -560 300 -560 {lab=refp}
N -100 -590 700 -590 {lab=refn}
N 120 -620 580 -620 {lab=xsum}
N 200 -660 640 -660 {lab=refsum}
C {devices/lab_wire.sym} 400 -620 0 0 {name=l1 sig_type=std_logic lab=xsum}
C {devices/lab_wire.sym} 400 -660 0 0 {name=l2 sig_type=std_logic lab=refsum}

T {difference pairs} 60 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 100 -500 0 0 {name=M1
L=2
W=12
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 260 -500 0 1 {name=M2
L=2
W=12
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 500 -500 0 0 {name=M3
L=2
W=12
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 660 -500 0 1 {name=M4
L=2
W=12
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
N 120 -470 120 -440 {lab=tailp}
N 240 -470 240 -440 {lab=tailp}
N 120 -440 240 -440 {lab=tailp}
N 180 -440 180 -400 {lab=tailp}
N 520 -470 520 -440 {lab=tailn}
N 640 -470 640 -440 {lab=tailn}
N 520 -440 640 -440 {lab=tailn}
N 580 -440 580 -400 {lab=tailn}
N 120 -530 120 -620 {lab=xsum}
N 520 -530 520 -620 {lab=xsum}
N 240 -530 240 -660 {lab=refsum}
N 640 -530 640 -660 {lab=refsum}
N 80 -500 40 -500 {lab=xp}
N 40 -500 40 -720 {lab=xp}
N 480 -500 460 -500 {lab=xn}
N 460 -500 460 -760 {lab=xn}
N 280 -500 300 -500 {lab=refp}
N 300 -500 300 -560 {lab=refp}
N 680 -500 700 -500 {lab=refn}
N 700 -500 700 -590 {lab=refn}
T {M1 to M4: lvt 12/2, about 0.1 V overdrive at 11 slices,
so the tails keep over 0.2 V of margin and the pairs stay
linear over the 75 mV that each side swings against its reference} 720 -480 0 0 0.2 0.2 {layer=4}

T {tails, one tail unit per slice} 60 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 60 -340 0 0 {name=M5F[7:0]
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
C {sky130_fd_pr/nfet3_01v8.sym} 160 -340 0 0 {name=M5T0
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
C {sky130_fd_pr/nfet3_01v8.sym} 260 -340 0 0 {name=M5T1[1:0]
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
C {sky130_fd_pr/nfet3_01v8.sym} 360 -340 0 0 {name=M5T2[3:0]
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
C {sky130_fd_pr/nfet3_01v8.sym} 460 -340 0 0 {name=M6F[7:0]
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
C {sky130_fd_pr/nfet3_01v8.sym} 560 -340 0 0 {name=M6T0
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
C {sky130_fd_pr/nfet3_01v8.sym} 660 -340 0 0 {name=M6T1[1:0]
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
C {sky130_fd_pr/nfet3_01v8.sym} 760 -340 0 0 {name=M6T2[3:0]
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
N 80 -400 380 -400 {lab=tailp}
N 480 -400 780 -400 {lab=tailn}
C {devices/lab_wire.sym} 330 -400 0 0 {name=l3 sig_type=std_logic lab=tailp}
C {devices/lab_wire.sym} 730 -400 0 0 {name=l4 sig_type=std_logic lab=tailn}
N 80 -370 80 -400 {lab=tailp}
N 180 -370 180 -400 {lab=tailp}
N 280 -370 280 -400 {lab=tailp}
N 380 -370 380 -400 {lab=tailp}
N 480 -370 480 -400 {lab=tailn}
N 580 -370 580 -400 {lab=tailn}
N 680 -370 680 -400 {lab=tailn}
N 780 -370 780 -400 {lab=tailn}
N 80 -310 80 -160 {lab=vss}
N 180 -310 180 -160 {lab=vss}
N 280 -310 280 -160 {lab=vss}
N 380 -310 380 -160 {lab=vss}
N 480 -310 480 -160 {lab=vss}
N 580 -310 580 -160 {lab=vss}
N 680 -310 680 -160 {lab=vss}
N 780 -310 780 -160 {lab=vss}
N -100 -290 440 -290 {lab=vbn}
N -100 -260 540 -260 {lab=vbt0}
N -100 -230 640 -230 {lab=vbt1}
N -100 -200 740 -200 {lab=vbt2}
N 40 -340 40 -290 {lab=vbn}
N 140 -340 140 -260 {lab=vbt0}
N 240 -340 240 -230 {lab=vbt1}
N 340 -340 340 -200 {lab=vbt2}
N 440 -340 440 -290 {lab=vbn}
N 540 -340 540 -260 {lab=vbt0}
N 640 -340 640 -230 {lab=vbt1}
N 740 -340 740 -200 {lab=vbt2}
T {M5, M6: the ELTP's tail unit (13.5/2), 8 + code per pair in the same groups,
so each CMFB pair carries what an ELTP pair carries and each output can be
corrected by half the ELTP branch current. Same W/L as the unit, so the
current ratio to the bias diode holds at every corner} 820 -340 0 0 0.2 0.2 {layer=4}

T {PMOS mirrors, eight units against one} 180 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -1000 0 0 {name=M7[7:0]
L=4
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
C {sky130_fd_pr/pfet3_01v8.sym} 340 -1000 0 0 {name=M11
L=4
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
C {sky130_fd_pr/pfet3_01v8.sym} 440 -1000 0 0 {name=M12
L=4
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
C {sky130_fd_pr/pfet3_01v8.sym} 560 -1000 0 0 {name=M13[7:0]
L=4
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
C {sky130_fd_pr/pfet3_01v8.sym} 700 -1000 0 0 {name=M17
L=4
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
N 200 -1030 200 -1100 {lab=vdd}
N 360 -1030 360 -1100 {lab=vdd}
N 460 -1030 460 -1100 {lab=vdd}
N 580 -1030 580 -1100 {lab=vdd}
N 720 -1030 720 -1100 {lab=vdd}
N 160 -1000 140 -1000 {lab=refgate}
N 140 -1000 140 -870 {lab=refgate}
N 320 -1000 300 -1000 {lab=refgate}
N 300 -1000 300 -870 {lab=refgate}
N 420 -1000 400 -1000 {lab=refgate}
N 400 -1000 400 -870 {lab=refgate}
N -80 -870 400 -870 {lab=refgate}
N 540 -1000 520 -1000 {lab=xgate}
N 520 -1000 520 -870 {lab=xgate}
N 680 -1000 660 -1000 {lab=xgate}
N 660 -1000 660 -870 {lab=xgate}
N 520 -870 900 -870 {lab=xgate}
C {devices/lab_wire.sym} 250 -870 0 0 {name=l5 sig_type=std_logic lab=refgate}
C {devices/lab_wire.sym} 620 -870 0 0 {name=l6 sig_type=std_logic lab=xgate}
N 200 -970 200 -660 {lab=refsum}
N 360 -970 360 -720 {lab=xp}
N 460 -970 460 -760 {lab=xn}
N 580 -970 580 -620 {lab=xsum}
N 720 -970 720 -560 {lab=sink}
T {M7, M11 to M13, M17: pfet unit 4/4, 1.7 uA per unit at 15 slices,
below the ELTP mirror's density, so refgate and xgate stay well
above 0.15 V and the sources at xp and xn keep 0.4 V of
Vsd - Vsdsat at the output peak at ss_hot} 940 -1060 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} -60 -930 0 1 {name=M21
L=4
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -900 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -100 -770 0 0 {name=M23
L=2
W=6.75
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
N -80 -960 -80 -1100 {lab=vdd}
N -40 -930 200 -930 {lab=refsum}
N -80 -900 -80 -800 {lab=refgate}
N -120 -770 -160 -770 {lab=vbn}
N -80 -740 -80 -710 {lab=vss}
C {devices/lab_pin.sym} -160 -770 0 0 {name=l7 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -80 -710 0 0 {name=l8 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 880 -930 0 0 {name=M22
L=4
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -900 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -770 0 0 {name=M24
L=2
W=6.75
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
N 900 -960 900 -1100 {lab=vdd}
N 860 -930 580 -930 {lab=xsum}
N 900 -900 900 -800 {lab=xgate}
N 860 -770 840 -770 {lab=vbn}
N 900 -740 900 -710 {lab=vss}
C {devices/lab_pin.sym} 840 -770 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 900 -710 0 0 {name=l10 sig_type=std_logic lab=vss}
T {M21, M22: lvt 2/4 followers, each mirror gate about 0.6 V below its drain.
M23, M24: half tail units (6.75/2) on vbn, about 0.45 uA at every code.
C1 16 x 16, C2 15 x 15: about half the gate capacitance of each mirror,
to damp the follower loops. The CM loop keeps over 84 deg of phase margin} 940 -880 0 0 0.2 0.2 {layer=4}

T {x-side current as sinks at xp and xn} 880 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 900 -500 0 0 {name=M18
L=4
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 -500 0 0 {name=M19
L=4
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 -500 0 0 {name=M20
L=4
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
model=nfet_01v8
spiceprefix=X
}
N 720 -560 920 -560 {lab=sink}
N 920 -560 920 -530 {lab=sink}
N 860 -560 860 -500 {lab=sink}
N 880 -500 860 -500 {lab=sink}
N 860 -500 860 -440 {lab=sink}
N 1020 -500 1000 -500 {lab=sink}
N 1000 -500 1000 -440 {lab=sink}
N 1160 -500 1140 -500 {lab=sink}
N 1140 -500 1140 -440 {lab=sink}
N 860 -440 1140 -440 {lab=sink}
C {devices/lab_wire.sym} 800 -560 0 0 {name=l11 sig_type=std_logic lab=sink}
N 1060 -530 1060 -720 {lab=xp}
N 1200 -530 1200 -760 {lab=xn}
N 920 -470 920 -160 {lab=vss}
N 1060 -470 1060 -160 {lab=vss}
N 1200 -470 1200 -160 {lab=vss}
T {M18 to M20: nfet 2/4, short for the CM loop phase,
about 0.25 V overdrive at 1.7 uA} 1240 -480 0 0 0.2 0.2 {layer=4}

T {estimated wire loads} 0 -110 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 -30 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 120 -30 0 0 {name=C4 m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 240 -30 0 0 {name=C5 m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 360 -30 0 0 {name=C6 m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 480 -30 0 0 {name=C7 m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 600 -30 0 0 {name=C8 m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/capa.sym} 720 -30 0 0 {name=C9 m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l12 sig_type=std_logic lab=refgate}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l13 sig_type=std_logic lab=xgate}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l14 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 360 -60 0 1 {name=l15 sig_type=std_logic lab=xsum}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l16 sig_type=std_logic lab=refsum}
C {devices/lab_pin.sym} 600 -60 0 1 {name=l17 sig_type=std_logic lab=tailp}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l18 sig_type=std_logic lab=tailn}
N 0 0 0 30 {lab=vss}
N 120 0 120 30 {lab=vss}
N 240 0 240 30 {lab=vss}
N 360 0 360 30 {lab=vss}
N 480 0 480 30 {lab=vss}
N 600 0 600 30 {lab=vss}
N 720 0 720 30 {lab=vss}
N -80 30 720 30 {lab=vss}
C {devices/lab_pin.sym} -80 30 0 0 {name=l19 sig_type=std_logic lab=vss}
