gm_cell: Gm per side, HD3 and stack headroom at every trim code, from the corner's own unit current

* parameters
.param vcm=0.9 peak=0.15 tone=10k
.csparam peakv={peak}
.csparam tonev={tone}
.csparam vddv={vdd}

* supply, 10 uA reference, and the trim pins through 1 kOhm (the control section sets the code)
.param code=0
.include supply_fixture.inc

* bias cell, enabled through 1 kOhm
vbe bes 0 {vdd}
rbe bes bias_en 1k
xbias iref trim0 trim1 trim2 bias_en vbn vbt0 vbt1 vbt2 vdd 0 bias

* input at the common mode, through the fixture's 1 kOhm per side
vcm cm 0 {vcm}
* The inverted half follows sp through a bench VCVS, so one sweep moves both inputs.
vhalf sp swing dc 0 ac 1
vtone swing cm dc 0 sin(0 {peak/2} {tone})
ehalf sn cm sp cm -1

* outputs held at the common mode, so the CM loop is open and the sense sources read the currents
vocm ocm 0 {vcm}
vsensep outp ocm 0
vsensen outn ocm 0

* DUT on its own supply source, with the CMFB reference on the input pins as in the first integrator
* The ELTP and CMFB are placed as in gm_cell but from their schematics, because the drawn gm_cell is
* extracted flat and its devices cannot be probed by name.
vdda vdda 0 {vdd}
xeltp inp inn outp outn vbn vbt0 vbt1 vbt2 vdda 0 eltp
xcmfb outp outn inp inn vbn vbt0 vbt1 vbt2 vdda 0 cmfb

* control
.control
set num_threads=1
set hd3_text = -200
set margin_text = 1000
set mirror_text = 1000
set gate_text = 10000
set cmfb_text = 1000
set flat_text = 0
set phase_text = 0
let checked = 0
let finite = 0

foreach code 0 1 2 3 4 5 6 7

  * trim pins for this code
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4)
  let on0 = vddv*b0
  let on1 = vddv*b1
  let on2 = vddv*b2
  alter vt0 dc = $&on0
  alter vt1 dc = $&on1
  alter vt2 dc = $&on2
  set bit0 = $&b0
  set bit1 = $&b1
  set bit2 = $&b2

  * third harmonic over one period, after one period of settling
  alter vhalf dc = 0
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
  let checked = checked + 1
  let finite = finite + (hd3 gt -1e12)
  echo "code $code: hd3 $&hd3 dBc"
  if hd3 > $hd3_text
    set hd3_text = $&hd3
  end

  * Gm per side and supply current at mid-scale
  if $code eq 4
    dc vhalf -0.15 0.15 0.0025
    let vd = v(sp, sn)
    let ip = i(vsensep)
    let in = i(vsensen)
    let center = floor(length(vd)/2)
    let gmp = 1e6*(ip[center+1] - ip[center-1])/(vd[center+1] - vd[center-1])
    let checked = checked + 1
    let finite = finite + (gmp gt -1e12)
    let gmn = 1e6*(in[center+1] - in[center-1])/(vd[center+1] - vd[center-1])
    let checked = checked + 1
    let finite = finite + (gmn gt -1e12)
    let idd = -1e6*i(vdda)[center]
    let icm = 1e9*(ip[center] + in[center])/2
    set gmp_text = $&gmp
    set gmn_text = $&gmn
    set idd_text = $&idd
    set icm_text = $&icm
  end

  * flatness to 2.5 MHz and excess phase at 250 kHz (point 24), at the extreme codes
  let ends = abs($code - 3.5)
  if ends > 3
    ac dec 10 1k 2.6meg
    foreach out vsensep vsensen
      let g = i($out)/v(sp, sn)
      let db = 20*log10(abs(g)/abs(g[0]))
      let dev = vecmax(abs(db))
      let checked = checked + 1
      let finite = finite + (dev gt -1e12)
      let ph = abs(180/pi*(cph(g[24]) - cph(g[0])))
      let checked = checked + 1
      let finite = finite + (ph gt -1e12)
      if dev > $flat_text
        set flat_text = $&dev
      end
      if ph > $phase_text
        set phase_text = $&ph
      end
    end
  end

  * Vds - Vdsat at both DC peaks: input stack of the slices that are on, copy mirror and PMOS mirrors
  foreach sign 1 -1
    let level = $sign*peakv/2
    alter vhalf dc = $&level
    op
    set lvt = ( xm1f_0_ xm2f_0_ xm3f_0_ xm4f_0_ )
    set nfet = ( xm5f_0_ xm6f_0_ xm19 xm20 )
    if $bit0 eq 1
      set lvt = ( $lvt xm1t0 xm2t0 xm3t0 xm4t0 )
      set nfet = ( $nfet xm5t0 xm6t0 )
    end
    if $bit1 eq 1
      set lvt = ( $lvt xm1t1_0_ xm2t1_0_ xm3t1_0_ xm4t1_0_ )
      set nfet = ( $nfet xm5t1_0_ xm6t1_0_ )
    end
    if $bit2 eq 1
      set lvt = ( $lvt xm1t2_0_ xm2t2_0_ xm3t2_0_ xm4t2_0_ )
      set nfet = ( $nfet xm5t2_0_ xm6t2_0_ )
    end
    let worst = 1
    foreach dev $lvt
      let m = @m.xeltp.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xeltp.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let checked = checked + 1
      let finite = finite + (m gt -1e12)
      if m < worst
        let worst = m
      end
    end
    foreach dev $nfet
      let m = @m.xeltp.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xeltp.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
      let checked = checked + 1
      let finite = finite + (m gt -1e12)
      if m < worst
        let worst = m
      end
    end
    let mirror = 1
    foreach dev xm13 xm14 xm15 xm16 xm17 xm18
      let m = @m.xeltp.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xeltp.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
      let checked = checked + 1
      let finite = finite + (m gt -1e12)
      if m < mirror
        let mirror = m
      end
    end
    if mirror < worst
      let worst = mirror
    end
    let worst_mv = 1e3*worst
    if worst_mv < $margin_text
      set margin_text = $&worst_mv
    end
    if $code eq 7
      let mirror_mv = 1e3*mirror
      if mirror_mv < $mirror_text
        set mirror_text = $&mirror_mv
      end
      foreach node xeltp.mirror1 xeltp.mirror2 xcmfb.refgate xcmfb.xgate
        let gate_mv = 1e3*v($node)
        let checked = checked + 1
        let finite = finite + (gate_mv gt -1e12)
        if gate_mv < $gate_text
          set gate_text = $&gate_mv
        end
      end
    end

    * the CMFB's own devices, for its correction range
    let cmfb = 1
    foreach dev xm1 xm2 xm3 xm4
      let m = @m.xcmfb.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcmfb.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let checked = checked + 1
      let finite = finite + (m gt -1e12)
      if m < cmfb
        let cmfb = m
      end
    end
    foreach dev xm5f_0_ xm6f_0_ xm18 xm19 xm20
      let m = @m.xcmfb.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xcmfb.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
      let checked = checked + 1
      let finite = finite + (m gt -1e12)
      if m < cmfb
        let cmfb = m
      end
    end
    foreach dev xm7_0_ xm11 xm12 xm13_0_ xm17
      let m = @m.xcmfb.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.xcmfb.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
      let checked = checked + 1
      let finite = finite + (m gt -1e12)
      if m < cmfb
        let cmfb = m
      end
    end
    let cmfb_mv = 1e3*cmfb
    if cmfb_mv < $cmfb_text
      set cmfb_text = $&cmfb_mv
    end
  end
  alter vhalf dc = 0
end

* A NaN fails every comparison and would drop out of a worst case unseen, so the figures are
* printed only when every value read was a number.
if finite = checked
  echo "gm_p_us = $gmp_text"
  echo "gm_n_us = $gmn_text"
  echo "hd3_dbc = $hd3_text"
  echo "margin_mv = $margin_text"
  echo "mirror_margin_mv = $mirror_text"
  echo "mirror_gate_mv = $gate_text"
  echo "cmfb_margin_mv = $cmfb_text"
  echo "gm_flat_db = $flat_text"
  echo "excess_phase_deg = $phase_text"
  echo "idd_ua = $idd_text"
  echo "icm_na = $icm_text"
else
  echo "only $&finite of $&checked values read were numbers"
end
.endc
.end
