Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against
the PDK's model cards, mismatch constants and Liberty files. A second reading of the revised plan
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
     - ``thd`` and ``thd_stretch`` rows, model THD by transconductor (model not built yet)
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
     - logic bench (not built yet)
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
     - ``flow`` bench (not built yet)
   * - R-3
     - The 10 uA reference had no defined state in power-down. A bench current source could push
       the pin above vdd, or the reference could flow to vss unseen, and idd_off passes either
       way.
     - serious
     - The bias cell disconnects iref when bias_en is low, and the pin then rises to vdd. The
       benches feed iref from a PMOS mirror on the measured vdd, so its current counts in
       idd_off.
     - ``wake`` bench, idd_off at ff_hot
