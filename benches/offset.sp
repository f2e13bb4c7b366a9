leeward_core offset: output offset at zero input, referred to the input by the DC gain

* parameters
.param code=4
.param bias_level=1 pre_level=0

* fixture and DUT
.include core_fixture.inc

* sources
vcm cm 0 0.9
vsp sp cm 0
vsn sn cm 0

* control
* The sweep steps the positive input by 10 mV either side of zero.
.control
set num_threads=1
dc vsp -10m 10m 10m
let vout = v(outp) - v(outn)
let gain = (vout[2] - vout[0]) / 20m
let offset = -1000 * vout[1] / gain
echo "offset_mv = $&offset"
.endc
.end
