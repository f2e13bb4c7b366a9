v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bias: reference mirror, trim line switches, power-down and start-up boost} -1300 -700 0 0 0.5 0.5 {}
T {enable} -1200 -560 0 0 0.3 0.3 {}
T {reference and cut-off} -760 -560 0 0 0.3 0.3 {}
T {start-up boost} -260 -560 0 0 0.3 0.3 {}
N -1300 -500 1980 -500 {}
N -1300 500 2100 500 {}
N -1300 -400 1800 -400 {}
N -1080 -500 -1080 -330 {}
N -1080 -270 -1080 -240 {}
N -1080 -240 -1080 -210 {}
N -1080 -150 -1080 500 {}
N -1120 -300 -1140 -300 {}
N -1140 -300 -1140 -240 {}
N -1140 -240 -1140 -180 {}
N -1140 -180 -1120 -180 {}
N -1200 -240 -1140 -240 {}
N -1200 -400 -1200 -240 {}
N -1080 -240 -960 -240 {}
N -1000 -240 -1000 -440 {}
N -1000 -440 -200 -440 {}
N -460 -360 -460 -345 {}
N -460 -345 -460 -330 {}
N -460 -345 -700 -345 {}
N -700 -345 -700 -110 {}
N -700 -110 -680 -110 {}
N -480 -300 -520 -300 {}
N -460 -270 -460 -170 {}
N -460 -170 -640 -170 {}
N -640 -170 -640 -140 {}
N -640 -80 -640 -30 {}
N -680 0 -720 0 {}
N -640 30 -640 50 {}
N -640 50 -640 70 {}
N -640 130 -640 500 {}
N -600 100 -560 100 {}
N -560 100 -560 160 {}
N -460 -170 -460 -100 {}
N -460 -100 -460 -60 {}
N -460 -60 -460 -30 {}
N -460 -60 -360 -60 {}
N -360 -60 -300 -60 {}
N -300 -60 -300 -30 {}
N -360 -60 -360 0 {}
N -360 0 -340 0 {}
N -480 0 -500 0 {}
N -460 30 -460 60 {}
N -460 60 -380 60 {}
N -380 60 -300 60 {}
N -300 30 -300 60 {}
N -380 60 -380 70 {}
N -420 100 -460 100 {}
N -380 130 -380 160 {}
N -560 160 2180 160 {}
N -460 -100 -220 -100 {}
N -220 -100 -220 60 {}
N -220 60 -180 60 {}
N -140 90 -140 160 {}
N -140 -230 -140 -500 {}
N -180 -200 -200 -200 {}
N -200 -200 -200 -440 {}
N -140 -170 -140 -70 {}
N -140 -70 -140 30 {}
N 0 160 0 200 {}
N 0 260 0 500 {}
N -40 230 -80 230 {}
C {devices/iopin.sym} -1300 -500 2 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -1300 500 2 0 {name=p11 lab=vss}
C {devices/ipin.sym} -1300 -400 0 0 {name=p5 lab=bias_en}
C {devices/ipin.sym} -460 -360 1 0 {name=p1 lab=iref}
C {devices/opin.sym} 2180 160 0 0 {name=p6 lab=vbn}
C {devices/lab_wire.sym} -960 -240 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {devices/lab_wire.sym} -340 -100 0 0 {name=l2 sig_type=std_logic lab=ref}
C {devices/lab_wire.sym} -140 -70 3 0 {name=l3 sig_type=std_logic lab=boost}
C {devices/lab_pin.sym} -500 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 230 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {devices/capa.sym} -960 -210 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -960 -180 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/capa.sym} -260 -70 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -260 -40 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/capa.sym} 60 190 0 0 {name=C3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 60 220 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -640 -30 3 0 {name=l20 sig_type=std_logic lab=replica}
C {devices/lab_wire.sym} -640 50 3 0 {name=l21 sig_type=std_logic lab=foot}
C {devices/lab_wire.sym} -380 60 0 0 {name=l22 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} -720 0 0 0 {name=l23 sig_type=std_logic lab=bias_en}
C {devices/lab_pin.sym} -460 100 0 0 {name=l24 sig_type=std_logic lab=bias_en}
C {sky130_fd_pr/res_high_po.sym} -460 -300 0 0 {name=R2
W=0.35
L=32
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} -460 0 0 0 {name=R1
W=0.35
L=188
model=res_high_po
spiceprefix=X
mult=1}
T {long channels keep
the ff_hot leakage low} -1260 -120 0 0 0.2 0.2 {layer=4}
T {30 kOhm: 0.3 V at iref, so M9
holds foot near the tails' 0.2 V} -370 -340 0 0 0.2 0.2 {layer=4}
T {cascode: with R2 it holds foot
at 0.16 to 0.22 V over the corners} -900 -150 0 0 0.2 0.2 {layer=4}
T {cut-off at the foot of the stack,
0.4 V of triode margin at 10 uA} -900 20 0 0 0.2 0.2 {layer=4}
T {eleven tail units, so each
tail unit carries iref/11} -920 150 0 0 0.2 0.2 {layer=4}
T {R1 and the lvt diode M10 carry the
lines' charging current; near the end
R1 takes it alone, which damps the loop} -560 210 0 0 0.2 0.2 {layer=4}
T {M4 opens the sense path in
power-down, when ref is at vdd} -560 300 0 0 0.2 0.2 {layer=4}
T {lvt, 20 times the
current in M10} -110 110 0 0 0.2 0.2 {layer=4}
T {header: no path from
vdd in power-down} -120 -300 0 0 0.2 0.2 {layer=4}
T {pulls vbn to vss
in power-down} -110 300 0 0 0.2 0.2 {layer=4}
T {pass: at most 2.1 kOhm at the corners
pull-down: holds the line at vss} 880 340 0 0 0.2 0.2 {layer=4}
T {logic: long channels
for ff_hot leakage} 440 -50 0 0 0.2 0.2 {layer=4}
T {At start-up ref sits at vdd, and M6 charges the lines with 20 times the current in M10
until vbn is a few percent short of its final value. The diode then finishes alone.
Every line settles within 1% in 0.34 to 0.56 us over the five corners with 35 pF of tail gate.} -1300 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} -1100 -300 0 0 {name=M1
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
C {sky130_fd_pr/nfet3_01v8.sym} -1100 -180 0 0 {name=M2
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
C {sky130_fd_pr/nfet3_01v8.sym} -660 0 0 0 {name=M3
L=0.5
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} -400 100 0 0 {name=M4
L=0.5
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
C {sky130_fd_pr/nfet3_01v8.sym} -620 100 0 1 {name=M5[10:0]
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -160 60 0 0 {name=M6
L=1
W=10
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
C {sky130_fd_pr/pfet3_01v8.sym} -160 -200 0 0 {name=M7
L=0.5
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
C {sky130_fd_pr/nfet3_01v8.sym} -20 230 0 0 {name=M8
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
C {sky130_fd_pr/nfet3_01v8.sym} -660 -110 0 0 {name=M9
L=1
W=20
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
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -320 0 0 0 {name=M10
L=1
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 420 -330 420 -500 {}
N 540 -330 540 -500 {}
N 420 -270 420 -240 {}
N 540 -270 540 -240 {}
N 420 -240 540 -240 {}
N 540 -240 580 -240 {}
N 580 -240 620 -240 {}
N 420 -240 420 -210 {}
N 420 -150 420 -120 {}
N 420 -60 420 500 {}
N 380 -300 360 -300 {}
N 360 -300 360 -240 {}
N 360 -240 360 -180 {}
N 360 -180 380 -180 {}
N 280 -240 360 -240 {}
N 500 -300 500 -400 {}
N 380 -90 340 -90 {}
N 340 -90 340 -400 {}
N 680 -330 680 -500 {}
N 680 -150 680 500 {}
N 640 -300 620 -300 {}
N 620 -300 620 -240 {}
N 620 -240 620 -180 {}
N 620 -180 640 -180 {}
N 680 -270 680 -240 {}
N 680 -240 680 -210 {}
N 680 -240 740 -240 {}
N 740 -240 740 230 {}
N 740 230 760 230 {}
N 800 160 800 200 {}
N 800 260 800 300 {}
N 800 300 880 300 {}
N 800 300 800 340 {}
N 800 400 800 500 {}
N 580 -240 580 370 {}
N 580 370 760 370 {}
C {devices/ipin.sym} 280 -240 0 0 {name=p2 lab=trim0}
C {devices/opin.sym} 880 300 0 0 {name=p7 lab=vbt0}
C {devices/lab_wire.sym} 540 -240 0 0 {name=l10 sig_type=std_logic lab=off0}
C {devices/lab_wire.sym} 740 -240 0 0 {name=l11 sig_type=std_logic lab=on0}
T {line 0} 300 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 400 -300 0 0 {name=M11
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
C {sky130_fd_pr/pfet3_01v8.sym} 520 -300 0 0 {name=M12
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
C {sky130_fd_pr/nfet3_01v8.sym} 400 -180 0 0 {name=M13
L=0.5
W=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 400 -90 0 0 {name=M14
L=0.5
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 660 -300 0 0 {name=M15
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
C {sky130_fd_pr/nfet3_01v8.sym} 660 -180 0 0 {name=M16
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
C {sky130_fd_pr/nfet3_01v8.sym} 780 230 0 0 {name=M17
L=0.5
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 780 370 0 0 {name=M18
L=0.5
W=1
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
N 1070 -330 1070 -500 {}
N 1190 -330 1190 -500 {}
N 1070 -270 1070 -240 {}
N 1190 -270 1190 -240 {}
N 1070 -240 1190 -240 {}
N 1190 -240 1230 -240 {}
N 1230 -240 1270 -240 {}
N 1070 -240 1070 -210 {}
N 1070 -150 1070 -120 {}
N 1070 -60 1070 500 {}
N 1030 -300 1010 -300 {}
N 1010 -300 1010 -240 {}
N 1010 -240 1010 -180 {}
N 1010 -180 1030 -180 {}
N 930 -240 1010 -240 {}
N 1150 -300 1150 -400 {}
N 1030 -90 990 -90 {}
N 990 -90 990 -400 {}
N 1330 -330 1330 -500 {}
N 1330 -150 1330 500 {}
N 1290 -300 1270 -300 {}
N 1270 -300 1270 -240 {}
N 1270 -240 1270 -180 {}
N 1270 -180 1290 -180 {}
N 1330 -270 1330 -240 {}
N 1330 -240 1330 -210 {}
N 1330 -240 1390 -240 {}
N 1390 -240 1390 230 {}
N 1390 230 1410 230 {}
N 1450 160 1450 200 {}
N 1450 260 1450 300 {}
N 1450 300 1530 300 {}
N 1450 300 1450 340 {}
N 1450 400 1450 500 {}
N 1230 -240 1230 370 {}
N 1230 370 1410 370 {}
C {devices/ipin.sym} 930 -240 0 0 {name=p3 lab=trim1}
C {devices/opin.sym} 1530 300 0 0 {name=p8 lab=vbt1}
C {devices/lab_wire.sym} 1190 -240 0 0 {name=l12 sig_type=std_logic lab=off1}
C {devices/lab_wire.sym} 1390 -240 0 0 {name=l13 sig_type=std_logic lab=on1}
T {line 1} 950 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1050 -300 0 0 {name=M19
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
C {sky130_fd_pr/pfet3_01v8.sym} 1170 -300 0 0 {name=M20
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
C {sky130_fd_pr/nfet3_01v8.sym} 1050 -180 0 0 {name=M21
L=0.5
W=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 1050 -90 0 0 {name=M22
L=0.5
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 1310 -300 0 0 {name=M23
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
C {sky130_fd_pr/nfet3_01v8.sym} 1310 -180 0 0 {name=M24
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
C {sky130_fd_pr/nfet3_01v8.sym} 1430 230 0 0 {name=M25
L=0.5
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1430 370 0 0 {name=M26
L=0.5
W=1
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
N 1720 -330 1720 -500 {}
N 1840 -330 1840 -500 {}
N 1720 -270 1720 -240 {}
N 1840 -270 1840 -240 {}
N 1720 -240 1840 -240 {}
N 1840 -240 1880 -240 {}
N 1880 -240 1920 -240 {}
N 1720 -240 1720 -210 {}
N 1720 -150 1720 -120 {}
N 1720 -60 1720 500 {}
N 1680 -300 1660 -300 {}
N 1660 -300 1660 -240 {}
N 1660 -240 1660 -180 {}
N 1660 -180 1680 -180 {}
N 1580 -240 1660 -240 {}
N 1800 -300 1800 -400 {}
N 1680 -90 1640 -90 {}
N 1640 -90 1640 -400 {}
N 1980 -330 1980 -500 {}
N 1980 -150 1980 500 {}
N 1940 -300 1920 -300 {}
N 1920 -300 1920 -240 {}
N 1920 -240 1920 -180 {}
N 1920 -180 1940 -180 {}
N 1980 -270 1980 -240 {}
N 1980 -240 1980 -210 {}
N 1980 -240 2040 -240 {}
N 2040 -240 2040 230 {}
N 2040 230 2060 230 {}
N 2100 160 2100 200 {}
N 2100 260 2100 300 {}
N 2100 300 2180 300 {}
N 2100 300 2100 340 {}
N 2100 400 2100 500 {}
N 1880 -240 1880 370 {}
N 1880 370 2060 370 {}
C {devices/ipin.sym} 1580 -240 0 0 {name=p4 lab=trim2}
C {devices/opin.sym} 2180 300 0 0 {name=p9 lab=vbt2}
C {devices/lab_wire.sym} 1840 -240 0 0 {name=l14 sig_type=std_logic lab=off2}
C {devices/lab_wire.sym} 2040 -240 0 0 {name=l15 sig_type=std_logic lab=on2}
T {line 2} 1600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 -300 0 0 {name=M27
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
C {sky130_fd_pr/pfet3_01v8.sym} 1820 -300 0 0 {name=M28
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
C {sky130_fd_pr/nfet3_01v8.sym} 1700 -180 0 0 {name=M29
L=0.5
W=1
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
C {sky130_fd_pr/nfet3_01v8.sym} 1700 -90 0 0 {name=M30
L=0.5
W=1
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
C {sky130_fd_pr/pfet3_01v8.sym} 1960 -300 0 0 {name=M31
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
C {sky130_fd_pr/nfet3_01v8.sym} 1960 -180 0 0 {name=M32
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
C {sky130_fd_pr/nfet3_01v8.sym} 2080 230 0 0 {name=M33
L=0.5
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 370 0 0 {name=M34
L=0.5
W=1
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
