leeward_gm wake: powered down with the clock running, then en rises with 100 mV in

* parameters
.param code=4
.param en_at=5u
.param clock_cycles=1000

* fixture and DUT
.include macro_fixture.inc

* sources
vcm cm 0 0.9
vsp sp cm 50m
vsn sn cm -50m

* step control
* The default chgtol (10 fC) is more than a flop's inner node holds, so 5 ns steps
* skipped the flops' transitions and the counter miscounted. At 0.1 fC the step
* control follows them, and the wake-up timing agrees with a 0.1 ns-step run.
.option chgtol=1e-16

* control
.control
save v(outp) v(outn) v(ready) i(vdd)
tran 2n 19u 0 2n
let vout = v(outp) - v(outn)
let idd = -i(vdd)
wrdata wake.txt vout idd v(ready)
.endc
.end
