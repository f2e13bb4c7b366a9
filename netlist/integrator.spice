* integrator: gm_cell on input a, eltp on input b with crossed outputs, node capacitors
* Differential capacitance is cfloat + cground/2. The grounded MIMs give every node its own common-mode
* capacitance, so the CMFB loop does not depend on whether the ADC capacitor is connected.

.subckt integrator ap an bp bn xp xn refp refn vbn vbt0 vbt1 vbt2 vdd vss
+ wfloat=65.2 wground=31.6

* transconductors
xga ap an xp xn refp refn vbn vbt0 vbt1 vbt2 vdd vss gm_cell
xgb bp bn xn xp vbn vbt0 vbt1 vbt2 vdd vss eltp

* floating capacitor, two MIMs anti-parallel for symmetric bottom plates
xcfp xp xn sky130_fd_pr__cap_mim_m3_1 w={wfloat} l={wfloat}
xcfn xn xp sky130_fd_pr__cap_mim_m3_1 w={wfloat} l={wfloat}

* grounded share
xcgp xp vss sky130_fd_pr__cap_mim_m3_1 w={wground} l={wground}
xcgn xn vss sky130_fd_pr__cap_mim_m3_1 w={wground} l={wground}
.ends integrator
