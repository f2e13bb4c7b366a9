Sliced transconductor
=====================

The first cut trimmed fc by turning the tail current of every ELTP, so each pair's overdrive
followed the trim code. At the bottom code (cold, low passives) the overdrive fell and THD rose to
-36 dBc. At the top code (hot, high passives) the mirror PMOS ran out of room and the output
common mode collapsed. The trim also spanned only 2.4 times in current, which cannot reach
250 kHz at every corner. This revision trims by switching whole slices of the transconductor,
so every slice that is on runs at the same current and overdrive whatever the code.

Topology
--------

Each ELTP is the balanced-output form of "A new family of highly linear CMOS transconductors
based on the current tail differential pair" (Section 3). M1 (gate inp) and M2 (gate mid) share
tail 1, and M3 (gate and drain mid) and M4 (gate inn) share tail 2. A PMOS mirror copies M1's
branch current into mid, so M3 carries what M1 carries and mid settles at (V1+V2)/2. outp takes
M4's drain against a PMOS copy of M1's branch. outn takes a PMOS copy of M2's branch against an
NMOS copy of M1's branch (a PMOS copy into an NMOS diode, then an NMOS copy into outn). Each
side then carries gm/2 times the differential input. The PMOS mirrors are low-voltage mirrors:
an lvt source follower biased by a small sink from vbn holds each mirror gate about 0.5 V below
its drain (M1's and M2's drains), with a MIM from drain to gate that damps the follower. The
CMFB on each integrator node is a differential-difference amplifier: two lvt pairs compare
(xp+xn)/2 with (refp+refn)/2 (the input pins), and low-voltage PMOS mirrors and an NMOS mirror
return 1/4 of the pair current as correction sources and sinks at xp and xn. The integrators and
the filter are as in the first cut (C1 = 18 pF, C2 = 8 pF plus the load's 1 pF, both
differential, with 2 pF MIMs from each side of both nodes to vss).

Slices
------

An ELTP is built from 15 identical unit slices. A unit slice holds one finger of each of the four
lvt input devices (M1 to M4) and one tail device for each pair, with its own two source nodes.
Drains and gates are common to all slices, and the PMOS mirror, the level shifts and the NMOS
copy mirror are shared. The slices form four groups, each with its own tail gate line:

.. list-table::
   :header-rows: 1

   * - group
     - slices
     - tail gate line
     - on when
   * - fixed
     - 8
     - vbn
     - bias_en
   * - bit 0
     - 1
     - vbt0
     - bias_en and trim0
   * - bit 1
     - 2
     - vbt1
     - bias_en and trim1
   * - bit 2
     - 4
     - vbt2
     - bias_en and trim2

So 8 + code slices are on (8 to 15). A slice that is off has its tail gates at vss, its source
nodes float up and its input fingers carry no current. Each group keeps its own source nodes,
because slices that shared a source would share the current and the overdrive would again
follow the code. Gm then follows the number of slices linearly, not the square root of a
current, and the slices that are on each run at the unit current Iu = iref/22 set by a fixed
mirror ratio in the bias cell.

Where the trim codes land
-------------------------

The first cut's untrimmed corner frequency at a fixed tail current (the ``trim`` bench at mid
code, schematic, run for this revision) gives the Gm each corner needs relative to tt:

.. list-table::
   :header-rows: 1

   * - corner
     - fc at mid code, first cut
     - Gm needed relative to tt
     - slices needed (10.8 at tt)
     - best code
     - fc error at that code
   * - ff_cold
     - 342.8 kHz
     - 0.729
     - 7.9
     - 0 (8 slices)
     - +1.6 %
   * - ss_cold
     - 266.6 kHz
     - 0.938
     - 10.1
     - 2 (10)
     - -1.3 %
   * - tt
     - 249.4 kHz
     - 1.000
     - 10.8
     - 3 (11)
     - +1.8 %
   * - ff_hot
     - 232.8 kHz
     - 1.074
     - 11.6
     - 4 (12)
     - +3.4 %
   * - ss_hot
     - 179.8 kHz
     - 1.391
     - 15.0
     - 7 (15)
     - -0.1 %

The slice gm is therefore sized so that 10.8 slices give the Gm of 20 uS per side that puts f0
at 250 kHz at tt. The codes span 15/8 = 1.88 times against the 1.91 times the corners need, so
every corner is within about 3.5% of 250 kHz and both ends keep a few percent to spare inside
the 6% target. A step is 1/8 of Gm at the bottom code and 1/15 at the top, so a corner that falls
halfway between two codes is at most 6.1% off at the bottom and 3.3% at the top.

Unit slice
----------

The plan was reviewed before it was simulated (T-1 to T-6 in the design review). The sizes
below are the ones built, after that review.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - input finger, nfet_01v8_lvt
     - W 0.9, L 12, at iref/22 (about 0.45 uA)
     - about 3.6 uS per finger with the real tails, so 11 slices give about 19.6 uS per side at
       tt; about 0.25 V of overdrive, 14% above the first cut's
   * - tail, nfet_01v8
     - W 13.5, L 2, at iref/11
     - the pair source sits near 0.15 V at the ss_hot peak, where this tail's Vdsat is about
       69 mV; a longer tail at the same area fails there (T-1)

HD3 follows (A/Vov)^2 and no longer depends on the code. In the balanced ELTP outp carries
2 I1 - T2 and outn carries T1 - 2 I1, so the tails reach the outputs only as common mode and
their mismatch adds no offset.

Shared parts
------------

.. list-table::
   :header-rows: 1

   * - part
     - size
     - reason
   * - PMOS mirror and its copies (six)
     - pfet_01v8 W 12, L 5
     - the mirror gate must stay at least 0.15 V above vss at the top-code peak current (about
       8.9 uA) at ss_cold, where the PMOS threshold is 1.18 V, so that the follower's sink keeps its
       headroom (T-2); no larger, because the mirror is the second noise term
   * - lvt followers of the low-voltage mirror
     - nfet_01v8_lvt W 2, L 1, each on one tail unit from vbn
     - hold each mirror gate about 0.5 to 0.7 V below its drain, code-independent
   * - drain-to-gate damping
     - 1.25 pF MIM in series with 150 kOhm of res_high_po (0.35 x 148 um)
     - a MIM alone let outn peak by about 1 dB near 3 MHz, and no MIM let the follower loop
       oscillate in the transient
   * - NMOS copy mirror of the M1 branch
     - nfet_01v8 W 2.5, L 8
     - about 0.3 V of overdrive for less noise current; longer copies (5/16) added 2.6 to 2.9 deg
       of excess phase at 250 kHz, and narrower ones starve the PMOS copy that feeds them at
       ss_hot (T-3)
   * - CMFB tails
     - the ELTP's tail unit, 8 + code units per pair on the same four lines
     - the correction range follows the branch current at every code
   * - CMFB mirrors
     - PMOS units W 4, L 4, eight to one
     - each output can be corrected by half the ELTP branch current, against a worst
       common-mode error of about 13% (T-6 sets the loop's design point at code 7, the fast
       corners and the load floating)

The CMFB keeps its differential-difference pairs (lvt W 12, L 2, gates straight on xp and xn)
and low-voltage mirrors. Its loop gain follows the code, so the stab bench runs at codes 0 and 7
as well as the best code.

Bias
----

The bias cell makes one line, vbn, from iref through a diode of eleven tail units, so each tail
unit carries iref/11 and each input finger iref/22. A plain diode sits at 0.44 to 0.61 V while
the tails run near 0.2 V, and the tails then carried 3 to 9% less than iref/11. The reference
therefore drops 0.3 V across a 30 kOhm res_high_po and feeds the diode through a cascode whose
gate sits on the pin, which holds the diode's drains near 0.2 V. The unit current is then within
-0.9% to +1.3% of iref/11 at the five corners.

The three trim lines vbt0 to vbt2 are tied to vbn by an nfet switch while their bit and bias_en
are high, and pulled to vss otherwise. With bias_en low, every line sits at vss, the cut-off
switch at the foot of the reference stack opens and the iref pin rises to vdd.

About 35 pF of tail gates hang on the lines at code 7, and iref alone would charge them in about
2 us. A boost senses the lines' charging current in a 171 kOhm res_high_po with an lvt diode
across it, and an lvt device adds about twenty times that current to vbn. It fades as the lines
reach their final voltage, and a pfet header cuts it off in power-down.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - ports
   * - eltp
     - inp inn outp outn vbn vbt0 vbt1 vbt2 vdd vss
   * - cmfb
     - xp xn refp refn vbn vbt0 vbt1 vbt2 vdd vss
   * - gm_cell
     - inp inn outp outn refp refn vbn vbt0 vbt1 vbt2 vdd vss
   * - bias
     - iref trim0 trim1 trim2 bias_en vbn vbt0 vbt1 vbt2 vdd vss
   * - precharge
     - unchanged

Benches
-------

The ``gm_cell`` bench biases gm_cell from the bias cell with a 10 uA reference, so the tails
carry the corner's own unit current, and sweeps all eight codes. It prints Gm per side at code 4,
the worst HD3 and the smallest input-stack margin over all eight codes, and the PMOS mirror's
margin and lowest gate at code 7. The ``stab`` bench
breaks each CMFB loop in place at the sense gates of its pairs and prints the smallest phase
margin over both nodes, three load cases and codes 0, 7 and best. The ``start`` bench releases the
bias with the four integrator nodes at vss and at vdd, with ``pre`` high for 22 clock cycles as
the sequencer holds it, and prints the time until vbn and every node's common mode are within 1%
of their final values.

The ``gm_cell_hd3`` bench has the same sources and HD3 measurement without the inner probes, so
it also runs on the extracted gm_cell, whose flat netlist has no ``xeltp`` hierarchy. Its bias is
the bias cell's reference stack and line switches built from kit devices in the deck, because a
block with no layout in the deck would make the row a schematic figure.
It holds the locked row of the gm_cell configuration (HD3 at most -40 dBc at every corner).

Layout
------

gm_cell is drawn by ``layout/gm_cell.tcl``, a Magic script that places the kit's own device
cells and draws every wire itself. ``make layout`` runs it in batch and writes
``build/layout/gm_cell.gds``.

.. image:: gm_cell_layout.png
   :width: 100%

From the bottom up, the cell holds the two level-shift resistors, the tail row, a row with the
CMFB sense pairs, followers, sinks and copy mirrors, four rows of ELTP input devices, the PMOS
mirrors in one n-well, and the four MIMs. Every row has its source and drain tracks (metal2)
below it over a tap stripe, and its gate tracks above it. A net that leaves its row, and every
port, runs in its own metal3 column at the right edge, where the ports are labelled. A second tap
stripe on local interconnect runs just under each row's diffusion, because the 13.5 um tails and
the 12 um PMOS are otherwise more than 15 um from a tap (LU.2 and LU.3 in Magic's rules).

The matching follows the schematic's slices:

- The input array is 4 rows by 15 columns, and each column is one slice. The groups sit in the
  column order f, t2, f, t1, f, t2, f, t0, f, t2, f, t1, f, t2, f, the four devices of a slice
  move down one row from column to column, and the right half is the point reflection of the
  left. Every device type and every tail group then has its centroid on the middle column. The
  single bit-0 slice in the middle cannot be reflected, which moves each type's centroid by at
  most 0.1 of a row pitch (about 1.5 um) in y. Each row ends in a dummy.
- The ELTP and CMFB tail units follow the same group order, with the two tails of a slice swapped
  on every other slice, and a dummy at each end of the row.
- The ELTP mirror runs M13, M17, M14, M15, M18, M16 between dummies, so the mirror1 and mirror2
  devices share a centroid. The CMFB mirror units alternate between refgate and xgate, with M11,
  M17 and M12 in the middle.
- Each CMFB sense device is drawn as two halves of W 6 in the order A B C D D C B A, where A and B
  are the xp and refp devices on tailp, and C and D the xn and refn devices on tailn.
- The two res_high_po are single straight strips of 148 um, in the same orientation, 2 um apart.

Dummies have gate, source and drain tied to their row's tap net (vss for NMOS, vdd for PMOS), so
LVS drops them as shorted devices.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, KLayout deck and Magic's full rules
     - no errors
   * - LVS (Magic and netgen)
     - 168 devices and 12 ports match
   * - size
     - 266.4 um by 179.1 um (47,714 um2)
   * - extracted wiring capacitance (c only)
     - 3871 fF over all nets, 518 fF of it between vdd and vss
   * - wiring on the signal nodes
     - mid 455 fF, drain1 327 fF, drain2 334 fF, outp 269 fF, outn 140 fF

HD3 of gm_cell at 300 mVpp, worst over the eight codes. The extracted column is the
``gm_cell_hd3`` bench in the clean-clone CI run, with the kit-device bias. The other two columns
are ``signoff sim`` runs made while the cell was drawn, with the bias cell in the deck, on the
extracted cell and on the LVS netlist (the schematic without the estimated wire loads).

.. list-table::
   :header-rows: 1

   * - corner
     - extracted, CI run
     - extracted, bias cell
     - schematic, bias cell
   * - tt
     - -49.51 dBc
     - -49.66 dBc
     - -49.66 dBc
   * - ss_cold
     - -46.16 dBc
     - -46.42 dBc
     - -46.42 dBc
   * - ff_hot
     - -52.73 dBc
     - -52.80 dBc
     - -52.77 dBc
   * - ss_hot
     - -53.49 dBc
     - -53.70 dBc
     - -53.67 dBc
   * - ff_cold
     - -45.54 dBc
     - -45.60 dBc
     - -45.61 dBc

The wiring moves HD3 by less than 0.05 dB at every corner, the kit-device bias by at most
0.26 dB, and the worst corner (ff_cold) keeps 5.5 dB of margin to the -40 dBc row. Note that outp carries about twice the wiring of outn,
because it reaches the input rows, the PMOS row and the CMFB row. At 250 kHz this is under 1.5%
of C1, but the integrators see it as a small imbalance between the two sides.

The layout is not compact yet. Its rows are about 230 um wide, and the tracks and columns take
most of the area, so pairs of input rows that share one channel and MIMs beside the CMFB row are
the obvious next steps.
