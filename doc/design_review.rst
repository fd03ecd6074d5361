Design review
=============

The plan was reviewed before design work, by working concrete cases through it (headroom, range, decision timing,
CPU time) rather than by simulation. The table keeps each fault that held, in the project's terms, with its fix and
the row or test that now covers it. Cases A1 and A2 came from a second reading of the plan, and A3 from the first
transistor runs, which changed the bias architecture and was reviewed the same way. Cases L1 to L5 came from the
review of the plan for the layout, the model and the logic flow, and D1 to D6 are the layout decisions of the drawn
core that a reviewer would question. M1 to M4 came from the review of the plan for the rest of the drawn macro and
the two modes; a case whose cover comes with a mode not yet built is marked open. P1 and P2 came from the kit's
antenna deck run on the drawn macro of 0d248b5 and from a reading of its LEF, and H1 from the first transistor runs
of the hysteresis mode. Severity is fatal (the macro misses its main figure), serious (a binding row
fails or has no margin at some corner) or minor. Rows of the sign-off configuration are named as in
``signoff/luzar.limits.toml`` and ``signoff/luzar.toml``; a row that still stands in ``signoff/pending`` is marked
open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow corner, offset +10.7 LSB. Four clocks a decision leave 2 us after the synchroniser, one LSB of
       overdrive is only Itail/128 (14 nA), and n2 has moved a quarter of its swing when bit 1 is read, so the pass
       ends at 9 against a best code of 11.
     - fatal
     - Eight clocks a decision (6 us), decisions timed from Iu, and a half-unit cell steered against the magnitude
       units during the magnitude decisions, so that the pass rounds like the exhaustive search. The pass takes 50
       clocks.
     - Row ``trim_code`` (search bench, 8 samples at every corner), row ``offset_trimmed`` (trim bench), and the
       Icarus bench ``tests/logic`` with residuals near half a step. The logic bench around the model
       (``logic_bench``) comes with the model and is pending.
   * - R2
     - Slow corner, tap 0.4 V, edge against 1.5 mV of systematic offset. n2 couples through Cgd2 into a 147 kOhm
       tap, which adds up to 56 fF to C1, and the first stage alone takes up to 350 ns of the 400 ns.
     - serious
     - Ladder at 2 uA (tap resistance at most 75 kOhm), a narrow M2 (Cgd2 at most 5 fF), systematic offset at most
       1 mV, a C1 budget of 70 fF with every term, and a delay target of 260 ns.
     - Row ``delay`` at taps 0.2 and 0.4 V, both edges, at every corner, and the project row ``delay_mid_tap``
       at tap 4, where the ladder's source resistance is highest.
   * - R3
     - Fast corner (1.32 V, 85 C), tap 0.2 V. The pair's source is near 0.43 V and a short M6 trips near 0.28 V,
       which leaves M2 about 0.15 V, so its output conductance rises fivefold and the first stage falls to 34 dB.
     - serious
     - A headroom budget (M2 at least 0.2 V at tap 0.2 V fast, M5 at least 0.15 V at tap 0.4 V slow), M6's length
       chosen so that its Vgs stays within 0.1 V of M3's, and the pair's well tied to its common source.
     - Row ``gain`` at taps 0.2 and 0.4 V at every corner. The crossing run at fast and hot with low supply is
       pending until the corners are closed.
   * - R4
     - A 0.15 um wide NMOS DAC unit sized on the threshold and current-factor terms alone is 3.4 % with the kit's
       4 nm width term, so the DNL at the major carry reaches 0.57 LSB at three sigma.
     - serious
     - Units at least 1 um wide and about 40 um2, and the active units' drain capacitance counted in C1.
     - Rows ``trim_range``, ``trim_range_mismatch``, ``offset_trimmed`` and ``trim_code``.
   * - R5
     - An exhaustive search over 63 codes in each of 96 trim runs takes about 200 CPU minutes, past the CI aim.
     - serious
     - The search is its own bench (24 runs), the trim bench finds the code and measures one offset (60 runs), and
       the locked ``offset_trimmed`` row takes 10 samples.
     - The CPU time of each bench, measured in CI by ``tools/bench_times.tcl`` and kept in the README.
   * - R6
     - Typical corner, VIN at the threshold. o2 and OUT sit near mid-supply, and the kit cell that OUT drives adds
       5 to 20 uA of crowbar current to 8 uA, past the 12 uA limit.
     - serious
     - The supply row is taken in both settled output states. The trip-point current is printed as its own figure
       for the datasheet, the output inverter bounds its own crowbar current to 1 uA, and a hysteresis mode is
       planned after the specification is built.
     - Row ``supply_current``, the figures ``idd_trip_ua`` and ``load_trip_ua`` of the supply bench, and the
       function bench's slow ramps, which count extra OUT edges.
   * - R7
     - A clock edge while OUT crosses between an adc_bridge's two thresholds gives UNKNOWN, which Icarus takes as x
       and the synchroniser keeps, so TRIM becomes x.
     - serious
     - The bridge that reads OUT, and every input bridge, has one threshold at VDD/2.
     - The search and function benches at every corner, and the reset test of ``tests/logic``, which fails on any
       unknown output. Row ``logic_reset`` comes with the model bench and is pending.
   * - A1
     - A part is reset, LOAD restores its production code and TAP is set to 5. If TAP is registered only at START,
       SEL stays at the reset tap (0.2 V), and only a new pass, which overwrites the 27 C code, moves the threshold.
       Every transistor bench runs a pass first or drives SEL directly, so none shows it.
     - serious
     - SEL follows TAP whenever no pass runs and is held from START to DONE.
     - The Icarus case in ``tests/logic``: reset, LOAD, change TAP without START, compare SEL and TRIM.
   * - A2
     - The plan accepts a step of 0.645 mV, and 31 steps give 19.995 mV. With 2 % per DAC unit the reference and
       the units add about 0.8 % of sigma, so about half of all parts at such a corner miss 20 mV, while the
       nominal ``trim_range`` row still passes.
     - serious
     - A step floor of 0.68 mV at every corner at 27 C, and the range judged over mismatch samples as well.
     - Project rows ``trim_step`` (step at least 0.68 mV, every corner, 27 C) and ``trim_range_mismatch`` (30
       samples at 27 C, mean less three sigma of the smaller of the two corrections at least 20 mV).
   * - A3
     - VIN held 0.3 to 1 mV below the trip point after a large step, typical corner. With M7 and the tail on one
       vbp line, a fall of o2 pulls vbp down through M7's gate capacitance, the tail current rises, and the mirror
       pole turns that step into a kick on n2 in the same direction. The comparator oscillates with a 0.7 us period
       and trim decisions near a residual of one step become coin flips.
     - serious
     - M7 takes its bias from a line of its own (vbp2, a second 1 uA diode), so o2 reaches only M7's gate. Supply
       current at tt rises by 1 uA.
     - Project row ``settling`` (settle bench at every corner: o2 ripple at the end of holds 0.3 to 1 mV either
       side of the trip point), and row ``trim_code``.
   * - L1
     - The delay deck holds VIN 10 mV below the tap for 2 us. A model whose n2 has no limits moves n2 at about
       3 V/us and ends volts past its trip level, so its delay is about 2 us against 151 ns on transistors. One
       fixed limit is no better, because the transistors' n2 falls about 0.17 V at tap 0.2 V and 0.37 V at tap
       0.4 V (fast). A missing offset adds about 10 % an edge, and a second stage written as I7 less gm6 times
       n2 trips 50 mV late.
     - serious
     - The model's n2 has its own low and high levels and a knee on each side, taken at each corner and tap from
       runs with the input held at set overdrives, and the high one follows the common source. The offset is a
       parameter, and the second stage is -gm6 (v(n2) - n2_trip) into C2, limited by I7, M6's current at the high
       level and the rails.
     - Row ``model_delay`` (model bench at every corner, taps 0.2 and 0.4 V, both edges, on the extracted core),
       and the project row ``model_tpd`` with its planted fault ``model_fault``.
   * - L2
     - An offset of 10.7 steps. With the half unit the pass drops 16, keeps 8, drops 12, keeps 10 and 11, and ends
       at 11, the best code. A model without HALF makes a correct pass end at 10, and a bench widened to one code to
       pass anyway also passes logic whose HALF never asserts.
     - serious
     - The model's correction is sign times (magnitude less half a unit while HALF) times the step. The logic
       bench demands the best code wherever the residual is more than a tenth of a step from a half step, and one
       code nearer than that.
     - Row ``logic_bench`` (rounding cases, one offset near every half step, the major carry and past the range),
       and the planted fault ``logic_fault`` (HALF never asserted), which fails only the checks on offsets more
       than 0.6 of a step past a whole step, 29 of them in a scratch run of the patched logic.
   * - L5
     - The flow's 10 MHz clock taken as a trim clock. OUT is then read 0.6 us after each code change, less than
       the comparator needs at small overdrive at the slow corner, so decisions are read stale. The review
       estimated about 5 us for half a step, in which case an offset of 13 steps keeps the trial 16 and ends near
       3 steps (2.3 mV).
     - serious
     - The flow closes at 10 MHz as margin for the registers only. The datasheet bounds CLK during a pass from
       transistor runs of the delay at half a step. Those runs gave at most 1.08 us at slow (tap 0.4 V, falling
       edge), not the 5 us estimated here, so six clocks allow 5.6 MHz and the datasheet holds a pass to 4 MHz.
     - Rows ``flow_violations``, ``flow_setup_slack`` and ``flow_hold_slack``. The CLK limit of
       ``doc/datasheet.rst`` rests on the delay runs of ``make datasheet-runs`` and on the clock bench, which
       found the best code in 8 of 8 passes at 4 MHz and stale sign decisions at 10 MHz (slow, extracted core).
   * - L3
     - The planted fault ``mirror_length`` edits the mirror's length in ``xschem/luzar_comp.sch``. Once
       ``luzar.toml`` simulates the extracted core, M3 and M4 keep their drawn length, the gain stays near 66 dB
       and the fault is missed, or LVS fails on the mismatch, which is no catch.
     - serious
     - The fault makes the slip alike in the schematic and in the layout script (``mirror_l``, built with
       ``make netlists layout``), so the extracted core carries it. The drawn core has its own layout fault,
       ``pair_well_vdd``.
     - The faults check of ``luzar.toml`` (``mirror_length`` fails ``spec:gain``, 58.6 dB at fast, tap 0.2 V, in a
       scratch run of the patched copy) and of ``luzar_core.toml`` (``pair_well_vdd`` fails ``lvs``).
   * - L4
     - The DAC's 40 um channels with tie rows only at the array's edges leave the middle of a channel about
       20.6 um from a tie, and the kit's deck passes a shape that merely touches the sized tie area. An own script
       tested only on short shapes at 19 and 21 um can share that blind spot.
     - serious
     - A p+ tie stripe beside every unit row of the array. The own rule script measures every point of every N+
       shape outside NWell, channels included, by branch and bound to 0.5 nm, and its tests hold a 41 um strip
       tied at one end.
     - Project row ``tie_distance`` of ``luzar_core.toml`` (1.68 um at worst) and ``tests/rules.test``.
   * - D1
     - Centroids. A gradient across the DAC array or the tail row moves the trim step and the DNL at the major
       carry; one across the pair or the mirror adds offset.
     - serious
     - DAC units bottom to top ``X X H 4 3 4 2 4 3 4 1 4 3 4 2 4 3 4 D D D D 0 D D D D 4 3 4 2 4 3 4 1 4 3 4 2 4 3
       4 H X X`` (group digit, D reference diode, H half unit, X dummy), symmetric about the one MU0 unit. Pair
       and mirror ABBA with a dummy at each end, MREF in the middle of the 16 tail units with a dummy at each end.
     - Rows ``offset_trimmed``, ``trim_code`` and ``trim_range_mismatch`` with mismatch samples on the extracted
       core, and project row ``own_devices`` of ``luzar_core.toml``, which holds every unit, finger and dummy as a
       device of its own.
   * - D2
     - The pair's well. Tied to VDD it would add about 85 mV of body effect and starve M5 at the slow corner, and
       a well that touches the tail's VDD well shorts cs to VDD.
     - serious
     - The pair has a well of its own, tied to cs by an n-tap stripe under the cs rail, 2.06 um from the tail's
       well (NW spacing 1.8 um).
     - Row ``gain`` at every corner on the extracted core, and the layout fault ``pair_well_vdd``, which LVS
       catches.
   * - D3
     - DAC routing. Unequal wiring from the groups to n1 and n2 would load one side of the first stage more, and
       a shared poly strip would put the dummies' gates on the reference.
     - minor
     - Each unit has its own gate, joined to the reference on one Metal3 line down the array's centre, and the
       dummies' gates are on that line as in the schematic. Each group's drain runs on its own Metal3 line to its
       switches, and both sign outputs run on Metal2 to the far side of n2, so n1 and n2 see the same length.
     - LVS and the rows ``trim_step``, ``trim_range`` and ``offset_trimmed`` on the extracted core.
   * - D4
     - M7 and o2 next to the tail. o2 coupling into vbp closes the loop through the tail current that made the
       first cut oscillate (A3).
     - serious
     - The 12 M7 units sit in a well of their own below the tail row, and the o2 line ends about 9 um below the
       lowest point of the vbp line and 3.4 um to its side. The extraction has no capacitor between o2 and vbp.
     - Project row ``settling`` at every corner on the extracted core.
   * - D5
     - Input coupling. The inp line passes nearer n2 than the inm line passes n1, 0.39 fF against 0.02 fF in the
       extraction, beside Cgd2 of 6.2 fF.
     - minor
     - Both input lines keep to the source half of the gates, and n1 and n2 run 3.6 um from them. The rest would
       need a cross-coupled quad; it moves no DC figure.
     - Rows ``delay`` and ``settling`` at every corner, and ``offset_trimmed``, on the extracted core.
   * - D6
     - Control lines beside n1 and n2. The switches' column brings TRIM5, trim5_b and half_b next to the n1 and
       n2 lines, 8.4 fF onto n1 and 2.8 fF onto n2 in the extraction, so each HALF or TRIM5 edge kicks the first
       stage.
     - minor
     - No change. The kick is capacitive, moves no DC figure, and n1, a diode node, settles within a few hundred
       nanoseconds, against 6 us between a code change and the decision that reads it.
     - Rows ``trim_code`` and ``offset_trimmed`` on the extracted core, in which every decision follows such an
       edge.
   * - M1
     - The DAC reference is the slowest line at power-up and at a wake. One tail unit (about 125 nA) charges the
       gates of 45 DAC units of 40 um2, so a pass at 4 MHz started at once takes its first magnitude decision
       while each unit carries about a quarter of its current, and keeps a bit wrongly.
     - serious
     - The datasheet states how long after VDD and IBIAS a pass may start, from the power-up bench
       ``bench/wake_settle.sp`` on the drawn macro at tt and slow. A wake count in the logic and the reference
       pulled to VSS while asleep come with the power-down mode.
     - The datasheet's power-up figure (run DS). Open: the pass from the first allowed clock after power-up and
       after EN rises, and the logic bench case with START one clock after EN, come with the power-down mode.
   * - M2
     - A false OUT pulse at every wake. After a sleep n2 reaches M6's trip level while n1, about 1 pF, has moved
       some 30 mV, so o2 falls and OUT goes high for 0.3 us or more with VIN below the threshold.
     - serious
     - o2 held at VDD, and the hysteresis sign on the OUT-low side, until an analog wake timer runs out.
     - Open: the row that counts OUT edges after EN rises and after power-up comes with the power-down mode.
   * - M3
     - The power-down current read from an ideal IBIAS source, which forces its current through the open switch,
       reads 20 times the limit or drives the operating point off.
     - serious
     - Every bench that runs power-down feeds IBIAS from a kit PMOS mirror on VDD, and the row counts its current.
     - Open: the power-down bench comes with the power-down mode.
   * - M4
     - Drawing the macro before the modes. A floorplan written as fixed coordinates would be redrawn for each
       mode, and a redraw of the core had moved n1's load from 3 to 51 fF.
     - serious
     - ``layout/luzar_analog.tcl`` computes its floorplan from the leaves' bounding boxes and port labels, read
       from their layouts, so a mode adds only its own straps. The script stops on any two Metal4 lines of
       different nets that come too close, so a leaf that moves a port cannot short a strap silently.
     - LVS, DRC and the LEF check of ``signoff/luzar_analog.toml`` with its planted fault
       ``inputs_swapped``, the clash tests of ``tests/layout.test``, and every row of ``signoff/luzar.toml`` on
       the extracted macro, in each CI run.
   * - P1
     - Plasma damage on the trim lines. The kit's antenna deck finds 12 gates over Ant.b on the drawn macro: the
       local inverters of six trim lines in the core reach a cumulative ratio of about 217 against 200, most of it
       from the north-edge Metal4 pins and the channel straps. The integrator's routing adds more to every pin.
     - serious
     - A kit antenna diode (dpantenna, 0.45 by 0.45 um, in an NWell on VDD) on each of TRIM[5:0], HALF, SEL[7:0]
       and CAL, beside the gates that it protects and in the schematic alike, so that each of these pins carries a
       diffusion in the LEF. The kit's dantenna was drawn first, but ngspice stalls on its model at the first fast
       edge of its line, so no mixed-signal run of the macro could finish.
     - Row ``antenna`` (violations of the kit's antenna deck, held at 0) in the configuration of every drawn cell,
       the planted fault ``trim_diode_missing`` of ``signoff/luzar_analog.toml``, and the test of
       ``tests/lef.test`` that every input pin reaching a gate carries a diffusion.
   * - P2
     - Top metals open over the macro. The LEF obstructs Metal1 to Metal4 only, so a top-level router may run a
       clock or a logic line on Metal5 or a top metal straight over the input pair, n1 and the DAC reference.
     - serious
     - Obstruction shapes of Metal5, TopMetal1 and TopMetal2 over the whole outline in ``layout/luzar_analog.tcl``,
       so that Magic writes them into the LEF. No layer may cross the macro.
     - The LEF check of ``signoff/luzar_analog.toml`` and the test of ``tests/lef.test`` that reads the
       obstruction layers of the built LEF.
   * - H1
     - The hysteresis sign pair joins n1 and n2. Driven by OUT and its complement, both sign switches conduct
       while OUT passes mid-supply, so n2 is tied to n1 through hsum, which closes a negative loop that holds OUT
       between its rails at HYST 0 and spoils the trim pass's decisions and the offset sweeps.
     - serious
     - The sign switches are driven by two levels of OUT with skewed thresholds, so they are never closed
       together, and both levels are gated by HYS0, so at HYST 0 and during a pass both switches stay open and hsum
       is held at VSS.
     - Rows ``offset_trimmed``, ``trim_code`` and ``gain`` at HYST 0, ``hysteresis_width`` and
       ``delay_hysteresis`` at HYST 1 to 3, and the planted fault ``hyst_sign_fault``, on the extracted macro in
       each CI run.
