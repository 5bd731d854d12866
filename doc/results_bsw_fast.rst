bsw_fast results
================

These are the figures of the step, stress and dynamic benches on the extracted layout of bsw_fast (RC parasitics), at the 13 corners of the specification and over 20 mismatch samples at tt. They come from one run of `signoff run signoff/bsw_fast.toml` on commit 3176403, whose verdict was FAIL before signoff/pending was narrowed to the rows listed there. The slow corners use the high resistor and capacitor models and the fast corners the low ones. Where a figure is printed more than once in a run (both step directions, both input levels), the table gives the worst.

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

Settling is in %, boost time in ns, and the rest in V. The limits are the specification's, and the last four columns are the project's own rows from the design review.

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
     - 0.00279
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
     - 0.00324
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
     - 0.00282
     - 1.0588
     - 1.7938
     - 1.9368
     - 1.7038
     - 1.9368
     - 0.2375
     - 0.0000
   * - ss_1v62_125
     - 0.00491
     - 1.0588
     - 1.7985
     - 1.9082
     - 1.6851
     - 1.6656
     - 0.2770
     - 0.0000
   * - ss_1v98_m40
     - 0.00324
     - 0.6572
     - 2.1880
     - 2.3060
     - 2.0249
     - 2.0141
     - 0.3192
     - 0.0000
   * - ss_1v98_125
     - 0.00246
     - 0.7345
     - 2.1965
     - 2.3250
     - 2.0226
     - 2.0119
     - 0.3704
     - 0.0000
   * - ff_1v62_m40
     - 0.00291
     - 0.7887
     - 1.7854
     - 1.8410
     - 1.6597
     - 1.6708
     - 0.3021
     - 0.0000
   * - ff_1v62_125
     - 0.00253
     - 0.8122
     - 1.7894
     - 1.8347
     - 1.6516
     - 1.6435
     - 0.3951
     - 0.0004
   * - ff_1v98_m40
     - 0.00293
     - 0.5253
     - 2.1780
     - 2.2488
     - 2.0234
     - 2.0185
     - 0.4820
     - 0.0000
   * - ff_1v98_125
     - 0.00192
     - 0.5837
     - 2.1845
     - 2.2239
     - 2.0168
     - 2.0071
     - 0.5297
     - 0.0008

Over 20 mismatch samples at tt, settling stays between 0.00262 % and 0.00281 %, and the boost time lies between 0.527 ns and 0.734 ns, with 20 of its 58 values over 0.6 ns.

Dynamic bench and sampling instant
----------------------------------

SFDR, HD2 and HD3 are in dB (dBc for the harmonics) at 49 MHz, the fitted slope is the shift of the sampling instant per volt of input fitted to the 100 sine samples (ps/V), and the supply current is in uA. The hold delay (ns) and the hold slope (ps/V) come from the step bench, and their limits are the project's own. The slope column gives the signed value, delay at 1.4 V minus delay at 0.4 V, and the row judges its magnitude.

.. list-table::
   :header-rows: 1

   * - corner
     - SFDR (60)
     - HD2
     - HD3
     - fitted slope
     - supply current (500)
     - hold delay (0.5)
     - hold slope (6.5)
   * - tt
     - 53.28
     - -53.28
     - -71.31
     - -28.5
     - 100.1
     - 0.9311
     - -54.0
   * - tt_1v62_m40
     - 55.60
     - -55.60
     - -95.27
     - -21.6
     - 85.3
     - 1.1027
     - -41.0
   * - tt_1v62_125
     - 49.89
     - -49.89
     - -64.41
     - -42.5
     - 93.5
     - 1.0874
     - -75.3
   * - tt_1v98_m40
     - 56.32
     - -56.32
     - -76.51
     - -19.8
     - 109.3
     - 0.8096
     - -44.0
   * - tt_1v98_125
     - 51.08
     - -51.08
     - -68.67
     - -36.3
     - 122.0
     - 0.8776
     - -77.2
   * - ss_1v62_m40
     - 55.64
     - -55.64
     - -82.32
     - -20.8
     - 84.2
     - 1.3215
     - -36.6
   * - ss_1v62_125
     - 43.44
     - -43.44
     - -52.55
     - -82.8
     - 89.6
     - 1.2685
     - -88.0
   * - ss_1v98_m40
     - 52.68
     - -52.68
     - -68.31
     - -30.7
     - 106.5
     - 0.9254
     - -47.0
   * - ss_1v98_125
     - 46.15
     - -46.15
     - -59.95
     - -64.5
     - 116.2
     - 1.0053
     - -102.3
   * - ff_1v62_m40
     - 56.40
     - -56.40
     - -87.07
     - -19.5
     - 86.9
     - 0.9479
     - -41.7
   * - ff_1v62_125
     - 52.61
     - -52.61
     - -70.23
     - -30.2
     - 99.4
     - 0.9406
     - -65.2
   * - ff_1v98_m40
     - 57.35
     - -57.35
     - -78.11
     - -17.1
     - 113.2
     - 0.7274
     - -45.5
   * - ff_1v98_125
     - 52.98
     - -52.98
     - -70.84
     - -28.3
     - 131.9
     - 0.7626
     - -55.7

HD2 is the largest spur at every corner. For a sampling instant that moves by k per volt, HD2 over the fundamental is about k A w / 2. With the fitted slope at tt (-28.5 ps/V), A = 0.5 V and 49 MHz this gives -53.2 dBc against -53.28 dBc from the FFT, and at ss_1v62_125 (-82.8 ps/V) it gives -43.9 dBc against -43.44 dBc.

What the tables show
--------------------

Settling, supply current and the power-down case are met at every corner. SFDR is under 60 dB at every corner, because the sampling instant moves with the input: the step bench puts the hold delay at 0.68 ns to 1.32 ns, and both benches find that the switch samples earlier at higher inputs. After extraction the step-bench slope is about twice the fitted one at every corner (for example -54.1 ps/V against -28.5 ps/V at tt), where the schematic gives -25.2 ps/V and -24.1 ps/V at tt. The step bench reads g at one point of the extracted gate net, so for the effect on the samples the fitted slope is the better guide. "Hold entry of bsw_fast" records three attempts to fix the sampling instant and why none was adopted.

The boost time is met on the schematic (0.498 ns worst) but not after extraction: the wiring capacitance of g, b and the phase nets slows the start of track by up to 0.56 ns at the slow corners. The worst rail-tied stress comes from the logic, the track NAND (gate to source) and the last delay stage, which drives the hold NOR (gate to drain), and it already passes 1.98 V at tt. The boosted devices stay below 1.98 V except at the 1.98 V corners, where they reach 2.025 V. t dips by up to 0.53 V below vdd when Mt connects at the start of track.

Schematic figures
-----------------

On the schematic, the run `signoff sim signoff/bsw_fast.toml step stress dynamic --schematic --samples 0` on commit 3176403 met settling (0.00078 % worst), boost time (0.498 ns worst, at ss_1v62_125), supply current (74.7 uA worst) and the t_junction row (0.267 V worst) at all 13 corners. SFDR was 45.6 dB at ss_1v62_125 and at most 67.1 dB (ff_1v62_m40), under 60 dB at 12 corners. The hold delay reached 0.591 ns (ss_1v62_m40) and the hold slope lay between 10.2 ps/V and 43.5 ps/V. The stress rows were met at tt and the 1.62 V corners and missed at the six 1.98 V corners (2.160 V and 2.171 V worst, at ss_1v98_m40).
