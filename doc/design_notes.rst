Design notes
============

These notes keep the failures met while the first cut of leeward-gm was designed, each with its
cause and the fix that is now in the design. Figures come from schematic runs of the benches
named beside them (``signoff sim signoff/leeward_gm.toml BENCH --corner CORNER``) unless a note
says otherwise.

Transconductor
--------------

**Gm too low with 7/11 input devices.** The plan's 7/11 lvt pairs gave 17.5 uS per side at tt
against the 20 uS that sets f0 with the capacitors of the plan. The input devices are now 9/11,
which gives 19.9 uS and -19.5 uS on the two outputs (``gm_cell`` bench, tt).

**No room for a resistive level shift.** The low-voltage PMOS mirror needs its gate about 0.3 V
below its drain. In the kit's models res_high_po is about 320 ohm per square at 0.35 um width,
so a shift of that size at the branch current needs a resistor of hundreds of squares on every
mirror. The shift is made by an lvt source follower instead.

**Peaking at 4 MHz.** The level-shifted PMOS mirror peaked by 1.4 dB near 4 MHz, which would
undo part of the ripple rejection. A 1.25 pF MIM from each mirror drain to its gate damps it,
and the transconductance is now flat within 0.37 dB to 2.5 MHz with 1.3 degrees of excess
phase at 250 kHz (an AC run of the eltp alone at tt, outside signoff).

**Unequal copies from narrow devices.** Two current copies drawn as single narrow devices gave
0.81 uA and 0.55 uA where equal currents were wanted, because narrow-width effects differ with
W. Every ratio is now made of repeated unit devices.

**Common-mode loop margin at ss_cold.** The CMFB loop had 59 degrees of phase margin at ss_cold
with 0.3 pF per side on the node. The CMFB's NMOS correction copies went from 2/10 to 1/5,
which moves their pole out and gives 64.4 degrees at ss_cold, 68.6 degrees at tt and 88.8
degrees with 2.3 pF per side. These figures come from a loop-gain run on the gm_cell alone. The
``stab`` bench, which breaks each loop in place inside leeward_core, gives 87.4 to 90.4 degrees
on both nodes at all five corners with the load grounded, floating or disconnected and at codes
0, 7 and the best code. The worst case is 87.4 degrees at ff_hot (node 2, load floating, code 7,
unity gain at 0.53 MHz). Its midpoint run shows 0.18 to 0.28 dB of peaking at 3.0 to 4.0 MHz
in the ratio of the ELTP's mid node to the common mode at its gates.

**A bench artefact.** An ngspice ``alter`` of a combined DC and tone source printed ``=``
instead of a value, so the ``gm_cell`` bench keeps its DC and tone sources separate.

Bias
----

**Slow start-up.** A plain diode on the reference mirror took 1.34 us to charge the roughly
25 pF of tail gates on vbn, against the 2 us start-up row. A boost now helps while vbn is
low: the DAC current that a 14/7 sink cannot take flows through a 0.5/1 diode, and a 20/1
device adds 40 times that surplus to vbn. Once vbn nears its final value the sink takes the
whole current and the boost is off. vbn now settles within 1% in 0.42 to 0.60 us over the
three corners, in a transient run of the bias cell alone, outside signoff.

**Common-mode start-up misses 2 us.** The ``start`` bench releases the bias with ``pre`` held
low and all four integrator nodes at vss, then at vdd. vbn settles within 1% in 0.37 to 0.41 us
from vdd, but the slowest node common mode takes 4.92 us at tt, 4.80 us at ss_cold, 4.74 us at
ff_hot, 5.51 us at ss_hot and 3.89 us at ff_cold, every time node 2 starting from vdd. From vdd,
node 2 falls at about 0.13 V/us between 1 and 3 us at tt. With 4.3 pF per side that is about
0.54 uA, close to the CMFB's whole correction range, so the common mode slews on the CMFB.
From vss, vbn also sits about 1% high until the nodes have recovered (3.0 us at tt and ff_hot,
against 0.5 us at ss_cold). The row stays pending. In the macro the sequencer holds the nodes
with the precharge for the first 2.2 us after bias_en, which this bench leaves out on purpose.

Precharge
---------

**Switches too slow from vdd.** The first precharge used nfet-only switches, which barely
conduct with their source near 0.9 V and their gate at 1.71 V. Transmission gates with L = 0.5
were still too slow. The switches are now L = 0.15 transmission gates (lvt nfet 8/0.15 with
pfet 4/0.15 on the integrator nodes), at most 1.9 kohm at ss_cold, and the nodes settle within
2 mV in 0.78 us (1.13 us with the ADC load), in a transient run of the precharge cell alone,
outside signoff.

**Mismatch seed ignored.** A ``.option seed`` placed after the header's own ``seed=1`` was
ignored, so every sample drew the same mismatch. Mismatch runs therefore leave the seed to
the header that signoff writes for each sample.

Sequencer
---------

**Counter miscounting in simulation.** In the first ``func`` run the counter skipped and
repeated states, and ``ready`` rose at 27.5 us instead of 9.6 us. The default ``chgtol`` of
ngspice (10 fC) is larger than the charge on a flop's inner node, so the step control ignored
those nodes and steps of 1 to 5 ns cut through the flops' transitions. With
``.option chgtol=1e-16`` the ``wake`` and ``func`` benches place ``pre`` at 3.32 us and
``ready`` at 9.62 us, the same edges that a run with 0.1 ns steps gives over the counter's
first states.

**Switched rail droop.** With a 4/0.5 header and 0.2 pF of decap, vdd_sw dipped to 1.61 V at a
clock edge in the 0.1 ns-step run over the first seven counts at tt. The header is now 8/0.5
with a 20 x 20 um MIM (0.8 pF), and the same run dips to 1.72 V. Over the whole count (5 ns
steps with the tighter chgtol) the lowest point is 1.63 V, when seven counter bits flip
together at the 63 to 64 edge.
The wider header still leaves idd_off at 0.028 uA at ff_hot in the ``wake`` bench, far below
the 1 uA limit.

Netlisting
----------

The gm_cell netlist written by xschem carries its own copies of eltp and cmfb, so ngspice
prints "redefinition of .subckt eltp, ignored" in every bench. The copies are identical, and
the warning is expected.

Rows not met
------------

**THD stretch goal.** The stretch row asks for -50 dBc at tt. The trimmed filter gives
-46.5 dBc there, which matches the plan's estimate of one ELTP's HD3 less 0.5 dB. The stretch
row gates nothing, and no attempt at it has been made yet.

**THD margin at ss_cold.** The binding row is met at ss_cold with -41.3 dBc, a margin of only
1.3 dB against -40 dBc. The extracted core will add wire capacitance and may cost part of that
margin.
