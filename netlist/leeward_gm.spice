* leeward_gm: the macro, filter core plus wake-up sequencer

.subckt leeward_gm inp inn outp outn iref clk en trim0 trim1 trim2 ready vdd vss

* filter
xcore inp inn outp outn iref trim0 trim1 trim2 bias_en pre vdd vss leeward_core

* sequencer, core cells on the switched rail
xseq clk en bias_en pre ready vdd vdd_sw vss wake_seq

* header driver
xdrvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xdrvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0

* header: long channel keeps its off-leakage at ff_hot far below the flops' own;
* W 8 with the 0.8 pF decap holds the rail at 1.72 V or more over the first counts
* at tt, where W 4 with 0.2 pF dipped to 1.61 V
xhead vdd_sw en_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* switched-rail decoupling, 0.8 pF
xdecap vdd_sw vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends leeward_gm
