leeward-gm datasheet
====================

leeward-gm is a second-order gm-C low-pass filter with a 250 kHz corner, built as a hard macro on
SKY130 at 1.8 V. It sits between the differential inductor-current-sense signal of a buck
converter and the telemetry ADC, and removes the switching ripple before the ADC samples. Between
telemetry reads the macro is powered down. When ``en`` rises it wakes, holds its integrators at
the input common mode while the bias comes up, releases them, and raises ``ready`` once the
output is valid.

Each of its four transconductors is an extended long-tail pair (ELTP) in its balanced-output
form, after "A new family of highly linear CMOS transconductors based on the current tail
differential pair" (Sections 2.2 and 3). Two lvt pairs with their own tails share a PMOS mirror
that holds the midpoint gate at (V1+V2)/2, which cancels the leading cubic term of a plain pair.
The transconductors form a Tow-Thomas-style biquad with C1 = 18 pF and C2 = 9 pF (differential,
with the load), so the response is Butterworth and the DC gain is 1. A 3-bit trim switches whole
slices of every transconductor and sets the corner frequency.

.. image:: eltp_schematic.png
   :width: 100%

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - inp, inn
     - input
     - differential input at 0.9 V common mode, from a 1 kOhm source per side
   * - outp, outn
     - output
     - filtered output at the input common mode, for 2 pF from each side to vss
   * - iref
     - input
     - 10 uA reference current into the macro. In power-down the macro cuts it off and the pin
       rises to vdd.
   * - clk
     - input
     - 10 MHz clock, needed only while the macro wakes
   * - en
     - input
     - high wakes the macro, low powers it down at once
   * - trim0, trim1, trim2
     - input
     - trim code 0 to 7 (trim2 is the most significant bit). 8 + code of the 15 slices of every
       transconductor are on.
   * - ready
     - output
     - high once the output is valid
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply vdd
     - 1.71 to 1.89 V
   * - temperature
     - -40 to 125 C
   * - input common mode
     - 0.9 V
   * - source resistance
     - 1 kOhm per side
   * - output load
     - 2 pF from each output to vss
   * - reference current
     - 10 uA
   * - clock
     - 10 MHz

Modes and wake-up
-----------------

.. list-table::
   :header-rows: 1

   * - State
     - Entered
     - bias_en
     - pre
     - ready
   * - OFF
     - ``en`` low, at once
     - 0
     - 1
     - 0
   * - BIAS
     - second falling clock edge after ``en`` rises
     - 1
     - 1
     - 0
   * - SETTLE
     - 22nd rising clock edge after BIAS
     - 1
     - 0
     - 0
   * - READY
     - 85th rising clock edge after BIAS
     - 1
     - 0
     - 1

bias_en and pre are internal. In OFF the bias is off, every path from vdd is cut and the
sequencer's counter sits on a switched rail, so the macro draws only leakage. While pre is high
the precharge network holds all four integrator nodes at the input common mode, so the filter
starts from a known state whatever it held before. In READY the clock inside the sequencer
stops, so no flop switches while the ADC converts. Measured from the ``en`` edge, pre falls
after 22.5 to 23.5 clock periods and ``ready`` rises after 85.5 to 86.5, depending on where
``en`` falls within the clock period.

.. image:: wake_up.png
   :width: 70%

The plot shows the ``wake`` bench at tt with 100 mV differential at the input. The output is
within 1% of its final value XX us after ``en`` rises, and ``ready`` follows at XX us.

Integration rules
-----------------

- ``en`` must be low while vdd ramps up. The sequencer has no power-on reset, and the next
  ``en`` low clears any state it powered up in.
- The iref source must tolerate its pin rising to vdd in power-down. No current flows then.
- Load each output with its 2 pF to vss. The common-mode loops keep their phase margin with the
  load grounded, floating or absent, because each integrator node has its own 2 pF MIM to vss.
- The output common mode follows the input pins, so a common-mode shift at the input appears at
  the output.
- The clock may run or stop in OFF and READY. It must run while the macro wakes.
- Choose the trim code once per part, as the code whose corner frequency lies nearest 250 kHz.
  The trim table below gives the step between codes, about 9% of 250 kHz.

Performance
-----------

Every row of the specification is listed with its limit and the worst figure over the corners
it names. Every figure comes from the clean-clone CI run (``.ci/run``, which calls ``make test``)
of this revision at the five locked corners: tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, high
passives), ff_hot (1.89 V, 125 C, low passives), ss_hot (1.71 V, 125 C, high passives) and
ff_cold (1.71 V, -40 C, low passives). The one drawn block, gm_cell (one ELTP with its
common-mode amplifier), stands as its extracted layout in both integrators in every filter bench.
Every other block is simulated as its schematic with estimated wire loads.

PERFORMANCE TABLE

The output noise is an estimate from ngspice's ``.noise`` analysis of the active filter at its
operating point. ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the noise of the clocked parts (the sequencer and the precharge switches) is not
in the figure. Once ``ready`` is high the clock inside the macro has stopped and the precharge
switches are off.

Linearity and dynamic range
---------------------------

The model of errors and noise (``leeward/model.py``) takes each transconductor as a polynomial
of degree 11 in its differential input, fitted to the DC transfer of gm_cell (extracted) and of
the plain ELTP at the corner and its best trim code, with their input-referred noise from
``.noise`` and the node capacitances of the kit's MIM at the corner. It solves the filter's node
equations over a coherent record of 64 periods and 65536 points. At tt it agrees with the
extracted filter within XX dB at 300 mVpp, and within 1.5 dB from 100 to 800 mVpp:

.. image:: thd_amplitude.png
   :width: 70%

LINEARITY TABLE

The dynamic range is the output at the largest input that keeps THD at -40 dBc, over the
integrated output noise from 1 kHz to 1 MHz, both from the model.

DYNAMIC RANGE TABLE

Frequency response
------------------

.. image:: frequency_response.png
   :width: 70%

TRIM TABLE

Layout
------

gm_cell is drawn in Magic and measures 266 x 179 um. Its four input devices, its tails and its
mirrors are placed in common centroid with dummies at the ends. It passes DRC in KLayout and
Magic and LVS in netgen, and its extraction (capacitance only) is simulated in every filter
bench. The rest of the macro is not drawn yet.

.. image:: gm_cell_layout.png
   :width: 70%
