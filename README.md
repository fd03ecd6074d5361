# LUZAR

LUZAR is an offset-trimmed threshold comparator hard macro on IHP SG13G2 for the wake-on-event path of a wearable
ECG patch. It compares VIN with one of eight thresholds from 0.2 to 0.4 V and drives OUT high while VIN is above
it. Its offset is trimmed once in production at 27 C by a successive-approximation pass with both inputs on the
selected tap, and the code is kept in the trim register. It is built from sg13_lv devices for 1.08 to 1.32 V and
0 to 85 C. The datasheet, with its pins, trim procedure, electrical characteristics and main curves, is
[doc/datasheet.rst](doc/datasheet.rst).

The comparator is a continuous-time two-stage open-loop design: a PMOS pair with a current-mirror load, then a
common-source stage and an output inverter. A 6-bit signed current DAC injects into either side of the first
stage. Its unit is a copy of the tail current divided by 128, so the trim step Iu/gm1 depends only on device
ratios and the pair's gm/Id, and one code holds over process and supply. During the magnitude decisions a half
unit is steered against the magnitude units, so the pass rounds to the code of least offset instead of
truncating.

## Block diagram

```
VREF --> ladder (21 rppd units, 8 taps) --> tap switches --> tap -----------+-------------> inm --+
                                              ^ SEL[7:0]                    |                     |
                                                                       CAL switch                 +-- comparator -- o2 --> inverter --> OUT
VIN ------------------------------------------------------> run switch ----+-------------> inp --+   ^ n1, n2                 |
                                                                                                     |                        |
IBIAS --> bias mirror --> vbp (tail, DAC reference), vbp2 (second stage) --------------> trim DAC --+                        |
                                                                    ^ TRIM[5:0], HALF, HYS[2:0]; OUT ------------------------+
CLK RST_N START LOAD CODE[5:0] TAP[2:0] HYST[1:0] --> trim logic --> SEL[7:0], CAL, TRIM[5:0], HALF, HYS[2:0] <--- OUT ------+
```

| Cell | View | Contents |
|---|---|---|
| luzar_bias | xschem/luzar_bias.sch, layout/luzar_bias.tcl | IBIAS into an NMOS diode, two NMOS copies into the PMOS diodes of vbp and vbp2, dummies as drawn |
| luzar_ladder | xschem/luzar_ladder.sch, layout/luzar_ladder.tcl | 21 rppd units and two dummy strips, tap transmission gates, CAL and run switches |
| luzar_comp | xschem/luzar_comp.sch | PMOS pair (ABBA fingers) in its own well, mirror load (ABBA fingers), tail from vbp, second stage with its source from vbp2, dummies as drawn |
| luzar_trimdac | xschem/luzar_trimdac.sch | 31 NMOS units with dummies on the reference gate, a half unit, bit switches and a sign pair; 8 hysteresis units in groups of 2, 2 and 4 with their switches and a sign pair driven by break-before-make levels of OUT, held open at HYST 0 (typed by xschem/luzar_trimdac.tcl) |
| luzar_outbuf | xschem/luzar_outbuf.sch, layout/luzar_outbuf.tcl | one long-channel CMOS inverter |
| luzar_core | netlist/luzar_core.spice, layout/luzar_core.tcl | comparator and trim DAC, drawn in Magic from the kit's device generators |
| luzar_analog | netlist/luzar_analog.spice, layout/luzar_analog.tcl | bias, ladder, core and inverter, assembled with straps, supply rings and a LEF abstract |
| luzar_trim | rtl/luzar_trim.sv | sign then five magnitude decisions, eight clocks each, synchroniser, trim register, tap decoder, HYST decoder held off while CAL is high |
| luzar | netlist/luzar.spice | luzar_analog with the logic in ngspice's d_cosim, kit buffers on every logic line |
| luzar_comp (model) | model/luzar_comp.sv | real-number model of the comparator, trim DAC and inverter, for the logic bench and the long records |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| VIN | analog in | signal, 0 V to VDD, 10 kOhm source |
| VREF | analog in | 0.6 V ladder reference, 2 uA |
| IBIAS | analog in | 1 uA sunk by the bias mirror |
| TAP[2:0] | in | threshold 0.2 V + TAP x 28.57 mV; followed whenever no pass runs, held during a pass |
| HYST[1:0] | in | hysteresis of 0, 2, 4 or 8 trim steps either side of the threshold (about 0, 3, 6 or 12 mV wide); off during a pass |
| CLK, RST_N | in | trim clock (1 MHz), asynchronous reset to code 0 |
| START | in | one trim pass of 50 clocks with CAL high until DONE; ignored while a pass runs. START must be low again before the pass ends (within 49 clocks of the clock that sampled it). A START still high at the clock after DONE starts another pass, which clears the code and DONE. |
| LOAD, CODE[5:0] | in | loads a stored code; ignored while a pass runs |
| TRIM[5:0], DONE | out | code in use (TRIM5 sign, TRIM4..0 magnitude), end of pass |
| OUT | out | high while VIN is above the selected threshold |

## Layout

![luzar_analog](doc/luzar_analog_layout.png)

The analog macro luzar_analog is assembled by `layout/luzar_analog.tcl` from the four drawn leaves (`make layout`,
written to build/layout/luzar_analog.gds with its LEF abstract build/layout/luzar_analog.lef). It is 130.14 by
189.10 um (24,609 um2). The core sits at the south. The ladder is placed north-west of it and the bias mirror north
of the core's tail row, both turned so that their pads face the core, and the output inverter sits east of the core
beside the top of the o2 line. The script reads each leaf's bounding box and port labels from its GDS and computes
the floorplan from them, so a leaf that grows or gains a port needs only its new straps. The straps are written out
in the script: Metal3 runs east and west in a channel between the core and the top row, Metal4 runs north and
south, and o2 alone turns on Metal4, so that it crosses the core's vbp2 line away from vbp. The script stops if two
Metal4 lines of different nets come too close. VSS and VDD run in two 2 um rings (VDD outside), Metal3 on the
horizontal sides and Metal4 on the vertical ones, and each leaf's rails join them by a Metal1 strap and a via
stack. The plot shows Activ, GatPoly, the poly resistor bodies, pSD, NWell and Metal1 to Metal4 (`make
layout-plot`, drawn by `layout/luzar_plot.tcl` from the GDS).

Every pin is on the north edge, in the LEF as below (x of the pin's centre, from the cell's lower-left corner).

| Pin | Layer | x (um) | Pin | Layer | x (um) |
|---|---|---|---|---|---|
| VSS | Metal4 | 3.00 to 5.00 | TRIM2 | Metal4 | 67.80 |
| SEL1 | Metal4 | 14.905 | TRIM3 | Metal4 | 69.00 |
| SEL3 | Metal4 | 19.902 | TRIM4 | Metal4 | 70.20 |
| SEL5 | Metal4 | 24.905 | HALF | Metal4 | 71.40 |
| SEL7 | Metal4 | 29.905 | HYS0 | Metal4 | 72.60 |
| SEL0 | Metal4 | 34.905 | HYS1 | Metal4 | 73.80 |
| SEL2 | Metal4 | 39.905 | HYS2 | Metal4 | 75.00 |
| SEL4 | Metal4 | 44.905 | TRIM5 | Metal4 | 78.00 |
| SEL6 | Metal4 | 49.905 | IBIAS | Metal4 | 102.24 |
| CAL | Metal4 | 56.405 | OUT | Metal4 | 122.335 |
| VIN | Metal4 | 58.605 | VDD | Metal3 | 1.73 to 128.41 |
| VREF | Metal4 | 63.905 | | | |
| TRIM0 | Metal4 | 65.40 | | | |
| TRIM1 | Metal4 | 66.60 | | | |

Signal pins are 0.3 um wide. The VSS pin is the VSS ring's west side, carried on Metal4 across the VDD ring, and
the VDD pin is the VDD ring's north side. The VSS ring also reaches the north edge on its east side (x 125.135 to
127.135), which the LEF holds as an obstruction.

| Leaf | Script | Size (um) | Drawn as |
|---|---|---|---|
| luzar_core | layout/luzar_core.tcl | 105.22 x 125.60 | comparator and trim DAC (below) |
| luzar_ladder | layout/luzar_ladder.tcl | 58.00 x 46.50 | 21 rppd strips at one pitch with a dummy strip at each end, series links at alternate ends, one identical switch column per tap, the CAL and run switches |
| luzar_bias | layout/luzar_bias.tcl | 25.03 x 45.40 | the NMOS diode between its two copies (D M2 M1 M2B D) on the VSS rail, the vbp and vbp2 PMOS diodes as tail units in two columns with a dummy at each end, in one well |
| luzar_outbuf | layout/luzar_outbuf.tcl | 6.00 x 4.75 | the inverter between its rails, with its ties |

![luzar_ladder](doc/luzar_ladder_layout.png) ![luzar_bias](doc/luzar_bias_layout.png)
![luzar_outbuf](doc/luzar_outbuf_layout.png)

### luzar_core

![luzar_core](doc/luzar_core_layout.png)

The comparator and the trim DAC are drawn together as luzar_core by `layout/luzar_core.tcl`, a Magic script that
places the kit's own devices. The cell is 105.2 by 125.6 um.
From west to east it holds the DAC's 55 units of W 1 um, L 40 um (trim units, hysteresis units, reference diodes and
dummies) in one column with a p+ tie stripe beside every unit, the bit and group switches with the local inverters,
the sign switches of the trim and of the hysteresis beside n1 and n2 with the levels of OUT above them, the input
pair above the mirror and M6, and the tail row above the M7 units. The pair and the mirror are ABBA with a dummy at each end, the DAC reference copy sits in the
middle of the 16 tail units, and the DAC units follow the common-centroid sequence named in the script. The pair
has a well of its own tied to its common source.

Each drawn cell is signed off on its own by its configuration (`signoff/luzar_core.toml`, `luzar_bias.toml`,
`luzar_ladder.toml`, `luzar_outbuf.toml` and `luzar_analog.toml`, whose kit and corners come from the locked
`signoff/luzar_drawn.limits.toml` or, for the core, `luzar_core.limits.toml`): the kit's KLayout DRC deck, LVS
(Magic extraction against the schematic, netgen), extraction with capacitance only, the LEF check for the macro,
and rows on that cell alone, whose figures are under Results. Each leaf's row comes from a short deck of its own:
`bench/bias_branch.sp` reads each branch through a copy of the tail unit at its working drain level,
`bench/ladder_taps.sp` selects every tap in turn with VIN at both rails and CAL at both levels, and
`bench/outbuf_crowbar.sp` finds the inverter's trip level by a DC sweep and reads the supply current there.

The rows tie_distance, wide_spacing and own_devices come from the project's own scripts. `tools/luzar_rules.tcl`
reads the GDS, measures every point of every N+ shape outside NWell against the substrate ties, and counts
wide-line spacing violations on Metal1 to Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the kit's layout rules). It also fails unless the GDS's
top cell carries a label for every port of the extracted netlist. Its tests found that the kit's KLayout deck
misses a wide-spacing violation between two lines that are both wide (two 0.5 um Metal2 lines 0.22 um apart get no
M2.e marker); the own script counts such a place. `tools/device_count.tcl` counts the extracted devices against the
schematic, because units that the extraction folded into one instance would share one mismatch draw.

Sign-off does not check antennas, so each drawn cell's configuration also runs `tools/luzar_antenna.tcl`, which
runs the kit's KLayout antenna deck (its own runner, at the kit's limits) on the cell's GDS and counts the gates
and diodes that fail a rule (row antenna, held at 0). A second run of the same deck with the Ant.b and Ant.e ratios
set to 0 lists every gate with its cumulative ratio, so that the worst ratio against its limit is printed (stretch
row antenna_ratio), and the deck's gates must equal the transistors of the extracted netlist. Every macro input
that reaches a gate (TRIM[5:0], HALF, HYS[2:0], SEL[7:0] and CAL) carries a kit antenna diode beside its gates.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit b7d9990, with the locked limits beside
it as CI has them. For the macro that is `signoff run signoff/luzar.toml` at the corners of the locked limits (tt:
1.2 V, 27 C; slow: ss, 1.08 V, 0 C, resistors and capacitors wcs; fast: ff, 1.32 V, 85 C, bcs), with its
fixed-seed mismatch samples. In every run the whole analog macro is the extracted layout of luzar_analog (Magic,
capacitance only, the straps between the leaves included, each unit, finger and dummy its own device with its own
mismatch draw), and the kit cells around it (the control buffers sg13g2_buf_1 and the load sg13g2_inv_1) are
extracted from the kit's own layouts. Sign-off prints "Configured netlists" for every bench and no row "on the
schematic". The rows of the specification run at HYST 0.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_typical, function | 0 errors | 0 errors (trim at tap 5, steps of 10 and 3 mV, slow ramps, 0 V and VDD, then noisy ramps at HYST 3) | tt, slow, fast |
| offset_untrimmed | within ±16 mV, 3 sigma | -2.63 to +2.56 mV (mean ± 3 sigma) | tt, 30 samples |
| trim_range | at least 20 mV | 22.86 mV | slow at 27 C |
| trim_range_mismatch (project) | at least 20 mV, mean less 3 sigma | 22.70 mV | tt, 30 samples |
| trim_step (project) | at least 0.68 mV | 0.750 mV (0.776 at fast) | slow at 27 C |
| offset_trimmed | within ±2 mV | -0.36 to +0.31 mV | every corner at 27 C, taps 0.2 and 0.4 V, 10 samples each |
| offset_trimmed_stretch | within ±0.5 mV (stretch) | -0.36 to +0.31 mV | as above |
| trim_code | within ±1 LSB | 0 LSB in all 24 runs | every corner, 8 samples each |
| gain | at least 60 dB | 66.93 dB (largest slope of the DC transfer from VIN to o2) | fast, tap 0.2 V |
| delay | at most 400 ns | 187.3 ns | slow, tap 0.4 V |
| delay_mid_tap (project) | at most 400 ns | 182.4 ns | slow, tap 4 (0.314 V) |
| supply_current | at most 12 uA | 7.99 uA (OUT low), 9.54 uA (OUT high) | tt |
| settling (project) | at most 10 mV of o2 ripple | 0.0013 mV | fast |
| model_delay | within ±15 % | not met: -22.18 to +29.54 %, 9 of 12 outside (in signoff/pending) | every corner, taps 0.2 and 0.4 V, both edges (model against the extracted macro) |
| model_tpd (project) | at most 400 ns | 206.5 ns | tt, tap 0.2 V, rising edge (model) |
| model_width (project) | within ±10 % | -3.00 to +1.95 % | every corner, taps 0.2 and 0.4 V, HYST 1 to 3 (model against the extracted macro) |
| hysteresis_width (project) | within ±25 % of 2k steps | -2.45 to +2.57 % | every corner, taps 0.2 and 0.4 V, HYST 1 to 3 |
| delay_hysteresis (project) | at most 400 ns | 286.6 ns (rising; falling at most 205.1 ns) | slow, tap 0.4 V, HYST 3 |
| hysteresis_centre (project) | within ±2 mV | -0.26 to +0.36 mV | slow and fast at 27 C, tap 0.2 V, HYST 3 after a pass, 10 samples each |
| logic_bench | 0 failures | 0 failures | RTL and model in Icarus |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus |
| flow_violations | 0 | 0 (13 chip-level density markers left out, see below) | routed trim logic |
| flow_setup_slack | at least 0 ns | 59.25 ns (slow), 59.69 ns (fast) | 10 MHz, 5 % derate |
| flow_hold_slack | at least 0 ns | 0.296 ns (slow), 0.125 ns (fast) | as above |

The drawn cells have their own configurations, each with the kit's DRC, LVS, extraction and the rule script. Their
rows below are those of the CI run of cdfd9c2, whose layout differs from b7d9990 only by the five devices that gate
the levels of OUT; the bias, ladder and inverter are unchanged:

| Configuration | Row | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| luzar_analog | supply_current (project) | at most 12 uA | 7.99 and 9.54 uA | | |
| luzar_analog | input_leakage (project, stretch), larger of all nineteen logic inputs high and eighteen low | at most 50 nA | 0.67 nA | 0.07 nA | 6.51 nA |
| luzar_bias | branch_error (project), worst of vbp and vbp2 against IBIAS | within ±5 % | +2.75 % | +0.96 % | +3.93 % |
| luzar_ladder | tap_error (project), worst tap against VREF x ratio, switch included | at most 1 mV | 0.0033 mV | 0.0001 mV | 0.247 mV |
| luzar_outbuf | crowbar (project), at the inverter's own trip level | at most 1 uA | 0.39 uA | 0.14 uA | 0.72 uA |
| luzar_core | core_gain, largest slope of the DC transfer from the inputs to o2 | at least 60 dB | not listed | 69.99 dB (best, tap 0.4 V) | 66.95 dB (worst, tap 0.2 V) |

| Cell | tie_distance (at most 20 um) | wide_spacing | own_devices | antenna | antenna_ratio | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|---|---|
| luzar_analog | 8.93 um | 0 | 0 | 0 | 1.53 % | 24,609 | not taken again |
| luzar_core | 8.93 um | 0 | 0 | 0 | 2.04 % | 13,216 | not taken again |
| luzar_ladder | 2.25 um | 0 | 0 | 0 | 0.15 % | 2697 | 165 |
| luzar_bias | 1.29 um | 0 | 0 | 0 | 0.02 % | 1136 | 78 |
| luzar_outbuf | 0.80 um | 0 | 0 | 0 | 1.38 % | 28.5 | 3.1 |

The antenna row counts the gates and diodes that fail a rule of the kit's antenna deck, and antenna_ratio gives the
worst cumulative metal ratio after TopMetal2 as a share of its limit (Ant.e, 20000, for the macro's worst gate, a
trim inverter at a ratio of 246 with its diode).

signoff/pending holds three rows: model_delay, and the planted faults model_fault and hyst_sign_fault, which the
CI run of b7d9990 did not count as caught (the reasons are in the file). Since the core was redrawn with the hysteresis and shorter n1 and n2,
the model's delay is off by -22 to +30 % against the extracted macro, where it meets the row on the schematic
(-0.4 to +6.1 % at fast), and the C1 that the model bench takes from n2's admittance at the trip point no longer
stands for what n2 slews (doc/design_notes.rst). Every other row of the specification is met, and every row is
judged on extracted layout.
Antenna rules are not run by sign-off, and the project's own row (above) stands in for them. The LEF gives each
pin's gate and diffusion area for the chip's own antenna check, and obstructs Metal5, TopMetal1 and TopMetal2 over
the whole macro, so that no top-level line crosses it.

At HYST 3 the rising delay is 263 to 287 ns and the falling one 128 to 205 ns, from a step to 10 mV past each trip
point. Both trip points then lie some 6 mV from the threshold, so each step starts 16 mV on the far side of it, where
the rising delay at HYST 0 starts 10 mV away. The width at each setting follows the trim step of its corner, and
the centre of the two trip points after a pass stays within 0.36 mV of the tap.

At the trip point itself the supply bench gives 11.68 uA for the macro and 12.47 uA more in the kit inverter that
OUT drives (tt, extracted from its layout). The macro drew 9.78 uA there before the hysteresis; the difference is
drawn by the levels of OUT, whose inverters conduct at mid-supply (doc/design_notes.rst). This state lasts only while VIN is within some tens of microvolts of the
threshold, and it is printed for information.

The corner crossings (fast and hot at low supply, slow and cold at high supply, slow and hot at low supply, fast
and cold at high supply, and each process with the other extreme of the passives) were run once outside CI with
`make crossings` on commit 8601609, on the extracted macro before the hysteresis was added. Every row was met
there; doc/design_notes.rst has the table. They were not run again for this macro.

## Model, trim logic and flow

The real-number model `model/luzar_comp.sv` follows the circuit's equations: the pair as a slew-limited
transconductance into n2 with its capacitance, the mirror pole and M4's gate-drain coupling below saturation, n2's
own low and high levels with a knee on each side (the high one follows the common source, so it moves with the
tap), the second stage as -gm6 (v(n2) - n2_trip) into the o2 capacitance, limited by M7's current and the rails,
the inverter's trip level and delay, the offset, the trim correction sign x (magnitude - HALF/2) x step, and the
hysteresis, k units of its own step on the side that OUT holds. The
model bench (`tester/luzar_model.tcl`) takes every parameter at its own corner and at taps 0.2 and 0.4 V from
operating-point, small-signal and held-input runs of the extracted macro, runs bench/delay.sp on the transistors,
then the model in Icarus with the same stimulus, and prints both delays and their difference. It also sweeps the
transistors up and down at HYST 1 to 3, fits the model's hysteresis step to their widths, and ramps the model
slowly through both trip points at each setting, for row model_width. Nothing is carried from one run to the next.

The logic bench (`tester/luzar_logic.tcl`, `tests/logic/luzar_trim_model_tb.sv`) runs rtl/luzar_trim.sv against
the model in Icarus. It sets the model's offset for each pass: 19 rounding cases, 24 seeded offsets over the
whole range, one offset within a tenth of a step of each of the 64 half steps, 16 about the major carry and 8
past the range. A pass must end at the code of least offset, or one code off within a tenth of a step of a half
step. It also runs START, LOAD and TAP changes during a pass, a reset in the middle of a pass, and a code loaded
after reset with TAP moved afterwards, HYST changed before, during and after passes (HYS must stay low at every
clock with CAL high, follow HYST again from DONE, and a pass at HYST 3 must end at the code of a pass at HYST 0),
and the reset test, which counts unknown outputs.

`flow/run.tcl` takes the trim logic through the kit's stock OpenROAD flow (FLOW_HOME, platform ihp-sg13g2) with
`flow/config.mk` and its own constraints `flow/luzar_trim.sdc` (CLK at 10 MHz, 20 ns input and output delays, 5 %
derate), the slow and fast Liberty, and the settings that the stock flow needs on this kit (repair after the
clock tree, clock tree fanout of 8, track pitches, layer adjustment, fill without decap cells). It then times the
final database once for each corner and counts the router's DRC, the KLayout markers, the antenna check and the
slew, capacitance and fanout limits. The 13 markers of the kit's global density and coverage rules (Activ, GatPoly,
Metal1 to Metal5) are printed apart as `density_markers` and left out of the violations, because those rules hold
over a whole chip after its own fill, which a 130 um trial block cannot reach. The flow's `make lvs` is not used.
The 10 MHz clock is margin for the registers only. The datasheet holds CLK during a pass to 4 MHz, from the delay
at half a trim step on the transistors.

The planted faults, each a patch in `tests/faults/` that sign-off applies to a copy:

| Fault | Slip | Row that must fail |
|---|---|---|
| mirror_length | mirror load at L 1.2 um in place of 12 um, in the schematic and the layout script | gain (58.6 dB at fast in the CI run) |
| logic_fault | HALF never asserted in rtl/luzar_trim.sv | logic_bench |
| model_fault | bias copy into the vbp diode at L 64 um in place of 16 um, in the schematic and the layout script | model_tpd (474 ns at slow in the CI run) |
| hyst_sign_fault | the hysteresis sign pair's gates swapped, so the units oppose the decision, in the schematic and the layout script | hysteresis_width (-202.7 to -193.9 % at every corner in the CI run of cdfd9c2) |
| pair_well_vdd (luzar_core.toml) | the pair's well drawn into the tail's well, which shorts cs to VDD | lvs |
| inputs_swapped (luzar_analog.toml) | the ladder's inp and tap straps landed on each other's core track | lvs |
| trim_diode_missing (luzar_analog.toml) | the antenna diode of TRIM3 left out of the schematic and the layout | antenna (3 gates of the TRIM3 line over Ant.b) |

Runs too long for CI use the model and are make targets whose results are kept in
[doc/model_records.rst](doc/model_records.rst): `make record-trim` (a trim pass over 10,000 model dies at each
corner) and `make record-delay` (the delay against overdrive from 1 to 100 mV). `make datasheet` makes the
transistor runs behind the datasheet's curves and draws them with gnuplot, which is not part of CI.

## Use

On a fresh machine of this kind (the kit under PDK_ROOT, OpenROAD-flow-scripts under FLOW_HOME, ngspice, xschem,
Magic, netgen, KLayout, Icarus, OpenROAD, Yosys and `signoff` on the PATH), the main job runs the whole macro with its logic at the typical corner: a trim pass, then
steps and slow ramps across the threshold.

```
make function
```

The project's own tests (the tester's parsers, the decks' measurements against behavioural stand-ins, the RTL in
Icarus, the rule script and the device count on layouts and netlists that the tests write) run with

```
make test
```

`signoff` is a tool the project needs. `signoff run signoff/luzar.toml` judges every row of the specification,
and the other configurations in `signoff/` each drawn cell. The last line alone says what is signed off: only
`SIGNOFF PASS` is. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
`.ci/run` installs what it uses, builds everything from source (leaf netlists, the trim logic, every leaf's
layout and the assembled macro with its LEF), runs `make test` and then `signoff run` on each configuration in `signoff/`, where the flow bench routes
the trim logic.

Outside CI, `make crossings` writes a configuration of the corner crossings into build/crossings from
`signoff/luzar.toml` and its limits and runs its benches there, and `make layout-plot` draws the layout plots again.

## CPU time of the benches

Each run is one single-threaded ngspice or tester process, so its wall time, taken by `tools/bench_times.tcl`
from the run folders of the CI run above on 8 cores, stands for its CPU time.

| Bench | Runs | Total (s) | Each (s) |
|---|---|---|---|
| offset | 33 | 441 | 13.4 |
| gain | 6 | 76 | 12.6 |
| delay | 9 | 196 | 21.8 |
| supply | 1 | 30 | 29.5 |
| settle | 3 | 194 | 64.8 |
| trim | 60 | 3687 | 61.4 |
| search | 24 | 4313 | 179.7 |
| function | 3 | 448 | 149.4 |
| model | 3 | 344 | 114.6 |
| logic | 1 | 200 | 199.9 |
| flow | 1 | 124 | 124.3 |
| analog: supply | 1 | 24 | 24.4 |
| analog: leakage | 3 | 3.5 | 1.2 |
| analog: rules | 1 | 15 | 14.5 |
| analog: antenna | 1 | 15 | 14.9 |
| core: gain | 6 | 41 | 6.8 |
| core: rules | 1 | 13 | 13.2 |
| core: antenna | 1 | 12 | 12.1 |
| bias: branch | 3 | 0.9 | 0.3 |
| bias: rules | 1 | 3.2 | 3.2 |
| bias: antenna | 1 | 6.3 | 6.3 |
| ladder: taps | 3 | 1.4 | 0.5 |
| ladder: rules | 1 | 0.2 | 0.2 |
| ladder: antenna | 1 | 7.5 | 7.5 |
| outbuf: crowbar | 3 | 1.0 | 0.3 |
| outbuf: rules | 1 | 0.0 | 0.0 |
| outbuf: antenna | 1 | 5.8 | 5.8 |

The device counts took under 0.2 s each. The flow runs OpenROAD with two threads, so its CPU time is somewhat above
its wall time. Every mixed-signal bench took about twice its time in the CI run of e739ba7 (trim 61.4 against
30.2 s a run, search 179.7 against 89.5 s). The antenna diodes account for little of that: one trim pass of the same
extracted macro took 42 s with its sixteen dpantenna and 41 s with them taken out of the netlist, run side by side on
this machine, so the rest is taken to be the machine's. The sign-off of `luzar.toml` took 1542 s of wall time, its
three planted faults included (200 s), that of `luzar_analog.toml` 49 s with its two planted faults,
`luzar_core.toml` 20 s, and each leaf's 8 to 9 s, and the whole of `.ci/run` 31 min 3 s, over the 30 minutes that
CI aims at.

## Documents

- doc/design_review.rst: the review of the plan and of the layout, each case with its fix and the row or test that
  covers it.
- doc/design_notes.rst: the design failures met so far, with cause and fix, and the corner crossings.
- doc/datasheet.rst: the datasheet, with its curves drawn by `tools/datasheet.gp` from `make datasheet`.
- doc/model_records.rst: the trim pass over 10,000 model dies and the model's delay against overdrive.
