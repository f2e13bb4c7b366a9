leeward_core transconductors alone: Gm with the outputs held, for the inner loops' peaking

* parameters
.param code=4

* supply, reference, trim pins and the 1 kOhm input resistors
.include supply_fixture.inc

* bias cell, enabled through 1 kOhm
vbe bes 0 {vdd}
rbe bes bias_en 1k
xbias iref trim0 trim1 trim2 bias_en vbn vbt0 vbt1 vbt2 vdd 0 bias

* input drive, differential or common mode as the control block sets it
vcm cm 0 dc 0.9 ac 0
vsp sp cm dc 0 ac 0
vsn sn cm dc 0 ac 0

* outputs held at the common mode through the bench's 0 V sense sources
vocm ocm 0 0.9

* The bench adds a copy of every transconductor of the core and its control block here.
.end
