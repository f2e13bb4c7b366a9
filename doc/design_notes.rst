Design notes
============

These notes keep the failures met while leeward-gm was designed, each with its cause and the fix
that is now in the design. The first cut trimmed the tail current, and the sliced transconductor
replaced it after the first cut failed at the crossings of the specification's ranges. Figures
come from schematic runs of the benches named beside them (``signoff sim
signoff/leeward_gm.toml BENCH --corner CORNER``) unless a note says otherwise.

Sliced transconductor
---------------------

**Tail margin at ss_hot.** The first sliced plan's tail unit (nfet_01v8 W 5 L 6 at iref/11) has
a Vdsat of 127 mV at ss_hot in single-device runs, while the pair source sits near 0.15 to 0.18 V
at the 150 mV peak, so the tails would have kept 0 to 20 mV of margin against the 50 mV rule.
The binding corner is ss_hot and not ss_cold, because the weak-inversion Vdsat roughly doubles
from -40 C to 125 C. The tail unit is now W 13.5 L 2 (Vdsat 69 mV at ss_hot), the same device as
the eleven units of the bias diode, and the smallest input-stack margin is 87.5 mV at ss_hot over
all eight codes (``gm_cell`` bench).

**Gm peaking from the drain-gate capacitors.** With the 12/5 mirrors (about 1.2 pF of gate on the
M1 branch) and a drain-gate MIM alone, as in the first cut, outn rose by 0.9 to 1.5 dB near 3 MHz
at code 0, and the M2-branch mirror on its own peaked by 3.6 dB at 3.6 MHz. The MIM puts a zero
at gm(follower)/C below the two mirror poles, and the midpoint loop rings at the same frequency.
Larger MIMs and weaker followers moved the bump but left outn near 1 dB. Without a MIM and with a
stronger follower the AC response was flat, but the follower loop broke into a relaxation
oscillation in the transient (HD3 -12 dBc at tt, drain1 falling to 0.04 V), which an AC run does
not show. The followers are now lvt 2/1 at one tail unit, and each mirror drain reaches its gate
through a 1.25 pF MIM in series with 150 kOhm of res_high_po. Gm is flat within 0.40 dB to
2.5 MHz with at most 1.83 deg of excess phase at 250 kHz over the five corners at codes 0 and 7.

**Excess phase of outn with the long copy mirror.** The copy mirror at W 5 L 16 puts about 0.9 pF
on the copy node, a pole near 4 MHz, and outn had 2.6 to 2.9 deg of excess phase at 250 kHz at tt
and code 0. The copies keep that W/L (0.31, about 0.3 V of overdrive at tt) at 2.5/8, which gives
1.4 deg at tt and 1.83 deg at ss_hot. Their smaller area keeps them at the top of the noise list
(20.8 uVrms each at tt and 125 C, against 23 to 24 uVrms in the first cut).

**Trim weighting.** The plan allowed the switched slices to be weighted by a factor w. With
identical slices (w = 1) the ``trim`` bench already lands within 2.7% of 250 kHz at every
corner, so the slices stay identical.

**Gm asymmetry between the outputs (open).** gm_n is about 5% smaller than gm_p at every corner
(21.37 against 22.58 uS at tt, code 4). The short tails' output conductance lets the pair
currents follow the pair sources, which move by vd/4, so the copy of M2's branch falls short of
M1's. The CMFB absorbs the common-mode part. Longer tails would cost the ss_hot margin above.

**Stale gm_cell netlist.** xschem writes its own copies of eltp and cmfb into gm_cell.spice, and
ngspice keeps the first definition it reads. The Makefile rebuilt gm_cell.spice only when
gm_cell.sch changed, so the first run after resizing the leaves simulated the old cells.
build/spice/gm_cell.spice now depends on eltp.sch and cmfb.sch as well.

**Device parameters of bus-notated instances.** ngspice cannot read @m.xeltp.xm1f[7]...[vds],
because it splits the name at the first bracket. The project xschemrc sets
``bus_replacement_char`` to ``__``, so bus-notated instances netlist as ``XM1F_7_`` in every cell and
the benches can read their operating points.

**Offset scatter between 50-sample runs.** The offset row's 50 fixed-seed samples gave
2.73 mV at tt with the schematic gm_cell and 3.85 mV with the extracted one, because the two
netlists draw different samples. With 300 samples at tt (``signoff sim ... offset --samples
300``, once outside CI) the schematic gives 3.07 mV and the extracted gm_cell 3.29 mV, close to
the review's estimate of 3.1 mV, so the 50-sample figure scatters by about a sixth either way.
The PMOS mirror is the largest offset term (about three quarters of the variance in the
review's estimate), so a larger mirror is the first step if margin is wanted.

Bias of the sliced transconductor
---------------------------------

Settling below is the worst line at codes 7 and 0, to 1% of its final voltage, with 35 pF of
W 13.5 L 2 tail gates on the lines (``bias`` bench).

**Tails short of the unit current.** A plain diode of eleven W 13.5 L 2 units sits at 0.44 to
0.61 V, while the tails run near 0.2 V, and the tails carried 3.2 to 8.6% less than iref/11 in
single-device runs. A cascode with its gate on vbn held the diode drains far too low, and the
tails then carried 6 to 15% more. The reference now drops 0.3 V across a 30 kOhm res_high_po
before a cascode whose gate sits on the pin, so the diode drains stay at 0.16 to 0.22 V and the
unit current is within -0.9% to +1.3% of iref/11 at the five corners.

**Slow start-up behind a cut-off at the pin.** With the cut-off as a transmission gate under the
resistor and the charging current sensed in a 100 kOhm resistor, the lines took 2.32 us at
ss_cold and 1.80 us at ff_cold. The n-switch passes the reference only up to about vdd - Vt, so
the boost lost its drive as vbn rose. No mix of sense resistor, boost and header in fourteen
runs kept every corner under 0.92 us. The cut-off now sits at the foot of the stack, where it has
0.40 to 0.73 V of triode margin, and a second switch opens the sense path.

**Overshoot at ff_hot.** With a resistor alone as the sense element and a strong boost, vbn
overshot by 2 to over 5% at ff_hot and took up to 2.0 us to settle, because the boost stayed on
for some 30 ns after vbn crossed its final value. An lvt diode across the 171 kOhm sense resistor
now clamps it and makes the boost proportional to the charging current.

**Reference source out of room at ss_cold.** With standard-Vt sense and boost devices, the pin
rose to 1.57 V during the final approach and the reference source delivered only 5.3 to 7.6 uA.
The lvt pair lowers the sense node by about 0.2 V, and ss_cold now settles in 0.51 us.

**Two bench problems.** The unit current alternated from one 2 ns step to the next, because the
trapezoidal rule rang in the currents that the bench's drain sources feed into the tail gates,
so the ``bias`` bench uses Gear integration. Its switch margin first read 36 mV because it took
the cut-off switch's Vds across the resistor as well, and now reads 538 mV at tt.

First-cut transconductor
------------------------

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

**Common-mode loop margin at ss_cold.** The first cut's CMFB loop had 59 degrees of phase margin
at ss_cold with 0.3 pF per side on the node. Its NMOS correction copies went from 2/10 to 1/5,
which moved their pole out and gave 64.4 degrees at ss_cold, in a loop-gain run on the gm_cell
alone. The ``stab`` bench, which breaks each loop in place inside leeward_core, later gave 87.4 to
90.4 degrees on both nodes at the five corners for the first cut.

**A bench artefact.** An ngspice ``alter`` of a combined DC and tone source printed ``=``
instead of a value, so the ``gm_cell`` bench keeps its DC and tone sources separate.

First-cut bias
--------------

**Slow start-up.** A plain diode on the reference mirror took 1.34 us to charge the roughly
25 pF of tail gates on vbn, against the 2 us start-up row. A boost now helps while vbn is
low: the DAC current that a 14/7 sink cannot take flows through a 0.5/1 diode, and a 20/1
device adds 40 times that surplus to vbn. Once vbn nears its final value the sink takes the
whole current and the boost is off. vbn now settles within 1% in 0.42 to 0.60 us over the
three corners, in a transient run of the bias cell alone, outside signoff.

**Common-mode start-up with the precharge off.** The first ``start`` bench released the bias
with ``pre`` held low and all four integrator nodes at vss, then at vdd. vbn settled within 1% in
0.37 to 0.41 us, but node 2 starting from vdd took 4.92 us at tt (3.89 to 5.51 us over the five
corners) on the first cut, because the common mode slewed on the CMFB's whole correction current
(about 0.54 uA on 4.3 pF per side). In every power-down state the sequencer holds ``pre`` high,
and it keeps it high for 22 clock cycles after bias_en rises, so the bench now drives ``pre`` the
same way. The precharge pulls the nodes to the input common mode while the bias comes up, and the
CMFB takes over with the nodes already in place. With the sliced CMFB's larger correction range,
the pre-low case at tt takes 2.20 us from vdd (the ``start`` deck of a CI-style run with ``pre``
held low, schematic gm_cell, run once outside signoff), against 4.92 us for the first cut.

Benches
-------

**Control variable in a file name.** ``wrdata start_$level.txt`` inside a ``foreach`` failed with
"level.txt: no such variable", because ngspice reads the whole ``$level.txt`` as the name. The
start deck has two plain blocks (from vss, from vdd) instead of a loop.

**PWL edge lost on reset.** ``alterparam`` needs a ``reset`` before the second run, and the reset
drops the PWL that was altered onto the fixture's bias_en source. The edge is altered in again
after the reset.

**Reference break loaded the node it measured.** The stab method's known-answer test first fed
the feedback transconductors' control node through 1 Gohm, which loaded the 10 kohm sum node and
left a 1.2e-5 error at low frequency. With 1e15 ohm the method and the reference agree within
1e-9.

**Sign check against the sweep start.** The phase-margin check first refused a loop whose phase
at the first point was beyond 45 degrees, and a test loop with a pole at the sweep's first
frequency tripped it. The sweep now starts at 1 Hz and the check refuses only 90 degrees or
more, which a swapped sign (180 degrees) still trips.

**Missing start record.** ``measure.read_columns`` raised FileNotFoundError for a missing
record, which the post script's handler did not catch. The post script checks that each record
exists and raises MeasureError.

**Two threads per deck.** ngspice here is built with OpenMP and runs two threads unless told
otherwise, so the plain decks, whose runs signoff starts in parallel, overloaded the eight cores.
Every deck now sets ``num_threads=1``.

**Sample runs that filled the memory.** The first code sweep and crossings runs called
``signoff sim`` on the thd bench, which also ran the ten samples of the mismatch row at each call,
so about 44 ngspice runs of some 600 MB each ran at once and one wake run was killed. Both scripts
now pass ``--samples 0 -j 1`` and keep their own count of parallel jobs.

**A NaN would drop out of a worst case.** The ``gm_cell`` bench takes its worst margins and HD3
by comparisons, which a NaN fails, so one unreadable device would leave the figure at its
starting value. The bench counts the values it reads and prints its figures only when every one
is a number, as ``gm_cell_hd3`` does for its eight codes.

**func too slow for CI.** With the sliced cells the 54 us ``func`` run took about 20 minutes per
corner. In a 6 us run at tt, the 10 MHz clock's edges cost three quarters of the time (173 s
against 44 s with the clock held low), while KLU saved 6% and a 10 ns step limit nothing. The
clock is only needed while the macro wakes, so ``func`` now stops it 12 us after ``en`` rises,
after ``ready``. The ``wake`` bench keeps it running, and its idd_active is taken with the clock
running after ``ready``.

**Step control in the wake and func transients.** Both transients keep 0.1 fC of chgtol and their
2 ns (wake) and 5 ns (func) steps only while the counter runs, then pause and go back to the
default chgtol. Options changed during a pause are ignored after a ``tran`` command, but they take
effect when the deck has its own ``.tran`` card and the control block calls ``run`` (on a small RC
deck the points after the pause went from 2354 to 2303, and in the wake run from 50 to 33 per
clock period after ready). The first pause makes ngspice print "Too many iterations without
convergence" as a status line, and the run then goes on to the same figures as a run without a
pause, so the bench ignores that line only right after a planned pause. Looser settings while the
counter runs failed. 1 fC with 10 ns steps gave the same edges as the 0.1 fC run at tt (bias_en,
pre and ready within 0.6 ns, every edge compared) and at ss_cold, but put ready 18 periods late at
ff_hot. A 20 ns step in func, even at 0.1 fC, put pre on the 23rd rising edge and ready never
rose. Both benches now fail unless ready rises on its planned clock edge, so a miscount can no
longer pass. These runs were ``signoff sim`` runs of the two benches on the extracted gm_cell.

**idd_off below a nanoampere.** A looser chgtol before en gave 2.26 nA against 1.31 nA at tt, so
the powered-down lead-in keeps 0.1 fC. At ff_hot, where the row applies, the figure agrees with
the release to 0.05%.

Layout
------

**Latch-up rules.** Magic's full rules reported LU.2 and LU.3 (83 hits, KLayout was clean),
because each row's only tap stripe sat under its track channel and the tops of the 13.5 um tails
and the 12 um PMOS were more than 15 um from a tap. A second tap stripe on local interconnect
now runs just under each row's diffusion.

**Wire loads and LVS.** LVS refuses the estimated wire-load capacitors. They carry
``lvs_ignore=open`` in eltp.sch and cmfb.sch, and gm_cell is netlisted a second time with
``lvs_ignore`` set for LVS, and eltp the same way now that it is drawn.

**Probes in a flat cell.** The ``gm_cell`` bench reads device operating points inside the ELTP
and CMFB by name, which the flat extracted gm_cell does not have. It now places the schematic
eltp and cmfb itself, and the ``gm_cell_hd3`` bench (HD3 only, from the ports) serves the drawn
block's configuration. The ``stab`` bench breaks the extracted gm_cell at the devices whose gates
sit on its outputs, which are the CMFB's sense pairs.

**Bias without a layout.** The first ``gm_cell_hd3`` bench used the bias cell, which is not drawn,
so sign-off judged the row on the schematic. The bench now builds the bias cell's reference stack
and line switches from kit devices.

**A script error left the old GDS.** Magic exits 0 after an error in its script and leaves the
last GDS in place, so a layout fault that broke the script was simulated on the unchanged cell.
The Makefile now removes the GDS first and fails on an error in Magic's log.

**Probes once eltp was drawn.** With the plain eltp drawn, signoff handed every bench the
extracted eltp, and the ``gm_cell`` bench failed on 736 device names that the flat netlist does
not have. That bench is now a command bench that includes the schematics of eltp, cmfb and bias
itself (with eltp's wire loads from the extraction), so its margin rows are schematic figures by
design, as the README says.

**Reference tracks next to outn.** After the first redraw, with the CMFB gate channel already in
the order refn, vss, outp, outn, vss, refp, refp and refn still coupled about 13 fF to outn. The
cause was the right-edge metal3 columns, where the reference columns stood next to outn's. The
port columns are now ordered with the supplies between the references and the outputs, and every
reference-to-output coupling in the extraction is below 0.6 fF (up to 26.7 fF in the release).

**A fault that leans on the build.** The planted short-M2 fault changes the plain eltp's drawn
fingers and its schematic together, so that eltp's LVS still matches and the model bench sees the
offset. Its build remakes only eltp's netlists and the layouts. gm_cell's LVS netlist, which also
contains eltp, is not remade in the patched copy, and that is what keeps gm_cell's LVS matching,
because gm_cell's own drawn fingers are not changed.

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
With the wider header the ``wake`` bench of the first cut, with the one-piece synthesised
sequencer, gave 0.028 uA of idd_off at ff_hot, far below the 1 uA limit.

**Short en pulses reaching bias_en.** On the sequencer as first written, the logic bench failed
its pulse checks on the RTL and on gates. An en pulse of 95 or 99.9 ns that rose 10 ns after a
rising clock edge set bias_en high for the last 5 to 10 ns of the pulse. The clock AND gate
makes an early rising edge when en rises while clk is high, and the synchroniser, clocked on the
rising edge, counted it as the first of its two edges. A pulse of little more than half a period
therefore reached bias_en. The synchroniser now takes the falling edge of the inside clock. The
early rise no longer counts, en must stay high across two falling edges (more than a whole
period) to reach bias_en, and the early fall on a falling en comes together with the reset. The
core still counts rising edges, so pre is released on the 22nd rising edge after bias_en and
ready rises on the 85th, 21.5 and 84.5 periods after bias_en. Measured from the en edge, pre
(22.5 to 23.5 periods) and ready (85.5 to 86.5 periods) keep the ranges they had, and only
bias_en comes half a period later. The core's reset now rises half a period before its first
clock edge, so the counter's increment no longer needs its gate on reset_n. The two synchroniser
flops map to dfrtn_1. The change was then reviewed (S-1 to S-7 in the design review table), and
the CI run of this revision ran the ``wake`` and ``func`` benches on the routed netlist of the
changed sequencer at every corner.

**Unused state read as ready.** The review found that the core's unused state code 2'b10, which
only a power-up with en high can reach, read as ready with pre still high, and ready stopped the
clock, so the state held until en fell. The default branch now returns to BIAS on the next edge,
and ready decodes the whole state, so 2'b10 reads as not ready and the clock keeps running. The
logic bench gives 0 failures in 3780 checks after the change, and its planted fault still gives
414.

Logic bench
-----------

The ``logic`` bench runs the sequencer's self-checking testbench (``benches/logic/``) in Icarus
Verilog on the RTL and on gates. It builds the gate netlist itself from ``rtl/wake_seq.sv`` in
its own run folder with the project's Yosys script, and simulates it with the kit's functional
cell models, where every flop switches one unit (1 ns) after its clock. Each netlist runs nine
times, at fc of 220, 250 and 280 kHz with Q of 0.6, 0.707 and 0.8, and every run has a fixed
seed of its own (11, 21 and so on up to 91). Every run makes 210 checks, so the bench reports
3780, and it prints no figure at all when a tool is missing, a build fails or a run stops short
of its summary line.

The testbench runs around the filter model. It takes the exact one-period state update of the
biquad (``Biquad.transition`` at 100 ns) as plusargs. The model's state sits at zero while pre
is high, and takes one step per clock period while bias_en is high and pre is low, with 100 mV
differential at the input. The switched rail is modelled too. The core's two outputs are forced
unknown from 20 ns after en falls until 30 ns after en rises, and on the RTL the core's state
becomes unknown, so the outputs must come through the isolation gates.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Check
     - Pass condition
   * - planned edges
     - bias_en rises once, on the second falling clock edge after en rises, pre falls on the
       22nd rising edge after that and ready rises on the 85th
   * - plan
     - in every wake the outputs, sampled midway between clock edges, match the planned state
   * - settling
     - ready rises only after the model's output has stayed within 1% of 100 mV, and the model
       stays in that band for the last 50 of its steps
   * - en low
     - in OFF before and after the first synchroniser edge, in BIAS, SETTLE and READY, and
       exactly on the BIAS, SETTLE and READY edges (15 cases), every output is at its OFF level
       in the same time step (within 2 ns on gates) and known, and nothing moves for five
       periods
   * - short en pulses
     - 25 pulses of 10 to 99.9 ns, starting on, between and just before clock edges, move no
       output
   * - no clock
     - en high for 10 us with clk held low, and again held high, moves no output
   * - power-up with en high
     - from every flop and latch unknown, and then from eight random states per run, en low
       sets the OFF levels at once with no unknown output, and a normal wake follows
   * - clock stop
     - the inside clock has no edge in READY or while en is low

The reset test is part of every en-low check, which fails on an unknown or floating output
(``$isunknown``). On the RTL the random states are written into the variables, and on gates each
flop and latch is loaded through its own pins with a forced clock pulse. Across the 18 runs that
makes 144 random power-up states, among them READY with the clock stopped and the unused state
code, which holds ready and pre high together.

``signoff sim signoff/leeward_gm.toml logic --corner tt`` reports ``failures = 0`` and
``checks = 3780``. The planted fault (``tests/faults/ready_compare_late.patch``, ready one
rising edge late) gives 414 failures, 23 in each run. Ten further slips of the RTL were tried
outside CI, each on the RTL and on gates at 250 kHz and Q 0.707. Eight were caught: the BIAS
compare one count early, the ready isolation driven by en (once in the kit-cell instance and
once in the RTL's assignment), the pre isolation cell driven by en, the RTL's pre assignment
without its isolation, the synchroniser back on the rising edge or without its asynchronous
reset, and the ready clock gate never closing. Removing one synchroniser stage makes the Yosys
script's own assertion fail, so the bench cannot build and prints no figure. The ready isolation
gate driven by the first synchroniser stage in place of the second passes, because the core is
already in reset whenever that stage is high.

The bench does not cover timing. The cell models have no setup, hold or recovery checks and no
metastability, so the synchroniser's protection and the reset release are argued from the design
and left to the flow's timing. The rail and its header are modelled only as unknown outputs, and
their current is the ``wake`` bench's. The gates are Yosys's netlist, not the routed one.

Sequencer flow
--------------

The sequencer goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in
``$FLOW_HOME``, platform sky130hd) as two blocks with separate supplies, and the wake netlist is
built from what was routed. ``python3 -m leeward.flow`` runs both blocks at once, on two cores
each, from the configurations in ``flow/``. Both are synthesised from ``rtl/wake_seq.sv`` by the
flow's slang front end with ``SYNTHESIS`` defined, so the always-on block keeps the kit cells that
the RTL names for its clock gate and isolation gates. No lpflow cell is mapped or inserted.

.. list-table::
   :header-rows: 1

   * - block
     - supply
     - cells placed (without tap and fill)
     - die
   * - wake_seq_always_on
     - vdd
     - 16
     - 22.2 x 22.2 um
   * - wake_seq_core
     - vdd_sw
     - 30
     - 38.4 x 38.4 um

Each block's grid names its own rail and vss, with met1 rails and met4 stripes that carry the
pins. The detailed router's seed is fixed, and two runs gave the same netlists and figures.

**Constraints.** Both blocks run on one 100 ns clock. In the always-on block it enters at
``clk``, and ``clock_inside`` carries a generated clock on its output port, so the interface is
timed from the inside clock's edge at the block boundary. The core's clock is created on its
``clock`` port. The two SDC files read one budget, ``flow/budget.sdc``. The synchroniser takes
the falling edge, so awake (the core's reset_n) is timed from the falling edge that launches it,
half a period before the core's next rising edge:

.. list-table::
   :header-rows: 1

   * - signal
     - direction
     - window after the inside clock's edge
   * - awake (core reset_n)
     - always-on to core
     - 0.5 to 5 ns after the falling edge
   * - core_settle, core_ready (core settle, ready)
     - core to always-on
     - 0 to 5 ns after the rising edge

The lower end of the reset window covers the removal check of the core's flops, and the flow
placed delay cells on the always-on side of it. ``en`` is asynchronous, so its paths keep only a 10 ns
bound with no hold check. bias_en, pre and ready must settle within 20 ns of ``clk``. Inputs are
driven by buf_2, and outputs see 10 fF between the blocks and 50 fF towards the filter.

**Corners and derate.** The slow corner is the ss_n40C_1v60 Liberty with the kit's max
extraction rules, and the fast corner is ff_n40C_1v95 with the min rules. Both lie outside the
supply range (1.60 V and 1.95 V against 1.71 to 1.89 V), so they bound it. Both SDC files set a
5% derate (``set_timing_derate -early 0.95`` and ``-late 1.05``, on cells and nets), and the
flow repairs hold with a 0.1 ns margin. After the flow, ``flow/timing.tcl`` extracts each block
and times it once for each corner, in a session of its own. The bench prints the worst setup or
hold slack of both blocks at each corner (recovery and removal count as setup and hold), and as
violations the router's count after its last iteration, checked against its DRC report, plus the
antenna nets of the last check. KLayout's DRC of the flow's GDS is not run.

.. list-table::
   :header-rows: 1

   * - block
     - setup slow
     - hold slow
     - setup fast
     - hold fast
     - violations
   * - wake_seq_always_on
     - 0.702 ns
     - 0.564 ns
     - 3.534 ns
     - 0.168 ns
     - 0
   * - wake_seq_core
     - 2.958 ns
     - 0.909 ns
     - 4.362 ns
     - 0.285 ns
     - 0

In the first release's CI run the ``flow`` bench printed slack_slow_ns = 0.5639, slack_fast_ns = 0.1677 and
violations = 0. The whole flow, both blocks and the four timing runs, took 78 s and 128 s of CPU
time there, and it runs once more in ``make`` for the wake netlist.

**Wake netlist.** ``make`` writes the top from the RTL with both blocks as black boxes
(``scripts/wake_seq_top.tcl``) and joins it with the two routed netlists, which the flow writes
with every placed cell, in ``scripts/gates_to_spice.py``. Tap and fill cells hold no device and
are left out. A decap cell would be kept, because it leaks, but the flow placed none. The header
pfet and the 0.8 pF MIM on vdd_sw stay in ``leeward_gm.spice``. The ``wake`` bench on this
netlist gave, in the first release's CI run:

.. list-table::
   :header-rows: 1

   * - corner
     - settle_us
     - ready_us
     - idd_off_ua
     - idd_active_ua
   * - tt
     - 6.677
     - 8.621
     - 0.00130
     - 196.6
   * - ss_hot
     - 6.720
     - 8.622
     - 0.0858
     - 256.5
   * - ff_hot
     - 6.766
     - 8.621
     - 0.138
     - 200.1

The one-piece Yosys netlist had given 6.677 us, 8.621 us and 0.00122 uA at tt, and 0.122 uA of
idd_off at ff_hot, in the CI run of the revision before the flow.

**Isolation gates without supply pins.** The first always-on run marked the isolation gates and
the clock gate dont_touch, to keep buffers off the core's floating outputs, and global_connect
then skipped their power pins (ODB-0383). Only the two nets from the core are dont_touch now.
In the routed netlist core_settle and core_ready reach only their isolation gates.

**Clock latency mixed across corners.** With both corners in one session, the flow times the
awake output against clock_inside's slow latency with fast data. It saw -0.62 ns of hold slack
there and added two delay cells. Timed at the fast corner alone, the path had 0.58 ns with those
cells, which added 0.72 ns, so without them it would miss by about 0.14 ns and one cell would do.
The figures therefore come from the separate timing runs. These numbers are from the sequencer
before its synchroniser moved to the falling edge. On the final sequencer the flow places three
clkdlybuf4s50_1 on awake, and the always-on block keeps 0.70 ns of setup slack at the slow corner
and 0.17 ns of hold slack at the fast one, so we leave the extra delay.

**Open output in the routed netlist.** The clock tree builder placed a dummy load in the core
(clkbuf_1 whose output drives nothing), and the converter, which allowed an open output only on
the tie cell, refused it. It now accepts any open output, known by the kit's output pin names,
and still fails on an open input.

**Wake bench slowed by the flow's buffers.** With the flow's defaults the routed sequencer had
53 cells and 724 transistors, against 36 cells and 501 transistors from the one-piece synthesis.
A 19 us transient of the sequencer alone took 248 s against 89 s, the ``wake`` bench at tt took
11.4 minutes of transient against 4.9, and idd_off at ff_hot rose from 0.122 to 0.156 uA. Most of
the difference was port buffers (clkdlybuf4s15_1) and two-level clock trees of clkbuf_4 and
clkbuf_8. The blocks abut inside the macro, so the ports now get no buffers, and the trees use
clkbuf_2 (``DONT_BUFFER_PORTS`` and ``CTS_BUF_LIST``). That gives 42 cells, timing still met at
both corners, 151 s for the sequencer alone and 7.9 minutes for the ``wake`` transient at tt
(8.8 at ff_hot), with 0.137 uA of idd_off at ff_hot. The transient is still over the 5 minute
budget of one ngspice run, and ``func`` carries the same netlist. In the CI run of the final
sequencer the ``wake`` transient at tt took 8.1 minutes while other benches shared the machine,
and the whole ``.ci/run`` took 31 and 33 minutes in the last two clean-clone runs, so both the
5 minute budget of one run and the 30 minute aim of CI are missed.

**Hold cells that leaked at ss_hot.** The first CI run on the routed netlists gave idd_off of
1.95 uA at ss_hot, against 0.086 uA there with the one-piece netlist (the row itself is judged at
ff_hot, where it was 0.137 uA). An operating point of the wake deck at ss_hot, with every
sequencer device's current printed, put 0.93 uA in each of the two dlygate4sd3_1 hold cells on
awake, through the off 0.42/0.5 um pfet_01v8_hvt of their middle stage. The same device alone
leaks 0.97 uA at vgs = 0 in the kit's ss model at 125 C, against 8 pA at ff and 2 pA for a 1 um
wide one, so this is the model bin and not a real path. The flow no longer uses dlygate4sd3_1
(``DONT_USE_CELLS``), hold repair placed three clkdlybuf4s50_1 in its place, timing still meets
at both corners, and the operating point at ss_hot is back to 0.086 uA (0.138 uA at ff_hot).

Netlisting
----------

The gm_cell netlist written by xschem carries its own copies of eltp and cmfb, so ngspice
prints "redefinition of .subckt eltp, ignored" where the schematic gm_cell is simulated. The
copies are identical, and the warning is expected.

Trim-code sweep
---------------

``make sweep`` runs the ``thd`` bench at every trim code and corner, with the extracted gm_cell
in both integrators, and records the THD and the largest excursion of the output common mode
from the input common mode over the measured window. The table below is from that run on the
first release (extracted gm_cell, schematic eltp), and the sweep was not rerun on the repaired
cells of this revision. No code at any corner comes near -30 dBc or 100 mV, so the sweep lists
no miss.

.. list-table::
   :header-rows: 1

   * - code
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - 0
     - -47.1 dBc, 7 mV
     - -43.9 dBc, 8 mV
     - -50.5 dBc, 8 mV
     - -50.2 dBc, 9 mV
     - -45.4 dBc, 7 mV
   * - 1
     - -47.8 dBc, 7 mV
     - -44.7 dBc, 8 mV
     - -51.2 dBc, 8 mV
     - -50.3 dBc, 9 mV
     - -46.5 dBc, 7 mV
   * - 2
     - -48.6 dBc, 7 mV
     - -45.5 dBc, 8 mV
     - -51.9 dBc, 8 mV
     - -50.6 dBc, 9 mV
     - -47.4 dBc, 7 mV
   * - 3
     - -49.4 dBc, 8 mV
     - -46.3 dBc, 8 mV
     - -52.6 dBc, 9 mV
     - -51.0 dBc, 10 mV
     - -48.3 dBc, 7 mV
   * - 4
     - -50.2 dBc, 8 mV
     - -47.1 dBc, 8 mV
     - -53.3 dBc, 9 mV
     - -51.4 dBc, 10 mV
     - -49.1 dBc, 7 mV
   * - 5
     - -50.9 dBc, 8 mV
     - -47.8 dBc, 9 mV
     - -54.0 dBc, 9 mV
     - -51.9 dBc, 10 mV
     - -49.8 dBc, 7 mV
   * - 6
     - -51.5 dBc, 8 mV
     - -48.4 dBc, 9 mV
     - -54.5 dBc, 9 mV
     - -52.3 dBc, 10 mV
     - -50.5 dBc, 7 mV
   * - 7
     - -52.1 dBc, 8 mV
     - -49.0 dBc, 9 mV
     - -55.1 dBc, 10 mV
     - -52.8 dBc, 11 mV
     - -51.1 dBc, 8 mV

The THD at one corner falls by about 5 dB from code 0 to code 7, not because a slice's
overdrive changes (it does not), but because fc rises with the code and the 50 kHz tone sits
further below it. At each corner's best code (3, 3, 3, 7 and 0) the figures match the ``thd``
row. The first cut gave -34.5 dBc at ss_cold's code 0 and -6.8 dBc at tt and 125 C's code 7.

Crossings
---------

``make crossings`` runs the shortest bench of each block once at the crossings of the
specification's ranges that the five locked corners leave out (``crossings/leeward_gm.toml``
adds them to the locked ones), with no mismatch. On the repaired cells of this revision, with
gm_cell and eltp both extracted, it now also runs the ``stab`` bench for the inner loops. The
table below is from that run, made once outside CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - gm_cell HD3, stack margin
     - bias unit error, settling
     - trim: fc (code)
     - thd (CM shift)
     - stab: phase margin, inner peaking
     - start
     - wake: settle, ready, idd_off, idd_active
   * - tt, 1.8 V, 125 C
     - -53.3 dBc, 112.3 mV
     - +0.37%, 0.42 us
     - 247.4 kHz (5)
     - -52.7 dBc (10 mV)
     - 80.0 deg, 0.53 dB
     - 1.35 us
     - 6.78 us, 8.62 us, 0.111 uA, 267 uA
   * - sf, 1.71 V, -40 C
     - -46.0 dBc, 139.5 mV
     - +0.04%, 0.37 us
     - 245.6 kHz (1)
     - -45.3 dBc (7 mV)
     - 79.3 deg, 0.47 dB
     - 1.33 us
     - 6.87 us, 8.62 us, 0.001 uA, 203 uA
   * - fs, 1.71 V, -40 C
     - -46.0 dBc, 90.8 mV
     - +0.06%, 0.52 us
     - 241.1 kHz (1)
     - -45.0 dBc (8 mV)
     - 79.3 deg, 0.44 dB
     - 1.45 us
     - 6.89 us, 8.62 us, 0.001 uA, 202 uA
   * - ff, 1.71 V, 125 C, low passives
     - -52.8 dBc, 134.7 mV
     - +1.38%, 0.51 us
     - 244.3 kHz (3)
     - -52.2 dBc (8 mV)
     - 79.1 deg, 0.62 dB
     - 1.21 us
     - 6.86 us, 8.62 us, 0.148 uA, 238 uA
   * - ff, 1.89 V, 125 C, high passives
     - -52.6 dBc, 137.9 mV
     - -0.86%, 0.40 us
     - 245.9 kHz (6)
     - -51.9 dBc (10 mV)
     - 81.1 deg, 0.50 dB
     - 1.48 us
     - 6.81 us, 8.62 us, 0.153 uA, 282 uA
   * - ss, 1.71 V, -40 C, low passives
     - -46.6 dBc, 91.3 mV
     - +1.20%, 0.48 us
     - 236.8 kHz (0)
     - -45.5 dBc (7 mV)
     - 77.8 deg, 0.52 dB
     - 1.33 us
     - 7.01 us, 8.62 us, 0.001 uA, 188 uA
   * - ss, 1.71 V, 125 C, low passives
     - -54.0 dBc, 84.7 mV
     - +2.31%, 0.59 us
     - 249.2 kHz (4)
     - -53.1 dBc (11 mV)
     - 78.6 deg, 0.60 dB
     - 1.25 us
     - 6.74 us, 8.62 us, 0.097 uA, 254 uA
   * - ff, 1.71 V, -40 C, high passives
     - -45.4 dBc, 138.4 mV
     - -0.89%, 0.42 us
     - 248.7 kHz (2)
     - -44.8 dBc (6 mV)
     - 80.5 deg, 0.54 dB
     - 1.51 us
     - 6.80 us, 8.62 us, 0.001 uA, 217 uA

Every row that these benches hold is met at every crossing but one. At ss, 1.71 V, 125 C with
low passives the bias cell's unit current is 2.31% above iref/11, against the 2% of the
``bias_unit_current`` row. The bias cell is unchanged from the release, which gave 0.926 uA
there, and the row is new in this revision. It was not mended, and the case is listed in
``signoff/pending``. The stretch row asks for -50 dBc at tt only and is left out. The run shared
the machine with a clean-clone CI run at the lowest priority, and its ``wake`` run at tt and
125 C hit signoff's 30 minute limit, so that one run was repeated alone.

The tables below are the first release's, with the extracted gm_cell and the schematic eltp.

.. list-table::
   :header-rows: 1

   * - crossing
     - gm_cell HD3, margin
     - bias unit current, settling
     - trim: fc (code)
     - thd (CM shift)
     - start
     - wake: settle, idd_active
   * - tt, 1.8 V, 125 C
     - -53.2 dBc, 111.6 mV
     - 0.909 uA, 0.42 us
     - 245.8 kHz (5)
     - -52.9 dBc (9 mV)
     - 1.19 us
     - 6.71 us, 228 uA
   * - sf, 1.71 V, -40 C
     - -46.0 dBc, 138.9 mV
     - 0.904 uA, 0.37 us
     - 243.6 kHz (1)
     - -45.6 dBc (7 mV)
     - 1.20 us
     - 6.78 us, 165 uA
   * - fs, 1.71 V, -40 C
     - -46.0 dBc, 90.2 mV
     - 0.904 uA, 0.52 us
     - 239.4 kHz (1)
     - -45.3 dBc (8 mV)
     - 1.30 us
     - 6.81 us, 164 uA
   * - ff, 1.71 V, 125 C, low passives
     - -52.8 dBc, 133.9 mV
     - 0.918 uA, 0.51 us
     - 243.0 kHz (3)
     - -52.6 dBc (7 mV)
     - 1.11 us
     - 6.77 us, 199 uA
   * - ff, 1.89 V, 125 C, high passives
     - -52.5 dBc, 137.7 mV
     - 0.898 uA, 0.40 us
     - 244.1 kHz (6)
     - -52.2 dBc (9 mV)
     - 1.29 us
     - 6.74 us, 244 uA
   * - ss, 1.71 V, -40 C, low passives
     - -46.6 dBc, 90.7 mV
     - 0.915 uA, 0.48 us
     - 235.3 kHz (0)
     - -45.8 dBc (8 mV)
     - 1.20 us
     - 6.90 us, 150 uA
   * - ss, 1.71 V, 125 C, low passives
     - -53.9 dBc, 83.9 mV
     - 0.926 uA, 0.59 us
     - 247.7 kHz (4)
     - -53.3 dBc (10 mV)
     - 1.15 us
     - 6.66 us, 214 uA
   * - ff, 1.71 V, -40 C, high passives
     - -45.4 dBc, 137.8 mV
     - 0.896 uA, 0.42 us
     - 246.4 kHz (2)
     - -45.1 dBc (7 mV)
     - 1.32 us
     - 6.74 us, 180 uA

The only figure near a target is fc at ss with low passives and -40 C, where code 0 gives
235.3 kHz, 5.9% under 250 kHz. The row allows 12%, and the 6% aim applies to the locked corners.
The powered-down current stays under 0.13 uA at every crossing. The first cut, run the same way,
collapsed at tt and 125 C (-6.8 dBc) and gave -36.2 dBc at ss and ff at -40 C with low passives.

After the sequencer was routed as two blocks and its synchroniser moved to the falling edge, the
``wake`` bench alone was run again at the same eight crossings (``scripts/crossings.py --bench
wake``), on the routed netlist without the dlygate4sd3_1 cells. Every row it holds was met:

.. list-table::
   :header-rows: 1

   * - crossing
     - settle
     - ready
     - idd_off
     - idd_active
   * - tt, 1.8 V, 125 C
     - 6.71 us
     - 8.62 us
     - 0.099 uA
     - 228 uA
   * - sf, 1.71 V, -40 C
     - 6.78 us
     - 8.62 us
     - 0.001 uA
     - 165 uA
   * - fs, 1.71 V, -40 C
     - 6.81 us
     - 8.62 us
     - 0.001 uA
     - 164 uA
   * - ff, 1.71 V, 125 C, low passives
     - 6.77 us
     - 8.62 us
     - 0.133 uA
     - 199 uA
   * - ff, 1.89 V, 125 C, high passives
     - 6.74 us
     - 8.62 us
     - 0.138 uA
     - 244 uA
   * - ss, 1.71 V, -40 C, low passives
     - 6.90 us
     - 8.62 us
     - 0.001 uA
     - 150 uA
   * - ss, 1.71 V, 125 C, low passives
     - 6.66 us
     - 8.62 us
     - 0.086 uA
     - 214 uA
   * - ff, 1.71 V, -40 C, high passives
     - 6.74 us
     - 8.62 us
     - 0.001 uA
     - 180 uA

With the routed sequencer the powered-down current stays under 0.14 uA at every crossing.

Model of errors and noise
-------------------------

The ``model`` bench fits the model in the same run as the transistors it is compared with. At the
corner it first finds the best trim code with the trim bench's search. It then sweeps gm_cell
(the extracted layout) and the plain eltp (extracted too since this revision) on their own at that code, each with the
bias cell and its outputs held at 0.9 V, over +-0.6 V differential in 5 mV steps, and runs
``.noise`` on the same fixture from 1 kHz to 1 MHz. The node capacitances come from the MIM sizes
in ``netlist/`` and the load in the core fixture, each simulated as the kit's cap_mim_m3_1 at the
corner. Last it runs the thd deck on leeward_core, exactly as the ``thd`` bench does.

Each transconductor is a polynomial of degree 11 in its differential input. Over +-0.6 V it
leaves a largest residual of about 1e-10 A against 10 uA, and the fitted HD3 at 300 mVpp agrees
with a direct interpolation of the sweep to 0.01 dB at any degree from 7 up. Degree 5 over the
same range is 0.4 dB off. The noise is fitted as a white floor with a 1/f corner, after the
thermal noise of the fixture's two 1 kOhm source resistors is taken off. The filter's node
equations are integrated by fourth-order Runge-Kutta on the record's own grid (65536 points over
64 periods of 50 kHz, after 4 periods from rest), so the step is 19.5 ns against a time constant
of 0.64 us. A linear filter gives below -150 dBc on that record.

What the model leaves out: the transconductors' output conductance and output capacitance, the
common-mode loops, and any correlation between the four transconductors' noise (the bias cell
feeds all four, and each block's sweep counts its noise once). The model's fc therefore comes
out 1 to 2% above the transistors' at the same code.

At tt in the first release (``signoff sim signoff/leeward_gm.toml model --corner tt``, extracted
gm_cell, schematic eltp) the model gave -50.06 dBc at 300 mVpp against -49.42 dBc from the extracted filter, a difference of
0.64 dB against the 3 dB limit. The fit gave gm 20.16 uS per side and HD3 -49.66 dBc for
gm_cell, and 20.15 uS and -49.67 dBc for eltp. ``make linearity`` then ran the thd bench on
the extracted filter at seven amplitudes, at code 3:

.. list-table::
   :header-rows: 1

   * - amplitude (mVpp)
     - 100
     - 200
     - 300
     - 400
     - 500
     - 600
     - 800
   * - model (dBc)
     - -69.47
     - -57.31
     - -50.06
     - -44.76
     - -40.48
     - -36.81
     - -30.50
   * - extracted filter (dBc)
     - -67.95
     - -56.53
     - -49.42
     - -44.17
     - -39.92
     - -36.26
     - -29.94

The model stays 0.5 to 0.8 dB below the transistors from 200 to 800 mVpp and 1.5 dB below at
100 mVpp, where the transistors' own floor starts to show. The whole bench takes about 1 minute
50 seconds at tt on one core.

With the repaired and drawn transconductors of this revision (both extracted, and THD over one
period of a 30 us record), ``make linearity`` gave -67.81, -56.24, -49.10, -43.83, -39.56, -35.88
and -29.54 dBc for the extracted filter at the same amplitudes, while the model's curve stayed
within 0.01 dB of the table. The model is now 0.9 to 1.7 dB below the transistors, and 0.96 dB at
300 mVpp in the CI run. The cause of the larger gap was not looked into.

In the first release's CI run the ``model`` bench gave, at each corner's best code:

.. list-table::
   :header-rows: 1

   * - corner
     - model THD
     - extracted filter THD
     - difference
     - model fc
     - transistor fc
   * - tt
     - -50.06 dBc
     - -49.42 dBc
     - 0.64 dB
     - 250.9 kHz
     - 248.5 kHz
   * - ss_cold
     - -46.94 dBc
     - -46.32 dBc
     - 0.62 dB
     - 257.6 kHz
     - 255.2 kHz
   * - ff_hot
     - -53.13 dBc
     - -52.63 dBc
     - 0.50 dB
     - 246.1 kHz
     - 243.5 kHz
   * - ss_hot
     - -53.93 dBc
     - -52.75 dBc
     - 1.17 dB
     - 245.0 kHz
     - 243.5 kHz
   * - ff_cold
     - -45.98 dBc
     - -45.43 dBc
     - 0.55 dB
     - 254.1 kHz
     - 250.5 kHz

The model is optimistic by 0.5 to 1.2 dB at every corner. The largest difference is at ss_hot,
the only corner at the top code, and its cause was not looked into.

**A two-point AC sweep with one point.** The model's capacitor deck first ran ``ac lin 2`` from
100 to 200 kHz, and ngspice wrote a single row, which the record reader refuses. The deck now
runs ``ac dec 10`` over the same span and checks that every capacitance is the same at both ends.

**Microvolt offset read as a missing prefix.** signoff took the model's systematic offset of
0.0005 mV for a figure printed without its unit's prefix and left the row unmeasured. The
``model`` bench lists it under ``as_printed``, because the offset of a symmetric design really
is microvolts.

**Fault patch without its header.** When the sequencer's unused state was fixed, the planted
logic fault no longer applied, and the patch was regenerated with a shell redirect that emptied
the file before its header was read. The first CI run's faults check refused the patch for
lacking its deliberate-test-bug lines. The header is back and the patch applies to the current
RTL.

**Systematic offset.** The offset row is the sigma of 50 mismatch samples about their mean, so
a systematic offset from a sizing slip shifts the mean and passes it. The model prints the
filter's systematic output offset from the fitted transfers (``offset_model_mv``), and a row of
our own holds it to 0.5 mV at every corner. On the design it is 0.5 uV at tt. The planted fault
``tests/faults/short_m2_fingers.patch`` draws the plain ELTP's eight fixed M2 fingers 11 um long
instead of 12 um. It gave 7.43 mV at tt (``signoff sim`` on a patched copy), while the model's
THD moved by less than 0.1 dB and the extracted filter's by 0.06 dB. The faults check of the CI
run caught it.

Inner loops on the extracted cell
---------------------------------

**Mirror loop ringing with the drawn drains.** The release's extracted gm_cell peaked by 9.2 dB
at 5.97 MHz at ss_hot (code 7), and the filter's response rose again above its notch. The AC
response at each corner's best code, taken from the ``trim`` bench's records of a ``signoff
run`` of the release at 40 points per decade, had these worst points above 3 MHz:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - worst above 3 MHz
     - at
   * - tt
     - 3
     - -41.5 dB
     - 7.08 MHz
   * - ss_cold
     - 3
     - -40.7 dB
     - 7.50 MHz
   * - ff_hot
     - 3
     - -41.4 dB
     - 6.68 MHz
   * - ss_hot
     - 7
     - -38.3 dB
     - 6.68 MHz
   * - ff_cold
     - 0
     - -45.0 dB
     - 7.94 MHz

The earlier notes gave the tt peak as -42.7 dB at 6.7 MHz, which was a point of the curve and not
its peak. The cause was the layout. drain1 and drain2 carried 327 and 334 fF in the extraction,
where the schematic had 5 fF estimates, and the follower that drives each mirror gate (one
0.9 uA sink unit) put its pole near 3 MHz, under the loop's crossing once the drains carried that
load. The schematic with 5 fF stayed within 1.8 dB, so the schematic never showed the problem.

**Damping sized on the extracted cell.** Each follower now has six sink units (5.4 uA), and each
mirror drain reaches its gate through a 60 x 60 um MIM (about 7 pF) in series with 12 um of
res_high_po (about 12 kOhm), so the drain sees one dominant pole. The damping MIM and the follower
were first tried at 70 um and three units, which held the peaking to 0.63 dB with the release's
long routes. Node 2 then took 3.0 us to settle after bias_en at ss_cold, over the 2 us start-up
row, because each sink has to slew its MIM at wake-up and 2.7 uA gives only 0.27 V/us. Six units
with 60 um MIMs settle in 1.63 us there and keep the peaking at 0.63 dB, while a 50 um MIM gave
about 1.0 dB. The resistor's length (8 to 16 um) moved the peaking by under 0.05 dB. These trials
were ``signoff sim`` runs of the ``stab`` and ``start`` benches with the extracted gm_cell in the
deck. Every candidate was also run through the 300 mVpp ``thd`` and ``gm_cell_hd3`` transients,
and none showed the relaxation oscillation that a stronger follower without a MIM had shown in
the first cut (the drains stayed at or above 1.04 V).

The repair costs about 39 uA at tt (235 uA against the release's 197 uA, ``wake`` bench at tt),
which is within the 300 uA row but leaves little of the 255 uA that the plan allows with the
tuner. The heavier damping also slows the mirror loop. Gm on outp droops by up to 1.4 dB at
2.5 MHz, the excess phase at 250 kHz rises to 4.6 deg at ss_hot (2.7 deg before), and fc at the
best code moved up by about 2%. No row judges these, and fc at the best code is still within 5%
of 250 kHz at every corner.

**Wire loads from the extraction.** The schematic eltp's loads on its inner nets (tails, mid,
drains, mirror gates, copy and damping nets) are now each net's total capacitance in the
extraction of the redrawn gm_cell, coupling included. The MIM's own plate-to-plate coupling
(about 0.31 pF) lies across the 7 pF MIM, not to ground, so the drain and damping nets leave it
out. With it put to vss, a trial schematic gave 24.4 dB of supply rejection at 3.5 MHz instead of
38.6 dB. The schematic gm_cell and the extracted one now peak within 0.1 dB of each other.

**Shorter drain routes.** The redrawn cell puts the followers, their sinks and the copy mirror in
a row under the PMOS mirror and gives drain1, drain2, mid and copy metal3 columns over the mirror
instead of at the right edge. With the sizes above drain1 and drain2 carry about 111 fF each
(326.7 and 334.1 fF in the release), and mid 354 fF (455 fF). Most of what is left lies in the
four input-row channels, which the common-centroid input array needs.

**Node 2's CMFB reference.** We keep node 2's CMFB reference on the input pins. Its
feed-forward through the sense devices' Cgs cancels the main path near 4 MHz, which is worth about
4 dB at 2.5 MHz, and above 10 MHz it sets the floor where the ``stopband`` row now finds its worst
point. That point stays more than 6 dB clear of the 40 dB row at every corner, and the row shows it
at every corner and code chosen, so the cancellation is judged rather than relied on. A reference
that carries only the input common mode would need a design review and a settled filter node at
the precharge release, for a gain that no row asks for.

**Supply rejection.** The ``stopband`` bench also prints how much of a ripple on vdd reaches the
differential output. With the release's cells it read 24.3 dB at 6.31 MHz at ss_hot. After the
repair its worst point lies between 0.6 and 0.8 MHz, where the heavier damping slows the mirror
loop. The datasheet gives the figures, and no row limits them.

CI time
-------

The plan allows 25 minutes and 1.5 CPU hours for the whole ``.ci/run`` on 8 cores, with no
ngspice run over 5 minutes. The release took 31 to 35 minutes and about 3.2 CPU hours. This
revision does not meet the budget. Its first clean-clone run took 34.5 minutes and 3.33 CPU hours
(user and system time of ``.ci/run``), and failed on a miscount described below. The second,
with the counter back at 0.1 fC, passed in 44.1 minutes and 4.18 CPU hours, while ``make
crossings`` and ``make linearity`` ran on the same machine at the lowest priority, so both of its
figures read high.

The wake and func transients are still the largest part. Each takes about 10 to 14 CPU minutes
per corner (``signoff sim`` runs at ff_hot, ss_hot and ff_cold), so both are over the 5 minute
limit of one run at every corner. What was cut:

- wake records 13.5 us instead of 19 us (en at 2.5 us instead of 5 us), and func 50.6 us instead
  of 54 us (en at 0.5 us, the 25 kHz window from 10 us after en).
- Both hold the counter's 0.1 fC only until the counter has finished, then go back to the default
  chgtol. In the wake run that took the points per clock period after ready from 50 to 33.
- thd takes its THD over one settled period of a 30 us record instead of two periods of a
  60 us record. At tt this gave -49.097 dBc against -49.095 dBc, for 75 s of CPU against 122 s.
  The thd deck also runs in the model bench, the ten mismatch samples and the damping fault.
- The trim search runs all eight codes in one ngspice run (about 5 s instead of 16 s).

What was tried and did not hold: the counter at 1 fC with 10 ns steps (ready 18 periods late at
ff_hot), at 0.3 fC with 5 ns steps (about 25% faster in wake, where it counted right at all five
corners, but it put ready 31 periods early in func at ff_cold in the first clean-clone run), and
Gear integration at 1 fC (slower than the trapezoidal rule). The benches now fail when ready is
off its planned clock edge, which is how the func miscount was caught.

Even with wake and func free, the rest of CI comes to about 1.6 CPU hours: the offset row's
100 samples (about 8 s each with their code search), the thd deck in its ten mismatch samples,
the model bench at five corners and again under its fault, the stab bench (about 100 s per
corner), the stopband bench with its ten supply samples, and the build and tests. Meeting the
budget needs both a cheaper way to simulate the 85 counted clock cycles with the sequencer's
transistors in the run, and fewer or cheaper sample runs. Neither was found in this revision.

Rows not met
------------

**THD stretch goal.** The stretch row asks for -50 dBc at tt. The first cut gave -46.5 dBc. Three
attempts have been made, the last two as schematic runs outside CI (``signoff sim ... --schematic``
in a scratch copy, not adopted):

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - THD at tt, best code
     - what it costs
   * - 1 (built)
     - sliced transconductor, 14% more overdrive than the first cut
     - -49.62 dBc on the schematic, -49.42 dBc with the extracted gm_cell (CI run)
     - none
   * - 2
     - input fingers L 13 instead of 12, about 4% more overdrive
     - -50.01 dBc on the schematic
     - each finger's gm falls by about 4%, so ss_hot reaches only 234.2 kHz at code 7 (-6.3%,
       outside the 6% aim), and the ss_hot stack margin falls from 87.5 to 77.8 mV
   * - 3
     - L 13, with the 1-, 2- and 4-slice groups scaled by 1.1 (fingers W 0.99, tails W 14.85)
     - -50.21 dBc on the schematic
     - fc at the best code within 3.4% at ff_cold, ff_hot, ss_cold and ss_hot; the layout would
       have to be redrawn and the extraction costs about 0.2 dB, so the margin on the drawn cell
       would be near zero
   * - 4 (built)
     - the redrawn gm_cell and eltp with the inner loops damped for their extracted load, both
       extracted in the filter
     - -49.10 dBc (``signoff sim ... thd --corner tt``, extracted gm_cell and eltp, 30 us record)
     - none; the heavier damping and the extracted eltp cost about 0.3 dB against attempt 1

The stretch row gates nothing. The redraw of this revision went to the inner loops, the track
order and the common-centroid mirror, and attempt 3's sizes were not drawn, because they change
every input finger and tail of both cells and would have to be checked again against the
inner-loop and stopband rows. Attempt 3 stays the candidate for the next redraw, together with a
larger PMOS mirror for offset margin (offset sigma is now 3.92 mV at tt in a 50-sample run).
