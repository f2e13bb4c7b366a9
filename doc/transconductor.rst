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

.. list-table::
   :header-rows: 1

   * - device
     - target
     - reason
   * - input finger, nfet_01v8_lvt
     - about W 0.8, L 12, Iu about 0.45 uA, Vov about 0.25 V at tt
     - gm per slice 3.7 uS, so 10.8 slices give 40 uS per device and Gm = 20 uS per side; the
       overdrive is 14% above the first cut's (0.22 V), worth about 2 dB of HD3 at every corner;
       about 106 um2 per device at 11 slices, as in the first cut
   * - tail, nfet_01v8
     - 2 Iu, Vdsat at most 0.08 V at ss_cold, about 28 um2 per slice
     - stack margin at ss_cold; about 300 um2 per pair at 11 slices for the tail offset term

The overdrive is the highest that keeps every input-stack device 50 mV out of triode at the
150 mV signal peak at ss_cold and 1.71 V, with the tails on. The pair source sits near
0.9 - 0.55 - 0.215 - 0.037 = 0.10 V there, so the tail needs a low Vdsat. If that cannot be had,
the overdrive is lowered before the margin is given up. Isolated p-wells for the input pairs
(body to source, about 40 mV) are held in reserve, because they need a deep n-well in the layout.

HD3 follows (A/Vov)^2 and no longer depends on the code. Scaled from the first cut's figures,
one ELTP's HD3 is expected near -48.7 dBc at tt, -44.4 dBc at ss_cold and -43.5 dBc at ff_cold.

Shared parts
------------

.. list-table::
   :header-rows: 1

   * - part
     - target
     - reason
   * - PMOS mirror and its copies
     - carry 15 Iu (about 6.8 uA) at ss_hot with Vsd - Vsdsat at least 100 mV at the signal peak,
       area at least 60 um2 each
     - the top code at ss_hot, where the first cut's 6/6 devices ran at Vsg 1.37 V and the
       output common mode collapsed
   * - lvt followers of the low-voltage mirror
     - as in the first cut, biased from vbn (fixed, code-independent)
     - keep the mirror gate about 0.5 V below its drain
   * - NMOS copy mirror of the M1 branch
     - about twice the first cut's overdrive (L about 16), Vds margin at least 100 mV at the
       signal peak at ss_cold
     - at 125 C the first cut's copies led the noise; gm of the copy, and so its noise current,
       falls with the overdrive
   * - CMFB tail
     - on the same four lines as the ELTP tails, in groups of 8, 1, 2 and 4 half-size units
     - the correction range follows the branch current at every code; it must be at least 25% of
       the ELTP branch current per side (the first cut had about 12%)

The CMFB keeps its differential-difference pairs and low-voltage mirrors. Its loop gain now follows
the code (about 1.4 times from code 0 to code 7 at one corner, and about 2 times over the five
corners), so the stab bench runs at codes 0 and 7 as well as the best code.

Bias
----

The bias cell makes one line, vbn, from iref through a diode of 11 tail units, so each tail
unit carries iref/11 and each input finger iref/22. The three trim lines vbt0 to vbt2 are tied
to vbn by an nfet switch while their bit and bias_en are high, and pulled to vss otherwise. With
bias_en low, every line sits at vss and iref is cut off. The start-up boost of the first cut
stays, sized for the new line capacitance (about 35 pF of tail gates when every code is on).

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

Budgets at tt
-------------

.. list-table::
   :header-rows: 1

   * - figure
     - estimate
     - limit or target
   * - supply current, code 3
     - 4 ELTPs x 6 branches x 5 uA = 120 uA, 4 CMFBs about 48 uA, bias about 20 uA, so about
       190 uA
     - at most 255 uA (15% under the 300 uA row)
   * - output noise at 125 C
     - about 105 to 110 uVrms (input devices unchanged in gm, copies 3 dB quieter)
     - at most 150 uVrms
   * - offset sigma
     - about 3.4 mV, as in the first cut (input area unchanged at 11 slices, mirrors larger)
     - at most 4 mV
   * - THD at the best code
     - -44 to -49 dBc over the five corners
     - at most -43 dBc (3 dB margin)

Benches
-------

The ``gm_cell`` bench biases gm_cell from the real bias cell with a 10 uA reference, so the tails
carry the corner's own unit current, and sweeps all eight codes. It prints Gm per side at the
code nearest the one the filter needs, and the worst HD3 and the smallest stack margin over all
eight codes, with the PMOS mirror margin at the top code as its own figure. The ``stab`` bench
breaks each CMFB loop in place at the sense gates of its pairs and prints the smallest phase
margin over both nodes, three load cases and codes 0, 7 and best. The ``start`` bench releases the
bias with the four integrator nodes at vss and at vdd and prints the time until vbn and every
node's common mode are within 1% of their final values.

The ``gm_cell_hd3`` bench is the same bias, sources and HD3 measurement without the inner
probes, so it also runs on the extracted gm_cell, whose flat netlist has no ``xeltp`` hierarchy.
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

HD3 of gm_cell at 300 mVpp, worst over the eight codes (``gm_cell_hd3`` bench, bias cell from its
schematic). The schematic column is the LVS netlist, without the estimated wire loads.

.. list-table::
   :header-rows: 1

   * - corner
     - extracted
     - schematic
   * - tt
     - -49.66 dBc
     - -49.66 dBc
   * - ss_cold
     - -46.42 dBc
     - -46.42 dBc
   * - ff_hot
     - -52.80 dBc
     - -52.77 dBc
   * - ss_hot
     - -53.70 dBc
     - -53.67 dBc
   * - ff_cold
     - -45.60 dBc
     - -45.61 dBc

The wiring moves HD3 by less than 0.05 dB at every corner, and the worst corner (ff_cold) keeps
5.6 dB of margin to the -40 dBc row. Note that outp carries about twice the wiring of outn,
because it reaches the input rows, the PMOS row and the CMFB row. At 250 kHz this is under 1.5%
of C1, but the integrators see it as a small imbalance between the two sides.

The layout is not compact yet. Its rows are about 230 um wide, and the tracks and columns take
most of the area, so pairs of input rows that share one channel and MIMs beside the CMFB row are
the obvious next steps.
