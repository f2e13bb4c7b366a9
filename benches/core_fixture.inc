* leeward_core fixture: supply, reference, logic pins, DUT and ADC load
* Decks that include it set code, bias_level and pre_level and drive the source nets sp and sn.

.include ../netlist/integrator.spice
.include ../netlist/leeward_core.spice

.include supply_fixture.inc

* core control pins through 1 kOhm
vbe bes 0 {vdd*bias_level}
vpre pres 0 {vdd*pre_level}
rbe bes bias_en 1k
rpre pres pre 1k

* DUT
xdut inp inn outp outn iref trim0 trim1 trim2 bias_en pre vdd 0 leeward_core

* ADC sampling capacitor, 2 pF each side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
