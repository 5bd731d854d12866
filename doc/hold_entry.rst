Hold entry of bsw_fast
======================

The sampling instant of bsw_fast is the moment at which Ms turns off after the falling clk. In the block as built, g is discharged partly through paths to vss and partly through Mgb, and Mt is still on when g starts to fall, so the instant moves with the input. The step bench measures it as hold_delay_ns and hold_slope_ps_per_v, and the dynamic bench measures the result as SFDR at 49 MHz. Both are rows of signoff/bsw_fast.toml, and "bsw_fast results" gives their figures after extraction.

This page records the attempt to give bsw_fast an input-referenced hold entry, which was not adopted. You can use it as the starting point of the next attempt.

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

The attempt
-----------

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

Why it was not adopted
----------------------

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

What the next attempt needs
---------------------------

- A drive of Mt's gate that follows b and t without a large capacitor on mtg, or a kick capacitor whose lower plate does not stay at a rail while b moves.
- A kick that does not pass through Mt into g while Ms is on.
- b held at vss while any kick at the start of track is applied.
- The bench set of this page on the schematic, and the stress bench at all 13 corners, before any layout. After extraction, the hold-entry and the dynamic bench at tt_1v62_m40 first, where the attempt failed.

One further arrangement follows from these cases. Mtl and Mtc drive mtg from the light node mtgb, with no capacitor on mtg. The track state is set at the start of track by pulling mtg to b through nfets gated by trk while Mb still holds b at vss, and the hold state is kept in hold by hb. The kick is needed only at hold entry, so the lower plate of C1 on mtgb floats with the island in track behind a cascode (gate on vdd), is pulled to vss from the falling clk until hb rises, and is reset to vss late in hold once b has reached vss. One run at four corners (C1 5 um, Mtl 2 um, Mtc 4 um) showed its flaw: the lower plate floats at about the level of t, so the depth of the kick, and with it the drive of Mtl, grows with the input. The slope was -82 ps/V at tt and -151 ps/V at ss, 1.62 V, -40 C, and mtgb also lagged t at the start of track.
