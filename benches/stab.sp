leeward_core stab: common-mode loops broken at the CMFB sense gates

* parameters
.param code=4
.param bias_level=1 pre_level=0

* fixture and DUT
.include core_fixture.inc

* sources
vcm cm 0 dc 0.9 ac 0
vsp sp cm 0
vsn sn cm 0

* The bench adds its injection runs as a control block.
.end
