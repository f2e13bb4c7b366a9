# leeward-gm

leeward-gm is a hard macro for a buck-converter power-management chip. It is a second-order
gm-C low-pass filter with a 250 kHz corner that cleans the differential inductor-current-sense
signal before the telemetry ADC samples it. It is built on SKY130 at 1.8 V from our own
transistors (nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and res_high_po), powers down
between telemetry reads, and wakes on `en` through a small synthesised sequencer.

Each transconductor is an extended long-tail pair (ELTP) in its balanced-output form, after
"A new family of highly linear CMOS transconductors based on the current tail differential
pair" (Ismail, ElMeteny and Soliman, Sections 2.2 and 3). Two lvt pairs with their own tails
share a low-voltage PMOS mirror that holds the midpoint gate at (V1+V2)/2, which gives up half
the transconductance and in return cancels the leading cubic term. Four of them make a
Tow-Thomas-style biquad.

Each ELTP is built from 15 identical slices, and the trim code switches whole slices on and off
(8 + code of them). Every slice that is on runs at the same unit current, iref/22 per input
device, so the overdrive, and with it the distortion and the headroom, does not depend on the
code. The trim moves Gm in proportion to the number of slices and puts fc within 3% of 250 kHz at
every corner. Both transconductor cells are drawn in Magic from the same rows: gm_cell (one ELTP
with its CMFB) and the plain eltp, and every bench of the filter runs with all four
transconductors extracted. The low-voltage mirror's follower and damping are sized with the
drains' extracted load, so that no inner loop peaks by more than 1 dB up to 20 MHz. The
transconductor document in `doc/` explains the slices, their sizes and the layout.

```
                 +------------------------------ leeward_gm ------------------------------+
 inp, inn ------>|  integrator 1 (C1 = 18 pF)            integrator 2 (C2 = 8 pF + load)   |
 (1 kOhm each)   |  gm_cell: ELTP + CMFB  --> node 1 --> gm_cell: ELTP + CMFB --> node 2 --|--> outp, outn
                 |  eltp (feedback, crossed) <-- node 2  eltp (damping, crossed) <-- node 2|    (2 pF each)
                 |  precharge: res_high_po divider, ties both nodes to the input CM        |
 iref 10 uA ---->|  bias: reference stack, slice-trim lines, power-down switches          |
 trim[2:0] ----->|        ^ bias_en, pre                                                   |
 clk 10 MHz ---->|  wake_seq: clock gate and synchroniser on vdd, counter on vdd_sw ------|--> ready
 en ------------>|  pfet header onto vdd_sw                                               |
                 +-------------------------------------------------------------------------+
```

## Pins

| pin | direction | description |
|---|---|---|
| inp, inn | input | differential input at 0.9 V common mode, from a 1 kOhm source |
| outp, outn | output | filtered output, for 2 pF per side |
| iref | input | 10 uA reference current into the macro; in power-down it is cut off and the pin rises to vdd |
| clk | input | 10 MHz clock, needed only while the macro wakes |
| en | input | high wakes the macro, low powers it down at once; must be low while vdd ramps up |
| trim0, trim1, trim2 | input | slice trim code, 0 to 7: 8 + code of the 15 slices of every ELTP are on (trim2 is the most significant bit) |
| ready | output | high once the output is valid, on the 85th rising clock edge after the sequencer releases the bias |
| vdd, vss | supply | 1.71 to 1.89 V |

## Wake-up

With `en` low the bias is off, every path from vdd is cut, and the sequencer's counter sits on
a switched rail behind a pfet header. When `en` rises, a two-flop synchroniser asserts bias_en
on the second falling clock edge. The precharge network holds all four integrator nodes at the
input common mode until the 22nd rising edge after that and is then released, and `ready`
follows on the 85th.
The clock inside the sequencer then stops, so no flop switches while the ADC converts.

## Results

Every figure below comes from the clean-clone run of `.ci/run` (`make test`) that was made for
this revision, at the five locked corners: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, high
passives), ff_hot (1.89 V, 125 C, low passives), ss_hot (1.71 V, 125 C, high passives) and ff_cold
(1.71 V, -40 C, low passives). Each row shows its worst figure over the corners it names. gm_cell
and eltp are drawn, and their extractions stand for all four transconductors in every bench of the
filter (`signoff/leeward_gm.toml`). The CMFB, bias and precharge cells stay schematics, so signoff
labels the filter rows "on the schematic". The margin rows take the schematic eltp with its wire
loads from the extraction, because they probe devices by name. One row compares the model of
errors and noise with the extracted filter, and the sequencer's rows come from Icarus and from the
stock OpenROAD flow. The datasheet in `doc/` gives the same figures with the model's dynamic range
and the plots.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| THD, 300 mVpp at 50 kHz, at the corner's best code | at most -40 dBc | -45.1 dBc | ff_cold | extracted transconductors | met (-49.1 dBc at tt) |
| THD stretch goal | at most -50 dBc | -49.1 dBc | tt | extracted transconductors | missed (stretch, gates nothing) |
| THD in each of ten mismatch samples (own row) | at most -40 dBc | -48.7 dBc | tt, sample 7 | extracted transconductors | met |
| input-referred offset, sigma of 50 samples, at the best code | at most 4 mV | 3.16 mV | tt | extracted transconductors | met (3.12 mV at ss_cold) |
| corner frequency at the best code | 220 to 280 kHz | 244.6 to 257.5 kHz | ff_hot, ss_cold | extracted transconductors | met, within 3% of 250 kHz |
| corner frequency at mid-scale code (untrimmed spread) | reported | 196.1 to 380.5 kHz | ss_hot, ff_cold | extracted transconductors | reported |
| output noise, 1 kHz to 1 MHz, estimated from .noise, at the best code | at most 150 uVrms | 125.1 uVrms | tt at 125 C | extracted transconductors | met (110.6 uVrms at 27 C) |
| wake-up, output within 1% after the en edge | at most 10 us | 6.86 us | ff_hot | extracted transconductors, routed sequencer's transistors | met |
| supply current, active | at most 300 uA | 235.2 uA | tt | extracted transconductors | met |
| supply current, powered down, clock running | at most 1 uA | 0.153 uA | ff_hot | extracted transconductors, routed sequencer's transistors | met |
| passband gain at 25 kHz, whole macro, at the best code | -1 to 1 dB | -0.14 dB | ff_cold | extracted transconductors | met (-0.13 dB at tt) |
| rejection of a 2.5 MHz ripple tone | at least 30 dB | 45.2 dB | ss_cold | extracted transconductors | met (46.2 dB at tt) |
| common-mode loop phase margin, both nodes, three loads, codes 0, 7 and best | at least 60 deg | 78.3 deg | ff_cold | extracted transconductors | met |
| bias and common-mode start-up from vss and from vdd, at the best code | at most 2 us | 1.65 us | ss_cold | extracted transconductors | met |
| inner-loop Gm peaking to 20 MHz, every transconductor, codes 0, 7 and best (own row) | at most 1 dB | 0.69 dB | ff_hot | extracted transconductors | met |
| rejection from 3 to 100 MHz against the passband, at the best code (own row) | at least 40 dB | 48.9 dB | ff_hot | extracted transconductors | met |
| input common mode to differential output, 100 kHz to 10 MHz (own row) | reported | 35.1 dB | ff_hot | extracted transconductors | reported |
| supply to differential output, 100 kHz to 10 MHz, ten mismatch samples at tt (own row) | reported | 38.2 dB | tt | extracted transconductors | reported |
| bias unit current against iref/11, codes 0 and 7 (own row) | within 2% | +1.33% | ff_hot | schematic bias cell | met (-0.87% at worst low) |
| iref pin below vdd in power-down (own row) | at most 100 mV | 0.0035 to 0.021 mV | every corner | schematic bias cell | met |
| HD3 of gm_cell alone, worst of eight codes (gm_cell configuration) | at most -40 dBc | -45.5 dBc | ff_cold | extracted gm_cell | met, with DRC and LVS clean |
| HD3 of eltp alone, worst of eight codes (eltp configuration, own row) | at most -40 dBc | -45.5 dBc | ff_cold | extracted eltp | met, with DRC and LVS clean |
| smallest Vds - Vdsat in the ELTP input stack, eight codes (own row) | at least 50 mV | 88.3 mV | ss_hot | schematic | met |
| mirror PMOS Vsd - Vsdsat at code 7 (own row) | at least 100 mV | 226.6 mV | ss_hot | schematic | met |
| lowest mirror gate at code 7 (own row) | at least 150 mV | 261.9 mV | ss_cold | schematic | met |
| smallest Vds - Vdsat in the CMFB (own row) | at least 50 mV | 207.9 mV | ss_cold | schematic | met |
| model THD against the extracted filter | at most 3 dB | 0.96 dB | tt | model against extracted transconductors | met |
| systematic output offset of the model (own row) | at most 0.5 mV | below 0.0001 mV | ss_hot | model from extracted gm_cell and eltp sweeps | met |
| failed checks of the sequencer's testbench | 0 | 0 of 3780 | RTL and gates | Icarus | met |
| worst slack of the routed sequencer, 5% derate | at least 0 ns | 0.56 ns, 0.17 ns | slow, fast Liberty | OpenROAD flow | met |
| routing violations of the sequencer | 0 | 0 | | OpenROAD flow | met |

DRC in both drawn cells is the kit's KLayout deck and Magic's full rules. Neither checks antennas,
and the density rules are not run, because the cells are not finished tiles.

Four planted faults are caught in the CI run. A patch that feeds the second integrator's damping
transconductor with the output pins in the wrong order fails the thd row. A patch that draws the
plain eltp's fixed M2 fingers 11 um long instead of 12 um, in its layout and its schematic, moves
the model's systematic offset to 6.3 to 8.8 mV over the five corners (7.4 mV at tt, in the CI run's
faults check) and fails its row. A patch to the layout script that puts the ELTP's M4 fingers on the wrong tail fails LVS,
and a patch that compares the sequencer's count one edge late fails the logic bench. Two more RTL
patches are applied by the logic tests only. Taking ready from the core without its isolation
gate makes the reset check report unknown outputs. Driving the ready isolation gate from the
first synchroniser stage in place of the second passes the logic bench, because the core is held
in reset, with its ready low, whenever only that stage is high. That case is kept as a listed miss
(an expected failure in `tests/test_logic.py`) that does not fail CI.

The crossings of the specification's ranges that the locked corners leave out (tt at 125 C, sf
and fs at -40 C, ff at 125 C and 1.71 V, and passives against transistors) were run once outside
CI on the repaired cells (`make crossings`), with each block's shortest bench and the stab bench.
Every row held there but one: at ss, 1.71 V, 125 C with low passives the bias cell's unit current
is 2.31% above iref/11, over its own row's 2%. That case is listed in `signoff/pending`, and the
design notes keep the table. The sweep of every trim code at every corner (`make sweep`) was not
rerun on the repaired cells, and its table in the design notes is the first release's.

## Building and testing

The project needs the SKY130 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`,
xschem, Magic, Yosys with `read_slang`, Icarus Verilog, ngspice, Python 3 with numpy and pytest,
and `signoff`, the project's sign-off command. The plots also need matplotlib and cairosvg, which
`make plots` installs.

    make            # netlists the xschem cells, draws gm_cell and eltp, routes the sequencer's two blocks in the stock OpenROAD flow and converts them to SPICE
    make test       # pytest, then signoff run on every configuration in signoff/, then signoff/pending
    make sweep      # thd bench at every trim code and corner, outside CI
    make crossings  # each block's shortest bench at the crossings of the specification's ranges, outside CI
    make linearity  # THD against amplitude at tt, model and extracted filter, outside CI
    make picture    # the layout picture in doc/
    make plots      # the datasheet's plots, from the last make test and make linearity

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which is the one list of what is not met
or not built yet.

CI is over its budget of 25 minutes and 1.5 CPU hours on 8 cores. The clean-clone run of this
revision that stands behind the figures above passed in 44.1 minutes with 4.18 CPU hours (user
and system time of `.ci/run`), while `make crossings` and `make linearity` ran on the same machine
at the lowest priority. An earlier clean-clone run with the machine to itself took 34.5 minutes
and 3.33 CPU hours, and failed on a miscount of the sequencer in the func transient at ff_cold,
which is why the counter's step control went back to 0.1 fC. The wake and func transients take
10 to 17 CPU minutes per corner, over the 5 minute limit of one ngspice run. The design notes
give the breakdown and what was tried.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells drawn as circuits: eltp, cmfb, gm_cell, bias, precharge |
| `layout/` | the Magic script that draws gm_cell and eltp |
| `crossings/` | the configuration that adds the crossings of the specification's ranges to the locked corners |
| `netlist/` | hand-written SPICE above the leaves: integrator, leeward_core, leeward_gm |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `flow/` | the OpenROAD flow's configuration, constraints and timing script for the sequencer's two blocks |
| `benches/` | ngspice decks and fixtures, one bench per figure prefix, and the sequencer's SystemVerilog testbench |
| `leeward/` | bench commands, measurement code and the model of errors and noise in Python |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their input cases and the planted faults |
| `doc/` | the datasheet, the transconductor document, the design review table, the design notes and the plots |
