leeward_gm func: wake-up, then a 25 kHz tone and a 2.5 MHz ripple tone

* parameters
* The clock is needed only while the macro wakes, so it stops a few cycles after ready
* (8.62 us after en), and the tones are measured over one period of 25 kHz from 10 us after en.
.param code=4
.param en_at=0.5u
.param clock_cycles=95
.csparam counting_until={en_at+9.2u}

* fixture and DUT
.include macro_fixture.inc

* sources
* 200 mVpp at 25 kHz and 100 mVpp at 2.5 MHz, differential
vcm cm 0 0.9
vsp sp tonep sin(0 50m 25k)
vtonep tonep cm sin(0 25m 2.5meg)
vsn sn tonen sin(0 -50m 25k)
vtonen tonen cm sin(0 -25m 2.5meg)

* step control
* As in the wake bench, the counter needs 0.1 fC with 5 ns steps, held until the clock has
* stopped, and chgtol then goes back to its default. The deck's own tran card is run so that
* the option changed at the pause takes effect.
.tran 5n 50.6u 0 5n

* control
.control
save v(outp) v(outn) v(sp) v(sn) v(ready)
option chgtol=1e-16
stop when time > $&counting_until
run
option chgtol=1e-14
delete all
resume
let vout = v(outp) - v(outn)
let vin = v(sp) - v(sn)
wrdata func.txt vout vin v(ready)
.endc
.end
