v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ELTP with its own common-mode feedback} -300 -620 0 0 0.4 0.4 {}
T {The CMFB senses the ELTP outputs and compares them with refp and refn.
Both take the same four bias lines, so the correction range follows the trim code.} -300 -580 0 0 0.25 0.25 {layer=4}
C {eltp.sym} 0 -300 0 0 {name=xeltp}
C {cmfb.sym} 0 200 0 0 {name=xcmfb}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 500 -400 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 500 -360 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 100 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -300 140 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} -300 -280 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -300 -240 0 0 {name=p8 lab=vbt0}
C {devices/ipin.sym} -300 -200 0 0 {name=p9 lab=vbt1}
C {devices/ipin.sym} -300 -160 0 0 {name=p10 lab=vbt2}
C {devices/iopin.sym} 0 -520 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=vss}
N -300 -400 -100 -400 {lab=inp}
N -300 -360 -100 -360 {lab=inn}
N 100 -400 500 -400 {lab=outp}
N 200 -400 200 100 {lab=outp}
N 200 100 100 100 {lab=outp}
N 100 -360 500 -360 {lab=outn}
N 240 -360 240 140 {lab=outn}
N 240 140 100 140 {lab=outn}
N -300 100 -100 100 {lab=refp}
N -300 140 -100 140 {lab=refn}
N -300 -280 -100 -280 {lab=vbn}
N -160 -280 -160 220 {lab=vbn}
N -160 220 -100 220 {lab=vbn}
N -300 -240 -100 -240 {lab=vbt0}
N -180 -240 -180 260 {lab=vbt0}
N -180 260 -100 260 {lab=vbt0}
N -300 -200 -100 -200 {lab=vbt1}
N -200 -200 -200 300 {lab=vbt1}
N -200 300 -100 300 {lab=vbt1}
N -300 -160 -100 -160 {lab=vbt2}
N -220 -160 -220 340 {lab=vbt2}
N -220 340 -100 340 {lab=vbt2}
N 0 -460 0 -520 {lab=vdd}
N 0 380 0 440 {lab=vss}
N 0 -120 0 -90 {lab=vss}
N 0 40 0 10 {lab=vdd}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 10 0 0 {name=l2 sig_type=std_logic lab=vdd}
