* leeward_core: two integrators, precharge and bias
* Node 1 takes the input against the output and node 2 damps itself, so the DC gain is gm1/gm2 and
* C1 = 2*C2 gives a Butterworth response. The CMFB reference is the input pair itself.

.subckt leeward_core inp inn outp outn iref trim0 trim1 trim2 bias_en pre vdd vss

* bias and precharge
xbias iref trim0 trim1 trim2 bias_en vbn vbt0 vbt1 vbt2 vdd vss bias
xpre inp inn x1p x1n outp outn pre vdd vss precharge

* node 1: C1 = 17 pF floating + 2 x 2 pF grounded = 18 pF differential
xint1 inp inn outp outn x1p x1n inp inn vbn vbt0 vbt1 vbt2 vdd vss integrator wfloat=65.2 wground=31.6

* node 2: C2 = 7 pF floating + 2 x 2 pF grounded = 8 pF, 9 pF with the 2 pF ADC load on each side
xint2 x1p x1n outp outn outp outn inp inn vbn vbt0 vbt1 vbt2 vdd vss integrator wfloat=41.8 wground=31.6
.ends leeward_core
