leeward_core trim: differential AC response at each trim code it is given

* parameters
.param code=4
.param bias_level=1 pre_level=0
.csparam supply={vdd}

* fixture and DUT
.include core_fixture.inc

* sources
vcm cm 0 0.9
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5

* control
* The bench sets the list of codes. Each code alters the trim sources in place of a reset,
* which would parse the extracted netlist again, and a mismatch sample keeps its draw.
.control
set codes = ( 4 )
foreach code $codes
  let on0 = supply*($code - 2*floor($code/2))
  let on1 = supply*(floor($code/2) - 2*floor($code/4))
  let on2 = supply*floor($code/4)
  alter vt0 dc = $&on0
  alter vt1 dc = $&on1
  alter vt2 dc = $&on2
  ac dec 40 1k 10meg
  let gain = v(outp) - v(outn)
  wrdata ac_code{$code}.txt gain
end
.endc
.end
