Model records
=============

The real-number model (model/luzar_comp.sv) runs what is too long for CI: the trim pass over many dies, and the
delay against overdrive. Every figure below comes from the model, with the parameters that the model bench
(``signoff sim signoff/luzar.toml model --corner X``) took from its transistor runs at that corner, with the
extracted core and the schematic bias, ladder and inverter. The records were run once, with ``make record-delay``
and ``make record-trim``, on the sources of commit 6a9cd9d, at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V,
0 C, wcs) and fast (ff, 1.32 V, 85 C, bcs).

Trim pass over 10,000 dies
--------------------------

Each die is one model instance with its own luzar_trim (rtl/luzar_trim.sv), both inputs at tap 0 (0.2 V), in
model/luzar_trim_dies_tb.sv. The offset of a die at code 0 is the corner's systematic offset from the model bench
plus a normal draw with seed 20251 and a sigma of 0.629 mV. That sigma is the spread of ``vos_mv`` over the 30
mismatch samples of the offset bench at tt, which the record runs first. The step is the model bench's, from the
trip points at codes +31 and -31. Note that the pass runs at the corner's own temperature, not at 27 C.

The model steps at 100 ns in this record, because at a 1 ns step 40 dies took 23 s, about 1.6 hours a corner
for 10,000. The first 40 dies of every corner were also run at 1 ns, and all 120 gave the same codes at both
steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Systematic offset (mV)
     - Step (mV)
     - Worst offset after trim (mV)
     - Codes off the best
     - Codes more than 1 LSB off
     - Dies past 2 mV
   * - tt
     - 0.013
     - 0.765
     - -0.388
     - 59
     - 0
     - 0
   * - slow
     - 0.277
     - 0.695
     - -0.352
     - 59
     - 0
     - 0
   * - fast
     - -0.389
     - 0.897
     - -0.457
     - 66
     - 0
     - 0

There were no failures against the 2 mV limit or the 1 LSB bound of the code, and no die is past 0.5 mV. Every
code that ends one step from the best belongs to a die within 0.009 step (8 uV) of a half step, on either side.
The decision that settles it has a residual of a few microvolts, and at such an overdrive n2 ends only a fraction
of a millivolt from its trip level, so M6's current moves by a few nA and o2 does not reach the inverter's trip before
OUT is sampled. These are decisions lost to the delay at small overdrive, and the finite gain of the first stage
sets how small. Most are the last decision (46 of 59 at tt, 44 of 59 at slow, 58 of 66 at fast), the rest the
one before it.

The records of baf5002 ended 299 dies one step off at fast, against 52 at tt and 58 at slow. All 299 lay on one
side of a half step, up to 0.040 step (36 uV) from it. The model's trip point was off there: the knees of n2,
fitted at the levels held at 5 and 10 mV, still carried 1.2 nA (M4) and 0.6 nA (M2) at the trip level at fast,
tap 0.2 V, which moved the trip point by 32 uV from offset plus correction (under 4 uV at tt and slow). A sweep of
81 dies 2 uV apart about the half step between codes 0 and +1, with the model of 885465e and the fast corner's
parameters, gave 12 misses from 0 to 0.025 step on one side, the same at 100 ns and 1 ns steps. The model now takes the knees' current at
the trip level off n2's load, and the same sweep gave 3 misses, within 0.007 step on the other side. These dies
had to turn OUT high at the last decision, where o2 falls from 1.32 V to the inverter's trip at 0.41 V.

Delay against overdrive
-----------------------

The delay deck's stimulus (steps of 5 ns at 2 us and 5 us, each edge from the same overdrive on the other side
of the tap) drives the model at taps 0 and 7, both edges. At each overdrive the knees of n2 are fitted from n2
held at that overdrive and the one below it, as the bench does at 10 mV. Delays in ns, rising over falling edge:

.. list-table::
   :header-rows: 1

   * - Corner, tap
     - 1 mV
     - 2 mV
     - 5 mV
     - 10 mV
     - 20 mV
     - 50 mV
     - 100 mV
   * - tt, 0
     - 340 / 296
     - 301 / 260
     - 242 / 188
     - 178 / 137
     - 136 / 99
     - 99 / 69
     - 83 / 56
   * - tt, 7
     - 367 / 330
     - 323 / 304
     - 246 / 274
     - 181 / 200
     - 138 / 140
     - 100 / 92
     - 86 / 72
   * - slow, 0
     - 468 / 243
     - 367 / 247
     - 273 / 196
     - 204 / 144
     - 152 / 104
     - 109 / 74
     - 91 / 61
   * - slow, 7
     - 493 / 276
     - 390 / 289
     - 280 / 282
     - 209 / 208
     - 154 / 146
     - 110 / 98
     - 94 / 78
   * - fast, 0
     - 236 / 424
     - 235 / 290
     - 194 / 187
     - 157 / 134
     - 126 / 98
     - 97 / 68
     - 83 / 55
   * - fast, 7
     - 267 / 450
     - 253 / 349
     - 200 / 280
     - 160 / 201
     - 128 / 141
     - 98 / 92
     - 84 / 71

At 1 mV the offset at code 0 (+0.28 mV at slow, -0.39 mV at fast) is a large part of the overdrive, so the
edges part, and the slower one passes 400 ns at slow and at fast. The specification bounds the delay at 10 mV
only. Only the 10 mV column has been compared with the transistors (row model_delay).

Data files
----------

The records write plain whitespace columns under build/records, each with a ``#`` header line.

.. list-table::
   :header-rows: 1

   * - File
     - Columns
   * - trim_CORNER.txt
     - die, offset_mv (at code 0), code, best_code, residual_mv (offset after trim)
   * - trim_histogram_CORNER.txt
     - bin_mv (lower edge of a 0.1 mV bin), count
   * - trim_summary.txt
     - corner, systematic_offset_mv, step_mv, worst_residual_mv, code_misses (more than 1 LSB), limit_misses
       (past 2 mV), coarse_differs (of the 40 check dies)
   * - delay_overdrive.txt
     - corner, tap, overdrive_mv, rise_ns, fall_ns
