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
                                                                                ^ TRIM[5:0], HALF                            |
CLK RST_N START LOAD CODE[5:0] TAP[2:0] --> trim logic --> SEL[7:0], CAL, TRIM[5:0], HALF <--- OUT --------------------------+
```

| Cell | View | Contents |
|---|---|---|
| luzar_bias | xschem/luzar_bias.sch | IBIAS into an NMOS diode, two NMOS copies into the PMOS diodes of vbp and vbp2 |
| luzar_ladder | xschem/luzar_ladder.sch | 21 rppd units, tap transmission gates, CAL and run switches |
| luzar_comp | xschem/luzar_comp.sch | PMOS pair (ABBA fingers) in its own well, mirror load (ABBA fingers), tail from vbp, second stage with its source from vbp2, dummies as drawn |
| luzar_trimdac | xschem/luzar_trimdac.sch | 31 NMOS units with dummies on the reference gate, a half unit, bit switches and a sign pair (typed by xschem/luzar_trimdac.tcl) |
| luzar_outbuf | xschem/luzar_outbuf.sch | one long-channel CMOS inverter |
| luzar_core | netlist/luzar_core.spice, layout/luzar_core.tcl | comparator and trim DAC, drawn in Magic from the kit's device generators |
| luzar_analog | netlist/luzar_analog.spice | bias, ladder, core and inverter, with the estimated load of the o2 route |
| luzar_trim | rtl/luzar_trim.sv | sign then five magnitude decisions, eight clocks each, synchroniser, trim register, tap decoder |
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
| CLK, RST_N | in | trim clock (1 MHz), asynchronous reset to code 0 |
| START | in | one trim pass of 50 clocks with CAL high until DONE; ignored while a pass runs |
| LOAD, CODE[5:0] | in | loads a stored code; ignored while a pass runs |
| TRIM[5:0], DONE | out | code in use (TRIM5 sign, TRIM4..0 magnitude), end of pass |
| OUT | out | high while VIN is above the selected threshold |

## Layout of luzar_core

![luzar_core](doc/luzar_core_layout.png)

The comparator and the trim DAC are drawn together as luzar_core by `layout/luzar_core.tcl`, a Magic script that
places the kit's own devices (`make layout`, written to build/layout/luzar_core.gds). The cell is 91.6 by 103.6 um.
From west to east it holds the DAC's 45 units of W 1 um, L 40 um in one column with a p+ tie stripe beside every
unit, the bit and sign switches with the local inverters, the input pair above the mirror and M6, and the tail row
above the M7 units. The pair and the mirror are ABBA with a dummy at each end, the DAC reference copy sits in the
middle of the 16 tail units, and the DAC units follow the common-centroid sequence named in the script. The pair
has a well of its own tied to its common source. The plot shows Activ, GatPoly, pSD, NWell and Metal1 to Metal3
(`make layout-plot`, drawn by `layout/luzar_plot.tcl` from the GDS).

`signoff run signoff/luzar_core.toml` signs the drawn core off on its own: the kit's KLayout DRC deck, LVS
(Magic extraction against the schematic, netgen), extraction with capacitance only, and three rows on the core
alone.

| Row | Limit | Figure | Where |
|---|---|---|---|
| core_gain | at least 60 dB | 66.98 dB | fast, 0.2 V (extracted core, with the bias and inverter netlists and an 80 kOhm rppd on each input) |
| tie_distance (project) | at most 20 um | 1.68 um | worst point of N+ outside NWell, channels included (LU.b) |
| wide_spacing (project) | 0 | 0 | Metal1 to Metal5 and TopMetal2 |
| own_devices (project) | 0 | 0 | 119 extracted devices against 119 in the schematic, none folded by m or fingers |

The last three come from the project's own scripts. `tools/luzar_rules.tcl` reads the GDS, measures every point of
every N+ shape outside NWell against the substrate ties, and counts wide-line spacing violations on Metal1 to
Metal5 and TopMetal2 (M1.e, M1.f, Mn.e, Mn.f and TM2.bR of the kit's layout rules). It also fails unless the GDS's
top cell carries a label for every port of the extracted netlist. Its tests found that the kit's KLayout deck
misses a wide-spacing violation between two lines that are both wide (two 0.5 um Metal2 lines 0.22 um apart get no
M2.e marker); the own script counts such a place. `tools/device_count.tcl` counts the extracted devices against the
schematic, because units that the extraction folded into one instance would share one mismatch draw.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 98f1e2f, with the locked limits beside
it as CI has them. The rows that the run of 93d15df had already signed gave the same figures. For the macro that is
`signoff run signoff/luzar.toml` at the corners of the locked limits (tt: 1.2 V, 27 C; slow: ss, 1.08 V, 0 C,
resistors and capacitors wcs; fast: ff, 1.32 V, 85 C, bcs), with its fixed-seed mismatch samples. In every run the
core is the extracted layout of luzar_core (Magic, capacitance only, each unit, finger and dummy its own device with
its own mismatch draw), and the bias, the ladder and the output inverter are their schematics with estimated wire
loads, since they are not drawn yet. Sign-off prints each row as "met on the schematic" for that reason: its label
says that some block of the bench has no layout.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_typical, function | 0 errors | 0 errors (trim at tap 5, steps of 10 and 3 mV, slow ramps, 0 V and VDD) | tt, slow, fast |
| offset_untrimmed | within ±16 mV, 3 sigma | -1.98 to +1.79 mV (mean ± 3 sigma) | tt, 30 samples |
| trim_range | at least 20 mV | 22.86 mV | slow at 27 C |
| trim_range_mismatch (project) | at least 20 mV, mean less 3 sigma | 22.54 mV | tt, 30 samples |
| trim_step (project) | at least 0.68 mV | 0.750 mV (0.777 at fast) | slow at 27 C |
| offset_trimmed | within ±2 mV | -0.40 to +0.37 mV | every corner at 27 C, taps 0.2 and 0.4 V, 10 samples each |
| offset_trimmed_stretch | within ±0.5 mV (stretch) | -0.40 to +0.37 mV | as above |
| trim_code | within ±1 LSB | 0 LSB in 23 runs, -1 LSB in one | every corner, 8 samples each |
| gain | at least 60 dB | 66.98 dB | fast, tap 0.2 V |
| delay | at most 400 ns | 204 ns | slow, tap 0.4 V |
| delay_mid_tap (project) | at most 400 ns | 186 ns | slow, tap 4 (0.314 V) |
| supply_current | at most 12 uA | 7.84 uA (OUT low), 9.39 uA (OUT high) | tt |
| settling (project) | at most 10 mV of o2 ripple | 0.0035 mV | fast |
| model_delay | within ±15 % | +0.48 to +11.84 % | every corner, taps 0.2 and 0.4 V, both edges (model against the extracted core) |
| model_tpd (project) | at most 400 ns | 208.8 ns | slow, tap 0.4 V, rising edge (model) |
| logic_bench | 0 failures | 0 failures in 136 passes and the sequences | RTL and model in Icarus |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus |
| flow_violations | 0 | 0 (13 chip-level density markers left out, see below) | routed trim logic, 174 cells |
| flow_setup_slack | at least 0 ns | 59.24 ns (slow), 59.69 ns (fast) | 10 MHz, 5 % derate |
| flow_hold_slack | at least 0 ns | 0.295 ns (slow), 0.125 ns (fast) | as above |

signoff/pending is empty: every row of the specification is met.

The one search run that ended 1 LSB off (fast, sample 5) decided on a residual 0.03 of a step from the half step:
code 0 leaves -0.468 mV and code 1 +0.422 mV. Against the schematic, the extracted core is slower (delay 204 ns
against 151 ns at slow, tap 0.4 V), because n1 and n2 carry 51 and 21 fF of wiring where 3 and 2.5 fF were
estimated; doc/design_notes.rst has the details.

At the trip point itself the supply bench gives 9.78 uA for the macro and 10.29 uA more in the kit inverter that
OUT drives (tt). This state lasts only while VIN is within some tens of microvolts of the threshold, and it is
printed for information.

The corner crossings (fast and hot at low supply, slow and cold at high supply, slow and hot at low supply, fast
and cold at high supply, and each process with the other extreme of the passives) were run once outside CI with
`make crossings`, on the extracted core. Every row was met there; doc/design_notes.rst has the table.

## Model, trim logic and flow

The real-number model `model/luzar_comp.sv` follows the circuit's equations: the pair as a slew-limited
transconductance into n2 with its capacitance, the mirror pole and M4's gate-drain coupling below saturation, n2's
own low and high levels with a knee on each side (the high one follows the common source, so it moves with the
tap), the second stage as -gm6 (v(n2) - n2_trip) into the o2 capacitance, limited by M7's current and the rails,
the inverter's trip level and delay, the offset, and the trim correction sign x (magnitude - HALF/2) x step. The
model bench (`tester/luzar_model.tcl`) takes every parameter at its own corner and at taps 0.2 and 0.4 V from
operating-point, small-signal and held-input runs of the extracted core, runs bench/delay.sp on the transistors,
then the model in Icarus with the same stimulus, and prints both delays and their difference. Nothing is carried
from one run to the next.

The logic bench (`tester/luzar_logic.tcl`, `tests/logic/luzar_trim_model_tb.sv`) runs rtl/luzar_trim.sv against
the model in Icarus. It sets the model's offset for each pass: 19 rounding cases, 24 seeded offsets over the
whole range, one offset within a tenth of a step of each of the 64 half steps, 16 about the major carry and 8
past the range. A pass must end at the code of least offset, or one code off within a tenth of a step of a half
step. It also runs START, LOAD and TAP changes during a pass, a reset in the middle of a pass, and a code loaded
after reset with TAP moved afterwards, and the reset test, which counts unknown outputs.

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

The planted faults of `luzar.toml`, each a patch in `tests/faults/` that sign-off applies to a copy:

| Fault | Slip | Row that must fail |
|---|---|---|
| mirror_length | mirror load at L 1.2 um in place of 12 um, in the schematic and the layout script | gain |
| logic_fault | HALF never asserted in rtl/luzar_trim.sv | logic_bench |
| model_fault | bias copy into the vbp diode at L 64 um in place of 16 um | model_tpd (471.8 ns at slow in a scratch run) |
| pair_well_vdd (luzar_core.toml) | the pair's well drawn into the tail's well, which shorts cs to VDD | lvs |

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
and `signoff run signoff/luzar_core.toml` the drawn core. The last line alone says what is signed off: only
`SIGNOFF PASS` is. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
`.ci/run` installs what it uses, builds everything from source (leaf netlists, the trim logic and the core's
layout), runs `make test` and then `signoff run` on each configuration in `signoff/`, where the flow bench routes
the trim logic.

Outside CI, `make crossings` writes a configuration of the corner crossings into build/crossings from
`signoff/luzar.toml` and its limits and runs its benches there, and `make layout-plot` draws the layout plot again.

## CPU time of the benches

Each run is one single-threaded ngspice or tester process, so its wall time, taken by `tools/bench_times.tcl`
from the run folders of the CI run above on 8 cores, stands for its CPU time.

| Bench | Runs | Total (s) | Each (s) |
|---|---|---|---|
| offset | 33 | 215 | 6.5 |
| gain | 6 | 31 | 5.2 |
| delay | 9 | 94 | 10.4 |
| supply | 1 | 15 | 14.8 |
| settle | 3 | 91 | 30.4 |
| trim | 60 | 1661 | 27.7 |
| search | 24 | 2035 | 84.8 |
| function | 3 | 202 | 67.4 |
| model | 3 | 177 | 58.9 |
| logic | 1 | 103 | 103.3 |
| flow | 1 | 75 | 75.2 |
| core: gain | 6 | 22 | 3.6 |
| core: rules | 1 | 7 | 6.7 |
| core: devices | 1 | 0 | 0.0 |

The flow runs OpenROAD with two threads, so its CPU time is somewhat above its wall time. In `luzar_core.toml` the
kit's DRC took 5 s, LVS 1 s and extraction 1 s (wall time, as signoff prints them). The sign-off of `luzar.toml`
took 746 s of wall time, its three planted faults included (116 s), that of `luzar_core.toml` 11 s, and the whole
of `.ci/run` 14 min 33 s (85 min of CPU time). Times of different CI runs have differed by up to 85 % bench by
bench on this machine, so they are not compared here.

## Documents

- doc/design_review.rst: the review of the plan and of the layout, each case with its fix and the row or test that
  covers it.
- doc/design_notes.rst: the design failures met so far, with cause and fix, and the corner crossings.
- doc/datasheet.rst: the datasheet, with its curves drawn by `tools/datasheet.gp` from `make datasheet`.
- doc/model_records.rst: the trim pass over 10,000 model dies and the model's delay against overdrive.
