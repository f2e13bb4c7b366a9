leeward_gm wake: powered down with the clock running, then en rises with 100 mV in

* parameters
* The powered-down current is taken over the 20 clock periods before en rises, and the
* active current over 10 periods that end 0.5 us before the record.
.param code=4
.param en_at=2.5u
.param clock_cycles=1000
.csparam counting_until={en_at+8.8u}

* fixture and DUT
.include macro_fixture.inc

* sources
vcm cm 0 0.9
vsp sp cm 50m
vsn sn cm -50m

* step control
* The default chgtol (10 fC) is more than a flop's inner node holds, so the step control skipped
* the flops' transitions and the counter miscounted. While powered down and counting the run holds
* 0.1 fC with 5 ns steps, the setting that the func bench has counted right with at every corner.
* Looser settings were faster but counted wrong somewhere: 1 fC with 10 ns steps put ready 18
* periods late at ff_hot, and 0.3 fC with 5 ns steps put it 31 periods early in func at ff_cold.
* Once ready has risen only the clock pin's gate switches, and chgtol goes back to its default.
* The run pauses there to change it, and the deck's own tran card is run because an option
* changed during a pause is not applied to a run that the tran command started.
.tran 5n 13.5u 0 5n

* control
.control
save v(outp) v(outn) v(ready) i(vdd)
option chgtol=1e-16
stop when time > $&counting_until
run
option chgtol=1e-14
delete all
resume
let vout = v(outp) - v(outn)
let idd = -i(vdd)
wrdata wake.txt vout idd v(ready)
.endc
.end
