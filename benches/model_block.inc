* Block fixture of the model: one transconductor at the trim code, outputs held at the common mode
* Decks that include it set code and place the DUT between inp, inn and outp, outn on vdda.

.include supply_fixture.inc

* bias cell, enabled through 1 kOhm
vbe bes 0 {vdd}
rbe bes bias_en 1k
xbias iref trim0 trim1 trim2 bias_en vbn vbt0 vbt1 vbt2 vdd 0 bias

* one source moves both inputs, through the fixture's 1 kOhm per side
vcm cm 0 0.9
vhalf sp cm dc 0 ac 1
ehalf sn cm sp cm -1

* outputs held at the common mode; v(sense) reads (i(outp) - i(outn))/2 in amperes
vocm ocm 0 0.9
vsensep outp ocm 0
vsensen outn ocm 0
hsensep sense half vsensep 0.5
hsensen half 0 vsensen -0.5

vdda vdda 0 {vdd}

* DC transfer over +-0.6 V differential, then the output current noise
.control
set num_threads=1
dc vhalf -0.3 0.3 2.5m
wrdata transfer.txt v(sp,sn) v(sense)
noise v(sense) vhalf dec 20 1k 1meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
