Model records
=============

The real-number model (model/luzar_comp.sv) runs what is too long for CI: the trim pass over many dies, and the
delay against overdrive. Every figure below comes from the model, with the parameters that the model bench
(``signoff sim signoff/luzar.toml model --corner X``) took from its transistor runs at that corner, with the
extracted core and the schematic bias, ladder and inverter. The records were run once, with ``make record-delay``
and ``make record-trim``, on the sources of commit baf5002, at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V,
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
     - -0.391
     - 52
     - 0
     - 0
   * - slow
     - 0.277
     - 0.695
     - -0.354
     - 58
     - 0
     - 0
   * - fast
     - -0.389
     - 0.897
     - 0.484
     - 299
     - 0
     - 0

There were no failures against the 2 mV limit or the 1 LSB bound of the code, and no die is past 0.5 mV. The
codes that end one step from the best belong to dies whose residual sits close to half a step, where the last
decision sees little overdrive. At fast there are more of them (3 % of the dies), and the worst die ends at
0.484 mV against the 0.449 mV of half a step. We have not traced why the fast corner decides these dies late.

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
     - 223 / 188
     - 162 / 137
     - 118 / 99
     - 82 / 68
     - 70 / 53
   * - tt, 7
     - 367 / 330
     - 321 / 305
     - 228 / 274
     - 164 / 200
     - 119 / 140
     - 83 / 92
     - 68 / 72
   * - slow, 0
     - 468 / 243
     - 367 / 247
     - 269 / 196
     - 191 / 144
     - 136 / 105
     - 93 / 73
     - 80 / 58
   * - slow, 7
     - 491 / 277
     - 388 / 290
     - 275 / 282
     - 194 / 208
     - 138 / 147
     - 94 / 98
     - 78 / 77
   * - fast, 0
     - 235 / 423
     - 227 / 290
     - 175 / 187
     - 135 / 135
     - 104 / 98
     - 76 / 67
     - 66 / 52
   * - fast, 7
     - 264 / 450
     - 241 / 350
     - 179 / 281
     - 136 / 202
     - 104 / 142
     - 75 / 93
     - 63 / 71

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
