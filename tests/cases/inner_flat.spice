* Flat extracted transconductors for the inner-loop net lookup, hand-written
.subckt gm_cell inp inn outp outn refp refn vbn vbt0 vbt1 vbt2 vdd vss
X0 xeltp_drain1 inp xeltp_tail1f vss sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=12
X1 xeltp_drain2 xeltp_mid xeltp_tail1f vss sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=12
X2 xeltp_mid xeltp_mid xeltp_tail2f vss sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=12
X3 xcmfb_xsum outp xcmfb_tailp vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=2
X4 xcmfb_refsum refp xcmfb_tailp vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=2
X5 xeltp_mirror1 xeltp_damp1 vss sky130_fd_pr__res_high_po_0p35 l=12
Cw0 xeltp_mid vss 4.7e-13
Cw1 xeltp_drain1 xeltp_damp1 2.1e-14
.ends
.subckt eltp inp inn outp outn vbn vbt0 vbt1 vbt2 vdd vss
X0 drain1 inp tail1f vss sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=12
X1 drain2 mid tail1f vss sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=12
X2 mid mid tail2f vss sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=12
X3 outp inn tail2f vss sky130_fd_pr__nfet_01v8_lvt ad=0.261 pd=2.38 as=0.261 ps=2.38 w=0.9 l=12
Cw0 mid vss 4.5e-13
.ends
.subckt integrator ap an bp bn xp xn refp refn vbn vbt0 vbt1 vbt2 vdd vss wfloat=65.2
xga ap an xp xn refp refn vbn vbt0 vbt1 vbt2 vdd vss gm_cell
xgb bp bn xn xp vbn vbt0 vbt1 vbt2 vdd vss eltp
.ends
.subckt leeward_core inp inn outp outn iref trim0 trim1 trim2 bias_en pre vdd vss
xint1 inp inn outp outn x1p x1n inp inn vbn vbt0 vbt1 vbt2 vdd vss integrator wfloat=65.2
xint2 x1p x1n outp outn outp outn inp inn vbn vbt0 vbt1 vbt2 vdd vss integrator wfloat=41.8
.ends
xdut inp inn outp outn iref trim0 trim1 trim2 bias_en pre vdd 0 leeward_core
