* leeward_gm fixture: supply, reference, clock, enable, DUT and ADC load
* Decks that include it set code, en_at and clock_cycles, and drive the source nets sp and sn.

.include ../netlist/integrator.spice
.include ../netlist/leeward_core.spice
.include ../netlist/leeward_gm.spice

.include supply_fixture.inc

* 10 MHz clock and enable through 1 kOhm, 1 ns edges
vclk clks 0 pulse(0 {vdd} 20n 1n 1n 49n 100n {clock_cycles})
ven ens 0 pwl(0 0 {en_at} 0 {en_at+1n} {vdd})
rclk clks clk 1k
ren ens en 1k

* DUT
xdut inp inn outp outn iref clk en trim0 trim1 trim2 ready vdd 0 leeward_gm

* ADC sampling capacitor, 2 pF each side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
