bias: unit current, line settling after bias_en rises, and powered-down current

* parameters
* Power-down until en_rise, active until en_fall, then power-down again to the end.
.param en_rise=2u en_fall=6u
.param tail_w=13.5 tail_l=2
.csparam supply={vdd}

* supply
vdd vdd 0 {vdd}

* 10 uA reference from a PMOS mirror on the measured supply, so the pin can rise to vdd in power-down
vrefsup refsup 0 {vdd}
irefmaster refgate 0 10u
xrefm refgate refgate refsup refsup sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xrefo irefout refgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vrefsense irefout iref 0

* logic pins through 1 kOhm, 1 ns edges, code 7 first
vbe bes 0 pwl(0 0 {en_rise} 0 {en_rise+1n} {vdd} {en_fall} {vdd} {en_fall+1n} 0)
vt0 t0s 0 {vdd}
vt1 t1s 0 {vdd}
vt2 t2s 0 {vdd}
rbe bes bias_en 1k
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k

* DUT
xdut iref trim0 trim1 trim2 bias_en vbn vbt0 vbt1 vbt2 vdd 0 bias

* tail load
* The load is the 35 pF of tail gate that the start-up budget allows with every code on: 16 tail
* units per slice on each line, and 40 more on vbn for the level-shift sinks. One unit per line has
* its own drain source, so its current can be read, and the rest are one device of as many fingers.
vdrain drain 0 0.2
vsensen unitn 0 0.2
vsense0 unit0 0 0.2
vsense1 unit1 0 0.2
vsense2 unit2 0 0.2
xunitn unitn vbn 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29}
+ pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)} nrd={0.29/tail_w} nrs={0.29/tail_w} sa=0 sb=0 sd=0
xunit0 unit0 vbt0 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29}
+ pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)} nrd={0.29/tail_w} nrs={0.29/tail_w} sa=0 sb=0 sd=0
xunit1 unit1 vbt1 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29}
+ pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)} nrd={0.29/tail_w} nrs={0.29/tail_w} sa=0 sb=0 sd=0
xunit2 unit2 vbt2 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l} nf=1 ad={tail_w*0.29} as={tail_w*0.29}
+ pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)} nrd={0.29/tail_w} nrs={0.29/tail_w} sa=0 sb=0 sd=0
.param restn=167 rest0=15 rest1=31 rest2=63
xrestn drain vbn 0 0 sky130_fd_pr__nfet_01v8 w={restn*tail_w} l={tail_l} nf={restn}
+ ad={ceil(restn/2)*tail_w*0.29} as={ceil(restn/2)*tail_w*0.29} pd={2*ceil(restn/2)*(tail_w+0.29)}
+ ps={2*ceil(restn/2)*(tail_w+0.29)} nrd={0.29/tail_w} nrs={0.29/tail_w} sa=0 sb=0 sd=0
xrest0 drain vbt0 0 0 sky130_fd_pr__nfet_01v8 w={rest0*tail_w} l={tail_l} nf={rest0}
+ ad={ceil(rest0/2)*tail_w*0.29} as={ceil(rest0/2)*tail_w*0.29} pd={2*ceil(rest0/2)*(tail_w+0.29)}
+ ps={2*ceil(rest0/2)*(tail_w+0.29)} nrd={0.29/tail_w} nrs={0.29/tail_w} sa=0 sb=0 sd=0
xrest1 drain vbt1 0 0 sky130_fd_pr__nfet_01v8 w={rest1*tail_w} l={tail_l} nf={rest1}
+ ad={ceil(rest1/2)*tail_w*0.29} as={ceil(rest1/2)*tail_w*0.29} pd={2*ceil(rest1/2)*(tail_w+0.29)}
+ ps={2*ceil(rest1/2)*(tail_w+0.29)} nrd={0.29/tail_w} nrs={0.29/tail_w} sa=0 sb=0 sd=0
xrest2 drain vbt2 0 0 sky130_fd_pr__nfet_01v8 w={rest2*tail_w} l={tail_l} nf={rest2}
+ ad={ceil(rest2/2)*tail_w*0.29} as={ceil(rest2/2)*tail_w*0.29} pd={2*ceil(rest2/2)*(tail_w+0.29)}
+ ps={2*ceil(rest2/2)*(tail_w+0.29)} nrd={0.29/tail_w} nrs={0.29/tail_w} sa=0 sb=0 sd=0

* step control
* Gear integration, because the trapezoidal rule rings step by step in the currents that the
* ideal drain sources feed into the tail gate capacitance.
.option method=gear

* control
* Code 7 runs first, then code 0. Each run writes the lines, the supply current, the reference pin
* and the cut-off switch's Vdsat - Vds, and leeward.post turns them into figures.
.control
set num_threads=1
save v(vbn) v(vbt0) v(vbt1) v(vbt2) v(iref) i(vdd) i(vrefsense) i(vsensen) i(vsense0) i(vsense1) i(vsense2)
save v(xdut.ref) v(xdut.replica) v(xdut.foot) @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]
foreach code 7 0
  tran 2n 10u 0 2n
  let idd = -i(vdd)
  let unitn = -i(vsensen)
  let unit0 = -i(vsense0)
  let unit1 = -i(vsense1)
  let unit2 = -i(vsense2)
  let margin = @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat] - (v(xdut.replica) - v(xdut.foot))
  wrdata bias_code{$code}.txt v(vbn) v(vbt0) v(vbt1) v(vbt2) v(iref) idd i(vrefsense) unitn unit0 unit1 unit2 margin
  alter vt0 dc = 0
  alter vt1 dc = 0
  alter vt2 dc = 0
end
.endc
.end
