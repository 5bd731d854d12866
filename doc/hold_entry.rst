Hold entry of bsw_fast
======================

The sampling instant of bsw_fast is the moment at which Ms turns off after the falling clk. In the block as built, g is discharged partly through paths to vss and partly through Mgb, and Mt is still on when g starts to fall, so the instant moves with the input. The step bench measures it as hold_delay_ns and hold_slope_ps_per_v, and the dynamic bench measures the result as SFDR at 49 MHz. Both are rows of signoff/bsw_fast.toml, and "bsw_fast results" gives their figures after extraction.

This page records two attempts to give bsw_fast an input-referenced hold entry. Neither was adopted, so the block as built is unchanged. You can use them as the starting point of the next attempt.

Figures of the block as built
-----------------------------

On the schematic the delay of the sampling instant falls with the input at every corner. These are DC runs of the step clock with the input held at 0.4 V and at 1.4 V through 25 ohm (two instances in one ngspice run per corner, reltol 1e-5, 5 ps step), on cells/bsw_fast.spice of commit 5dcc172.

.. list-table::
   :header-rows: 1

   * - corner
     - hold delay at 0.4 V
     - hold delay at 1.4 V
     - slope
   * - tt
     - 0.405 ns
     - 0.378 ns
     - -26.4 ps/V
   * - ss_1v62_125
     - 0.554 ns
     - 0.511 ns
     - -43.5 ps/V
   * - ss_1v62_m40
     - 0.591 ns
     - 0.567 ns
     - -23.7 ps/V
   * - ff_1v98_m40
     - 0.313 ns
     - 0.295 ns
     - -17.3 ps/V

The committed test tests/test_sampling_instant.py runs the step and dynamic benches on the same schematic at tt. The step bench gave -25.22 ps/V and the fit of the sine samples -24.05 ps/V.

First attempt: a latch on the gate of Mt
----------------------------------------

The attempted hold entry kept Ms, Cb, Mi, Mb, Mp, Md and the clock gate, and changed the drive of Mt and of the fast-charge paths:

- Mt's gate mtg became one side of a latch supplied from t and b (an inverter Mlp and Mln to mtgb, and Mtc and Mtl from mtgb back to mtg). Mtp (gate g) also held mtg at t while g was low, and a weak pair Mrv and Mrh reset the latch to its hold state while hb was high.
- C1 grew from 5 um to 11 um square and was driven by a NAND of clk and the clock-gate output q, sized at 32 um of pfet and 20 um of nfet, so the kick reached mtg one gate after clk.
- Mgb grew from 4 um to 8 um. Mgib took gi to g instead of to b, so that Mi could not turn off before Ms.
- The fast-charge inverters and their keepers were replaced by nfet followers (M7, M11) gated by trk, so that yg and ygi sat at about vdd minus Vt and gave little charge back to g and gi when those fell.
- hb became an AND-OR-invert gate of clk, q and the delay line, so that Mb and Md released one gate after clk.
- Mi grew from 4 um to 8 um for the boost time.

Each change was taken in turn from ngspice runs of the same DC hold-entry bench on the schematic, first at four corners (tt, ss_1v62_125, ss_1v62_m40 and ff_1v98_m40 or ff_1v98_125) and later at all 13. The steps that mattered most were these:

.. list-table::
   :header-rows: 1

   * - step
     - corners run
     - worst slope
     - what it showed
   * - pull-downs of yg and ygi moved to hb, k and hb from clk in one gate, Mgib to g, C1 5 um
     - four
     - -23.3 ps/V (ss_1v62_125)
     - The kick of about 0.8 V leaves Mt on, and hb sets the instant. Boost time fell by 0.07 ns to 0.1 ns.
   * - C1 11 um
     - four
     - -29.4 ps/V (ff_1v98_m40)
     - Hold delay fell to 0.14 ns to 0.28 ns. Mtv, with its gate on vdd, loaded mtg at 0.4 V only.
   * - latch on mtg, Mtv and Mtn removed, kick driver of 4 um
     - three
     - -17.8 ps/V (ff_1v98_m40)
     - The kick was slow enough for the latch to nearly balance. yg gave its charge back to g at 0.4 V.
   * - kick driver of 12 um, smaller pull-downs of yg and ygi
     - 13
     - -16.5 ps/V (ff_1v98_125)
     - 6.8 ps/V or less at 10 corners. At 1.98 V and 125 C, yg still gave charge to g at 0.4 V.
   * - followers for the fast charge
     - 13
     - -11.0 ps/V (ff_1v98_125)
     - Boost time at ss_1v62_m40 rose to 0.66 ns, and b now lagged the input at 1.4 V at the start of track.
   * - Mgb 8 um, Mi 8 um
     - 13
     - -4.2 ps/V (ff_1v98_125)
     - Slope under 6.5 ps/V at all 13 corners, boost time 0.53 ns worst. SFDR at ss, 1.62 V, 125 C was 55.3 dB.
   * - kick driver of 32 um, latch reset on hb
     - 13
     - -3.7 ps/V (ff_1v98_125)
     - SFDR at ss, 1.62 V, 125 C rose to 58.1 dB.

The table sets the attempt beside the block as built. Both columns come from `signoff sim signoff/bsw_fast.toml step stress dynamic --schematic --samples 0` at all 13 corners, on the uncommitted attempt and on cells/bsw_fast.spice of this commit:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - attempt, worst of 13 corners
     - block as built
   * - hold_delay_ns
     - 0.5 ns
     - 0.097 ns
     - 0.591 ns (ss_1v62_m40)
   * - hold_slope_ps_per_v
     - 6.5 ps/V
     - 3.68 ps/V
     - 43.5 ps/V (ss_1v62_125), 10.2 ps/V at best
   * - sfdr_db
     - 60 dB
     - 58.1 dB (ss_1v62_125), 61.5 dB to 89.4 dB elsewhere
     - 45.6 dB (ss_1v62_125), 67.1 dB at best
   * - boost_t90_ns
     - 0.6 ns
     - 0.545 ns
     - 0.498 ns
   * - settling_pct
     - 0.1 %
     - 0.065 %
     - 0.00078 %
   * - vgs_max_v, vgd_max_v
     - 1.98 V
     - 2.15 V to 2.63 V, over the limit at every corner (Mt and the devices gated by mtg)
     - met at tt and the 1.62 V corners, 2.17 V at the 1.98 V corners
   * - vdd_minus_t_max_v
     - 0.3 V
     - 0.335 V
     - 0.267 V

After extraction the attempt failed outright. At tt_1v62_m40 the switch passed only 12.2 % of the input at 49 MHz. The figures point to a latch that no longer flipped once the wiring capacitance was on mtg, but the nodes of that run were not probed. At tt the settling error over 20 mismatch samples reached 0.136 %.

Why the first attempt was not adopted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The attempt fixed the sampling instant but broke the binding stress rows at the nominal corner, and it was not robust after extraction. The review of the attempt (cases F1 to F8 in "Design review of bsw_fast") found the causes:

- C1 sits on mtg, so mtg cannot follow t when hb pulls b down, nor b when b rises at the start of track. Mt then sees up to 2.40 V at tt.
- The kick of mtg couples into g through Mt while Ms is still on, and lifts the VGS of Ms to 2.05 V at the 1.98 V corners.
- The kick down at the start of track and the release of b come from the same clk edge, so b and the inner nets swing 0.18 V to 0.32 V below vss.

Five further variants were run on the schematic at four corners. None met the stress rows and the boost time together:

- Kicking the light side mtgb of the latch, from a gated clock or from trk, with C1 of 5 um to 7 um and Mtc and Mtl of 2 um to 4 um. With a weak inverter on mtgb, mtgb could not follow t when b rose at the start of track, and at 1.4 V the latch fell back to its hold state. With an inverter strong enough to follow, the kick no longer flipped the latch.
- Stronger latch devices (Mtc and Mtl 4 um) with a slower b (Mb 2 um). The latch failed to flip at ss, 1.62 V, -40 C, and vdd minus t reached 0.43 V.
- A kick on the gate of Mgb alone (C1 of 5 um), with Mt left on until g had fallen. Cb then discharged through Mt and Mgb, g took about 200 ps to fall, and the slope was -52 ps/V at tt and -155 ps/V at ss, 1.62 V, 125 C.
- A latch without a capacitor, whose light node ob was pulled from vss through a cascode by a current pulse of about 150 ps at hold entry and clamped near b, with Mtv and Mtn setting the track state at the start of track. The depth of the pull below b grew with the input, because the clamp gave way at 1.4 V, and the slope was -55 ps/V to -73 ps/V. With a three-stage buffer in the island in front of Mt's gate, the latch often did not flip within the pulse, and the hold delay grew to 0.68 ns.
- A second hold phase hb2, one delay line later, for a strong Mb and Md, with a weak Mb on hb. Boost time grew to 0.83 ns at ss, 1.62 V, -40 C, and Mt still saw 2.07 V at tt.

What the first attempt taught
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- A drive of Mt's gate that follows b and t without a large capacitor on mtg, or a kick capacitor whose lower plate does not stay at a rail while b moves.
- A kick that does not pass through Mt into g while Ms is on.
- b held at vss while any kick at the start of track is applied.
- The bench set of this page on the schematic, and the stress bench at all 13 corners, before any layout. After extraction, the hold-entry and the dynamic bench at tt_1v62_m40 first, where the attempt failed.

One further arrangement follows from these cases. Mtl and Mtc drive mtg from the light node mtgb, with no capacitor on mtg. The track state is set at the start of track by pulling mtg to b through nfets gated by trk while Mb still holds b at vss, and the hold state is kept in hold by hb. The kick is needed only at hold entry, so the lower plate of C1 on mtgb floats with the island in track behind a cascode (gate on vdd), is pulled to vss from the falling clk until hb rises, and is reset to vss late in hold once b has reached vss. One run at four corners (C1 5 um, Mtl 2 um, Mtc 4 um) showed its flaw: the lower plate floats at about the level of t, so the depth of the kick, and with it the drive of Mtl, grows with the input. The slope was -82 ps/V at tt and -151 ps/V at ss, 1.62 V, -40 C, and mtgb also lagged t at the start of track.

Second attempt: a kick from the clock edges
-------------------------------------------

The second attempt kept the kick capacitor on mtg and drove its lower plate k straight from the clock edges, so that every step that decides the sampling instant is referenced to b. Its template, design record and block guide are commit 569d3f4 on the branch hold-entry of this repository. It changed the block as follows:

- k is pulled up by Mkp1 (gate clk) or Mkp2 (gate q), in series with Mkp3 (gate dl2), so k rises one device after the falling clk and is let go one delay stage before hb rises. After that it rests on the keepers Mkw (gate trk) and Mkq (gate q), and mtg can follow t down when b falls.
- k is pulled down hard from the rising clk by Mkn1 (clk) and Mkn2 (q), in series with Mkn3 on hbd, hb through two inverters. Mkl, a weak nfet on trk, then returns k to vss over the track phase.
- C1 grew from 5 um to 13 um square. Mtv and Mtn were removed. Mtc, now 1.5 um with its gate on g, holds mtg on b in track and turns off as g falls. Mtp grew to 4 um.
- Mgb grew to 8 um and Mgib to 2 um, with Mgib taking gi to g. Mi grew to 8 um.
- The fast-charge inverters and their keepers were replaced by nfet followers on trk (M7, M11), as in the first attempt.
- hb became an AND-OR-invert gate of clk, q and dl3, so it falls one gate after the rising clk (design review R3.3). The delay-line capacitors grew from 1 um to 3 um wide.

Each step was taken from uncommitted variants, run on the schematic with a DC hold-entry harness kept outside the project (the input held at 0.4 V and 1.4 V, as in the step bench) at four or five corners (tt, ss_1v62_125, ss_1v62_m40, ff_1v98_125 and tt_1v62_m40), and with the stress bench through `signoff sim` at up to seven:

.. list-table::
   :header-rows: 1

   * - step
     - worst slope
     - what it showed
   * - k up from the falling clk through a NAND of clk and q, hb from clk, Mtv and Mtn removed, followers, C1 11 um
     - -6.1 ps/V (ff_1v98_125)
     - Boost time 0.53 ns at ss, 1.62 V, -40 C. Mt and every device gated by mtg reached 2.175 V at tt, because C1 held mtg up while b fell and down while b rose, as in case F1 of the first attempt.
   * - pull-up of k let go before hb rises, a short hard pull-down of k at the start of track
     - -6.4 ps/V (ff_1v98_125)
     - The boosted devices met 1.98 V at tt (1.963 V), but the clk-gated devices next to k coupled the clock edges into k, and the devices on k reached 2.03 V at tt.
   * - hard pull-down ended by hbd, pull-up let go by dl2, Mkn3 moved next to k
     - -6.9 ps/V (ff_1v98_125)
     - Stress met at tt and the 1.62 V corners apart from the last delay stage (1.995 V at tt).
   * - clk device moved next to k in the pull-up, C1 13 um
     - -6.0 ps/V (ff_1v98_125)
     - The first layout of this step, at five corners after extraction, gave slopes of -17.6 ps/V to +36.1 ps/V and boost times of 0.50 ns to 1.29 ns.
   * - Mtc on g (1.5 um), delay-line capacitors 3 um
     - -5.9 ps/V (ff_1v98_125)
     - The committed attempt.

Variants that were run and dropped: a pull-down window made in logic (a NOR of trkb and a delayed trkb) either left k half-way down (boost time 0.7 ns to 1.45 ns) or lasted past the rise of b (Mt at 2.23 V at tt). Mtc of 2 um or more fought the kick, and the slope grew to tens or hundreds of ps/V at some corners. Mgib to b gave -11.9 ps/V at ff_1v98_125. C1 of 14 um with drivers of 28 um and 14 um made the layout generator place devices over each other (listed as ottswitchsizer:probe:layout_device_overlap).

The table gives the committed attempt at all 13 corners. The schematic columns come from `signoff sim signoff/bsw_fast.toml step stress dynamic --schematic --samples 0` on commit 569d3f4, and the extracted columns from `signoff run signoff/bsw_fast.toml` on commit c648487, whose netlist differs from 569d3f4 only in comments. Slopes are signed: step is the step bench, fit is the fit to the sine samples.

.. list-table::
   :header-rows: 1

   * - corner
     - SFDR, schematic
     - step slope, schematic
     - fit slope, schematic
     - hold delay, schematic
     - SFDR, extracted
     - step slope, extracted
     - hold delay, extracted
     - settling, extracted
   * - tt
     - 59.32 dB
     - -2.96 ps/V
     - 0.1 ps/V
     - 0.142 ns
     - 43.64 dB
     - -14.18 ps/V
     - 0.362 ns
     - 0.1014 %
   * - tt_1v62_m40
     - 55.44 dB
     - -3.63 ps/V
     - -2.0 ps/V
     - 0.197 ns
     - 19.57 dB
     - -32.26 ps/V
     - 0.571 ns
     - 0.0854 %
   * - tt_1v62_125
     - 52.20 dB
     - -3.12 ps/V
     - 2.9 ps/V
     - 0.160 ns
     - 39.25 dB
     - -9.89 ps/V
     - 0.384 ns
     - 0.1064 %
   * - tt_1v98_m40
     - 65.84 dB
     - -2.99 ps/V
     - -0.4 ps/V
     - 0.125 ns
     - 47.10 dB
     - -14.61 ps/V
     - 0.332 ns
     - 0.1073 %
   * - tt_1v98_125
     - 59.92 dB
     - -4.72 ps/V
     - 0.9 ps/V
     - 0.123 ns
     - 46.74 dB
     - -13.36 ps/V
     - 0.292 ns
     - 0.0951 %
   * - ss_1v62_m40
     - 51.76 dB
     - -1.22 ps/V
     - -4.6 ps/V
     - 0.234 ns
     - 17.51 dB
     - +8.04 ps/V
     - 0.661 ns
     - 0.0994 %
   * - ss_1v62_125
     - 49.33 dB
     - -0.96 ps/V
     - 5.8 ps/V
     - 0.182 ns
     - 36.71 dB
     - +6.29 ps/V
     - 0.436 ns
     - 0.1424 %
   * - ss_1v98_m40
     - 63.03 dB
     - -2.50 ps/V
     - -0.4 ps/V
     - 0.141 ns
     - 45.05 dB
     - -10.71 ps/V
     - 0.366 ns
     - 0.1022 %
   * - ss_1v98_125
     - 57.01 dB
     - -3.96 ps/V
     - 2.1 ps/V
     - 0.136 ns
     - 44.84 dB
     - -8.30 ps/V
     - 0.318 ns
     - 0.1210 %
   * - ff_1v62_m40
     - 59.95 dB
     - -3.95 ps/V
     - -1.0 ps/V
     - 0.159 ns
     - 35.05 dB
     - -39.63 ps/V
     - 0.464 ns
     - 0.0899 %
   * - ff_1v62_125
     - 54.94 dB
     - -4.26 ps/V
     - 1.2 ps/V
     - 0.141 ns
     - 41.71 dB
     - -19.13 ps/V
     - 0.346 ns
     - 0.0808 %
   * - ff_1v98_m40
     - 69.88 dB
     - -3.16 ps/V
     - -0.4 ps/V
     - 0.106 ns
     - 49.91 dB
     - -15.82 ps/V
     - 0.287 ns
     - 0.1143 %
   * - ff_1v98_125
     - 62.87 dB
     - -5.87 ps/V
     - -0.1 ps/V
     - 0.112 ns
     - 48.65 dB
     - -17.95 ps/V
     - 0.271 ns
     - 0.0671 %

HD2 was the largest spur in every run, so HD2 equals minus the SFDR. On the schematic the attempt met hold_delay (0.234 ns worst), hold_slope (5.87 ps/V worst), boost time (0.442 ns against 0.498 ns for the block as built), settling (0.0354 %) and t_junction (0.2928 V), and drew 66 uA to 98 uA. It missed the stress rows at tt (Mt 2.030 V at the start of track, the last delay stage 2.039 V, the keepers of k 2.011 V), where the block as built meets them on the schematic, and met them at the 1.62 V corners (1.878 V worst).

Why the second attempt was not adopted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- SFDR on the schematic stayed at 49.3 dB to 69.9 dB although the DC slope was small. The distortion is made at hold entry: resampling the waveform of the schematic run above at ss_1v62_125, 0.05 ns before the falling clk gave 68.8 dB and 0.2 ns after it 47.6 dB. A separate ngspice run of the dynamic bench with a 1 MHz source at that corner gave HD2 of -76.5 dBc, so the term grows with frequency. Neither the resampling nor that run is committed. The reviewer of the attempt (case K1 in "Design review of bsw_fast") traced it to the input's slope: in track, C1 must be charged through Mtc as b follows the input, so mtg lags b by about 55 mV on a rising input and leads it on a falling one at ss_1v62_125, the kick starts from a different level, and the instant moves by about 165 ps per V/ns. That error goes with the square of the slope and gives HD2. A stronger Mtc cuts the lag but fights the kick (6 um gave a hold delay of 1.3 ns and no better SFDR).
- After extraction the attempt was worse than the block as built. SFDR fell to 17.5 dB at ss_1v62_m40, where g takes 0.66 ns to fall. In that run the distortion grows from 0.5 ns to 3 ns after the falling clk, after the instant, and its cause was not isolated. Settling, met by the block as built, missed at 7 corners (9 of 26 values, 0.1424 % at ss_1v62_125). At that corner vin still sat 0.5 mV below the source at the end of the track phase, so a current still flowed from the input, most likely the one that returns k to vss through C1, Mtc and Mi (inferred from the node voltages, not probed), and the falling clk moved vout by a further 0.65 mV ahead of its 50 % point.

What the next attempt needs
---------------------------

Both attempts put a kick capacitor on a node that must follow b in track and whose lower plate is driven from vss. Such a node lags b by the tracking device's resistance times C1 times the input's slope, and a tracking device strong enough to remove the lag also fights the kick. The next attempt needs:

- a drive of Mt's gate with a low resistance to b in track, switched at hold entry by a signal that carries no charge of the input's motion, for example an inverter supplied from t and b whose small input node alone is kicked. That input node must then follow t at the start of track, when b rises by up to 1.4 V in about 0.2 ns, which a node held by a weak device cannot do, as the variant of the first attempt that kicked mtgb showed. It needs a capacitor to t of its own, or a set that acts while b is still at vss (reasoned, not run);
- a kick that does not pass through Mt into g while Ms is on, and b held at vss while any kick at the start of track is applied;
- the dynamic bench on the schematic at ss_1v62_125 and a ramp input at tt from the first step, because a DC input does not show a dependence on the input's slope (ottswitchsizer:probe:slope_dependent_instant), and the bench set of the first attempt after extraction at ss_1v62_m40 and tt_1v62_m40.
