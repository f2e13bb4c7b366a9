gm_cell: Gm per side, DC transfer, HD3 and stack headroom at the signal peak

* parameters
.param vcm=0.9 peak=0.15 tone=10k
.csparam peakv={peak}
.csparam tonev={tone}

* bias fixture: one diode-connected unit per bias line, each fed 2.2 uA
ibn vdd vbn 2.2u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=11 l=7 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
+ nrd=0.026 nrs=0.026 sa=0 sb=0 sd=0
ibncm vdd vbn_cm 2.2u
xbncm vbn_cm vbn_cm 0 0 sky130_fd_pr__nfet_01v8 w=11 l=7 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
+ nrd=0.026 nrs=0.026 sa=0 sb=0 sd=0
ibp vbp 0 2.2u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* sources
vdd vdd 0 {vdd}
vcm cm 0 {vcm}
* The inverted half follows sp through a bench VCVS, so one sweep moves both inputs.
vhalf sp swing dc 0
vtone swing cm dc 0 sin(0 {peak/2} {tone})
ehalf sn cm sp cm -1
rsp sp inp 1k
rsn sn inn 1k

* outputs held at the common mode, so the CM loop is open and the sense sources read the currents
vocm ocm 0 {vcm}
vsensep outp ocm 0
vsensen outn ocm 0

* DUT, with the CMFB reference on the input pins as in the first integrator
xdut inp inn outp outn inp inn vbn vbp vbn_cm vdd 0 gm_cell

* control
.control

* transfer, vd from -300 mV to +300 mV
dc vhalf -0.15 0.15 0.0025
let vd = v(sp, sn)
let ip = i(vsensep)
let in = i(vsensen)
let center = floor(length(vd)/2)
let gmp = 1e6*(ip[center+1] - ip[center-1])/(vd[center+1] - vd[center-1])
let gmn = 1e6*(in[center+1] - in[center-1])/(vd[center+1] - vd[center-1])
set gmp_text = $&gmp
set gmn_text = $&gmn
setscale vd
wrdata gm_cell_dc.txt ip in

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
set hd3_text = $&hd3

* smallest Vds - Vdsat over pairs, tails and mirrors at both DC peaks
set margin_text = 1000
foreach sign 1 -1
  let level = $sign*peakv/2
  alter vhalf dc = $&level
  op
  let worst = 1
  foreach dev xm1 xm2 xm3 xm4
    let m = @m.xdut.xeltp.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xeltp.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if m < worst
      let worst = m
    end
  end
  foreach dev xm5 xm6 xm7 xm8 xm9 xm10 xm11 xm12 xm19 xm20
    let m = @m.xdut.xeltp.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xeltp.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    if m < worst
      let worst = m
    end
  end
  foreach dev xm13 xm14 xm15 xm16 xm17 xm18
    let m = @m.xdut.xeltp.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xeltp.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
    if m < worst
      let worst = m
    end
  end
  let worst_mv = 1e3*worst
  if worst_mv < $margin_text
    set margin_text = $&worst_mv
  end
end

echo "gm_p_us = $gmp_text"
echo "gm_n_us = $gmn_text"
echo "hd3_dbc = $hd3_text"
echo "margin_mv = $margin_text"
.endc
.end
