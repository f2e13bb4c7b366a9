* supply, reference and trim pins shared by the core and macro fixtures

* supply
vdd vdd 0 {vdd}

* 10 uA reference from a PMOS mirror on the measured supply; its master has a supply of its own
vrefsup refsup 0 {vdd}
irefmaster refgate 0 10u
xrefm refgate refgate refsup refsup sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xrefo iref refgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* trim pins through 1 kOhm
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}
vt0 t0s 0 {vdd*bit0}
vt1 t1s 0 {vdd*bit1}
vt2 t2s 0 {vdd*bit2}
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k

* input through the 1 kOhm source resistance
rsp sp inp 1k
rsn sn inn 1k
