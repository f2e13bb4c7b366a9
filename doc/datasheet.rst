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
stops, so no flop switches while the ADC converts. Measured from the ``en`` edge, bias_en
rises after 1 to 2 clock periods, pre falls after 22.5 to 23.5 and ``ready`` rises after 85.5 to
86.5, depending on where the edge falls within the clock period, as the ``logic`` bench checks
on the RTL and on gates. At 10 MHz ``ready`` therefore comes 8.55 to 8.65 us after ``en``.

.. image:: wake_up.png
   :width: 70%

The plot shows the ``wake`` bench of the CI run at tt, with the extracted transconductors, the
routed sequencer's transistors and 100 mV differential at the input. The output is within 1% of
its final value 6.75 us after ``en`` rises, and ``ready`` follows at 8.62 us.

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
- Set the trim code to the one whose corner frequency lies nearest 250 kHz at the part's
  process, supply and temperature. The best code moves with temperature (at tt it is 3 at 27 C,
  and 5 at 125 C in the crossings run of the design notes), so the system must set it again when
  the temperature moves, for example from a measurement of fc. The trim table below gives the
  step between codes, about 9% of 250 kHz.

Performance
-----------

Every row of the specification is listed with its limit and the worst figure over the corners
it names. Every figure in this section comes from the clean-clone CI run (``.ci/run``, which
calls ``make test``) of this revision at the five locked corners: tt (1.8 V, 27 C), ss_cold
(1.71 V, -40 C, high passives), ff_hot (1.89 V, 125 C, low passives), ss_hot (1.71 V, 125 C, high
passives) and ff_cold (1.71 V, -40 C, low passives). Both drawn blocks, gm_cell (one ELTP with
its common-mode amplifier) and the plain eltp, stand as their extracted layouts for all four
transconductors in every filter bench, and every bench that measures the filter runs at the
corner's own best trim code. The sequencer is its routed netlist of kit cells, without wire
parasitics. The CMFB, bias and precharge cells are simulated as their schematics.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - THD, 300 mVpp differential at 50 kHz
     - at most -40 dBc
     - -45.1 dBc
     - ff_cold
     - ``thd`` bench, extracted transconductors (-49.1 dBc at tt)
   * - THD, stretch goal at tt
     - at most -50 dBc
     - -49.1 dBc
     - tt
     - ``thd`` bench, extracted transconductors, missed
   * - input-referred offset before trim, sigma of 50 samples
     - at most 4 mV
     - 3.16 mV
     - tt
     - ``offset`` bench, extracted transconductors (3.12 mV at ss_cold)
   * - corner frequency at the best trim code
     - 220 to 280 kHz
     - 244.6 to 257.5 kHz
     - ff_hot, ss_cold
     - ``trim`` bench, extracted transconductors
   * - corner frequency at mid-scale code (untrimmed)
     - reported
     - 196.1 to 380.5 kHz
     - ss_hot, ff_cold
     - ``trim`` bench, extracted transconductors
   * - output noise, 1 kHz to 1 MHz
     - at most 150 uVrms
     - 125.1 uVrms
     - tt at 125 C
     - ``noise`` bench (.noise), extracted transconductors (110.6 uVrms at 27 C)
   * - wake-up, output within 1% of final after ``en`` rises
     - at most 10 us
     - 6.86 us
     - ff_hot
     - ``wake`` bench, extracted transconductors and the routed sequencer's transistors
   * - supply current, active
     - at most 300 uA
     - 235.2 uA
     - tt
     - ``wake`` bench, extracted transconductors
   * - supply current, powered down, clock running
     - at most 1 uA
     - 0.153 uA
     - ff_hot
     - ``wake`` bench, extracted transconductors and the routed sequencer's transistors
   * - passband gain at 25 kHz, whole macro
     - -1 to 1 dB
     - -0.14 dB
     - ff_cold
     - ``func`` bench, extracted transconductors (-0.13 dB at tt)
   * - rejection of a 2.5 MHz ripple tone
     - at least 30 dB
     - 45.2 dB
     - ss_cold
     - ``func`` bench, extracted transconductors (46.2 dB at tt)
   * - phase margin of both common-mode loops
     - at least 60 deg
     - 78.3 deg
     - ff_cold
     - ``stab`` bench, codes 0, 7 and best, load grounded, floating and absent
   * - bias and common-mode start-up from vss and from vdd
     - at most 2 us
     - 1.65 us
     - ss_cold
     - ``start`` bench, extracted transconductors
   * - model THD against the extracted filter
     - at most 3 dB
     - 0.96 dB
     - tt
     - ``model`` bench, model against extracted transconductors
   * - failed checks of the sequencer's testbench
     - 0
     - 0 of 3780
     - RTL and gates
     - ``logic`` bench, Icarus
   * - worst slack of the routed sequencer, slow and fast
     - at least 0 ns
     - 0.56 ns and 0.17 ns
     - ss_n40C_1v60, ff_n40C_1v95
     - ``flow`` bench, OpenROAD with a 5% derate
   * - routing violations of the sequencer
     - 0
     - 0
     -
     - ``flow`` bench
   * - HD3 of gm_cell alone, worst of eight codes
     - at most -40 dBc
     - -45.5 dBc
     - ff_cold
     - gm_cell configuration, extracted, DRC (antennas and density not run) and LVS clean

The project's own rows that bear on integration:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - Gm peaking of every inner loop to 20 MHz
     - at most 1 dB
     - 0.69 dB
     - ff_hot
     - ``stab`` bench, all four transconductors extracted, codes 0, 7 and best
   * - rejection from 3 to 100 MHz
     - at least 40 dB
     - 48.9 dB
     - ff_hot
     - ``stopband`` bench, extracted transconductors
   * - bias unit current against iref/11
     - within 2%
     - -0.87% to +1.33%
     - ss_cold, ff_hot
     - ``bias`` bench, schematic bias cell
   * - iref pin below vdd in power-down
     - at most 100 mV
     - 0.0035 to 0.021 mV
     - every corner
     - ``bias`` bench, schematic bias cell
   * - HD3 of eltp alone, worst of eight codes
     - at most -40 dBc
     - -45.5 dBc
     - ff_cold
     - eltp configuration, extracted, DRC (antennas and density not run) and LVS clean

The output noise is an estimate from ngspice's ``.noise`` analysis of the active filter at its
operating point. ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so the noise of the clocked parts (the sequencer and the precharge switches) is not
in the figure. Once ``ready`` is high the clock inside the macro has stopped and the precharge
switches are off.

Linearity and dynamic range
---------------------------

The model of errors and noise (``leeward/model.py``) takes each transconductor as a polynomial
of degree 11 in its differential input, fitted to the DC transfers of the extracted gm_cell and plain eltp at the corner and its best
trim code, with their input-referred noise from
``.noise`` and the node capacitances of the kit's MIM at the corner. It solves the filter's node
equations over a coherent record of 64 periods and 65536 points. At tt it agrees with the
extracted filter within 0.96 dB at 300 mVpp in the CI run, and within 1.7 dB from 100 to 800 mVpp
in ``make linearity``:

.. image:: thd_amplitude.png
   :width: 70%

.. list-table::
   :header-rows: 1

   * - Amplitude (mVpp)
     - 100
     - 200
     - 300
     - 400
     - 500
     - 600
     - 800
   * - model (dBc)
     - -69.5
     - -57.3
     - -50.1
     - -44.8
     - -40.5
     - -36.8
     - -30.5
   * - extracted filter (dBc)
     - -67.8
     - -56.2
     - -49.1
     - -43.8
     - -39.6
     - -35.9
     - -29.5

Both curves come from ``make linearity`` at tt and code 3, run once outside CI on this revision's
extracted transconductors. The model row is the
``model`` bench's own THD curve and the other row is the ``thd`` bench at each amplitude.

The dynamic range is the output at the largest input that keeps THD at -40 dBc, over the
integrated output noise from 1 kHz to 1 MHz, both from the model. The table comes from the
``model`` bench of the CI run, which also simulates the extracted filter's THD at 300 mVpp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - THD at 300 mVpp, model
     - THD at 300 mVpp, extracted filter
     - Input at -40 dBc
     - Output noise, model
     - Dynamic range
   * - tt
     - 3
     - -50.1 dBc
     - -49.1 dBc
     - 512 mVpp
     - 112.0 uVrms
     - 64.2 dB
   * - ss_cold
     - 3
     - -46.9 dBc
     - -46.0 dBc
     - 433 mVpp
     - 94.7 uVrms
     - 64.2 dB
   * - ff_hot
     - 3
     - -53.1 dBc
     - -52.3 dBc
     - 605 mVpp
     - 135.6 uVrms
     - 64.0 dB
   * - ss_hot
     - 7
     - -53.9 dBc
     - -52.5 dBc
     - 630 mVpp
     - 118.5 uVrms
     - 65.5 dB
   * - ff_cold
     - 0
     - -46.0 dBc
     - -45.1 dBc
     - 412 mVpp
     - 107.8 uVrms
     - 62.6 dB

The model's noise counts each block's noise once per transconductor, so it takes the bias noise
as independent in all four. At tt it gives 112.0 uVrms against 110.6 uVrms from the ``noise``
bench on the transistors.

Frequency response
------------------

.. image:: frequency_response.png
   :width: 70%

The plot shows the ``stopband`` bench's differential AC response from 1 kHz to 100 MHz at each
corner's best code in the CI run, with all four transconductors extracted. Above the corner the
response falls at 40 dB a decade. Near 4 MHz the feed-forward of the input through node 2's CMFB
reference cancels part of the main path, and above 10 MHz the same path sets a floor. The
``stopband`` row asks for at least 40 dB of rejection against the passband at every frequency
from 3 to 100 MHz. The CI run gives 48.9 dB at worst (ff_hot, at 9.4 MHz). In the release,
before the inner loops were damped for their extracted load, the response peaked at -41.5 dB at
7.08 MHz at tt and -38.3 dB at 6.68 MHz at ss_hot.

The same bench drives the input common mode and the supply in turn and prints how much of each
reaches the differential output from 100 kHz to 10 MHz. No row limits these figures, and they
are given for integration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stopband, least from 3 to 100 MHz
     - Input common mode to differential output, least rejection
     - Supply to differential output, least rejection
   * - tt
     - 49.8 dB at 11.2 MHz
     - 36.4 dB at 1.26 MHz
     - 39.1 dB at 0.67 MHz
   * - ss_cold
     - 50.3 dB at 3.0 MHz
     - 37.5 dB at 1.26 MHz
     - 40.1 dB at 0.67 MHz
   * - ff_hot
     - 48.9 dB at 9.4 MHz
     - 35.1 dB at 1.26 MHz
     - 38.3 dB at 0.67 MHz
   * - ss_hot
     - 49.5 dB at 10.0 MHz
     - 37.6 dB at 1.26 MHz
     - 42.0 dB at 0.50 MHz
   * - ff_cold
     - 49.9 dB at 12.6 MHz
     - 35.4 dB at 1.12 MHz
     - 35.8 dB at 0.84 MHz

At 2.5 MHz, where the converter's ripple sits, the rejections at tt are 46.1 dB (stopband),
37.2 dB (common mode) and 46.5 dB (supply), and at 6.3 MHz 56.1, 46.9 and 59.6 dB. With ten
fixed-seed mismatch samples at tt the supply figure ranges from 38.2 to 39.8 dB, always at 0.63 to
0.75 MHz. A common-mode signal at the input reaches the differential output at -35 dB or less
from 100 kHz to 10 MHz at every corner.

The ``trim`` bench of the CI run, with the extracted transconductors, gives the corner frequency
at every code, as the bench prints it (two decimals). Each code adds one slice of 15 to every
transconductor, about 9% of 250 kHz.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
     - ss_hot
     - ff_cold
   * - 0
     - 181.13
     - 186.63
     - 177.32
     - 130.27
     - **251.98**
   * - 1
     - 204.05
     - 210.27
     - 199.74
     - 146.68
     - 283.93
   * - 2
     - 227.10
     - 233.86
     - 222.18
     - 163.12
     - 316.17
   * - 3
     - **250.23**
     - **257.46**
     - **244.58**
     - 179.63
     - 348.08
   * - 4
     - 273.22
     - 281.41
     - 267.38
     - 196.10
     - 380.49
   * - 5
     - 296.44
     - 304.90
     - 289.81
     - 212.65
     - 412.65
   * - 6
     - 319.58
     - 328.66
     - 312.62
     - 229.07
     - 445.32
   * - 7
     - 342.63
     - 352.51
     - 335.46
     - **245.55**
     - 477.56

Corner frequency in kHz; the best code at each corner is in bold.

Layout
------

Both transconductor cells are drawn in Magic from the same rows: gm_cell (one ELTP with its
common-mode amplifier, 278 x 248 um) and the plain eltp (269 x 216 um). Their input devices,
tails and mirrors are placed in common centroid with dummies at the ends. Both pass DRC in the
kit's KLayout deck and in Magic's full rules, and LVS in netgen, and their extractions
(capacitance only) are simulated in every filter bench. Neither DRC run checks antennas, and
the density rules are not run, because neither cell is a finished tile. The rest of the macro is
not drawn yet.

.. image:: gm_cell_layout.png
   :width: 90%

The plots in this document are drawn by ``scripts/plot_datasheet.py`` (``make plots``) from the
records of the CI run and of ``make linearity``, and the layout picture by ``make picture``.
