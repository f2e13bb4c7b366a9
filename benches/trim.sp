leeward_core trim: differential AC response at one trim code

* parameters
.param code=4
.param bias_level=1 pre_level=0

* fixture and DUT
.include core_fixture.inc

* sources
vcm cm 0 0.9
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac -0.5

* control
.control
ac dec 40 1k 10meg
let gain = v(outp) - v(outn)
wrdata ac.txt gain
.endc
.end
