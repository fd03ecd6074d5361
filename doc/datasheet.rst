LUZAR threshold comparator
==========================

LUZAR is an offset-trimmed threshold comparator hard macro on IHP SG13G2, built from sg13_lv devices for a
single 1.08 to 1.32 V supply and 0 to 85 C. It watches one analog signal (VIN) against one of eight thresholds
from 0.2 to 0.4 V and drives OUT high while VIN is above the selected threshold. It is meant for the
wake-on-event path of a wearable ECG patch, where it runs continuously from about 9 uA.

The comparator is a continuous-time, two-stage open-loop design with a CMOS output inverter. Its input offset is
trimmed once in production at 27 C by an on-chip successive-approximation pass with both inputs on the selected
tap. The 6-bit signed code is kept in the trim register and can be read out and loaded again after a reset.
A hysteresis of about 3, 6 or 12 mV, centred on the trimmed threshold, can be selected with HYST[1:0].
The main figures of the sign-off run (CI run of commit b7d9990, extracted macro) are:

- Offset after trim at 27 C: -0.36 to +0.31 mV over the three corners (extracted macro, mismatch samples).
- Delay at 10 mV of overdrive: 187.3 ns at worst.
- Supply current, ladder included: 7.99 uA with OUT low, 9.54 uA with OUT high (typical corner).
- Hysteresis width against 2k trim steps: -2.4 to +2.6 % at HYST 1 to 3 over the three corners.
- Trim pass of 50 clocks, about 50 us at the 1 MHz trim clock.

Block diagram
-------------

::

    VREF --> ladder (8 taps) --> tap switches --> tap ----------+------------> inm --+
                                   ^ SEL[7:0]                  |                    |
                                                          CAL switch                +-- comparator --> inverter --> OUT
    VIN ----------------------------------------> run switch --+------------> inp --+        ^                       |
                                                                                             |                       |
    IBIAS --> bias mirror --> tail and DAC reference, second stage bias --> trim DAC -------+                       |
                                                                   ^ TRIM[5:0], HALF, HYS[2:0], OUT ---------------+
    CLK RST_N START LOAD CODE[5:0] TAP[2:0] HYST[1:0] --> trim logic --> SEL, CAL, TRIM, HALF, HYS <----------------+

The macro contains five analog blocks and the trim logic:

- A bias mirror that sinks IBIAS and biases the tail, the DAC reference and the second stage.
- A ladder of 21 rppd units fed from VREF, with eight taps, the tap switches and the CAL and run switches.
- The comparator, a PMOS pair with a mirror load followed by a common-source stage.
- A 6-bit signed current DAC, whose unit is the tail current divided by 128, so the trim step depends only on
  device ratios. Eight more units of the same size are the hysteresis, steered by OUT to the side that holds the
  present decision.
- An output inverter with long channels, which bounds its own crowbar current.
- The trim logic, which makes the pass, holds the code, and decodes TAP and HYST.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one supply for the analog blocks and the logic
   * - VIN
     - analog in
     - signal, 0 V to VDD
   * - VREF
     - analog in
     - ladder reference, 0.6 V, about 2 uA
   * - IBIAS
     - analog in
     - bias current of 1 uA, sunk by the macro
   * - TAP[2:0]
     - in
     - threshold 0.2 V + TAP x 28.57 mV (with VREF at 0.6 V); followed whenever no pass runs, held during a pass
   * - HYST[1:0]
     - in
     - hysteresis of 0, 2, 4 or 8 trim steps either side of the threshold (width about 0, 3, 6 or 12 mV); off
       during a pass, followed again from DONE
   * - CLK
     - in
     - trim clock, needed only for a pass, a LOAD and the synchroniser
   * - RST_N
     - in
     - asynchronous reset, active low; clears the code to 0
   * - START
     - in
     - starts one trim pass when sampled high; ignored while a pass runs. START must be low again before the pass
       ends (within 49 clocks of the clock that sampled it). A START still high at the clock after DONE starts
       another pass, which clears the code and DONE.
   * - LOAD, CODE[5:0]
     - in
     - loads a stored code on a clock edge with LOAD high; ignored while a pass runs
   * - TRIM[5:0]
     - out
     - code in use (TRIM5 sign, TRIM4 to TRIM0 magnitude)
   * - DONE
     - out
     - asserted at the end of a pass, cleared by the next START
   * - OUT
     - out
     - high while VIN is above the selected threshold

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - 0
     - 27
     - 85
     - C
   * - VREF
     -
     - 0.6
     -
     - V
   * - IBIAS
     - 0.9
     - 1.0
     - 1.1
     - uA
   * - Source resistance at VIN
     -
     - 10
     -
     - kOhm
   * - CLK during a trim pass
     -
     - 1.0
     - 4
     - MHz
   * - Temperature during a trim pass
     -
     - 27
     -
     - C
   * - Wait from VDD and IBIAS up to START
     - 40
     -
     -
     - us

The corners of every run below are tt (1.2 V, 27 C, IBIAS 1.0 uA), slow (ss devices, 1.08 V, 0 C, resistors and
capacitors wcs, IBIAS 0.9 uA) and fast (ff devices, 1.32 V, 85 C, bcs, IBIAS 1.1 uA), as in the sign-off
configuration.

The slowest node at power-up is the DAC reference, because one tail unit (about 125 nA) charges the gates of the
55 units of the DAC and the hysteresis. In the power-up bench (``bench/wake_settle.sp``, extracted macro) VDD, VREF
and IBIAS ramp together from zero over 1 us at 27 C, and the reference comes within 1 mV of its final value 25.8 us
after the start of the ramp at tt (0.211 V) and 28.4 us at slow (0.234 V), from the bench alone (``signoff sim`` of
the datasheet configuration at tt and slow, commit cdfd9c2). Before the hysteresis units were added it took 21.0
and 23.2 us (run DS). A pass started earlier takes its first magnitude decisions while the units carry only part
of their current, and can keep a bit wrongly. START must therefore wait at least 40 us after VDD and IBIAS are up. The trim logic does not enforce this wait.

Normal operation
----------------

After power-up RST_N is asserted, which clears the code to 0 and selects TAP. The production code is then
restored with LOAD and CODE[5:0], or found by a trim pass. TAP can change at any time outside a pass, and SEL
follows it without a clock. OUT follows VIN about the selected threshold with the delays given below.

With HYST at 0 the macro has no hysteresis, so a slow VIN that rests within a fraction of a millivolt of the
threshold leaves OUT and the output inverter near mid-supply, where the macro draws up to the peak noted under the
supply curve and the cell that OUT drives its own crowbar current. HYST[1:0] at 1, 2 or 3 switches in 2, 4 or 8
units of the trim DAC on the side that holds the present decision. With OUT low they raise the rising trip point
by k trim steps, and with OUT high they lower the falling trip point by as much, so the width between the two is
2k steps, centred on the trimmed threshold. The units are copies of the trim units, so the width tracks the trim
step over process and supply, and grows with temperature as the step does (about 16 % from 27 to 85 C). The
units are steered by two levels of OUT that never close both sides at once, and at HYST 0 both sides stay open, so
that the comparator then behaves as one without hysteresis. HYST can change at any time, and the logic decodes it
without a clock.

Trim procedure
--------------

The pass is made once at 27 C, with VIN free, TAP set to the threshold that the part will use, and CLK running.
START sampled high begins the pass and asserts CAL, which puts both comparator inputs on the tap. CAL also switches
the hysteresis off whatever HYST is, so the pass measures the offset alone, and HYST takes effect again with DONE.
The logic then takes one sign decision and five magnitude decisions, eight clocks each. During the magnitude
decisions a half unit is steered against the magnitude units, so the pass rounds to the code of least offset
instead of truncating. START must be low again before the pass ends (within 49 clocks of the clock that sampled
it). A START still high at the clock after DONE starts another pass, which clears the code and DONE.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Step
     - Clock after START
     - Action
   * - START sampled
     - 0
     - CAL asserted, code 0
   * - Sign decision
     - 8
     - TRIM5 set from OUT, TRIM4 and HALF set for the first trial
   * - Magnitude decisions
     - 16, 24, 32, 40, 48
     - TRIM4 to TRIM0 kept or cleared, next bit set; HALF cleared at 48
   * - End of pass
     - 50
     - CAL cleared, DONE asserted, code held

OUT is read through a two-flop synchroniser, and each decision samples OUT six clocks after the code change that
it judges. OUT must therefore have settled within six clock periods, at the smallest residual that the pass must
still decide correctly, which is half a trim step. The slow corner's step at 27 C is 0.750 mV, so half a step is
0.375 mV of overdrive.

We took the delay at that overdrive from transistor runs of the extracted macro at every corner, both edges and
taps 0.2 and 0.4 V (``bench/delay_overdrive.sp``, run DS below, no mismatch). VIN steps from 10 mV on the far side
of the trip point, as after a code change that moved the residual across the trip point. The longest
delay is 1090 ns, at the slow corner on the falling edge at tap 0.4 V (773 to 949 ns for the other three cases at
slow). Six clocks must span it, so

- CLK during a pass must stay below 6 / 1090 ns = 5.5 MHz, and
- we hold it to 4 MHz, so that a residual of about a third of a step is still read in time at slow.

A scratch run that started 30 mV on the far side, at slow and tap 0.2 V (extracted core, before the rest of the
macro was drawn), gave 961 ns against 889 ns, so a larger step before the code change adds less than a tenth. The clock bench of ``tester/luzar_tester.tcl`` makes the pass
at the slow corner with the trim clock raised and compares the code with an exhaustive search over all 63 codes
(8 mismatch samples, run DS). At 4 MHz all eight passes ended at the best code, with offsets from -0.34 to
+0.25 mV. At 10 MHz the sign decision came out 0 in seven of the eight passes, four of them against a sign of 1 at
4 MHz, because it was taken before OUT had followed CAL. Three passes ended one code off there: the sample with
-0.64 mV at code 0 ended at code 0 against a best code of +1, so it kept its whole offset, and two samples with
+1.57 and +1.40 mV ended at -3 against -2. Note that these samples have offsets
within two steps, so they put a residual near half a step only into the last decisions. In a part with a large
offset an early decision can land there too, after a step of many millivolts, and only the delay bound covers that
case. The sign-off (rows
``trim_code`` and ``offset_trimmed``) runs the pass at 1 MHz only.

The flow of the trim logic is constrained at 10 MHz. That figure is timing margin for the registers only, and is
not a clock at which the pass can be run, as the stale sign decisions above show.

A stored code is restored after a reset with LOAD high and CODE[5:0] valid at one rising CLK edge. LOAD and START
are ignored while a pass runs.

Electrical characteristics
--------------------------

Conditions are those of the corners above unless a row says otherwise. Min and Max are the extremes over the three
corners (and over the mismatch samples where a row has them). In every run the comparator and trim DAC are the
extracted layout of the whole analog macro luzar_analog (Magic, capacitance only, the straps between its leaves
included), and the kit cells around it are extracted from the kit's own layouts. The Source column names the run as
follows:

- CI: the sign-off run ``signoff run signoff/luzar.toml`` in ``.ci/run`` of a clean clone of commit b7d9990, with
  the hysteresis (those of the README). Rows from DS were run before the hysteresis was added.
- DS: ``make datasheet-runs`` on commit 8601609 (configuration ``build/datasheet/luzar_datasheet.toml``, written by
  ``tools/datasheet.tcl``), outside CI.
- RL: the ladder part of ``make datasheet-runs`` on commit 7210590 (configuration
  ``build/datasheet/luzar_ladder_datasheet.toml``, written by ``tools/datasheet.tcl``), outside CI. It runs the
  tap bench ``bench/ladder_taps.sp`` on the extracted ladder alone, with VIN at VSS and CAL low.
- HD: the hysteresis part of ``make datasheet-runs`` on commit 50917c9 (configuration
  ``build/datasheet/luzar_hysteresis_datasheet.toml``, written by ``tools/datasheet.tcl``), outside CI. It runs the
  width deck ``bench/hysteresis.sp`` at the process and supply of each corner, at 0, 27 and 85 C, tap 0.2 V, without
  mismatch.
- X: ``make crossings`` on commit 8601609, at six crossings of process, supply, temperature and passives, outside CI.
- Model: the real-number model (``model/luzar_comp.sv``) and its records under ``build/records/``.

.. list-table::
   :header-rows: 1
   :widths: 26 20 9 9 9 7 20

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Threshold
     - TAP = 0 to 7, VREF 0.6 V
     - 200
     - 200 + TAP x 28.57
     - 400
     - mV
     - design (ladder ratio)
   * - Threshold error
     - against VREF x (7 + TAP)/21, each tap, mean ± 3 sigma (table below)
     - -1.11
     - -0.01 to +0.05
     - +1.17
     - mV
     - RL, 30 samples at tt and slow
   * - Input offset, untrimmed
     - code 0, mean ± 3 sigma, tap 0.2 V
     - -2.65
     - -2.27 to +2.87
     - +3.13
     - mV
     - DS, 30 samples per corner; CI at tt
   * - Input offset after trim
     - pass and measurement at 27 C, taps 0.2 and 0.4 V
     - -0.36
     -
     - +0.31
     - mV
     - CI, 10 samples per corner and tap
   * - Input offset after trim, at 0 and 85 C
     - code found at 27 C, tap 0.2 V
     - -0.71
     -
     - +0.50
     - mV
     - DS, 10 samples per corner
   * - Shift of the trimmed offset from 27 C
     - to 0 C or 85 C, same sample and code
     - -0.35
     -
     - +0.15
     - mV
     - DS, 10 samples per corner
   * - Trim step
     - mean from code -31 to +31, 27 C
     - 0.750
     - 0.765
     - 0.777
     - mV
     - DS (search bench), CI row trim_step
   * - Trim range
     - smaller of the corrections at -31 and +31, 27 C
     - 22.86
     - 23.33
     -
     - mV
     - DS (search bench), CI row trim_range
   * - Trim code against exhaustive search
     - every corner, 8 samples each
     - -1
     - 0
     - 0
     - LSB
     - CI row trim_code (0 in all 24 runs)
   * - DC gain
     - taps 0.2 and 0.4 V, largest slope of the DC transfer from VIN to o2
     - 66.93
     -
     -
     - dB
     - CI row gain (fast, 0.2 V)
   * - Delay, 10 mV about the tap
     - both edges, taps 0.2 and 0.4 V
     -
     -
     - 187.3
     - ns
     - CI row delay (slow, 0.4 V)
   * - Delay, 10 mV past the trip point
     - from 10 mV on the far side, both edges, taps 0.2 and 0.4 V
     - 124.5
     - 133 to 198
     - 211
     - ns
     - DS
   * - Delay, half a trim step (0.375 mV) past the trip point
     - as above
     - 615
     - 699 to 1003
     - 1090
     - ns
     - DS
   * - Hysteresis width, HYST 1
     - rising less falling trip point, tap 0.2 V, 27 C
     - 2.91
     - 2.95
     - 2.96
     - mV
     - HD
   * - Hysteresis width, HYST 2
     - as above
     - 5.86
     - 5.98
     - 6.02
     - mV
     - HD
   * - Hysteresis width, HYST 3
     - as above
     - 11.85
     - 12.03
     - 12.17
     - mV
     - HD
   * - Hysteresis width against 2k trim steps
     - HYST 1 to 3, taps 0.2 and 0.4 V, step of the same corner
     - -2.45
     -
     - +2.57
     - %
     - CI row hysteresis_width
   * - Centre of the trip points after trim
     - HYST 3, pass and measurement at 27 C, tap 0.2 V, slow and fast
     - -0.26
     -
     - +0.36
     - mV
     - CI row hysteresis_centre, 10 samples per corner
   * - Delay at HYST 3, 10 mV past each trip point
     - both edges, taps 0.2 and 0.4 V
     -
     -
     - 286.6
     - ns
     - CI row delay_hysteresis
   * - Supply current, OUT low
     - VDD, VREF and IBIAS together, tap 0.2 V, tt
     -
     - 7.86
     -
     - uA
     - DS (supply sweep), CI row supply_current 7.99
   * - Supply current, OUT high
     - as above
     -
     - 9.39
     - 10.49
     - uA
     - DS, CI row supply_current 9.54; Max from X (worse state, ff, 1.32 V, 0 C)
   * - Supply current at the trip point
     - VIN held at the trip point, tt
     -
     - 11.68
     -
     - uA
     - CI (idd_trip_ua); 9.78 in DS, before the hysteresis
   * - Current of the load cell at the trip point
     - one sg13g2_inv_1 on OUT, tt
     -
     - 12.47
     -
     - uA
     - CI (load_trip_ua); 13.04 in DS
   * - Logic input leakage
     - larger of all nineteen logic inputs high and eighteen low, each corner
     - 0.07
     - 0.67
     - 6.51
     - nA
     - CI row input_leakage of ``luzar_analog.toml``, CI run of cdfd9c2
   * - CLK during a trim pass
     - slow corner
     -
     - 1.0
     - 4
     - MHz
     - DS delay bound (5.5 MHz) and clock bench at 4 MHz (8 samples, slow); CI at 1 MHz
   * - Delay of the model less that of the transistors
     - 10 mV about the tap, both edges, taps 0.2 and 0.4 V
     - -22.18
     -
     - +29.54
     - %
     - CI row model_delay (model against the extracted macro), not met: in signoff/pending

The supply current limit of the specification (12 uA) applies at the typical corner; the crossings' figure is
given for information.

The threshold error of each tap over mismatch (run RL) is given below, in mV. The samples draw the kit's mismatch
of the rppd strips and of the switch transistors. The kit's diode models have no mismatch term, so the antenna
diodes on the select lines enter with their nominal leakage only. The trim pass measures the offset at the tap
itself, so this error adds to the trimmed offset when a threshold is quoted against VREF.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15

   * - TAP
     - Mean, tt
     - 3 sigma, tt
     - Mean, slow
     - 3 sigma, slow
   * - 0
     - -0.011
     - 0.97
     - -0.012
     - 0.97
   * - 1
     - +0.025
     - 1.07
     - +0.025
     - 1.07
   * - 2
     - +0.010
     - 1.11
     - +0.010
     - 1.11
   * - 3
     - +0.027
     - 1.14
     - +0.027
     - 1.14
   * - 4
     - -0.002
     - 1.02
     - -0.002
     - 1.02
   * - 5
     - +0.034
     - 0.96
     - +0.035
     - 0.96
   * - 6
     - +0.045
     - 0.89
     - +0.045
     - 0.89
   * - 7
     - +0.024
     - 0.85
     - +0.025
     - 0.85

Curves
------

Delay against overdrive
~~~~~~~~~~~~~~~~~~~~~~~

.. image:: luzar_delay_overdrive.png

VIN steps from 10 mV on the far side of the trip point to the overdrive given, through 10 kOhm, with trim code 0.
The overdrive is taken from the trip point found by a DC sweep in the same run, not from the tap, so the
systematic offset (+0.28 mV at tap 0.2 V and +0.24 mV at tap 0.4 V, slow) does not enter. Delay runs from VIN
crossing the trip point to OUT at half supply, with one kit inverter and 10 fF on OUT. The dotted line marks half
a trim step (0.375 mV). Bench ``bench/delay_overdrive.sp``, run DS, extracted macro, no mismatch, 0.25 to 100 mV.
At tap 0.4 V the falling edge is the slower one at every corner, and at tap 0.2 V the rising edge.

The real-number model gives the delay against overdrive from 1 to 100 mV at the same corners, with the stimulus
of the sign-off delay deck (steps about the tap rather than about the trip point, so the systematic offset enters
at small overdrive). Its table is in ``doc/model_records.rst`` (``make record-delay``, model). The two are not
drawn on one plot because their overdrives are measured from different points.

Offset before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: luzar_offset_histogram.png

Before trim: offset at code 0 from the offset bench (``bench/offset.sp``), 30 mismatch samples at each corner,
tap 0.2 V. After trim: offset at the code that one pass found at 27 C, from the trim bench of
``tester/luzar_tester.tcl``, 10 samples at each corner and tap (0.2 and 0.4 V). Run DS, extracted macro. The seeds
are those of the CI rows ``offset_untrimmed`` and ``offset_trimmed``.

The model's trim pass over 10,000 dies at each corner (``make record-trim``, model, offsets drawn with the spread
of the offset bench at tt) ends with a worst offset of -0.388 mV at tt, -0.352 mV at slow and -0.457 mV at fast,
no code more than one step from the best and no die past 0.5 mV. ``doc/model_records.rst`` describes the run and
its histogram files, and gives the cause of the dies that end one step off.

Offset against trim code
~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: luzar_offset_code.png

Offset at every code from -31 to +31, from the offset sweeps of the search bench of ``tester/luzar_tester.tcl``,
at 27 C, tap 0.2 V, without mismatch. Run DS, extracted macro. The right panel shows each code's distance from the
straight line through codes -31 and +31, in mean steps. Code +31 corrects 24.1 mV and code -31 23.3 mV at tt, so
steps on the positive side are about 3 % larger than on the negative side, and the codes near 0 lie half a step
below that line at every corner. The curve is monotonic, and the search and the pass both work on the measured
offsets, so this moves no trimmed figure.

Supply current against VIN
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: luzar_supply_vin.png

DC sweep of VIN in steps of 5 uV across the trip point at tt, tap 0.2 V, code 0. The macro's current is the sum
from VDD, VREF and IBIAS, and the current of the kit inverter that OUT drives is shown apart, on its own supply.
Bench ``bench/supply_sweep.sp``, run DS, extracted macro with the load cell extracted from the kit's layout. The
macro draws 7.86 uA 5 mV below the trip point, 9.39 uA 5 mV above it and 9.78 uA at the trip point itself, where
the load cell adds a spike of 13.05 uA that is only tens of microvolts wide. This curve was drawn before the
hysteresis was added. The macro's current now peaks a few microvolts from the trip point, above the table's supply
current at the trip point.

Offset over temperature after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: luzar_offset_temperature.png

Each line is one mismatch sample: a pass at 27 C, then the offset at the code found, measured at 0, 27 and 85 C on
the same sample, with the process and supply of the corner. Drift bench of ``tester/luzar_tester.tcl``, 10 samples
at each corner, tap 0.2 V, run DS, extracted macro. This figure is not a sign-off row. From 27 C to 0 C or 85 C
the trimmed offset moves by -0.35 to +0.15 mV, and it stays within -0.71 to +0.50 mV, with the largest moves at
85 C.

Hysteresis against temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: luzar_hysteresis_temperature.png

Width between the rising and falling trip points at each HYST setting, from up and down DC sweeps of VIN in 50 uV
steps across each trip point, at trim code 0 and tap 0.2 V, with the process and supply of each corner at 0, 27 and
85 C. A trip point is taken where OUT has left its rail by a tenth of the supply. Bench ``bench/hysteresis.sp``, run
HD, extracted macro, no mismatch. The width follows the trim step, which grows with temperature: from 27 to 85 C by
15 to 16 % at every corner and setting.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 20 20

   * - Corner
     - Temperature (C)
     - HYST 1 (mV)
     - HYST 2 (mV)
     - HYST 3 (mV)
   * - tt
     - 0
     - 2.75
     - 5.57
     - 11.20
   * - tt
     - 27
     - 2.95
     - 5.98
     - 12.03
   * - tt
     - 85
     - 3.41
     - 6.90
     - 13.91
   * - slow
     - 0
     - 2.71
     - 5.46
     - 10.95
   * - slow
     - 27
     - 2.91
     - 5.86
     - 11.85
   * - slow
     - 85
     - 3.40
     - 6.81
     - 13.70
   * - fast
     - 0
     - 2.76
     - 5.61
     - 11.33
   * - fast
     - 27
     - 2.96
     - 6.02
     - 12.17
   * - fast
     - 85
     - 3.38
     - 6.93
     - 14.02

The supply current at 27 C in each setting, OUT low / OUT high, in uA, from the same runs (VDD, VREF and IBIAS
together, VIN 25 mV from the tap). The idle hysteresis units are dumped to VDD like the DAC's, so the current hardly
depends on the setting. The units that are switched in draw from the first stage's side instead of VDD, which
takes about 0.12 uA off the total from HYST 1 to HYST 3.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - HYST 1
     - HYST 2
     - HYST 3
   * - tt
     - 7.96 / 9.50
     - 7.91 / 9.46
     - 7.84 / 9.39
   * - slow
     - 7.07 / 8.44
     - 7.04 / 8.41
     - 6.98 / 8.35
   * - fast
     - 8.89 / 10.62
     - 8.85 / 10.57
     - 8.77 / 10.49

Layout
~~~~~~

.. image:: luzar_analog_layout.png

The analog macro luzar_analog is 130.14 by 189.10 um (24,609 um2), with its lower-left corner at the origin, and
draws on Metal1 to Metal4. It is delivered as GDS and a LEF abstract (CLASS BLOCK, everything but the pins an
obstruction on Metal1 to Metal4, and Metal5, TopMetal1 and TopMetal2 obstructed over the whole outline), both
written by Magic from ``layout/luzar_analog.tcl``. Two 2 um supply rings run around the
cell, VDD outside VSS. The trim logic is a block of its own (below), which drives SEL[7:0], CAL, TRIM[5:0] and
HALF and HYS[2:0] of this macro and reads OUT. Every pin of the macro is on the north edge and reaches it on the layer given.

.. list-table::
   :header-rows: 1
   :widths: 18 10 20 24 14 14

   * - Pin
     - Layer
     - x (um)
     - Use
     - Gate area (um2)
     - Diffusion area (um2)
   * - VSS
     - Metal4
     - 3.00 to 5.00
     - ground, the VSS ring's west side
     -
     -
   * - SEL1, SEL3, SEL5, SEL7
     - Metal4
     - 14.905, 19.902, 24.905, 29.905
     - tap select
     - 0.1885
     - 0.2025
   * - SEL0, SEL2, SEL4, SEL6
     - Metal4
     - 34.905, 39.905, 44.905, 49.905
     - tap select
     - 0.1885
     - 0.2025
   * - CAL
     - Metal4
     - 56.405
     - both inputs on the tap
     - 0.4485
     - 0.2025
   * - VIN
     - Metal4
     - 58.605
     - signal
     -
     - 1.020
   * - VREF
     - Metal4
     - 63.905
     - ladder reference
     -
     -
   * - TRIM0 to TRIM4
     - Metal4
     - 65.40 to 70.20, 1.2 um pitch
     - trim code
     - 0.254
     - 0.2025
   * - HALF
     - Metal4
     - 71.40
     - half unit
     - 0.254
     - 0.2025
   * - HYS0 to HYS2
     - Metal4
     - 72.60 to 75.00, 1.2 um pitch
     - hysteresis groups of 2, 2 and 4 units, from the logic
     - 0.254
     - 0.2025
   * - TRIM5
     - Metal4
     - 78.00
     - trim code, sign
     - 0.404
     - 0.2025
   * - IBIAS
     - Metal4
     - 102.24
     - bias current
     - 48.0
     - 0.340
   * - OUT
     - Metal4
     - 122.335
     - output, also the hysteresis sign inside the macro
     - 0.990
     - 0.201
   * - VDD
     - Metal3
     - 1.73 to 128.41
     - supply, the VDD ring's north side
     -
     -

The gate and diffusion areas are the LEF's ANTENNAGATEAREA and ANTENNADIFFAREA of each pin (``make layout`` on
commit 50917c9, read by ``tools/lef_pins.tcl``). Each diffusion of 0.2025 um2 is a kit antenna diode. OUT's gate
area is that of the core's three inverters that make the hysteresis sign levels from it.

Signal pins are 0.3 um wide. The VSS ring also reaches the north edge on its east side (x 125.135 to 127.135), held
in the LEF as an obstruction. Inside, the core (comparator and trim DAC, 105.2 by 125.6 um) sits at the south, the
ladder north-west of it, the bias mirror north of the core's tail row and the output inverter east of the core
beside the o2 line. The plot shows Activ, GatPoly, the poly resistor bodies, pSD, NWell and Metal1 to Metal4,
drawn from the GDS by ``layout/luzar_plot.tcl``.

Integration
~~~~~~~~~~~

No layer may cross the macro. The input pair, n1 and the DAC reference line lie under Metal5 and the top metals,
and a clock or logic line over them would couple straight into the first stage, so the LEF obstructs every routing
layer over the whole outline, and the GDS carries the same areas as Metal5, TopMetal1 and TopMetal2 nofill, which
keeps the chip's metal fill off the macro too. Pins are reached from the north on Metal4 (VDD on Metal3).

Each input pin that reaches a gate carries a kit antenna diode (dpantenna, p+ in an NWell on VDD) beside its gates,
so the router may add metal to it up to the kit's limit with a diode (Ant.e). The gate and diffusion areas that the
router needs are the LEF's ANTENNAGATEAREA and ANTENNADIFFAREA, and are given in the pin table above. The kit's antenna deck finds no
violation on the drawn macro (row ``antenna`` of ``signoff/luzar_analog.toml``, CI run).

Trim logic
~~~~~~~~~~

The trim logic (``rtl/luzar_trim.sv``) is taken through the kit's stock OpenROAD flow by ``flow/run.tcl``, with
its own constraints (``flow/luzar_trim.sdc``: CLK at 10 MHz, input and output delays of 20 ns on every other pin,
a 5 % derate) and the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit's standard cells. The
figures below come from the flow bench (``signoff sim signoff/luzar.toml flow`` on commit f01a335), and the CI
run signs the same rows off.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Slow
     - Fast
   * - Worst setup slack at 10 MHz
     - 59.24 ns
     - 59.69 ns
   * - Worst hold slack
     - 0.295 ns
     - 0.125 ns
   * - Routing, DRC and antenna violations
     - 0
     -
   * - Standard cells after the flow
     - 174
     -
   * - Cell area (synthesis, 137 cells)
     - 2143 um2
     -

The block is placed in a 130 by 130 um trial outline at 28 % utilization, so its area is not the macro's. The 13
markers of the kit's global density and coverage rules (Activ, GatPoly, Metal1 to Metal5) are left out of the
violations, because those rules hold over a whole chip after its own fill.

Regenerating the curves
-----------------------

``make datasheet`` writes the configuration, runs ``signoff run -j 2 build/datasheet/luzar_datasheet.toml --only
spec``, collects the figures and run logs into plain data files under ``build/datasheet/`` with
``tools/datasheet_data.tcl``, and draws the PNGs in ``doc/`` with ``tools/datasheet.gp`` (gnuplot).
``make datasheet-plots`` draws them again from the last runs. The data and the waveforms are not kept in the
repository.

The figures above come from one run. Run DS is ``make datasheet-runs`` on a clean clone of commit 8601609, with
the whole analog macro extracted, which took 54 min of wall time on two cores (101 min of CPU time, 262 runs, the
clock and power-up benches included). The plots were then drawn with ``make datasheet-plots``.
