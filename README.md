# LUZAR

LUZAR is an offset-trimmed threshold comparator hard macro on IHP SG13G2 for the wake-on-event path of a wearable
ECG patch. It compares VIN with one of eight thresholds from 0.2 to 0.4 V and drives OUT high while VIN is above
it. Its offset is trimmed once in production at 27 C by a successive-approximation pass with both inputs on the
selected tap, and the code is kept in the trim register. It is built from sg13_lv devices for 1.08 to 1.32 V and
0 to 85 C.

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
| luzar_comp | xschem/luzar_comp.sch | PMOS pair in its own well, mirror load, tail from vbp, second stage with its source from vbp2 |
| luzar_trimdac | xschem/luzar_trimdac.sch | 31 NMOS units with dummies, a half unit, bit switches and a sign pair (typed by xschem/luzar_trimdac.tcl) |
| luzar_outbuf | xschem/luzar_outbuf.sch | one long-channel CMOS inverter |
| luzar_core | netlist/luzar_core.spice | comparator and trim DAC, the unit that will be drawn |
| luzar_analog | netlist/luzar_analog.spice | bias, ladder, core and inverter |
| luzar_trim | rtl/luzar_trim.sv | sign then five magnitude decisions, eight clocks each, synchroniser, trim register, tap decoder |
| luzar | netlist/luzar.spice | luzar_analog with the logic in ngspice's d_cosim, kit buffers on every logic line |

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

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit c19bc69, that is
`signoff run signoff/luzar.toml` at the corners of the locked limits (tt: 1.2 V, 27 C; slow: ss, 1.08 V, 0 C,
resistors and capacitors wcs; fast: ff, 1.32 V, 85 C, bcs), with its fixed-seed mismatch samples. All of them are
from the schematic: no block is drawn yet, so nothing here is from an extracted layout, and the specification's
rows that name an extracted figure are not closed by them.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_typical, function | 0 errors | 0 errors (trim at tap 5, steps of 10 and 3 mV, slow ramps, 0 V and VDD) | tt, slow, fast |
| offset_untrimmed | within ±16 mV, 3 sigma | -1.44 to +1.89 mV (mean ± 3 sigma) | tt, 30 samples |
| trim_range | at least 20 mV | 22.80 mV | slow at 27 C |
| trim_range_mismatch (project) | at least 20 mV, mean less 3 sigma | 22.53 mV | tt, 30 samples |
| trim_step (project) | at least 0.68 mV | 0.749 mV (0.764 at tt) | slow at 27 C |
| offset_trimmed | within ±2 mV | -0.41 to +0.37 mV | every corner at 27 C, taps 0.2 and 0.4 V, 10 samples each |
| offset_trimmed_stretch | within ±0.5 mV (stretch) | -0.41 to +0.37 mV | as above |
| trim_code | within ±1 LSB | 0 LSB in all 24 runs | every corner, 8 samples each |
| gain | at least 60 dB | 66.9 dB | fast, tap 0.2 V |
| delay | at most 400 ns | 151 ns | slow, tap 0.4 V |
| delay_mid_tap (project) | at most 400 ns | 143 ns | slow, tap 4 (0.314 V) |
| supply_current | at most 12 uA | 7.84 uA (OUT low), 9.39 uA (OUT high) | tt |
| settling (project) | at most 10 mV of o2 ripple | 0.0014 mV | fast |
| model_delay, logic_bench, logic_reset, flow_* | | not built yet, listed in signoff/pending | |

At the trip point itself the supply bench gives 9.78 uA for the macro and 6.78 uA more in the kit inverter that
OUT drives (tt). This state lasts only while VIN is within some tens of microvolts of the threshold, and it is
printed for information.

## Use

On a fresh machine of this kind (the kit under PDK_ROOT, ngspice, xschem, Icarus and `signoff` on the PATH), the
main job runs the whole macro with its logic at the typical corner: a trim pass, then steps and slow ramps across
the threshold.

```
make function
```

The project's own tests (the tester's parsers, the decks' measurements against behavioural stand-ins, the RTL in
Icarus) run with

```
make test
```

`signoff` is a tool the project needs. `signoff run signoff/luzar.toml` judges every row of the specification,
and its last line alone says what is signed off: only `SIGNOFF PASS` is. `SIGNOFF OPEN` means that everything that
failed stands in `signoff/pending`, which CI prints. `.ci/run` installs what it uses, builds everything from
source, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## CPU time of the benches

Each run is one single-threaded ngspice or tester process, so its wall time, taken by `tools/bench_times.tcl`
from the run folders of the CI run above on 8 cores, stands for its CPU time.

| Bench | Runs | Total (s) | Each (s) |
|---|---|---|---|
| offset | 33 | 293 | 8.9 |
| gain | 6 | 48 | 8.0 |
| delay | 9 | 127 | 14.1 |
| supply | 1 | 20 | 19.7 |
| settle | 3 | 128 | 42.8 |
| trim | 60 | 1914 | 31.9 |
| search | 24 | 2475 | 103.1 |
| function | 3 | 264 | 88.0 |

The sign-off run took 693 s of wall time, planted fault included, and the whole of `.ci/run` about 12 minutes.

## Documents

- doc/design_review.rst: the review of the plan, each case with its fix and the row or test that covers it.
- doc/design_notes.rst: the design failures met so far, with cause and fix.
