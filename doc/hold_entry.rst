Hold entry of bsw_fast
======================

The sampling instant of bsw_fast is the moment at which Ms turns off after the falling clk. In the block as built, g is discharged partly through paths to vss and partly through Mgb, and Mt is still on when g starts to fall, so the instant moves with the input. The step bench measures it as hold_delay_ns and hold_slope_ps_per_v, and the dynamic bench measures the result as SFDR at 49 MHz. Both are rows of signoff/bsw_fast.toml, and "bsw_fast results" gives their figures after extraction.

This page records three attempts to give bsw_fast an input-referenced hold entry. None was adopted, so the block as built is unchanged. You can use them as the starting point of the next attempt.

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

The second attempt kept the kick capacitor on mtg and drove its lower plate k straight from the clock edges, so that every step that decides the sampling instant is referenced to b. Its template, design record and block guide were commit 569d3f4 on a local branch, hold-entry, which is not in this repository, so this section is its record. It changed the block as follows:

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

Third attempt: a floating latch set by one kick capacitor
---------------------------------------------------------

The third attempt followed the first point of the list that closed the second attempt. Mt's gate mtg is driven by an inverter supplied from t and b, whose input v is one side of a latch, also supplied from t and b. Only the other side of the latch, u, is kicked. u sits at b in track and at t in hold, so when b rises at the start of track or falls at hold, the lag of u behind b pushes u further into the state that it holds. In track the kick capacitor draws its charge from b, and so from the input through Mi, and not from Cb.

The attempt changed these devices of the block as built, and kept every other device and size:

.. list-table::
   :header-rows: 1

   * - device
     - connection
     - size (W/L in um, fingers)
     - reason
   * - Mua, Mub
     - u = not v, between t and b
     - 1/0.15 pfet, 0.7/0.15 nfet
     - hold u at t in hold and at b in track, weakly enough that the kick wins
   * - Mva, Mvb
     - v = not u, between t and b
     - 1/0.15 pfet, 3/0.15 nfet (2)
     - pull v down fast once the kick lifts u past about 0.6 V
   * - Mbp, Mbn
     - mtg = not v, between t and b
     - 4/0.15 pfet (2), 2/0.15 nfet (2)
     - drive Mt, Mgb, Mgib and M9 from rail to rail
   * - C2u
     - u to ku
     - MIM, 4.5 um square
     - the kick
   * - Mkup3, Mkup1
     - vdd to kup (gate dl2), kup to ku (gate clk)
     - 24/0.15 (2), 16/0.15 (2) pfet
     - lift ku one device after the falling clk from a node held at vdd, and let go before hb rises
   * - Mkun1, Mkun2
     - ku to vss (gates clk and qk)
     - 10/0.15 nfet each
     - pull ku down one device after the rising clk
   * - Mkup2, Mkwp
     - vdd to ku (gates qk and clk)
     - 4/0.15 and 1/0.3 pfet
     - hold ku at vdd while the block is disabled, and bring it back to vdd slowly in hold
   * - Mqkp, Mqkn
     - qk = not qb
     - 2/0.15 pfet, 1/0.15 nfet
     - a copy of q that keeps the large ku gates off the clock gate
   * - Mrc, Mrq, Mrh
     - v to vss through a cascode on vdd (gates qb and hb)
     - 0.42/0.15 nfet each
     - set the latch to its hold state while the block is disabled and b is at vss
   * - Mgb, Mgib
     - gates on mtg
     - 6/0.15 (2); 0.42/0.5
     - Mgib so weak that Mi stays on while g is discharged into b
   * - M7, M11, M12
     - yg and ygi = not hb
     - as the block's fast-charge drivers
     - g and gi are not pulled towards vss before hb rises
   * - Mhbp1 to Mhbn3
     - hb = not((clk and q) or dl3)
     - 4/0.15 pfet, 4/0.15 and 2/0.15 nfet
     - hb falls one gate after the rising clk (design review R3.3)

Mtc, Mtv, Mtn, Mtp, C1, Mkp, Mkn, the trk inverter and the keepers of yg and ygi were removed.

About 100 variants were run on the schematic with `signoff sim` on a copy of signoff/bsw_fast.toml whose schematic pointed to each variant (step, dynamic and stress, `--schematic --samples 0`), mostly at tt, ss_1v62_125 and ss_1v62_m40. The variants and the configuration were kept outside the project. Three findings decided the design:

- **The input's slope moves the instant.** In an early variant at ss_1v62_125 the held error was the same for rising and falling inputs at the same level, and its second harmonic was in phase with the square of the slope. In ngspice runs of that variant's dynamic deck with the source moved to 99 MHz (bin 99, so consecutive samples are nearly equal) and to 1 MHz, the component was 4.2 times larger than at 49 MHz and 24 times smaller, so the error goes with the square of the slope and not with the previous sample. Any node that decides the instant and has capacitance to a rail lags b by R C times the slope. Reruns of the variants' dynamic decks that also wrote the internal nodes put the lag of u at 12 mV to 35 mV at 0.15 V/ns. That lag costs little when the kick carries u through the threshold of a light, fast inverter. It costs 15 ps to 45 ps when u stalls part way and the next stage switches slowly on it. Sizing for a full, fast flip took SFDR at tt from 57.1 dB to 78 dB to 81 dB, and at ss_1v62_125 from 48.8 dB to 62 dB to 63 dB.
- **A node held at t must not carry a capacitor to a rail.** A variant that also kicked v gave an equal sampling instant for rising and falling inputs, but in track C2v drew its charge from Cb as the input moved, so g minus vin fell by 41.5 mV per V of input (a fit to 26 hold entries of a 300 ns rerun of its dynamic deck) and the fitted slope became -7.6 ps/V at ss_1v62_125.
- **The kick and the swings of b pull the latch devices in opposite directions.** When hb rises, b falls by up to 1.4 V in about 0.1 ns, and u follows only through Mua. With a 0.6 um Mua, u rose 0.92 V above t, and the latch devices reached 2.36 V at tt. A stronger Mua holds u, but the kick must beat the same device within its 20 ps to 40 ps edge, and variants with Mua of 1.5 um to 2 um lost the flip at the start of track at 1.62 V. Roughly, the lag times the lost part of the kick cannot fall below the swing of b times the kick's edge over twice the swing's duration, about 0.14 V at tt (an estimate from those figures, not a run). Releasing ku during the fall of b (Mkup3 on dl2) brought the stress at tt to 2.016 V.

The table gives the variant that balanced these best, on the schematic at all 13 corners, from `signoff sim` with step, dynamic and stress on that variant (not committed). Slopes are signed.

.. list-table::
   :header-rows: 1

   * - corner
     - SFDR
     - fit slope
     - hold delay
     - step slope
     - boost time
     - stress VGS / VGD
     - vdd minus t
   * - tt
     - 77.89 dB
     - -0.51 ps/V
     - 0.199 ns
     - +1.48 ps/V
     - 0.438 ns
     - 2.016 / 2.052 V
     - 0.357 V
   * - tt_1v62_m40
     - 72.31 dB
     - +0.61 ps/V
     - 0.269 ns
     - +7.44 ps/V
     - 0.578 ns
     - 1.844 / 1.841 V
     -
   * - tt_1v62_125
     - 66.19 dB
     - -0.53 ps/V
     - 0.236 ns
     - +2.10 ps/V
     - 0.555 ns
     - 1.814 / 1.859 V
     -
   * - tt_1v98_m40
     - 79.87 dB
     - -0.82 ps/V
     - 0.168 ns
     - -0.13 ps/V
     - 0.351 ns
     - 2.211 / 2.253 V
     -
   * - tt_1v98_125
     - 67.25 dB
     - -4.95 ps/V
     - 0.179 ns
     - -4.82 ps/V
     - 0.380 ns
     - 2.211 / 2.283 V
     -
   * - ss_1v62_m40
     - 67.86 dB
     - +1.31 ps/V
     - 0.308 ns
     - +8.64 ps/V
     - 0.668 ns
     - 1.854 / 1.851 V
     - 0.394 V
   * - ss_1v62_125
     - 62.35 dB
     - +0.03 ps/V
     - 0.262 ns
     - +2.27 ps/V
     - 0.631 ns
     - 1.837 / 1.870 V
     - 0.340 V
   * - ss_1v98_m40
     - 84.82 dB
     - -0.41 ps/V
     - 0.185 ns
     - +0.47 ps/V
     - 0.393 ns
     - 2.222 / 2.251 V
     -
   * - ss_1v98_125
     - 68.88 dB
     - -3.90 ps/V
     - 0.195 ns
     - -3.87 ps/V
     - 0.426 ns
     - 2.222 / 2.308 V
     -
   * - ff_1v62_m40
     - 77.96 dB
     - +0.34 ps/V
     - 0.241 ns
     - +6.63 ps/V
     - 0.511 ns
     - 1.831 / 1.832 V
     -
   * - ff_1v62_125
     - 69.67 dB
     - -0.78 ps/V
     - 0.220 ns
     - +2.06 ps/V
     - 0.500 ns
     - 1.806 / 1.864 V
     -
   * - ff_1v98_m40
     - 73.05 dB
     - -1.99 ps/V
     - 0.158 ns
     - -1.05 ps/V
     - 0.321 ns
     - 2.193 / 2.258 V
     - 0.584 V
   * - ff_1v98_125
     - 64.27 dB
     - -6.65 ps/V
     - 0.171 ns
     - -6.54 ps/V
     - 0.348 ns
     - 2.191 / 2.275 V
     -

HD2 was the largest spur, except at five of the six 1.98 V corners, where HD3 was (by 0.5 dB to 5.1 dB). vdd minus t was over 0.3 V at every corner (0.33 V to 0.58 V); it is given where it was read. The variant drew 53 uA to 83 uA and settled to 0.024 %.

Why the third attempt was not adopted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- After extraction it did not work. `signoff run signoff/bsw_fast.toml` on a scratch copy of the project with this variant's netlist passed DRC and LVS, but the step bench found no valid settling case at any corner. In the extracted tt run the kick at the start of track took u only to 0.61 V with b at vss, and the latch stayed in its hold state. The extracted netlist of that run adds 10.8 fF of wiring to u, 3.9 fF of it to v, whose rise pushes u back up. Two variants with a larger C2u (5.5 um and 6 um) did track after extraction (`signoff sim ... step dynamic` at tt, ss_1v62_125 and ss_1v62_m40), but gave SFDR of 49.2 dB and 55.0 dB at tt and 41.8 dB and 46.3 dB at ss_1v62_125, hold delays of 0.54 ns to 1.74 ns and boost times of 0.94 ns to 3.7 ns, and one of them lost the flip at ss_1v62_m40. These are worse than the block as built after extraction. Three more variants with C2u of 6 um and Mbp of 10 um to 16 um gave 53.3 dB to 55.8 dB at tt and 45.2 dB to 48.5 dB at ss_1v62_125 after extraction, step slopes of 26 ps/V to 69 ps/V, and lost the flip at ss_1v62_m40.
- On the schematic it missed t_junction at all 13 corners (0.33 V to 0.58 V against 0.267 V worst for the block as built in the same run on 3176403), the rail-tied stress rows at tt (2.016 V and 2.052 V), where the block as built meets them ("bsw_fast results", schematic run on 3176403), the hold slope at four corners (8.64 ps/V worst) and the boost time at ss_1v62_m40 (0.668 ns). At tt, t was 0.36 V below vdd when b reached vss in hold, most likely because Cb loses charge through Mc between the instant and the rise of hb (reasoned from the node voltages, not isolated). A variant with Mc's gate on gi made it worse (0.50 V).

What the next attempt needs
---------------------------

The first two attempts met the hold slope on the schematic, and the third reached 8.64 ps/V against 6.5 ps/V but met 60 dB of SFDR there at every corner. Each failed after extraction, where the wiring of the layout generator adds capacitance to the nodes that decide the instant and slows the drivers of g and mtg. The block as built loses as much from extraction (boost time 0.498 ns on the schematic and 1.06 ns after it).

The wiring capacitance, not the wiring resistance, causes most of that loss. Three ngspice runs of the extracted step deck of the block as built at tt (the layout of the cell as built, which is unchanged since commit 2d37f53, deck from `signoff sim signoff/bsw_fast.toml step --corner tt`, edited copies not committed) gave:

.. list-table::
   :header-rows: 1

   * - extracted netlist
     - hold delay
     - boost time
     - settling
   * - as extracted
     - 0.877 ns to 0.931 ns
     - 0.530 ns to 0.725 ns
     - 0.0027 %
   * - the 1615 wiring resistors shorted (1 mohm)
     - 0.754 ns to 0.793 ns
     - 0.420 ns to 0.579 ns
     - 0.0007 %
   * - the 798 wiring capacitors removed
     - 0.452 ns to 0.486 ns
     - 0.350 ns to 0.437 ns
     - 0.0008 %

On the schematic the same bench gives 0.378 ns to 0.405 ns and 0.266 ns to 0.332 ns. The largest wiring capacitances of the nets that take part in hold entry are those of b (96.8 fF, of which 32.3 fF to t and 45.0 fF to the rails), t (50.1 fF), g (27.3 fF) and mtg (17.8 fF), which is about as much as the gate of Mt.

The next attempt needs:

- the extracted netlist in the loop from the first variant. Size a kick against the wiring capacitance of its node, keep the wires of u and v apart, and read the kick's depth at the start of track after extraction at ss_1v62_m40 and tt_1v62_m40;
- a flip at the start of track that does not rest on the kick alone. A pull of u to vss through a cascode while hb still holds b at vss was tried (2 um to 3 um) and raised the stress to 2.4 V to 2.5 V at tt and the fitted slope to -4 ps/V to -13 ps/V, so it must be timed and sized with the kick, not added to it;
- a kick whose node sits at b in track and at t in hold, as in the third attempt, and no node held at t with capacitance to a rail;
- the dynamic bench at ss_1v62_125 and ss_1v62_m40, the stress bench at tt and the step bench at all 13 corners for every schematic variant, because each of them caught a different failure.
