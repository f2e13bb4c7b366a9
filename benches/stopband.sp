leeward_core stopband: differential, common-mode and supply responses at one trim code

* parameters
.param code=4
.param bias_level=1 pre_level=0

* fixture and DUT
.include core_fixture.inc

* sources, all quiet until the control block drives one of them
vcm cm 0 dc 0.9 ac 0
vsp sp cm dc 0 ac 0
vsn sn cm dc 0 ac 0

* control
* The supply run drives the macro's vdd pin only, so the reference master keeps its own supply.
.control
set num_threads=1
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
ac dec 40 1k 100meg
wrdata differential.txt v(outp) v(outn)
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vcm[acmag] = 1
ac dec 40 1k 100meg
wrdata common.txt v(outp) v(outn)
alter @vcm[acmag] = 0
alter @vdd[acmag] = 1
ac dec 40 1k 100meg
wrdata supply.txt v(outp) v(outn)
.endc
.end
