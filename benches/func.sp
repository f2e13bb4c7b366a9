leeward_gm func: wake-up, then a 25 kHz tone and a 2.5 MHz ripple tone

* parameters
.param code=4
.param en_at=1u

* The clock is needed only while the macro wakes, so it stops 12 us after en rises, well after
* ready (9.6 us). Its edges set most of the time steps, and the wake bench keeps it running.
.param clock_cycles=130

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
* The default chgtol (10 fC) is more than a flop's inner node holds, so 5 ns steps
* skipped the flops' transitions and the counter miscounted. At 0.1 fC the step
* control follows them, and the wake-up timing agrees with a 0.1 ns-step run.
.option chgtol=1e-16

* control
.control
set num_threads=1
save v(outp) v(outn) v(sp) v(sn) v(ready)
tran 5n 54u 0 5n
let vout = v(outp) - v(outn)
let vin = v(sp) - v(sn)
wrdata func.txt vout vin v(ready)
.endc
.end
