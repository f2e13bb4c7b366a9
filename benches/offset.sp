leeward_core offset: output at zero input and the AC response at each trim code it is given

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
* The bench sets the list of codes, as in the trim bench, and refers the output at zero input
* to the input by the gain at 1 kHz of the code that it picks.
.control
set codes = ( 4 )
foreach code $codes
  let on0 = supply*($code - 2*floor($code/2))
  let on1 = supply*(floor($code/2) - 2*floor($code/4))
  let on2 = supply*floor($code/4)
  alter vt0 dc = $&on0
  alter vt1 dc = $&on1
  alter vt2 dc = $&on2
  dc vsp 0 0 1
  let vout = v(outp) - v(outn)
  wrdata dc_code{$code}.txt vout
  ac dec 40 1k 10meg
  let gain = v(outp) - v(outn)
  wrdata ac_code{$code}.txt gain
end
.endc
.end
