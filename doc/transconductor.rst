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
its drain (M1's and M2's drains). Each follower sinks six units of the tail current, and a
7 pF MIM in series with 12 kOhm of res_high_po from drain to gate damps the loop that the
follower closes, sized with the drains' extracted load (see the design notes). The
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
margin over both nodes, three load cases and codes 0, 7 and best. It also copies each of the
four transconductors of the core into a deck of its own with its outputs held, and prints the
worst Gm peaking of the mirror loop (on outp and outn) and of the midpoint loop up to 20 MHz, at
codes 0, 7 and best, against a row of at most 1 dB. The ``start`` bench releases the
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

gm_cell and the plain eltp are drawn by ``layout/transconductor.tcl``, a Magic script that places
the kit's own device cells and draws every wire itself. One procedure draws both cells from the
same rows, and gm_cell adds the CMFB row. ``make layout`` runs it in batch and writes
``build/layout/gm_cell.gds`` and ``build/layout/eltp.gds``. The follower sinks, the damping
resistors and the damping MIMs are drawn from three variables at the top of the script, which
must match eltp.sch (six sink units, 12 um, 60 um).

.. image:: gm_cell_layout.png
   :width: 100%

From the bottom up, each cell holds the tail row, the CMFB row with its sense pairs, followers and
copy mirrors (gm_cell only), a row with the ELTP's followers, their sink units and the NMOS copy
mirror, four rows of ELTP input devices, the PMOS mirror in one n-well, the damping MIMs and the
damping resistors. Every row has its source and drain tracks (metal2) below it over a tap stripe,
and its gate tracks above it. drain1, drain2, mid and copy run in metal3 columns over the mirror,
between the two damping MIMs, so the loop's high-impedance nodes stay short. Every other net that
leaves its row, and every port, runs in a metal3 column at the right edge, where the ports are
labelled. The drain1 and drain2 tracks keep a free pitch on each side. A second tap stripe on
local interconnect runs just under each row's diffusion, because the 13.5 um tails and the 12 um
PMOS are otherwise more than 15 um from a tap (LU.2 and LU.3 in Magic's rules).

The matching follows the schematic's slices:

- The input array is 4 rows by 15 columns, and each column is one slice. The groups sit in the
  column order f, t2, f, t1, f, t2, f, t0, f, t2, f, t1, f, t2, f, the four devices of a slice
  move down one row from column to column, and the right half is the point reflection of the
  left. Every device type and every tail group then has its centroid on the middle column. The
  single bit-0 slice in the middle cannot be reflected, which moves each type's centroid by at
  most 0.1 of a row pitch (about 1.5 um) in y. Each row ends in a dummy.
- The ELTP and CMFB tail units follow the same group order, with the two tails of a slice swapped
  on every other slice, and a dummy at each end of the row.
- Each ELTP mirror device is drawn as two halves of W 6, mirrored about the row's centre. From
  the ends inwards the row runs M14, M16, M18, M15, M13, M17 on each side, between dummies, so
  M13 and M15, M17 and M18, and M13 and M16 share a centre.
- Each CMFB sense device is drawn as two halves of W 6 in the order A B C D D C B A, where A and B
  are the xp and refp devices on tailp, and C and D the xn and refn devices on tailn.
- The CMFB gate channel runs refn, vss, outp, outn, vss, refp, and the port columns put the
  supplies between the references and the outputs. outn has its own track beside outp's in each
  input-row channel, so both outputs carry about the same wiring.

Dummies have gate, source and drain tied to their row's tap net (vss for NMOS, vdd for PMOS), so
LVS drops them as shorted devices.

.. list-table::
   :header-rows: 1

   * - check
     - gm_cell
     - eltp
   * - DRC, KLayout deck and Magic's full rules
     - no errors
     - no errors
   * - LVS (Magic and netgen), devices after merging
     - 78 match
     - 50 match
   * - size
     - 278.3 um by 248.3 um (69,123 um2)
     - 269.3 um by 215.8 um (58,149 um2)
   * - extracted wiring capacitance (c only)
     - 4459 fF
     - 3115 fF

HD3 at 300 mVpp, worst over the eight codes, from the ``gm_cell_hd3`` and ``eltp_hd3`` benches of
the clean-clone CI run on the extracted cells, with the bias cell's reference stack and line
switches built from kit devices in the deck:

.. list-table::
   :header-rows: 1

   * - corner
     - gm_cell
     - eltp
   * - tt
     - -49.50 dBc
     - -49.50 dBc
   * - ss_cold
     - -46.15 dBc
     - -46.15 dBc
   * - ff_hot
     - -52.71 dBc
     - -52.71 dBc
   * - ss_hot
     - -53.47 dBc
     - -53.47 dBc
   * - ff_cold
     - -45.53 dBc
     - -45.53 dBc

The two cells agree within 0.01 dB, so the CMFB and its wiring do not add distortion of their own,
and the worst corner (ff_cold) keeps 5.5 dB of margin to the -40 dBc row.

signoff's DRC runs the kit's KLayout deck (front end, back end and off-grid) and Magic's full
rules. Neither checks antennas, and the density rules are not run, because neither cell is a
finished tile. Both belong to the drawn macro.

Extracted capacitance of the ELTP's loop nets in gm_cell, in fF, with each net's coupling included
and the plate-to-plate coupling of its own damping MIM left out (``signoff extract``):

.. list-table::
   :header-rows: 1

   * - net
     - release
     - redrawn
   * - drain1, drain2
     - 326.7, 334.1 (with the MIM coupling)
     - 111.4, 111.7
   * - mid
     - 455.1
     - 353.9
   * - mirror1, mirror2
     - 127.9, 125.6
     - 152.8, 141.7
   * - copy
     - 126.8
     - 44.9
   * - outp, outn
     - 268.8, 140.1
     - 302.1, 294.1

Reference-to-output coupling fell from 18.9 and 26.7 fF (refp to outp and outn) and 26.4 fF
(refn to outn) to under 0.6 fF. The price is 91 fF between outp and outn, which run side by side.

The cells are not compact. Their rows are about 230 um wide and the damping MIMs take a row of
their own, so MIMs over the device rows are the obvious next step.
