leeward_core start: bias released with the integrator nodes at vss, then at vdd, pre as the sequencer drives it

* parameters
.param code=4
.param bias_level=0 pre_level=1
.param start_level=0
.param release=100n edge=5n hold=2.2u
.csparam supply={vdd}
.csparam release_at={release}
.csparam release_end={release+edge}
.csparam pre_at={release+hold}
.csparam pre_end={release+hold+edge}

* fixture and DUT
.include core_fixture.inc

* sources
vcm cm 0 0.9
vsp sp cm 0
vsn sn cm 0

* integrator nodes at one rail when the bias rises
* No uic, so the operating point holds these nodes and solves the rest with the bias off.
.ic v(xdut.x1p)={vdd*start_level} v(xdut.x1n)={vdd*start_level}
+ v(outp)={vdd*start_level} v(outn)={vdd*start_level}

* control
* pre is high while powered down and stays high for 22 clock cycles after bias_en rises, as the
* sequencer holds it, then falls.
* bias_level=0 keeps the fixture's bias_en source at 0 V for the operating point, and its edge
* is altered in as a PWL. A reset drops that edge, so it is set again for the second run.
* Each run lasts 10 us, so the post script takes the final values from the last 2 us even when
* the start-up is far slower than its 2 us row.
.control
set num_threads=1
save v(bias_en) v(xdut.vbn) v(xdut.x1p) v(xdut.x1n) v(outp) v(outn)

* from vss
alter @vbe[pwl] = [ 0 0 $&release_at 0 $&release_end $&supply ]
alter @vpre[pwl] = [ 0 $&supply $&pre_at $&supply $&pre_end 0 ]
tran 1n 10u 0 5n
let node1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let node2 = (v(outp) + v(outn)) / 2
wrdata start_vss.txt v(bias_en) v(xdut.vbn) node1 node2

* from vdd
alterparam start_level=1
reset
alter @vbe[pwl] = [ 0 0 $&release_at 0 $&release_end $&supply ]
alter @vpre[pwl] = [ 0 $&supply $&pre_at $&supply $&pre_end 0 ]
tran 1n 10u 0 5n
let node1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let node2 = (v(outp) + v(outn)) / 2
wrdata start_vdd.txt v(bias_en) v(xdut.vbn) node1 node2
.endc
.end
