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

```
                 +------------------------------ leeward_gm ------------------------------+
 inp, inn ------>|  integrator 1 (C1 = 18 pF)            integrator 2 (C2 = 8 pF + load)   |
 (1 kOhm each)   |  gm_cell: ELTP + CMFB  --> node 1 --> gm_cell: ELTP + CMFB --> node 2 --|--> outp, outn
                 |  eltp (damping, crossed) <-- node 2   eltp (damping, crossed) <-- node 2|    (2 pF each)
                 |  precharge: res_high_po divider, ties both nodes to the input CM        |
 iref 10 uA ---->|  bias: reference mirror, 3-bit tail trim, power-down switches           |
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
| trim0, trim1, trim2 | input | tail-current trim code, 0 to 7 (4 is mid-scale) |
| ready | output | high once the output is valid, 85 clock cycles after the sequencer releases the bias |
| vdd, vss | supply | 1.71 to 1.89 V |

## Wake-up

With `en` low the bias is off, every path from vdd is cut, and the sequencer's counter sits on
a switched rail behind a pfet header. When `en` rises, a two-flop synchroniser asserts bias_en
on the second clock edge. The precharge network holds all four integrator nodes at the input
common mode for 22 cycles and is then released, and `ready` follows 85 cycles after bias_en.
The clock inside the sequencer then stops, so no logic switches while the ADC converts.

## Results

RESULTS_TABLE

## Building and testing

The project needs the SKY130 PDK under `$PDK_ROOT`, xschem, Yosys with `read_slang`, ngspice,
Python 3 with numpy and pytest, and `signoff`, the project's sign-off command.

    make          # netlists the xschem cells, synthesises the sequencer and converts it to SPICE
    make test     # pytest, then signoff run on every configuration in signoff/, then signoff/pending

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which is the one list of what is not met
or not built yet. A whole `make test` takes about half an hour on 8 cores.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells: eltp, cmfb, gm_cell, bias, precharge (written by the scripts in `scripts/`) |
| `netlist/` | hand-written SPICE above the leaves: integrator, leeward_core, leeward_gm |
| `rtl/` | the wake-up sequencer in SystemVerilog |
| `benches/` | ngspice decks and fixtures, one bench per figure prefix |
| `leeward/` | bench commands and measurement code in Python |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, their input cases and the planted faults |
| `doc/` | design review table and design notes |
