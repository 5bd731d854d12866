bsw_fast results
================

These are the figures of the step and stress benches on the extracted layout of bsw_fast (RC parasitics), at the 13 corners of the specification and over 20 mismatch samples at tt. They come from one run of `signoff run signoff/bsw_fast.toml` on commit 2bfe417, whose verdict was open on the rows listed in signoff/pending. Where a figure is printed more than once in a run (both step directions, both input levels), the table gives the worst.

Layout
------

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, KLayout deck and Magic's full rules
     - 0 errors
   * - LVS against cells/bsw_fast.spice
     - match
   * - extraction
     - RC, written for every run
   * - area
     - 3746.9 um2 (60.6 um by 61.8 um)

Step and stress rows
--------------------

Settling is in %, boost time in ns, and the rest in V. The limits are the specification's, and the last three columns are the project's own rows from the design review.

.. list-table::
   :header-rows: 1

   * - corner
     - settling (0.1)
     - boost time (0.6)
     - VGS (1.98)
     - VGD (1.98)
     - boosted VGS (1.98)
     - boosted VGD (1.98)
     - vdd minus t (0.3)
     - g after disable (0.1)
   * - tt
     - 0.00275
     - 0.7246
     - 1.9890
     - 2.0785
     - 1.8403
     - 1.8309
     - 0.3581
     - 0.0000
   * - tt_1v62_m40
     - 0.00278
     - 0.9091
     - 1.7895
     - 1.8520
     - 1.6580
     - 1.6576
     - 0.2393
     - 0.0000
   * - tt_1v62_125
     - 0.00268
     - 0.9231
     - 1.7941
     - 1.8711
     - 1.6535
     - 1.6456
     - 0.3325
     - 0.0001
   * - tt_1v98_m40
     - 0.00322
     - 0.5851
     - 2.1827
     - 2.2800
     - 2.0245
     - 2.0141
     - 0.4209
     - 0.0000
   * - tt_1v98_125
     - 0.00209
     - 0.6520
     - 2.1906
     - 2.2739
     - 2.0204
     - 2.0102
     - 0.4558
     - 0.0001
   * - ss_1v62_m40
     - 0.00272
     - 1.0676
     - 1.7938
     - 1.9088
     - 1.6639
     - 1.9088
     - 0.2606
     - 0.0000
   * - ss_1v62_125
     - 0.00375
     - 1.0632
     - 1.7984
     - 1.9080
     - 1.6546
     - 1.6587
     - 0.3174
     - 0.0000
   * - ss_1v98_m40
     - 0.00336
     - 0.6583
     - 2.1880
     - 2.3060
     - 2.0251
     - 2.0145
     - 0.3923
     - 0.0000
   * - ss_1v98_125
     - 0.00253
     - 0.7336
     - 2.1965
     - 2.3248
     - 2.0226
     - 2.0119
     - 0.4439
     - 0.0000
   * - ff_1v62_m40
     - 0.00272
     - 0.7816
     - 1.7854
     - 1.8412
     - 1.6561
     - 1.6650
     - 0.2637
     - 0.0000
   * - ff_1v62_125
     - 0.00247
     - 0.8077
     - 1.7894
     - 1.8349
     - 1.6516
     - 1.6435
     - 0.3542
     - 0.0004
   * - ff_1v98_m40
     - 0.00274
     - 0.5247
     - 2.1779
     - 2.2490
     - 2.0234
     - 2.0129
     - 0.4186
     - 0.0000
   * - ff_1v98_125
     - 0.00179
     - 0.5841
     - 2.1846
     - 2.2242
     - 2.0168
     - 2.0070
     - 0.4745
     - 0.0008

Over 20 mismatch samples at tt, settling stays between 0.00262 % and 0.00281 %, and the boost time lies between 0.527 ns and 0.734 ns, with 20 of its 56 values over 0.6 ns.

What the table shows
--------------------

Settling and the power-down case are met at every corner. The boost time is met on the schematic (0.497 ns worst) but not after extraction: the wiring capacitance of g, b and the phase nets slows the start of track by up to 0.5 ns at the slow corners. The worst rail-tied stress comes from the logic, the track NAND (XMtrkbn2, gate to source) and the last delay stage, which drives the hold NOR (XMdl3p, gate to drain), and it already passes 1.98 V at tt. The boosted devices stay below 1.98 V except at the 1.98 V corners, where they reach 2.025 V (XM10, whose gate is on vdd). Ms itself stays below 1.856 V. t dips by up to 0.47 V below vdd when Mt connects at the start of track.

Schematic figures
-----------------

On the schematic, the run `signoff sim signoff/bsw_fast.toml step stress --schematic --samples 0` on commit 2bfe417 met settling (0.00079 % worst) and boost time (0.497 ns worst, at ss_1v62_125) at all 13 corners. It met every stress row and the t_junction row (0.254 V worst) at tt and the 1.62 V corners, and missed the stress rows at the six 1.98 V corners (2.159 V and 2.171 V worst, at ss_1v98_m40).
