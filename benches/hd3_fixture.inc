* HD3 bench around one transconductor: bias, input, output sense and the eight-code sweep

* parameters
.param vcm=0.9 peak=0.15 tone=10k
.csparam tonev={tone}
.csparam vddv={vdd}

* supply, 10 uA reference, and the trim sources (the control section sets the code)
.param code=0
.include supply_fixture.inc

* bench bias: the bias cell's reference stack and line switches in kit devices, because a block
* without a layout in the deck would make the row a schematic figure
xrbias vbn iref 0 sky130_fd_pr__res_high_po w=0.35 l=32
xcascode vbn iref foot 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xdiode foot vbn 0 0 sky130_fd_pr__nfet_01v8 w=148.5 l=2 nf=1 ad=43.07 as=43.07 pd=297.58 ps=297.58
+ nrd=0.002 nrs=0.002 sa=0 sb=0 sd=0
vt0b t0b 0 {vdd*(1-bit0)}
vt1b t1b 0 {vdd*(1-bit1)}
vt2b t2b 0 {vdd*(1-bit2)}
xpass0 vbn t0s vbt0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xpass1 vbn t1s vbt1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xpass2 vbn t2s vbt2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xdown0 vbt0 t0b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xdown1 vbt1 t1b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xdown2 vbt2 t2b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* input at the common mode, through the fixture's 1 kOhm per side
vcm cm 0 {vcm}
* The inverted half follows sp through a bench VCVS, so one source moves both inputs.
vhalf sp swing dc 0
vtone swing cm dc 0 sin(0 {peak/2} {tone})
ehalf sn cm sp cm -1

* outputs held at the common mode, so the CM loop is open and the sense sources read the currents
vocm ocm 0 {vcm}
vsensep outp ocm 0
vsensen outn ocm 0

* DUT supply; the deck places the DUT on vdda
vdda vdda 0 {vdd}

* control
.control
set num_threads=1
set hd3_text = -200
let measured = 0

foreach code 0 1 2 3 4 5 6 7

  * trim pins for this code
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4)
  let on0 = vddv*b0
  let on1 = vddv*b1
  let on2 = vddv*b2
  let off0 = vddv - on0
  let off1 = vddv - on1
  let off2 = vddv - on2
  alter vt0 dc = $&on0
  alter vt1 dc = $&on1
  alter vt2 dc = $&on2
  alter vt0b dc = $&off0
  alter vt1b dc = $&off1
  alter vt2b dc = $&off2

  * third harmonic over one period, after one period of settling
  let period = 1/tonev
  let step = period/500
  let stop = 2*period - step
  tran $&step $&stop $&period $&step
  linearize i(vsensep) i(vsensen)
  let id = i(vsensep) - i(vsensen)
  let phase = 2*pi*tonev*time
  let h1 = sqrt(mean(id*sin(phase))^2 + mean(id*cos(phase))^2)
  let h3 = sqrt(mean(id*sin(3*phase))^2 + mean(id*cos(3*phase))^2)
  let hd3 = 20*log10(h3/h1)
  echo "code $code: hd3 $&hd3 dBc"
  if hd3 > $hd3_text
    set hd3_text = $&hd3
  end
  if hd3 > -200
    let measured = measured + 1
  end
end

* A NaN fails every comparison and would drop out of the worst case unseen, so the figure
* is printed only when all eight codes gave a number, and the row fails otherwise.
if measured = 8
  echo "hd3_dbc = $hd3_text"
else
  echo "only $&measured of 8 codes measured"
end
.endc
