Design notes
============

Each entry is a design failure met on the way, with its cause and its fix. Figures name the run that made them,
and say whether the core in that run was the schematic or the extracted layout.

Output inverter crowbar current
-------------------------------

The first luzar_outbuf, with L of 3 um on both devices, drew 1.01 uA at its threshold at ff, 1.32 V, 0 C, over
its own bound of 1 uA. At this bias the cold corner is worse than the hot one, and 85 C alone had shown 0.87 uA.
The PMOS length went to 4 um, which gives 0.84 uA there for about 1 fF more on o2 (scratch runs of the inverter
alone at every corner and crossing).

ngspice names that collide with built-ins
-----------------------------------------

A deck parameter named ``ln`` shadows ngspice's ``ln()``, and the kit models then stop with "Undefined parameter
[l]". Measures named ``tf`` and ``tr`` failed as well, since ``tf`` is also an analysis command. Bench parameters
and measures now use whole words.

Vectors lost between analyses
-----------------------------

A new analysis in a ``.control`` block drops the vectors of the one before, so a figure that spans two operating
points (the switch resistance of the ladder, the trip voltage that the supply bench holds) is carried in a shell
variable or a parameter set with ``alterparam`` before the next analysis.

Bias mirror copied 1 uA as 1.15 uA
----------------------------------

The first NMOS mirror of luzar_bias (W 2 um, L 4 um, weak inversion) sat with its drain 0.45 V above the diode,
and the kit's short NMOS has a high output conductance there. The pair went to W 1 um, L 16 um in strong
inversion, which copies within 2.8 % (scratch run of the bias alone at tt).

First stage short of gain
-------------------------

With the mirror load M3/M4 at W 4 um, L 4 um the macro gave 62.7 dB, of which 30 dB came from the first stage.
The kit's NMOS output conductance at 1 uA is 0.2 to 0.5 uS almost whatever its length, so a longer channel buys
little. L of 12 um gives about 35 dB in the first stage and the second stage supplies about 33 dB more (gain
bench, 66.9 dB at worst over the three corners). The 44 dB budgeted for the first stage is not reached.

Trim step too wide
------------------

The first cut gave a step of 0.87 mV. The pair was narrow (W 10 um, gm/Id 19.6), and the DAC units at W 2 um,
L 20 um ran 9 % high because their drains sat at 0.31 V against 0.16 V on the reference diode. Units of W 1 um,
L 40 um and a pair of W 14 um give 0.764 mV at tt (offset bench).

Systematic offset
-----------------

With M6 at W 3 to 4 um, L 2 um the second stage tripped with n2 well below n1 and the offset was -1.3 mV. M6 at
W 1.6 um matches its Vgs at 1.5 uA to M3's at 1 uA within 30 mV at every corner, and the offset at code 0 is
0.5 mV or less (offset bench at tt, slow and fast).

Gain measure at the end of a sweep
----------------------------------

At vcm 0.4 V the gain bench read o2 exactly at the end of its DC sweep, and rounding put the point outside it
(``at=0.430001``), so the measure failed. Levels are now read just inside each sweep.

Level checks that refused a good run
------------------------------------

Each level measure of the decks starts at -1, so that a measure that fails, and keeps its old value, shows. The
first decks took any value below 0 V for such a failure, so an OUT that settles a microvolt below ground would
void a good run. The stand-in tests of ``tests/decks.test`` showed it, and the decks now take only values below
-0.5 V as a failed measure.

Limit cycle near the trip point
-------------------------------

With VIN held 0.3 to 1 mV below the trip point after a large step, the first macro oscillated with a period of
about 0.7 us. o2 swung from rail to rail, vbp moved by 16 mV and the tap line by 2.5 mV, and trim decisions near
the end of the pass became coin flips (one search run at fast ended 1 LSB off). M7 and the tail M5 shared vbp. A
fall of o2 pulled vbp down through M7's gate capacitance, the tail current rose, and until the mirror load caught
up (its pole is near 50 ns) the step reached n2 as a kick in the same direction as the fall, which is a positive
feedback loop. M7 now has a bias line of its own (vbp2, a second 1 uA diode of eight units), so o2 reaches only
M7's own gate. A scratch run at tt with VIN at 0.1995 V (0.7 mV below the trip point) showed the cycle with the
shared line and a steady o2 of 1.14 V with vbp2. The case is kept as the project row ``settling`` (settle bench,
o2 ripple after holds 0.3 to 1 mV either side of the trip point), which gave 1099 mV with the shared line and
under 0.1 uV with vbp2 at tt. Supply current at tt rose from 8.4 to 9.4 uA.

After the change, the search run that had ended 1 LSB off (fast corner, sample 6) found the best code, with
``code_error_lsb`` 0 (a single search run of the tester, outside CI).

Budgets the first cut does not hold
-----------------------------------

These miss their budget while every row that depends on them is met (CI run of commit c19bc69, schematic):

- Cgd2 is 6.2 fF against 5 fF, because the kit's gate overlap is 0.44 fF/um rather than 0.36. A narrower M2 would
  widen the trim step, and the delay row has margin (151 ns at worst against 400 ns).
- The mirror pole on n1 is near 50 ns against 20 ns, since M3 and M4 at L of 12 um add about 0.64 pF.
- Each active DAC unit adds about 1 fF on its side, not 0.7 fF.
- Supply current at tt is 9.4 uA with OUT high against a budget of 7.7 uA. The DAC's idle units are dumped to VDD
  (about 0.5 uA at code 0) and vbp2 adds 1 uA. The limit is 12 uA.
- At the resistor corner wcs the middle taps (3 and 4) see about 82 kOhm against 75 kOhm. The delay row runs at
  taps 0.2 and 0.4 V only, so the project row ``delay_mid_tap`` runs the delay bench at tap 4 as well.

Kit generator broken by the layout script's own names
-----------------------------------------------------

The first layout script named its helpers ``port``, ``wire`` and ``drop``, which replace Magic's commands of the
same names. The kit's device generator calls ``port make``, Magic printed the generator's errors and went on, and
the devices came out without contacts or wells. The helpers were renamed, and ``make layout`` now fails on any
output that Magic writes to stderr.

Generator vias on narrow devices
--------------------------------

The kit generator's own via pads on devices narrower than 1 um broke M1.b, M2.b, M2.d and V1.b in the kit's DRC
deck. The switches and inverters of the DAC get no vias from the generator; Metal1 ears beside their contacts
carry drawn vias instead.

Tie stripes against the next gate
---------------------------------

With a unit pitch of 2.1 um in the DAC array, the pSD of each tie stripe came 0.27 um from the next gate and broke
pSD.j. The array's pitch is now 2.2 um, and the mirror's 3.2 um, for the same reason.

Port labels moved onto contacts
-------------------------------

Magic moves a label that sits on a via onto the via's layer, and the port is then not on metal. Each port label
now sits 0.6 um past the last via of its Metal3 line.

Uneven coupling from the inputs
-------------------------------

The first extraction showed 0.83 fF from INP to n2 against 0.02 fF from INM to n1, because the n1 and n2 lines ran
close to the input lines and the inp line sat nearer the drains. The n lines moved 3.6 um away and both input
lines keep to the source half of the gates, which leaves 0.39 fF against 0.02 fF (extraction of the final layout).
The rest is built into a one-row ABBA pair with both gate lines over it; a cross-coupled quad would remove it. It
moves no DC figure, and the delay and settling rows are met with it.

Leaf netlists that were not subcircuits
---------------------------------------

xschem writes a top-level schematic with its ``.subckt`` line commented out. Sign-off converts the leaves that it
lists, but the core's own gain deck includes the bias and inverter netlists itself, and ngspice stopped with
"unknown subckt". The leaves are now netlisted with ``top_is_subckt``, so each file is a plain subcircuit.

Rule script refused as a command bench
--------------------------------------

Sign-off takes a command bench's figures only where the command reads ``$SIGNOFF_NETLIST``, and the first rule
script read the GDS alone. The script now also reads the extracted netlist and fails unless the GDS's top cell is
the extracted cell with a label on every one of its ports, so its figures belong to the layout that the other
rows simulate.

Layout plot in batch mode
-------------------------

Magic's ``plot pnm`` under ``-dnull`` drew only cell outlines. The layout plot is drawn by
``layout/luzar_plot.tcl`` from the GDS, through the rule script's reader.

Wire loads estimated ten times low
----------------------------------

The schematic carried 3 fF on n1, 2.5 fF on n2 and 2 fF on o2 as wire loads. The extraction of the drawn core
gives 51 fF on n1 (30 fF of it to VSS, from the long Metal3 lines of n1 and of the mirror's gate), 21 fF on n2 and
8.8 fF on o2, with 9.6 fF between n1 and n2, whose equal-length lines run side by side. The delay at slow, tap
0.4 V went from 151 ns on the schematic to 204 ns on the extracted core (CI run of 93d15df), and the gain and the
offset rows did not move. Every row is still met, and the delay stays inside the 260 ns target, so the layout was
kept; a shorter n1 line would be the first change if the delay margin is needed.

Corner crossings
----------------

The crossings were run with ``make crossings`` on a clean clone of commit 8601609, outside CI: the offset, gain,
delay, supply and function benches at six corners that the specification's ranges allow, without mismatch, on the
assembled macro extracted (Magic, capacitance only, the straps between the leaves included) with the kit cells
from their own layouts. The bench current goes with the process (0.9 uA with ss devices, 1.1 uA with ff). The run
took 2 min 53 s of wall time (16 min of CPU time). Every block kept working and every row was met, so no case was
added as a row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Function errors
     - Offset at code 0 (mV)
     - Trim range at 27 C (mV)
     - Step at 27 C (mV)
     - Gain, worst tap (dB)
     - Delay, worst (ns)
     - Delay at tap 4 (ns)
     - Supply (uA)
   * - ff, 1.08 V, 85 C, bcs
     - 0
     - -0.33
     - 23.61
     - 0.774
     - 65.8
     - 197
     - 166
     - 10.30
   * - ss, 1.32 V, 0 C, wcs
     - 0
     - 0.23
     - 22.96
     - 0.753
     - 70.0
     - 204
     - 184
     - 8.51
   * - ss, 1.08 V, 85 C, wcs
     - 0
     - 0.14
     - 22.86
     - 0.750
     - 66.7
     - 235
     - 219
     - 8.35
   * - ff, 1.32 V, 0 C, bcs
     - 0
     - -0.15
     - 23.68
     - 0.777
     - 69.4
     - 173
     - 145
     - 10.49
   * - ff, 1.32 V, 85 C, wcs
     - 0
     - -0.39
     - 23.68
     - 0.777
     - 67.0
     - 201
     - 165
     - 10.03
   * - ss, 1.08 V, 0 C, bcs
     - 0
     - 0.28
     - 22.86
     - 0.750
     - 68.7
     - 203
     - 188
     - 8.76

The supply current is the typical corner's row held here at every crossing; its 12 uA limit applies at typical
only. The lowest gain (65.8 dB) is fast and hot at low supply, the case that the pair's headroom budget was set
for, and the longest delay (235 ns) is slow and hot at low supply. Against the earlier run on commit 93d15df, with
the bias, ladder and inverter as schematics and estimated wire loads, the delays are 3 to 4 ns longer (231 against
235 ns at the worst crossing) and the delays at tap 4 3 to 6 ns longer, the offsets moved by at most 0.01 mV, and the
gain, trim and supply figures are unchanged to the digits shown.

Density rules on the routed logic
---------------------------------

The first flow run of luzar_trim left 15 markers in the DRC deck that the flow runs (``make drc``), all of them
global density and coverage rules (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2). With the flow's
metal fill (``USE_FILL = 1``) the TopMetal markers went, and 13 remain, because the fill has no Activ or GatPoly
shapes and a 130 um block cannot reach a chip's density. These rules hold over the chip after its own fill, so
``flow/run.tcl`` prints them as ``density_markers`` apart from ``violations``. Every other marker of the deck
counts (flow bench, 13 density markers and 0 violations).

Limit counts that crashed OpenROAD
----------------------------------

``sta::max_fanout_violation_count`` and its slew and capacitance siblings stopped OpenROAD with a segmentation
fault in its fanout check on the final database. The timing script reads the tables of
``report_check_types -violators`` instead, which the flow's own final report also runs.

Model delay with a linear load on n2
------------------------------------

The first model bench held n2 between hard limits taken where n2 settles at 10 mV of overdrive, with a linear
output conductance (gout1) between them. It met model_delay at tt (worst +11.1 %, tap 0.2 V, falling edge) and
at slow (+9.4 %) but missed it at fast, tap 0.2 V, falling edge, with +16.2 % (model 144.7 ns against 124.6 ns),
and the rising edges there ran 6 to 7 % fast. At the held levels M2 or M4 is leaving saturation, and the current
that this knee carries (about 145 nA of the 217 nA at tt) pushes n2 back as soon as the input reverses. A hard
clamp with a linear conductance loses that current, so the edge that starts next to the steep knee came out
slow. The model now gives n2 an exponential knee on each side, fitted from n2 held at 10 and 5 mV, keeps the hard
limits at the levels held at 100 mV, and takes an implicit step on n2 because the knees are stiff. The bench
then gave a worst of -13.8 % at fast (tap 0.4 V, rising edge), +5.2 % at tt and +4.5 % at slow (model bench,
extracted core, one run at each corner).

Planted bias fault and the knee fit
-----------------------------------

With the bias fault of tests/faults/bias_copy_length.patch the tail falls to 0.55 uA at slow, and at 0.4 V the
output conductance alone holds n2 at 5 mV of overdrive, so the knee fit stopped the bench. The fit now moves to
the next pair of held levels outwards when the inner one shows no knee current.

Trim clock taken from the review's estimate
-------------------------------------------

The review of the logic flow (L5) put the delay at half a trim step of overdrive near 5 us at the slow corner, from
Iu/2 charging C1 over the swing of n2, which bounds CLK during a pass near 1.2 MHz. The delay runs of the extracted
core do not bear this out. With VIN stepped from 10 mV on the far side of the trip point to 0.375 mV past it, OUT
follows in 762 to 1079 ns at slow (both edges, taps 0.2 and 0.4 V, ``make datasheet-runs`` on commit 913742c), and in
961 ns from 30 mV on the far side (a scratch run at tap 0.2 V). Six clocks against the longest delay put the
bound at 5.6 MHz, and doc/datasheet.rst holds a pass to 4 MHz. The clock bench of ``tester/luzar_tester.tcl``
(slow, 8 samples, commit a8d557c) found the best code in every pass at 4 MHz. At 10 MHz every sign decision was
read before OUT had followed CAL, and one sample kept its whole offset of -1.03 mV. The review's failing case
itself (a pass at 10 MHz) is thus confirmed, while its 1.2 MHz bound is not.

Fast rising edge and M4 below saturation
----------------------------------------

After the knee fit the fast corner's rising edges ran 13 to 14 % early (135.0 ns against 156.0 ns at tap 0.2 V).
We compared the model's n2, o2 and OUT with the transistor run of bench/delay.sp at fast, tap 0.2 V, with sense
sources in the drains of M1 to M4 and the gate of M4 of a copy of the extracted core (a debugging copy, not
committed). From n2's crossing of its trip level to OUT the two agree within 4 ns, so the whole shortfall lies in
n2's travel from its low level (0.120 V) to the trip (0.258 V), which took 100 ns in the transistors and 82 ns in
the model. There the mirror responds late: 40 ns after the step M3's current had fallen by 29 nA of its 200 nA,
where a single pole of 59 ns gives 98 nA. The reason is M4. At n2's low level it is below saturation, and its
gate-drain capacitance carries n2's rise into n1 (120 nA flowed out of M4's gate at 1.1 mV/ns), which holds n1
up and lets M4 sink more of the pair's current. With n1 grounded for AC, n2's coupling into n1 is 19 fF at the
trip level and grows nearly linearly below about 0.19 V, to 74 fF at the level held at 5 mV and 111 fF at 10 mV.
The mirror pole itself hardly moves with n2 (59 to 63 ns with n2 forced from the trip level to 0.12 V).

The model now adds M4's gate-drain capacitance below saturation, cgd4_slope times (n2_sat - n2), to n2's
capacitance and passes the charge that n2 moves through it to the mirror. The bench fits the slope and n2_sat
from the coupling into n1 at the levels held at 10 and 5 mV less the one at the trip level, which c1 already
holds. Model bench, extracted core, one run at each corner, model against transistor, ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap 0 rise
     - Tap 0 fall
     - Tap 7 rise
     - Tap 7 fall
   * - tt
     - 177.9 / 165.8 (+7.32 %)
     - 136.7 / 130.0 (+5.19 %)
     - 181.1 / 167.8 (+7.94 %)
     - 199.5 / 194.3 (+2.66 %)
   * - slow
     - 204.5 / 183.1 (+11.71 %)
     - 143.8 / 137.6 (+4.48 %)
     - 208.8 / 186.7 (+11.84 %)
     - 208.2 / 204.4 (+1.85 %)
   * - fast
     - 156.2 / 156.0 (+0.16 %)
     - 134.7 / 124.6 (+8.15 %)
     - 158.7 / 158.3 (+0.28 %)
     - 201.9 / 193.9 (+4.13 %)

The worst error fell from -13.8 % to +11.8 %, but the rising edges at tt and slow are now late. At slow the model
follows n2 to 0.13 V and then falls behind, because n2 rose at 2.8 mV/ns through 0.2 to 0.3 V in the
transistors against 2.0 mV/ns in the model. c1 comes from n2's admittance at 1 MHz with o2 free at its trip
level, while during the travel o2 sits at its rail and M6 is off. The fast corner's trip level (0.26 V) lies
close to where M4 saturates (0.19 V), so this costs little there.

Two further attempts were not kept:

* c1 taken with o2 held at the inverter's trip (77 to 79 fF against 96 to 98 fF) and M6's gate-drain
  capacitance (0.75 fF) between n2 and o2, in a joint step of n2 and o2. The rising edges came to -8.1 and
  -7.8 % at fast, -3.8 and -3.3 % at tt and -1.2 and -0.9 % at slow, but every falling edge ran early, to
  -9.4 % at fast, -11.7 % at tt and -12.5 % at slow (tap 0.4 V each, one run at each corner). Near n2's high
  limit something slows the transistors' falling edge that the larger c1 had covered.
* The same extraction on the high side, n2's capacitance with o2 held at the levels held above the tap, to
  model M2 below saturation. Above 5 mV of overdrive the susceptance turned negative (-8 fF at 10 mV at fast),
  because M2's current then reaches n2 through the common source and its well capacitance, so the fit stopped
  the bench and gave no figures.

A model that meets ±8 % on every edge needs the second stage's and M2's side of n2 as well. We have kept the
first change alone, because it has the smallest worst error.

Knee tails at the trip level
----------------------------

The exponential knees still carried current at n2's trip level, 1.2 nA (M4) and 0.6 nA (M2) at fast, tap 0.2 V.
That moved the model's trip point from offset plus correction by 32 uV at tap 0.2 V and 75 uV at 0.4 V at fast,
and by less than 4 uV at tt and slow, which showed in the trim record (doc/model_records.rst). The model now takes
each knee's current at the trip level off its load. The model bench then gave, one run at each corner, model
against transistor:

* tt: +7.32, +5.27, +7.94 and +2.66 % (tap 0.2 V rise and fall, tap 0.4 V rise and fall)
* slow: +11.71, +4.48, +11.84 and +1.85 %
* fast: +0.48, +7.83, +0.91 and +3.51 % (156.7 ns against 156.0 ns on the rising edge at 0.2 V)

The worst is +11.84 % at slow, tap 0.4 V, rising edge (208.8 ns against 186.7 ns), inside the ±15 % of
model_delay but not the ±8 % aimed at. The logic bench gave 0 failures and 0 reset unknowns with this model.

Output buffer Metal2 at its stacked vias
----------------------------------------

The first GDS of luzar_outbuf failed M2.d (0.09 um2 against 0.144), because each drain's via1 and via2 stack had
only a 0.3 x 0.3 um Metal2 pad. One Metal2 strap now joins both drain stacks, which also ties the drains a second
time. The source straps keep the contact's own 0.26 um width, because the gate contact's Metal1 comes within
0.11 um of the source contact and a 0.3 um strap would break M1.b.

Operating point failure read as a figure
----------------------------------------

The first bias branch deck guarded its figures with ``length(i(...)) < 1``. When the operating point fails
outright ngspice makes no vectors at all, an ``if`` on a missing vector is false, and the deck printed
``vbp_error_pct =`` with no value. The deck test with an open mirror line caught it. The figures now sit in the
true branch of ``length(...) > 0 & ...``, so a missing vector and an empty one both give an error line.

Bias rail short of the cell edge
--------------------------------

The east VDD rail of luzar_bias first stopped 0.2 um inside the n-well edge, which sets the bounding box, so only
the top strap reached the edge that the assembly joins. The rail now runs to the edge.

Ladder deck node merged with TAP
--------------------------------

ngspice node names ignore case, so a helper node named ``tap`` in the first ladder deck merged with the TAP port,
and every run stopped with "timestep too small". The helper node is now ``tapindex``.

Ladder strips without EXTBlock
------------------------------

Magic writes no EXTBlock (111/0) over rppd, even after flattening, although the kit's output style has a rule for
it, and without it Magic's own GDS reader does not see the strips as resistors. The ladder script first patched one
EXTBlock box into the written GDS. It now sets the box as a mask hint (``MASKHINTS_EXTBLOCK``), which Magic
writes as 111/0 with the same shape. The kit's generator, called in a fresh cell, also printed
"Box tool must be present" on stderr, which fails the build, so the script sets the box before loading the cell.

Narrow switches of the ladder
-----------------------------

At 0.15 um width the kit places the east contact at x + 0.57 um and the gate contact 0.29 to 0.45 um above the
row, so ``small_gate`` of the shared procedures put Metal1 0.135 um from the contacts. The ladder has its own
procedures for these devices. Its first DRC run also found a 0.09 um2 Metal2 pad at the inverter outputs (M2.d),
an n-well edge flush with the well tie (NW.e) and the TAP pad 0.1 um from SEL7's (M3.b).

Tap moved by leakage at the fast corner
---------------------------------------

The ladder deck reads each tap with VIN at both rails and CAL at both levels. At the fast corner with VIN at VDD the
open CAL switch leaks into the tap and moves it by 0.25 mV, and during CAL the open run switch leaks through the CAL
switch by 0.18 mV, where the schematic had estimated 7 uV. The second moves both comparator inputs together, so the
trim is not affected, and both sit inside the 1 mV of the tap row. The schematic note now gives the deck's figures.

Assembly vias without a cut
---------------------------

The first assembled macro passed DRC but failed LVS: every strap to the ladder's pads was open. Magic places a
0.19 um cut on a 10 nm grid inside a via area, and a 0.2 um area whose edges fall on odd 5 nm steps, as the ladder's
flipped pad positions gave, gets no cut at all, so Metal3 and Metal4 only overlapped. The assembly draws its vias
0.26 um across (``wide_via`` of the shared procedures), which always holds a cut.

Ladder select lines without antenna diodes
------------------------------------------

SEL0 to SEL7 and CAL are macro inputs that reach only gates in the ladder (each column's NMOS switch and local
inverter, and the run PMOS on CAL), so nothing discharged them while the metal above was etched. The kit's antenna
deck passed on the ladder alone with 28 unprotected gates at cumulative ratios up to 30, but in the assembled macro
these gates reach about 116 of the 200 that Ant.b allows, and the top-level wiring can only add to that.

Each line now has the kit's smallest dpantenna (DA_sel0 to DA_sel7 and DA_cal, 0.45 um square), a p+ anode on the
line in an NWell on VDD. The diode sits in its column just below the PMOS row, where its own NWell joins the PMOS
well. The inverter's VDD source strap comes down onto the diode's n+ ring, and a via1 at the centre takes the line
from its track. The run switch's CAL strap moved up 0.1 um to the diode's height and passes through DA_cal's via.
Every gate of the ladder now counts as protected, and the outline and pins are unchanged.

We first used the kit's dantenna, an n+ diode in the substrate with its anode on VSS. ngspice-45 stalls on its model
at the first fast edge on the line. In the trim pass, 1 us did not finish in 100 s, where it takes about 1 s without
the diodes. On the extracted ladder alone, a 1 us run with 50 ps edges on SEL0, SEL1 and CAL took 7 s with dpantenna
and did not finish in 100 s with dantenna. With its cathode on VDD the dpantenna stays reverse biased over the whole
swing of a select line, as the dantenna did.

Top-metal obstructions that were never painted
----------------------------------------------

The first LEF with top-metal obstructions still obstructed Metal1 to Metal4 only. The assembly painted obsm5, obsm6
and obsm7 over the outline, and Magic dropped the paint without a message, because the kit's technology file marks
its obstruction types as locked. The assembly now unlocks each type before it paints it, and ``tests/lef.test``
reads the built LEF and fails unless Metal5, TopMetal1 and TopMetal2 each hold one rectangle over the whole macro.

Antenna ratio on the trim inverter gates
----------------------------------------

In the assembled macro the kit's antenna deck (``tools/luzar_antenna.tcl``) flagged Ant.b on 12 of the 14 gates of
the core's local inverters MIN_* and MIP_*. Each TRIM and HALF line runs from these small gates through its Metal3
track, the channel strap and the Metal4 pin at the north edge, and the cumulative ratio reached 203 to 246 against
a limit of 200. The core alone gives at most 134 on these gates, so its own antenna row passed.

We put the kit's smallest dpantenna (0.45 um square, 0.2 um2 against the 0.16 um2 of Ant.g) on each line, DA_trim0
to DA_trim5 and DA_half, in the trim DAC's schematic and in the core layout. The anode is on the line and the
cathode, the diode's NWell, is on VDD. The diodes sit under the PMOS gate straps east of the VDD rail, in two
staggered columns, and the PMOS inverters' well is stretched east over them. A via1 joins each anode to its gate
strap, and a Metal1 stub ties each n+ ring to the VDD rail. The outline and the pins are unchanged. With a diode on
the net the gates fall under Ant.e (limit 20000), and the macro gives no antenna violation.

The first diodes were the kit's dantenna, n+ in the substrate. ngspice-45 stalled on that model in the trim pass.
With the dantenna in the netlist, 1 us of the pass did not finish in 100 s, where it takes about 1 s without. The
dpantenna protects the gates just as well, so we use it on every line.

The planted fault ``tests/faults/trim_diode_missing.patch`` leaves DA_trim3 out of the generator, the schematic and
the layout. LVS still matches, and the antenna row of ``luzar_analog`` then flags MIN_trim3 (ratio 228.8) and
MIP_trim3 (204.3).

Antenna diodes that stalled the simulator
-----------------------------------------

The first CI run with the kit's dantenna on the sixteen logic lines never finished the macro's mixed-signal benches:
every trim pass and function run sat at its first few nanoseconds until sign-off ended it after 30 minutes. The
stall follows the dantenna's area diode (model darea), whose series resistance, transit time and soft breakdown
(nbv) together leave ngspice-45 cutting its time step without end once the line moves. A 10 kOhm source with a
200 ps edge into one dantenna does not finish 5 ns in 20 s, and without any one of the three parameters it runs at
once. The kit's dpantenna (p+ in an NWell on VDD) carries no transit time of note and runs the whole 55 us trim
pass in 41 s against 38 s with no diodes, so every line now has a dpantenna. It leaks from VDD into a line that is
low, which the supply row counts, and the input leakage row of the assembled macro reads both levels.

Tap kick and vbp2 swing at an input step
----------------------------------------

A transient of the delay deck at the slow corner, tap 0.4 V, on the extracted macro of 4a9604b showed the tap line
kicked by +7.1 mV at the VIN edge and held about 1 mV high for the next 150 ns, so the pair saw about 9 mV of the
10 mV step. The edge couples through the pair's gate capacitance into the common source and back out through M2
into the ladder's source resistance. The same run showed vbp2 moving by -23 mV and +19 mV at the o2 edges through
M7's gate-drain capacitance, which throttles M7 on both edges. The delays in that run were 192 ns (rising) and
208 ns (falling).

We tried both fixes as ideal capacitors in scratch runs of the same deck and corner:

- 1 pF from vbp2 to VDD gave 190 ns and 208 ns, and 3 pF halved the swing (-11 and +10 mV) for 189 ns and 208 ns.
  The second stage is slewed by n2, not by M7, so the swing costs under 2 %.
- 10 pF from the tap line to VSS held the kick to 0.5 mV and gave 176 ns and 186 ns. That is some 6700 um2 of MIM,
  more than the whole core, and it puts a 0.75 us time constant on every tap change.

Neither is built. The delay rows stay below half their 400 ns limit without them, and the kick is part of what
the delay bench measures.

OUT held near mid-supply by the hysteresis sign pair
----------------------------------------------------

The first model bench with the hysteresis units stopped in its first deck on the schematic at tt, tap 0: the fine
sweep (5 uV steps) about the trip point at code +31 and HYST 0 never saw OUT pass 0.6 V, and ended 250 uV past the
coarse trip point with OUT at 0.52 V. A sweep in 50 uV steps jumps from 0.12 V to 1.06 V at the same place. In a
scratch transient at HYST 0 and code +31, with VIN ramped at 15 uV/us, OUT left 0 V and then chattered between 0.1
and 0.6 V for more than 50 us and 0.7 mV of input, with hsum following n2.

The same state appears with the units switched in. At HYST 2 an up sweep in 50 uV steps held OUT at 0.51 to
0.58 V for 200 uV before it snapped high, where a sweep on a grid 5 uV away snapped at once. The width at HYST 2
from DC sweeps therefore moves with the grid of the sweep, 6.196 mV on one grid and 6.027 mV on another (scratch
runs of the model bench's width deck on the schematic at tt, tap 0).

The cause is the sign pair MYSIGNN and MYSIGNP. While OUT sits near the threshold of the local inverter both
switches conduct, so n2 is joined to n1 through hsum. The two nodes differ there (by 22 mV at code +31), and the
conductance that grows with OUT pulls n2 back, which closes a negative loop around the second stage and the
output inverter.

The sign pair is now driven from two levels of OUT with skewed thresholds instead of OUT and its complement.
out_low (a wide short NMOS against a long narrow PMOS) is high only while OUT is below about 0.45 V, and
out_high (a long narrow NMOS against a wide PMOS, then a plain inverter) only while OUT is above about 0.59 V at
the slow corner, 0.75 V at tt and 0.95 V at fast (scratch DC sweeps of the three inverters at the five process
corners). Both switches are open in between, so nothing joins n1 and n2. On the schematic the model bench then
ran at tt (model_width 0.14 to 0.97 %), and the width deck at slow, tap 0.4 V gave 2.747, 5.498 and 10.997 mV
against 2k steps of 0.687 mV, within 0.1 %.

The old pair also raised the gain deck's figure on the extracted macro at fast, tap 0.2 V, to 78.1 dB on 6934dfa
against 66.98 dB before the hysteresis units. With the levels it reads 66.95 dB. The planted fault
``tests/faults/mirror_length.patch`` then gives 58.6 dB there, below the gain row's 60 dB, where on 6934dfa the deck
found no fall of o2 and gave no figure.

Hysteresis units in the drawn core
----------------------------------

The eight hysteresis units and the dummies MX5 and MX6 went into the unit array's common-centroid sequence, which
now has 55 rows and three dummies at each end. Each hysteresis unit sits next to a group 3 unit on the centre
side, so every hysteresis group has its centroid at the array's centre and lies about as far from it as group 3,
whose codes set the step that the width deck measures in. The group switches join the switch column, and the sign
switches of the DAC and of the hysteresis (MSIGN*, MHSIGN*, MYSIGN*) moved into a column of their own right beside
n1 and n2. The break-before-make levels of OUT that drive MYSIGNN and MYSIGNP sit with them, and the HYS lines'
inverters and dpantenna diodes join the others.
The assembly brings HYS0 to HYS2 to the north edge like the TRIM lines, and returns OUT from the output buffer to
the core on Metal3 below the core. The core grew from 91.62 x 103.60 um to 105.22 x 125.60 um, and the macro from
118.94 x 167.10 um to 130.135 x 189.10 um.

On the extracted macro with the levels of OUT, at tt, vcm 0.2 (``signoff sim signoff/luzar.toml hysteresis``),
the deck gives a step of 0.759 mV, widths of 3.00, 6.04 and 12.09 mV for HYST 1 to 3, width errors of -1.3 to
-0.3 % and a centre of 0.02 mV. With the sign pair on OUT and out_b (6934dfa) it gave a step of 0.790 mV, widths
of 3.03, 6.22 and 12.09 mV, width errors of -4.3 to -1.5 % and a centre of -0.26 mV.

Shorter n1 and n2
-----------------

We measured the wiring on n1 and n2 as the sum of the capacitors on the net in the netlist that sign-off extracts
for ``luzar_core`` (``build/signoff/luzar_core/netlists/luzar_core.spice``, Magic, capacitance only). Device
capacitance is not in these capacitors, but the field poly of a gate is.

.. list-table::
   :header-rows: 1

   * - Net
     - 873a2ab (fF)
     - 6934dfa (fF)
     - Levels of OUT (fF)
   * - n1
     - 51.25
     - 23.05
     - 23.07
   * - n2
     - 21.21
     - 9.51
     - 9.51
   * - n1 to n2
     - 9.59
     - 2.44
     - 2.44
   * - sum
     - 7.17
     - 7.48
     - 7.48
   * - half_sum
     - 4.08
     - 5.53
     - 5.50
   * - hsum
     -
     - 8.80
     - 8.75

The old mirror gates each had a contact strip along their 12 um length, 0.23 um from a tie stripe. In a trial
extraction of the old core, taking out only the tie stripes between the mirror rows lowered n1 by 9.7 fF. Each
mirror gate now has one contact near its drain end, and the tie stripes
between the mirror rows are gone (the stripe along the sources and those below MDN2 and above MDN1 remain). Of the
23 fF left on n1, 15.4 fF is the mirror's own gate net (poly of the four gates, contacts and gate track), measured
with the diode straps taken out. The n1 and n2 tracks are 3 um apart, start at the sign switches, and end at the
pair's straps, which sit near the lower end of each drain. The pair's and the mirror's drains take a single via
where the strap lands instead of a via strip. sum, half_sum and hsum reach n1 or n2 through the sign switches, so
they keep free slots beside them in the track bank. The 6934dfa column is that commit's layout extracted against
the schematic of its own time, with the sign pair on OUT and out_b.

The delay (``signoff sim signoff/luzar.toml delay``, extracted macro) before and after:

.. list-table::
   :header-rows: 1

   * - Corner and tap
     - 873a2ab, rise / fall (ns)
     - 6934dfa, rise / fall (ns)
     - Levels of OUT, rise / fall (ns)
   * - slow, 0.4 V
     - 191.67 / 207.63
     - 195.93 / 187.31
     - 199.86 / 188.26
   * - tt, 0.2 V
     - 169.65 / 132.96
     - 172.97 / 124.25
     - 176.16 / 125.37

The hysteresis parts themselves slow the rising edge. On the schematic the delay at tt, tap 0.2 V went from
129.13 to 135.74 ns (rise) with them, and at slow, tap 0.4 V from 141.04 to 149.06 ns. Before each rising edge OUT
is low, and hsum then hangs on n2 through MYSIGNP.

The levels of OUT add to the rising delay on the schematic as well, 4.55 ns at tt, tap 0.2 V (140.29 against
135.74 ns) and 5.64 ns at slow, tap 0.4 V (154.70 against 149.06 ns), against the sign pair on OUT and out_b. On
the extracted macro the rise grows by 3.19 and 3.93 ns over 6934dfa, so the increase comes with the schematic, and
the layout takes a little of it back with 1.2 fF less wiring on OUT.

OUT loaded by its own feedback
------------------------------

The first layout with the hysteresis took OUT back to the core through the channel over it, beside vbp2, and down
to a track in the bank that ran 58 um beside out_b. The output buffer's 0.15/4 um PMOS then drove 32 fF of
wiring on OUT in the macro, and the rising delay at slow, tap 0.4 V was 214 ns. With 15 fF added to the bench's load, the schematic's
rising delay at tt grows by 7.3 ns. OUT now comes in below the core to a port at the foot of a short track above
the sign switches. On 6934dfa OUT's local inverter sat there, and the core held 4.5 fF of OUT wiring and the macro
21.8 fF. The levels of OUT put their four gates on OUT in consecutive rows under a 6.4 um track, each on a via 2
straight over its via 1, and the core now holds 2.9 fF of OUT wiring and the macro 20.5 fF (extractions of
``luzar_core`` and ``luzar_analog``).

Ant.b on OUT's local inverter
-----------------------------

OUT has no antenna diode, because the output buffer's drains are on it in the macro. In the core alone the kit's
deck flagged MIN_out (cumulative ratio 215.6 against 200), whose 17 um Metal2 gate jumper crossed the bank to the
OUT track. With the inverter beside the sign switches the jumper was 4 um long, and the core's worst unprotected
ratio was 52.7. The levels of OUT have no gate jumper on OUT and about 1 um2 of gate on it, and the core's worst
unprotected ratio is now 4.1.

Metal2 at the mirror's gate contacts
------------------------------------

The first gate contacts had a via1 and a via2 stacked on a 0.3 um Metal2 pad, which is below the 0.144 um2 of
M2.d, and a strap that joined the gate track to n1 between the M4 rows ended 0.08 um from one pad (M2.b, V2.b).
The pad is now 0.5 um tall, and each diode joins its drain to its own gate contact, so that strap is gone.

Supply bench at the trip point
------------------------------

On 6934dfa the supply row of ``luzar_analog`` gave no value: after the fine DC sweep, the transient at the trip
voltage started with OUT high (1.157 V), and the deck reported that OUT left the trip point. The schematic macro did
the same (``signoff sim signoff/luzar.toml supply --corner tt --schematic``), so it came with the sign pair of
9433e78 and not with the layout.

With the levels of OUT the transient holds OUT at 0.585 V, and the deck gives all its figures on the extracted
macro (``signoff run signoff/luzar_analog.toml``, tt): 7.99 and 9.54 uA in the settled states, which the row
bounds, and 12.04 uA at the trip point, with 13.04 uA in the load inverter. Note that the trip-point current is
above the row's 12 uA, which applies to the settled states only. The bench is not changed.

OUT resting near mid-supply on the way up
-----------------------------------------

Before the sign pair had its break-before-make levels, a DC sweep up through the trip point could leave OUT between
0.4 and 0.6 V for a stretch of VIN before it snapped high. In 2 uV steps on the schematic at tt the stretch was
0.07 mV at code 0 and 0.58 mV at code -8 (both HYST 0), and 0.13 mV at HYST 1. Along it OUT was 0.4 to 0.6 V and
out_b fell from 1.2 to 0.74 V, so both sign switches were part-way on, as in the entry above. A sweep in 50 uV
steps landed on the stretch or stepped over it by chance, and the trim bench's fine sweep found no crossing in
sample 2 at tt.

With the levels of 947d646 OUT goes from a tenth to nine tenths of the supply within 43.5 uV at code -8 (2 uV
steps, schematic, tt), and the trim bench passes sample 2 at tt with -0.094 mV. The hysteresis width and delay
decks and the centre bench still take a trip point where OUT has left its rail by a tenth of the supply, which
does not hang on the shape of the rest of the edge.

out_high_b beside OUT's track
-----------------------------

The levels of OUT sit above the sign switches, 0.9 um west of them so that the 2 um gates end clear of n1. NMOS
rows on a substrate tie stripe and PMOS rows in a well above them hold, bottom to top, MIN_out_high,
MIN_out_high_b, MIN_out_low, MIP_out_low, MIP_out_high_b and MIP_out_high, so that the four gates on OUT are in
consecutive rows under OUT's track.

The first layout gave out_high_b a Metal3 track of its own 1.3 um east of OUT's, which put it 1.9 um from n1. The
extraction of ``luzar_core`` showed 0.26 fF from out_high_b to n1, and n1 at 23.13 fF against 23.05 fF on
6934dfa. A trial with that track 0.4 um further west took only 0.05 fF off. out_high_b now takes the free slot in
the bank, 6.4 um from n1, and n1 reads 23.07 fF. The nearest switching line to n1 is then OUT's track, 3.1 um
away, with 0.11 fF.

In the first try of that move the jumper of MIP_out_high_b, which now runs west, touched the well's VDD strap, and
LVS found out_high_b on VDD. The strap now runs 0.25 um higher, between the jumpers of MIP_out_high_b and
MIP_out_high.

Trip-point current of the levels of OUT
---------------------------------------

The supply bench's current at the trip point rose from 9.78 uA (CI run of 4a9604b) to 12.04 uA with the levels of
OUT. The trip point holds OUT at 0.585 V, where the two long weak devices of the levels conduct against their wide
partners: the three inverters draw 2.12 uA from VDD there (scratch DC run of the inverters alone, tt, OUT at
0.585 V). The settled states, which the supply row bounds, do not change, and with HYST 1 to 3 OUT does not rest at
mid-supply. Longer weak devices would draw less, but each um of length adds about 0.15 um2 of gate on OUT, which
the output inverter's 0.15 um PMOS must charge, so we keep L of 2 um and give the trip-point figure for
information.

With the levels gated by HYS0 (below) the out_low branch no longer conducts at HYST 0, and the CI run of b7d9990
gives 11.68 uA at the trip point, with 12.47 uA in the load inverter.

Hysteresis benches that failed in the first CI run
--------------------------------------------------

The clean-clone CI run of cdfd9c2 met every new row but two, which gave no value.

- delay_hysteresis at tt, tap 0.2 V: the up sweep put the rising trip point 17.4 mV below the tap. The point just
  below the fold did not converge from the one before, and ngspice's transient fallback solved it with each
  source at its value at time 0, which for vsig was the low level of the step, so that point had VIN at 0.18 V and
  the crossing was read between it and the next. The sweep and the steps now come from two sources in series, and
  the step source is 0 V at time 0. The same run then gave trip points of +6.11 and -5.90 mV and delays of 261 and
  134 ns (scratch run of the CI deck on its extracted netlist).
- The model bench at fast: the model's ramp at HYST 3 ended with OUT low at the top hold and high at the end. With
  the model's integration step at 100 ns it missed its rising trip point; at 1 to 50 ns it gives the same widths
  (14.15 mV), so the width ramps now run at 10 ns.

Model delay off by a quarter with the levels of OUT
---------------------------------------------------

The model bench of the same CI run, run again alone at fast with the ramp fix, missed model_delay: the model gave
124 and 99 ns at tap 0.2 V where the extracted macro gave 166 and 122 ns (-26 and -19 %), and the CI run's tt and
slow runs were off by -23 to +28 %. The transistors' delays were within 4 % of those on 873a2ab, whose model bench
at fast gave -1.7 to +5.4 %, but the model's C1, which the bench takes from n2's admittance at the trip point, fell
from 95 to 57 fF at fast and read 124 fF at tt, tap 0.2 V against 66 fF at tap 0.4 V. At the trip point OUT sits
at mid-supply, where the levels of OUT turn the sign switches and their gate charge couples into n1 and n2 through a
loop with the whole gain of the second stage and the inverter, so the small-signal C1 no longer stood for the
capacitance that n2 slews.

The levels are now NOR gates with hys0_b, and MYTIE holds hsum at VSS while HYS0 is low, so at HYST 0 and during a
pass nothing in the hysteresis moves with OUT, and the first stage sees fixed loads, as before the hysteresis. On
the schematic at fast the model bench then gave model_delay -0.43 to +6.07 % and model_width -3.11 to +0.68 %.

On the extracted macro the gating did not close the gap. The model bench at fast gave 123.8, 98.9, 126.2 and
139.9 ns against 155.7, 121.9, 157.6 and 179.8 ns from the transistors (-22.2 to -18.8 %), with C1 at 56.9 fF
against 74.5 fF on the schematic, where the same bench meets the row. The gating took 17 ns off the transistors'
rising delay at slow, tap 0.4 V (182.7 ns against 199.9 ns). The model's C1 and the delays of the shorter n1 and
n2 of this layout disagree, and the row model_delay stays in signoff/pending until the model bench takes C1 in a
way that holds for the drawn core. This is the first recorded attempt.

The first draw of the gated levels failed M1.b twice: the Metal1 riser of out_high_series ran 0.17 um from the
Metal1 of a kit contact. The riser now runs 0.15 um further east.
