Design review
=============

The plan was reviewed before any circuit was designed. The review read it against the PDK's
model cards, mismatch constants and Liberty files and computed each budget from their figures,
without simulating. A second reading of the revised plan
added the cases R-1 to R-3. The table keeps each finding with its failing case, the fix now in
the design, and the run that covers it. Where that run does not exist yet, the finding's row in
``signoff/pending`` says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - An ELTP output taken from one drain carries gm/4 per side, and a PMOS copy of M1 into the
       opposite output turns the signal into common mode. f0 would land near 120 kHz.
     - serious
     - Each output sums a drain with a mirrored copy of the opposite-sense branch, so each side
       carries gm/2. The input devices are sized for gm = 2 Gm.
     - ``gm_cell`` bench (Gm per side with its sign), ``trim`` bench (fc_trimmed)
   * - DR-2
     - Eleven flops and twenty gates leak 0.6 to 1.1 uA at ff_hot, against the 1 uA powered-down
       limit.
     - serious
     - The counter and state sit on a switched rail behind a long-channel pfet_01v8 header. Only
       the clock AND gate, the synchroniser and the isolation gates stay on vdd.
     - ``wake`` bench, idd_off at ff_hot with the sequencer's transistors in the run
   * - DR-3
     - A PMOS diode on M1 puts its drain near 0.4 V at ss_cold and 1.71 V, so M1 enters triode
       on every signal peak.
     - serious
     - Low-voltage PMOS mirror with its gate level-shifted below its drain, in the ELTP and in
       the CMFB amplifier.
     - ``thd`` at ss_cold, and the ``stack_margin`` row (smallest Vds - Vdsat of the ``gm_cell``
       bench, at least 50 mV at every corner)
   * - DR-4
     - At ss_cold no overdrive meets both the tail headroom and the linearity budget, and the best
       trim code lowers the tail current further.
     - serious
     - Tails with Vdsat at most 0.10 V at ss_cold and enough area, lvt input pairs, and the
       ``thd`` and ``wake`` benches run at the corner's best code.
     - ``thd`` at ss_cold at the trimmed code
   * - DR-5
     - At 50 kHz the output lags by 16 degrees, so gm1 and gm2 do not cancel each other's cubic
       term.
     - serious
     - The linearity budget is one ELTP's HD3 less 0.5 dB. The stretch row is expected to be
       missed.
     - ``thd`` and ``thd_stretch`` rows, and the ``model`` bench, which fits each
       transconductor's polynomial separately
   * - DR-6
     - Counting every noise source of each ELTP gives 116 to 148 uVrms with the first
       capacitors, against 150 uVrms.
     - serious
     - C1, C2 and Gm doubled (18 pF, 9 pF, 20 uS).
     - ``noise`` bench at 27 C and 125 C, with its largest contributors printed
   * - DR-7
     - The tail mismatch term is 1.1 to 1.5 mV, which puts the filter at 3.0 to 3.3 mV sigma.
     - moderate
     - Tails of at least 300 um2 gate area, offset budget redone at 2.9 mV.
     - ``offset`` bench, 50 samples at tt and ss_cold
   * - DR-8
     - With C1 floating, node 1 has almost no common-mode capacitance, so one CMFB design cannot
       serve both nodes, and the precharge left the common mode to the CMFB.
     - serious
     - 2 pF MIM from each side of node 1 to vss, and a precharge that ties all four integrator
       nodes to the input common mode through a switched res_high_po divider.
     - ``stab`` and ``start`` benches
   * - DR-9
     - A supply ramp with en high can leave the sequencer in READY with no precharge phase.
     - moderate
     - en must be low while vdd ramps (datasheet rule). The logic bench starts from random
       states and shows that the next en low clears them.
     - ``logic`` bench, from every state unknown and from 144 random power-up states on the
       RTL and on gates
   * - R-1
     - The output common-mode loop of node 2 took its capacitance from the ADC load. With the
       sampling capacitor floating or disconnected, node 2 falls from 2.3 pF to 0.3 pF per side
       and the loop's margin from 70 to about 32 degrees.
     - serious
     - C2 is built as 7 pF floating plus 2 pF MIM from each side to vss inside the macro, so both
       nodes keep at least 2 pF per side whatever the load.
     - ``stab`` bench with the load grounded, floating and disconnected
   * - R-2
     - The stock flow would route the whole sequencer on one supply, so the routed block has no
       switched rail and its eleven flops leak into idd_off.
     - serious
     - The always-on part and the switched core are routed as two blocks with separate supplies
       by the same script, and the wake netlist is built from both.
     - ``flow`` bench, and the ``wake`` bench on the routed netlists
   * - R-3
     - The 10 uA reference had no defined state in power-down. A bench current source could push
       the pin above vdd, or the reference could flow to vss unseen, and idd_off passes either
       way.
     - serious
     - The bias cell disconnects iref when bias_en is low, and the pin then rises to vdd. The
       benches feed iref from a PMOS mirror on the measured vdd, so its current counts in
       idd_off.
     - ``wake`` bench, idd_off at ff_hot

Review of the first cut and of the sliced transconductor
--------------------------------------------------------

The first cut was then run unchanged at the crossings of the specification's ranges, and the
findings DR-10 to DR-15 moved the plan to its third revision with two more locked corners,
ss_hot and ff_cold. A reading of that revision's first draft against the kit's model cards gave
DR-16 to DR-20. The sliced transconductor that answers them (described in the transconductor
document) was then reviewed before it was simulated, by a review that had only the
specification and that plan. The review characterised single kit devices in ngspice and computed
the stack headroom, noise, offset and loop margins from those figures. Its findings are T-1 to T-6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - tt at 125 C needs code 7, and the output common mode collapses on every negative
       half-cycle (THD -6.8 dBc). The 6/6 mirror PMOS runs out of room and the CMFB corrects only
       about 0.55 uA per side.
     - serious
     - Mirror PMOS sized for the top code at ss_hot (T-2), and the CMFB tails sit on the slice
       lines, so its correction range follows the branch current.
     - ``thd`` and ``func`` at ss_hot (-52.8 dBc and -0.13 dB in the first release's CI run), the code sweep
       at every corner and the crossings table (design notes)
   * - DR-11
     - Code 7 reaches only 204.7 kHz at ss_hot and 210.8 kHz at ff with high passives, and code 0
       gives 243.5 kHz at ff_cold. The tail current spans 2.4 times against about 3.4 needed.
     - serious
     - Trim by switching whole slices (8 fixed, 1, 2 and 4 switched), with the switched slices
       weighted so that code 0 suits ff_cold and code 7 suits ss_hot.
     - ``trim`` at the five corners, 243.5 to 255.2 kHz at the best code in the first release's CI run
   * - DR-12
     - THD is -36.2 dBc at code 0 at ff and ss at -40 C with low passives, because the overdrive
       fell with the tail current.
     - serious
     - Every slice that is on runs at the unit current, so the overdrive no longer depends on
       the code.
     - ``thd`` at ff_cold (-45.4 dBc in the first release's CI run), the code sweep
   * - DR-13
     - At 125 C the NMOS copy devices of the balanced outputs lead the noise.
     - moderate
     - Longer copy devices at a moderately higher overdrive, limited by T-3.
     - ``noise`` at 125 C with its largest contributors (124.0 uVrms in the first release's CI run)
   * - DR-14
     - The gm_cell bench ran its tails at a fixed 2.2 uA, never at a corner's trimmed current.
     - moderate
     - The gm_cell bench biases the cell through the bias cell from a 10 uA reference and sweeps
       all eight codes.
     - ``gm_cell`` bench (stack_margin row, 87.5 mV at ss_hot) and the locked gm_cell_hd3 row
       on the extracted cell (-45.5 dBc at ff_cold)
   * - DR-15
     - The leaf schematics were label grids typed out by scripts.
     - moderate
     - eltp, cmfb, gm_cell, bias and precharge drawn as circuits in xschem; the scripts are gone.
     - reading the schematics
   * - DR-16
     - Resistor degeneration widens the trim span, because the kit moves R and C together.
     - serious
     - Not used. The slices trim Gm without a resistor.
     - ``trim`` at the five corners
   * - DR-17
     - With a current trim the input stack cannot carry the top current at ss_hot.
     - serious
     - Slice trim keeps each slice at its own overdrive at the top code.
     - ``gm_cell`` bench margins at ss_hot
   * - DR-18
     - Split half-tails leave saturation at ss_cold on the signal peak.
     - serious
     - Not used (no degeneration).
     - none needed
   * - DR-19
     - No degeneration factor meets both the ff_cold linearity target and the noise row.
     - serious
     - Slice trim recovers the bottom code's THD without degeneration.
     - ``thd`` at ff_cold, ``noise`` at 125 C
   * - DR-20
     - Offset at ss_cold comes near 4 mV with degeneration.
     - moderate
     - Not used (no degeneration). The larger PMOS mirror of T-2 is the main offset term.
     - ``offset``, 50 samples at tt and ss_cold
   * - T-1
     - The tail margin binds at ss_hot, not ss_cold: a tail at the plan's Vdsat limit keeps 17 mV
       at the ss_hot peak, because the tail's Vdsat roughly doubles from -40 C to 125 C.
     - serious
     - Tail units of W/L 6.75 (13.5/2), about 69 mV of Vdsat at ss_hot.
     - ``gm_cell`` bench stack margin at ss_hot (87.5 mV in the first release's CI run)
   * - T-2
     - The planned PMOS rule checked Vsd - Vsdsat, which always passes. The mirror gate must stay
       above the follower sink's headroom, and a 6/10 device puts it at 0.001 V at ss_cold.
     - serious
     - Mirror PMOS with W/L of about 2.4 or more, gate at least 0.15 V at the top-code peak
       current at ss_cold and ss_hot; the same rule for the CMFB's mirrors.
     - ``gm_cell`` bench mirror figures (lowest gate 262 mV at ss_cold, margin 290 mV at
       ss_hot in the first release's CI run)
   * - T-3
     - A 2/16 NMOS copy diode puts the PMOS copy that feeds it in triode at ss_hot and code 7.
     - serious
     - NMOS copy of W/L 5/16 or wider, and both devices in the headroom checks at ss_hot.
     - ``gm_cell`` bench stack margin at ss_hot
   * - T-4
     - The plan's noise estimate left out the larger PMOS mirror. The estimate is about
       131 uVrms at 125 C, not 105 to 110 uVrms.
     - moderate
     - Budget corrected. The PMOS mirror is kept no larger in gm than T-2 needs.
     - ``noise`` at 125 C (124.0 uVrms in the first release's CI run)
   * - T-5
     - The planned finger gives 3.48 uS, not 3.7 uS, and the corner spread may reach 2.1 times, so
       ss_hot could land near -11% at code 7.
     - moderate
     - Unit sized from a simulated Gm with the real tails, and the switched slices weighted by a
       factor chosen from the five corners' Gm.
     - ``trim`` at ss_hot and ff_cold (243.5 kHz at code 7 and 250.5 kHz at code 0 in the first release's CI run)
   * - T-6
     - Doubling the CMFB's authority doubles its unity-gain frequency, and a floating load doubles
       it again on node 2, so a loop centred at 70 deg could fall to 54 deg.
     - moderate
     - The CMFB's 70 deg design point is taken at code 7, the fastest corner and the load
       floating.
     - ``stab`` at every corner, codes 0, 7 and best, three load cases (at least 78.1 deg in
       the first release's CI run)

Review of the revised sequencer
-------------------------------

The logic bench found that a short en pulse could reach bias_en, and the synchroniser was moved
to the falling clock edge. That change was reviewed before the flow and the transistor benches
were run on it, by a review that had only the specification and the revised sequencer plan
with its RTL. The review simulated the RTL and a Yosys gate netlist in Icarus, timed that
netlist in OpenSTA at four Liberty corners, ran OpenROAD's port buffering on the always-on block,
and summed Liberty leakage. Nothing was simulated on transistors.

.. list-table::
   :header-rows: 1
   :widths: 8 38 10 26 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S-1
     - The stock flow buffers every port unless told not to. On the always-on block it put a
       delay cell on core_settle and core_ready, so in OFF the undriven core outputs reach an
       inverter input again instead of the hand-picked NAND2 and AND2.
     - serious
     - The flow sets ``DONT_BUFFER_PORTS = 1`` and keeps the two nets from the core
       dont_touch. The flow bench fails unless each reaches only the B input of its isolation
       gate in the routed netlist.
     - ``flow`` bench, isolation check on the routed always-on block
   * - S-2
     - The always-on part's cells leak 0.12 to 0.23 uA at 125 C by Liberty scaling, over its
       0.2 uA budget, and port buffers would add more.
     - moderate
     - The budget line was an estimate. The powered-down row is judged on transistors with the
       routed cells, and the total is what counts.
     - ``wake`` bench, idd_off at ff_hot with the routed netlists
   * - S-3
     - en is asynchronous, and an input delay on it makes OpenSTA infer a clock-gating check on
       the AND of clk and en that fails hold by 30 ns at every corner.
     - moderate
     - en gets a zero input delay, a 10 ns bound and no hold check, with the reason in the SDC,
       and the core's reset window is timed from the falling edge that launches it.
     - ``flow`` bench, slack at the slow and fast corners
   * - S-4
     - With en high at power-up the core can start in the unused state code 2'b10, which read
       as ready with pre high. ready stopped the clock, so the state held until en fell.
     - moderate
     - The unused code now returns to BIAS on the next edge and ready decodes the whole state,
       so 2'b10 reads as not ready and the clock keeps running. en must still be low while vdd
       ramps, because a random count can delay the wake by up to 12.7 us.
     - ``logic`` bench, random power-up states
   * - S-5
     - The plan's wake-up timing was half a period early in places: en to bias_en is 100 to
       200 ns, pre falls at 2.25 to 2.35 us and ready rises at 8.55 to 8.65 us.
     - minor
     - The datasheet gives the corrected figures. The margin to 10 us is unchanged.
     - ``logic`` bench planned edges, ``wake`` bench
   * - S-6
     - In READY the clock AND gate and the clock gate's input stage still toggle at 10 MHz. Only
       the inside clock stops, so "no logic switches" overstated it.
     - minor
     - Reworded: no flop switches while the ADC converts.
     - reading the datasheet
   * - S-7
     - A reset test that starts en at 0 without an edge leaves the flops unknown, because the
       design clears only on a falling en.
     - minor
     - None needed in the bench. It starts every run with en high and every flop unknown, then
       drops en, so the first reset comes from a real falling edge. Its packed ``$isunknown``
       check passes on the design. The planted late-ready fault does not reach it (its failures
       are plan and timing failures with every output known), so a second patch takes ready
       from the core without its isolation gate, and the reset check then reports unknown
       outputs after en falls.
     - ``logic`` bench reset test, and the logic test that applies the isolation patch

The review checked and found right the state timing, the clock gate (no runt pulse, setup
slack 47 ns), short en pulses up to 100 ns at 15 phases, en dropped in 29 places, en edges near
clock edges, the synchroniser's metastability window (about one period to resolve), the core's
reset recovery and removal (about 49 to 50 ns of slack), the isolation while vdd_sw decays, and
the wake-up budget (7.11 us at the latest precharge release at 220 kHz).

Review of the first release
---------------------------

The first release met every row at the five locked corners with gm_cell extracted. Its review
reran CI on a clean clone, read the netlists, the layout script and the documents, and ran the
release's own decks with changes at the locked corners and at extra conditions. The AC runs
behind DR-22 and DR-23 split the response by superposition and removed one parasitic group at a
time from the extracted netlist. The repairs below were sized on the extracted cells and were not
reviewed again, because they change sizes and layout but not the architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - A trim code chosen at 27 C drifts by -20.6% to +21.2% in fc over temperature, because
       the unit current is a fixed fraction of iref and G follows mobility.
     - serious
     - The background loop that tunes the corner frequency (tune mode), which the
       specification names as later work. Not built in this revision.
     - pending (``tuner`` in ``signoff/pending``)
   * - DR-22
     - The extracted gm_cell's mirror loop peaks by 9.2 dB at 5.96 MHz at ss_hot, because its
       mirror drains carry about 330 fF against a 5 fF estimate. The stopband reads -38.5 dB
       at 6.7 MHz there.
     - serious
     - Each follower sinks six units (5.4 uA) and each mirror drain reaches its gate through a
       7 pF MIM in series with 12 kOhm, sized on the extracted cell. drain1 and drain2 run in
       short columns over the mirror (about 111 fF each, 327 and 334 fF before). eltp's wire
       loads come from the extraction, and eltp is drawn and extracted too.
     - ``inner_peaking`` row (``stab`` bench, at most 1 dB to 20 MHz, every transconductor,
       codes 0, 7 and best, every corner) and ``stopband`` row (``stopband`` bench, at least
       40 dB from 3 to 100 MHz), both on the extracted cells in this revision's CI run
   * - DR-23
     - Node 2's CMFB reference feeds the input forward to the output. The path cancels the main
       one near 4 MHz and sets a floor near -52 dB above 10 MHz.
     - moderate
     - Kept, because it buys about 4 dB at 2.5 MHz and its floor above 10 MHz stays more than
       6 dB clear of the stopband row at every corner. The reasons are in the design notes.
     - ``stopband`` row at every corner, which prints its worst frequency
   * - DR-24
     - gm_cell's CMFB gate tracks run outp, refp, outn, refn, so the references couple unequally
       to the outputs, and the PMOS mirror row is not in common centroid.
     - moderate
     - Gate tracks refn, vss, outp, outn, vss, refp, port columns with the supplies between the
       references and the outputs, and the mirror devices split in halves about a common centre.
       Reference-to-output coupling fell from up to 26.7 fF to under 0.6 fF in the extraction.
     - ``cm_reject`` figure of the ``stopband`` bench (input common mode to differential
       output, 100 kHz to 10 MHz) and the ``offset`` row
   * - DR-25
     - func, noise, offset and start ran at mid code, so ff_cold's rejection (35.2 dB) was
       taken at 378 kHz.
     - moderate
     - func, noise, offset and start search the corner's best code as thd, wake and trim do.
       offset searches from the mid code and its neighbours in each sample's own run.
     - the benches themselves, which print the code they used
   * - DR-26
     - The midpoint loop's peaking, the bias bench and the iref pin's power-down level were
       printed or claimed but judged by no row.
     - moderate
     - Rows for the inner loops (DR-22), the bias cell's unit current (within 2% of iref/11)
       and the iref pin's level in power-down (at most 100 mV below vdd), at every corner.
     - ``inner_peaking``, ``bias_unit_current`` and ``bias_iref_off`` rows
   * - DR-27
     - CI took 35 min and 3.2 CPU hours, 70% of it in the func and wake transients.
     - moderate
     - The counter's tight step control is held only while it counts, wake and func record
       less, and THD is taken over one settled period of a 30 us record. Not enough: the
       budget is still missed (see the README and the design notes).
     - the clean-clone CI run's time, recorded in the README
