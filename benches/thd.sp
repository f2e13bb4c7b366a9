leeward_core thd: 300 mVpp differential at 50 kHz through 1 kOhm per side

* parameters
.param code=4
.param peak=75m
.param bias_level=1 pre_level=0

* fixture and DUT
.include core_fixture.inc

* sources
vcm cm 0 0.9
vsp sp cm sin(0 {peak} 50k)
vsn sn cm sin(0 {-peak} 50k)

* control
.control
tran 5n 30u 0 5n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2 - (v(inp) + v(inn))/2
wrdata thd.txt vout vcm
.endc
.end
