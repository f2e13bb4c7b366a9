leeward_gm wake: powered down with the clock running, then en rises with 100 mV in

* parameters
* The powered-down current is taken over the 20 clock periods before en rises, and the
* active current over 10 periods that end 0.5 us before the record.
.param code=4
.param en_at=2.5u
.param clock_cycles=1000
.csparam counting_from={en_at-0.1u}
.csparam counting_until={en_at+8.8u}

* fixture and DUT
.include macro_fixture.inc

* sources
vcm cm 0 0.9
vsp sp cm 50m
vsn sn cm -50m

* step control
* The default chgtol (10 fC) is more than a flop's inner node holds, so the step control skipped
* the flops' transitions and the counter miscounted. The run holds 0.1 fC while powered down,
* where the current is below a nanoampere at tt and ss_cold, and 1 fC while the counter runs,
* which gives the edges of a run at 0.1 fC and 2 ns steps within 0.5 ns. It pauses to change
* chgtol, and the deck's own tran card is run because an option changed during a pause is not
* applied to a run that the tran command started.
.tran 10n 14.5u 0 10n

* control
.control
save v(outp) v(outn) v(ready) i(vdd)
option chgtol=1e-16
stop when time > $&counting_from
run
option chgtol=1e-15
delete all
stop when time > $&counting_until
resume
option chgtol=1e-14
delete all
resume
let vout = v(outp) - v(outn)
let idd = -i(vdd)
wrdata wake.txt vout idd v(ready)
.endc
.end
