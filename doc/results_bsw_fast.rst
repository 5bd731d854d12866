bsw_fast results
================

These are the figures of the step, stress and dynamic benches of bsw_fast at the 13 corners of the specification, after extraction (RC parasitics) and over 20 mismatch samples at tt, on the schematic, and on the schematic with the wiring of the latest extraction. The extracted figures come from one run of `signoff run signoff/bsw_fast.toml` on commit 0193a0a, whose verdict was SIGNOFF OPEN with the rows of signoff/pending. The slow corners use the high resistor and capacitor models and the fast corners the low ones. Where a figure is printed more than once in a run (both step directions, both input levels), the table gives the worst.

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
     - 3090.1 um2 (62.0 um by 49.8 um)
   * - ground capacitance of g and t (`make layout`)
     - 8.86 fF and 17.02 fF, against budgets of 12 fF and 20 fF

Step and stress rows after extraction
-------------------------------------

Settling is in %, boost time in ns, and the rest in V. The limits are the specification's, and the last four columns are the project's own rows.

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
     - 0.0360
     - 0.664
     - 2.0253
     - 1.9900
     - 1.8549
     - 1.8569
     - 0.1541
     - 0.0000
   * - tt_1v62_m40
     - 0.0330
     - 0.864
     - 1.8635
     - 1.7971
     - 1.6980
     - 1.6887
     - 0.1532
     - 0.0000
   * - tt_1v62_125
     - 0.0297
     - 0.797
     - 1.8472
     - 1.8082
     - 1.6624
     - 1.6874
     - 0.1695
     - 0.0001
   * - tt_1v98_m40
     - 0.0419
     - 0.556
     - 2.2085
     - 2.1744
     - 2.0412
     - 2.0369
     - 0.1438
     - 0.0000
   * - tt_1v98_125
     - 0.0372
     - 0.572
     - 2.2023
     - 2.1798
     - 2.0190
     - 2.0422
     - 0.1632
     - 0.0000
   * - ss_1v62_m40
     - 0.0309
     - 1.010
     - 1.8897
     - 1.8063
     - 1.7065
     - 1.6948
     - 0.1629
     - 0.0000
   * - ss_1v62_125
     - 0.0278
     - 0.914
     - 1.8850
     - 1.8117
     - 1.6691
     - 1.6907
     - 0.1793
     - 0.0000
   * - ss_1v98_m40
     - 0.0398
     - 0.624
     - 2.2494
     - 2.1746
     - 2.0498
     - 2.0441
     - 0.1509
     - 0.0001
   * - ss_1v98_125
     - 0.0352
     - 0.642
     - 2.2470
     - 2.1837
     - 2.0251
     - 2.0450
     - 0.1724
     - 0.0000
   * - ff_1v62_m40
     - 0.0356
     - 0.735
     - 1.8251
     - 1.7992
     - 1.6805
     - 1.6773
     - 0.1414
     - 0.0000
   * - ff_1v62_125
     - 0.0320
     - 0.703
     - 1.8120
     - 1.8066
     - 1.6536
     - 1.6844
     - 0.1603
     - 0.0002
   * - ff_1v98_m40
     - 0.0444
     - 0.491
     - 2.1975
     - 2.1764
     - 2.0273
     - 2.0285
     - 0.1663
     - 0.0000
   * - ff_1v98_125
     - 0.0396
     - 0.516
     - 2.1958
     - 2.1763
     - 2.0122
     - 2.0395
     - 0.1950
     - 0.0005

Over 20 mismatch samples at tt, settling stays between 0.0357 % and 0.0362 %, the boost time lies between 0.551 ns and 0.667 ns, with 20 of its 60 values over 0.6 ns, the hold delay between 0.267 ns and 0.274 ns, and the hold slope between -3.74 ps/V and -3.55 ps/V.

Dynamic bench and sampling instant after extraction
---------------------------------------------------

SFDR, HD2 and HD3 are in dB (dBc for the harmonics) at 49 MHz, the fitted slope is the shift of the sampling instant per volt of input fitted to the 100 sine samples (ps/V), and the supply current is in uA. The hold delay (ns) and the hold slope (ps/V) come from the step bench, and their limits are the project's own. The slope column gives the signed value, delay at 1.4 V minus delay at 0.4 V, and the row judges its magnitude.

.. list-table::
   :header-rows: 1

   * - corner
     - SFDR (60)
     - HD2
     - HD3
     - fitted slope
     - hold delay (0.5)
     - hold slope (6.5)
     - supply current (500)
   * - tt
     - 71.45
     - -71.45
     - -82.67
     - -3.48
     - 0.273
     - -3.67
     - 114.3
   * - tt_1v62_m40
     - 70.72
     - -70.72
     - -90.04
     - -3.77
     - 0.331
     - -3.23
     - 98.3
   * - tt_1v62_125
     - 66.30
     - -66.30
     - -82.60
     - -6.29
     - 0.313
     - -4.23
     - 107.2
   * - tt_1v98_m40
     - 68.69
     - -68.69
     - -71.10
     - -2.55
     - 0.238
     - -3.52
     - 123.7
   * - tt_1v98_125
     - 66.35
     - -66.35
     - -72.77
     - -3.59
     - 0.248
     - -4.88
     - 135.7
   * - ss_1v62_m40
     - 71.56
     - -71.56
     - -91.30
     - -3.40
     - 0.382
     - -3.04
     - 98.5
   * - ss_1v62_125
     - 66.12
     - -66.12
     - -81.72
     - -6.28
     - 0.353
     - -4.04
     - 106.3
   * - ss_1v98_m40
     - 67.81
     - -67.81
     - -73.12
     - -2.68
     - 0.265
     - -3.42
     - 123.6
   * - ss_1v98_125
     - 69.46
     - -69.46
     - -73.75
     - -3.86
     - 0.275
     - -4.83
     - 133.8
   * - ff_1v62_m40
     - 68.99
     - -68.99
     - -80.11
     - -4.53
     - 0.287
     - -3.37
     - 98.1
   * - ff_1v62_125
     - 66.19
     - -66.19
     - -81.94
     - -6.37
     - 0.280
     - -5.15
     - 111.0
   * - ff_1v98_m40
     - 66.77
     - -66.77
     - -69.52
     - -3.52
     - 0.214
     - -3.62
     - 124.0
   * - ff_1v98_125
     - 65.42
     - -65.42
     - -70.56
     - -4.36
     - 0.228
     - -5.58
     - 143.4

HD2 is the largest spur at every corner. For a shift of the sampling instant by k per volt, HD2 over the fundamental is about k A w / 2. With the fitted slope at tt (-3.48 ps/V), A = 0.5 V and 49 MHz this gives -71.4 dBc against -71.45 dBc from the FFT, and at ss_1v62_125 (-6.28 ps/V) it gives -66.3 dBc against -66.12 dBc. At ff_1v98_125 it gives -69.5 dBc against -65.42 dBc, so there HD2 has a large part that is not in phase with v times dv/dt. The fitted slope takes the Vb term of the on-resistance as well as the instant ("bsw_fast, the fast-charge bootstrapped switch", section HD2 budget), so it exceeds the step bench's slope where the wiring adds to the Vb term.

What the tables show
--------------------

SFDR (65.4 dB worst, at ff_1v98_125), settling, supply current, the hold delay (0.382 ns worst) and its slope (5.58 ps/V worst), the junction row (0.195 V worst) and the power-down case are met at every corner. The stretch row of 72 dB is missed at every corner.

The boost time is met on the schematic (0.547 ns worst) but not after extraction (1.010 ns at ss_1v62_m40): the wiring capacitance and resistance of the phase nets and of b slow the start of track, which is the subject of the layout work that follows. Settling is met with room, but it rises from 0.0014 % on the schematic to 0.044 % after extraction. The wiring variant shows why. With only b's 1.06 fF to clk and 1.06 fF to en added to the schematic (tests/cases/study_b_clock.json), settling at tt is 0.0207 %, and with all of the wiring except b's capacitors to the clock gate and the phases (tests/cases/study_b_apart.json) it is 0.0014 %. en is constant in the step bench, so the falling clk, coupled into b (the body of Ms) before Ms is off, causes it. Both runs are `make variant WIRING=tests/cases/study_b_clock.json VARIANT=build/variant/study_b_clock.spice`, then `signoff sim signoff/bsw_fast_wired.toml step --schematic --samples 0 --corner tt -D variant=build/variant/study_b_clock.spice` (and stress for the next paragraph), on commit 0193a0a.

The rail-tied stress rows are missed at tt after extraction (2.0253 V, XMlatn of the clock gate) and at the six 1.98 V corners. On the wiring variant at tt the clock gate reaches 2.2821 V with b's capacitors to its nodes (fn, qb, ln, nq, 2.1 fF to 2.6 fF each) and 1.9578 V without them (tests/cases/study_b_apart.json), so b's wiring past the clock gate causes the miss at tt. At the 1.98 V corners the logic sits at the supply and overshoots it ("Rail overshoot of bsw_fast"), and the boosted devices reach 2.050 V, because Vb is about 1.85 V there.

Schematic figures
-----------------

The run `signoff sim signoff/bsw_fast.toml step dynamic stress --schematic --samples 0` on commit 6480696 gave:

.. list-table::
   :header-rows: 1

   * - corner
     - SFDR (60)
     - HD2
     - HD3
     - fitted slope
     - hold delay (0.5)
     - hold slope (6.5)
     - supply current (500)
   * - tt
     - 76.33
     - -77.68
     - -76.33
     - -1.35
     - 0.164
     - -1.63
     - 82.8
   * - tt_1v62_m40
     - 71.49
     - -71.49
     - -81.03
     - -1.69
     - 0.197
     - -1.43
     - 71.0
   * - tt_1v62_125
     - 73.08
     - -73.08
     - -83.91
     - -2.54
     - 0.194
     - -2.18
     - 78.0
   * - tt_1v98_m40
     - 73.94
     - -81.89
     - -73.94
     - -0.90
     - 0.140
     - -1.38
     - 89.4
   * - tt_1v98_125
     - 74.94
     - -75.88
     - -74.94
     - -1.21
     - 0.152
     - -2.19
     - 98.5
   * - ss_1v62_m40
     - 73.33
     - -73.33
     - -81.48
     - -1.60
     - 0.228
     - -1.45
     - 71.0
   * - ss_1v62_125
     - 72.25
     - -72.25
     - -86.60
     - -2.70
     - 0.220
     - -2.14
     - 77.3
   * - ss_1v98_m40
     - 75.12
     - -82.35
     - -75.12
     - -0.78
     - 0.156
     - -1.42
     - 89.5
   * - ss_1v98_125
     - 75.38
     - -75.38
     - -78.27
     - -1.38
     - 0.169
     - -2.29
     - 97.1
   * - ff_1v62_m40
     - 69.40
     - -69.40
     - -79.93
     - -1.69
     - 0.171
     - -1.47
     - 70.8
   * - ff_1v62_125
     - 72.16
     - -72.16
     - -81.48
     - -2.70
     - 0.174
     - -2.54
     - 81.2
   * - ff_1v98_m40
     - 73.39
     - -82.41
     - -73.39
     - -0.98
     - 0.126
     - -1.43
     - 89.3
   * - ff_1v98_125
     - 74.99
     - -76.93
     - -74.99
     - -1.47
     - 0.139
     - -2.42
     - 105.3

On the schematic, settling is 0.0014 % worst, the boost time 0.547 ns worst (ss_1v62_m40), vdd minus t 0.198 V worst and g after disable 0.2 mV. The rail-tied stress rows are met at tt (1.9619 V, XMqbn2 of the clock gate) and at the 1.62 V corners (1.789 V worst) and missed at the six 1.98 V corners (2.160 V worst at ss_1v98_m40). The block before this hold entry gave 1.9599 V at tt in the same kind of run. With a step ceiling of 2 ps both netlists give 1.9621 V for the same device, so the 2 mV between them come from the solver's time steps, not from the circuit.

Schematic with the wiring of the latest extraction
--------------------------------------------------

The run `signoff sim signoff/bsw_fast_wired.toml step dynamic stress --schematic --samples 0` on commit 0193a0a, with the capacitors of designs/bsw_fast.wiring.json on the schematic, gave:

.. list-table::
   :header-rows: 1

   * - corner
     - SFDR (60)
     - HD2
     - HD3
     - fitted slope
     - hold delay (0.5)
     - hold slope (6.5)
     - supply current (500)
   * - tt
     - 74.59
     - -74.59
     - -79.12
     - -2.37
     - 0.168
     - -2.35
     - 93.7
   * - tt_1v62_m40
     - 71.67
     - -71.67
     - -83.01
     - -3.08
     - 0.200
     - -2.05
     - 80.5
   * - tt_1v62_125
     - 69.52
     - -69.52
     - -85.80
     - -4.27
     - 0.198
     - -3.21
     - 88.0
   * - tt_1v98_m40
     - 77.80
     - -78.47
     - -77.80
     - -1.46
     - 0.143
     - -1.89
     - 101.4
   * - tt_1v98_125
     - 73.31
     - -73.31
     - -77.24
     - -2.30
     - 0.156
     - -3.06
     - 111.0
   * - ss_1v62_m40
     - 72.19
     - -72.19
     - -84.43
     - -3.07
     - 0.232
     - -2.06
     - 80.5
   * - ss_1v62_125
     - 68.87
     - -68.87
     - -86.09
     - -4.55
     - 0.225
     - -3.23
     - 87.3
   * - ss_1v98_m40
     - 77.77
     - -77.77
     - -78.54
     - -1.53
     - 0.159
     - -1.91
     - 101.4
   * - ss_1v98_125
     - 73.55
     - -73.55
     - -78.03
     - -2.49
     - 0.174
     - -3.24
     - 109.6
   * - ff_1v62_m40
     - 71.31
     - -71.31
     - -82.17
     - -2.85
     - 0.174
     - -2.07
     - 80.4
   * - ff_1v62_125
     - 69.06
     - -69.06
     - -84.10
     - -4.43
     - 0.178
     - -3.59
     - 91.3
   * - ff_1v98_m40
     - 78.12
     - -78.77
     - -78.12
     - -1.49
     - 0.129
     - -1.89
     - 101.5
   * - ff_1v98_125
     - 74.05
     - -74.05
     - -75.63
     - -2.33
     - 0.143
     - -3.27
     - 117.9

