leeward_core noise: output noise density with every device's share

* parameters
.param code=4
.param bias_level=1 pre_level=0

* fixture and DUT
.include core_fixture.inc

* sources
vcm cm 0 0.9
vsp sp cm dc 0 ac 1
vsn sn cm dc 0

* control
* The default sparse solver stays, because KLU breaks .noise.
.control
set num_threads=1
set filetype=ascii
noise v(outp,outn) vsp dec 40 1k 1meg 1
setplot noise1
write noise.raw
.endc
.end
