Design review of bsw_fast
=========================

These tables carry into the project the findings of the plan's review ("Design review of the architecture"), of its second review, of the review of the as-built block, of the review of the second hold-entry plan, of the review of the stack hold entry, and of the reviews of two attempted hold entries. Each row names the failing case, how severe it is, what the project did about it, and the test, run or pending row that covers it. Figures of the first two reviews' rows come from the run of `signoff run signoff/bsw_fast.toml` on commit 2bfe417, on the extracted layout, and those marked "schematic" from `signoff sim signoff/bsw_fast.toml step stress --schematic --samples 0` on the same commit. DR8 uses the runs on commit 3176403, and a row that names another commit uses that commit's runs (see "bsw_fast results"). Rows still open in signoff/pending are named by their key.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test, run or pending row
   * - DR1
     - SFDR had no equation and no constraint, and the fast pre-charge doubles the vin slope of Vb, which can take SFDR under 60 dB.
     - high
     - The dynamic bench judges SFDR at all 13 corners after extraction. In the first cut the largest term was the moving sampling instant of R3.1, now fixed. The Vb term that DR1 names is sized in the HD2 budget of the block guide, and the track-distortion equation waits for the equations step.
     - Dynamic bench: 65.4 dB worst (ff_1v98_125) after extraction on commit 0193a0a, 69.4 dB worst on the schematic on commit 6480696. Pending: ottswitchsizer:equations:track_distortion
   * - DR2
     - Boost time had no equation, so the objective would shrink Mt, Mi and the drivers until the boost takes 1.6 ns.
     - high
     - The first sizing is by hand with the boost time in view (Mt 12 um). The boost-time equation is a reduced start-of-track network from the device tables, with the start condition of Mt ("Equations of bsw_fast, part 1").
     - Step bench at all 13 corners: 0.547 ns worst on the schematic (commit 6480696), 1.010 ns at ss_1v62_m40 after extraction (commit 0193a0a). The equation gives 0.5647 ns at ss_1v62_m40 with vin 1.4 V against 0.5465 ns from the step bench (+3.34 %, commit 52e0a4b). Pending: bsw_fast:spec:boost_time
   * - DR3
     - At 1.98 V every rail-tied device sits at exactly the stress limit, so any overshoot fails the stress rows.
     - high
     - The 1.90 V margin applies only to boosted terms. The block's own overshoot at ff, 1.98 V, -40 C was measured, and two attempts (a delay line of short, capacitor-loaded stages, then keepers on the released drivers) cut the worst rail-tied figure from 2.511 V to 2.142 V ("Rail overshoot of bsw_fast"). The stack hold entry removed the delay line and the keepers, and its worst rail-tied figure there is 2.1346 V on the schematic. The rows stay binding.
     - Stress bench at all 13 corners. Pending: bsw_fast:spec:stress_vgs, bsw_fast:spec:stress_vgd with the best figure
   * - DR4
     - Vb by Cb vdd / (Cb + Cg) leaves out the charge that the fast path puts on g, so Vb at ff, 1.98 V is higher than predicted.
     - high
     - The hand sizing uses the charge-conservation formula with Cpre and Cgnd and compares it with the schematic ("First sizing of bsw_fast"). Vshift is taken as zero, inside the recomputed bound.
     - Stress bench. The charge-sharing equation counts the fast-path charge, the charge Mc returns at the start of track and the channels of the cascodes in hold, and meets its case within 3.6 % on the loss at four corners (commit 52e0a4b).
   * - DR5
     - With Mt's gate at vin minus Vshift, the switch never turns on at ss, 1.62 V, -40 C with vin 1.4 V.
     - high
     - Mt's gate is pulled to b in track (Mtv and Mtn), so it starts low.
     - Step bench at ss_1v62_m40: the switch turns on with vin 1.4 V and settles to 0.031 % after extraction, but the boost time is 1.010 ns there (commit 0193a0a, listed under bsw_fast:spec:boost_time)
   * - DR6
     - A wrong hold-entry order overstresses Mc, drains Cb through Mt, and can forward-bias the junction of the n-well on t.
     - high
     - Hold entry is set by one edge: hd pulls g, gi and b down at once, and Mtu lifts Mt's gate from the edge before ("bsw_fast, the fast-charge bootstrapped switch", Operation, and cases H1 and H2 below). The stress bench prints vdd minus t, and the own row t_junction judges it.
     - Stress bench at all 13 corners: met on the schematic (0.198 V worst, commit 6480696) and after extraction (0.195 V worst, commit 0193a0a). tests/test_hold_entry.py
   * - DR7
     - A device table from one corner fails the Ron case or the settling sizing at another corner.
     - medium
     - Device tables at tt, ss_1v62_125, ss_1v62_m40, ff_1v98_m40 and ff_1v98_125, and the Ron case at four of them.
     - Ron case within 5.3 % at tt, ss_1v62_125, ss_1v62_m40 and ff_1v98_m40 (commit 52e0a4b), tests/test_equations.py
   * - DR8
     - The CI budget overran 60 minutes.
     - medium
     - The budget was measured on one extracted run of each bench ("CI budget of bsw_fast"). Every bench uses KLU, and the dynamic bench runs 2 warm-up cycles with a 500 ps step ceiling and reltol 1e-4, checked against the ideal-switch floor (109.9 dB) and a reltol 1e-5 reference on the extracted layout (0.34 dB apart). The whole sign-off takes about 80 processor-minutes, about 44 minutes on 2 cores with the builds and pytest.
     - CI wall time, printed by .ci/run
   * - DR9
     - Ms width halved cannot fail settling for any Ms that meets SFDR.
     - medium
     - No fix: the fault stays as a listed miss, and the design is not resized to catch it.
     - pending: ottswitchsizer:fault:ms_width_halved
   * - DR10
     - The charge-sharing fault had a detection window of about 10 mV.
     - medium
     - The comparison judges the loss vdd - Vb as well as Vb, at vin 0.4 V and 1.4 V, and also runs on tests/cases/design_cb_near_cg.json (Cb of 7 um square), where dropping the gate parasitics moves Vb from 1.106 V to 1.8 V.
     - The [[fault]] charge_sharing_parasitics in signoff/bsw_fast.toml: caught by the loss on the sized design (-100 %) in a signoff run of the faults group on the tree committed as 235ed16
   * - DR11
     - A switch that never turns on reads 0 mV in the wake-up figure.
     - medium
     - Not built in this step. The rule stands in the plan's measurement table for the wake-up bench.
     - pending: bsw_fast:spec:wakeup, bsw_fast:spec:wakeup_mismatch
   * - DR12
     - After extraction, 4.4 fF between the vin and vout wiring of Ms makes hold feedthrough miss the stretch row; the schematic meets it.
     - low
     - Not fixed; no hold bench yet.
     - Extraction of 0120d78. Pending: ottswitchsizer:bench:hold

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test, run or pending row
   * - R2.1
     - Mt's gate rises only to vdd at hold entry, so at ff, 1.98 V, vin 1.4 V Mt stays on, Cb is drained, and t lands about 0.6 V below vdd, where the p+ to n-well junction of Mc conducts.
     - high
     - Fixed at the cause: C1 kicks Mt's gate up to about t when trk falls, Mtp then holds it at t, and g is taken to b rather than to vss first. The stress bench judges vdd minus t against 0.3 V, below the junction's turn-on at 125 C.
     - Own row t_junction at all 13 corners. With the stack hold entry, Mtu lifts Mt's gate from the hold edge (case H1) and the row is met after extraction (0.195 V worst, ff_1v98_125, on commit 0193a0a).
   * - R2.2
     - While vout lags vin after a full-scale step, Ms sees Vb plus the part of the step across it, above the Vb of the stress table, and a logic overshoot miss can hide it.
     - high
     - The stress bench takes steps from the opposite sample at every corner, prints every device's figure (stress_xms_v and so on), and judges boosted devices in rows of their own, apart from rail-tied logic. The optimiser constraint waits for the optimiser.
     - Own rows stress_boosted_vgs and stress_boosted_vgd. Ms was widened to 28 um, partly for this case: on the schematic at tt it reached 2.014 V at 20 um with Cb of 26 um (step v5bnw of tests/fixtures/hold_entry). After extraction the boosted rows are met at tt and the 1.62 V corners and open at the six 1.98 V corners (2.0498 V at ss_1v98_m40, on commit 0193a0a). Pending: bsw_fast:spec:stress_boosted_vgs, bsw_fast:spec:stress_boosted_vgd, ottswitchsizer:optimiser
   * - R2.3
     - With clk stopped high, en low does not end the track phase, because the clock-gate latch holds the 1 while clk is high, and its state after power-up with clk high is undefined.
     - high
     - Fixed: the latch's output NAND takes en directly, so en low clears it at once, and it sets again only in a clk-low phase.
     - Own row powerdown_clk_high (stress bench ends with en falling in track and clk held high): met at all 13 corners, worst 0.8 mV at ff_1v98_125 after extraction. tests/test_netlist.py runs the same case at tt on the schematic.

Review of the as-built block
----------------------------

A third review read the block as built after the first step and ran short cases on its schematic ("Design review of the architecture", section "Review of the as-built bsw_fast"). Its three rows are carried here. The dynamic bench and the two hold-entry rows now measure them in every sign-off run, and "bsw_fast results" gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test, run or pending row
   * - R3.1
     - The sampling instant moves with the input by about 25 ps/V at tt, so SFDR at 49 MHz is 53.5 dB at tt and 48.5 dB at ss, 1.62 V, 125 C on the schematic. No bench saw it.
     - high
     - Fixed at the cause: one clock edge pulls g to vss through the cascoded stack Mp and Md, whose current depends little on g, and no input-referenced path sets the instant. Three input-referenced attempts before it are recorded in "Hold entry of bsw_fast". benches/dynamic.sp and its reader judge sfdr at all 13 corners, and the step bench's hold_delay_ns and hold_slope_ps_per_v are judged by own rows at 0.5 ns and 6.5 ps/V.
     - Dynamic bench and own rows hold_delay and hold_slope at all 13 corners after extraction: SFDR 65.4 dB worst, hold slope 5.58 ps/V worst, on commit 0193a0a ("bsw_fast results"). tests/test_sampling_instant.py compares the step-bench slope with the sine fit at tt.
   * - R3.2
     - Hold entry does not run in the stated order: the C1 kick leaves Mt on, the pull-downs of yg and ygi take g towards vss before hb rises, and b is dragged below vin while Ms conducts.
     - high
     - Fixed by the new order of the plan: hd pulls g, gi and b down at once, Mt's gate is lifted by Mtu from the Mt gate clock one gate earlier and then held at t by Mtp, and the current through Mi before Ms is off is judged by its effect on the held samples. C1, Mgb, Mgib and the delay line are gone.
     - tests/test_hold_entry.py (cases H1 and H2 below). Own rows hold_delay, hold_slope and t_junction, and the dynamic and step benches.
   * - R3.3
     - At the start of track the fast-charge paths fight the hold clamps, which release only after trk, k and hb switch, and about 0.1 ns of the boost budget is lost.
     - medium
     - Fixed: hd releases Md, Mdi and Mb and starts M7 and M11 in the same edge, and mtk connects Mt one gate later, after the pre-charge has begun. The boost time is met on the schematic (0.547 ns worst) and missed after extraction, from the wiring of the phase nets and of b.
     - Step bench boost time at all 13 corners. Pending: bsw_fast:spec:boost_time, bsw_fast:spec:boost_time_mismatch

Review of the second hold-entry plan
------------------------------------

After three input-referenced hold entries failed after extraction, the plan changed to a hold entry set by one edge, with g pulled to vss through a strong stack, and one reviewer ran short cases on the textbook switch with the first layout's wiring ("Design review of the architecture", section "Review of the second hold-entry plan"). Its three cases are carried here with what the block now does. The DC cases of tests/test_hold_entry.py print mtg, t, g and b at +50 ps, +100 ps, +150 ps, +200 ps and +300 ps after the falling clk, the moment at which the gates of Md and Mb (both on hd) cross 50 %, and the moment at which g minus vin falls through 0.5 V, for inputs of 0.4 V and 1.4 V.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test, run or pending row
   * - H1
     - Mt turned off only by g's own fall stays on after g has fallen, because its gate sits at b: at ff, 1.98 V, 125 C with vin 0.4 V, t fell 0.330 V below vdd and b was dragged 113 mV below vss.
     - high
     - Fixed: Mtu, a pfet clocked by mtk, lifts Mt's gate towards vdd from the hold edge, and Mtp (gate g) holds it at t once g is low. mtk falls one gate before hd rises.
     - tests/test_hold_entry.py, test_mt_gate_is_lifted_and_t_stays_near_vdd at ff_1v98_125 and tt: vdd minus t at most 0.196 V, b at least -0.043 V, mtg within 0.1 V of vdd 300 ps after the edge. Own row t_junction after extraction, 0.195 V worst (commit 0193a0a).
   * - H2
     - No timing of Mb meets both bounds of the old plan: on the hold edge b falls below vin while Ms conducts, and one buffer later t minus g on Mc reached 2.034 V to 2.134 V.
     - high
     - Fixed as the plan asks: Mb, Md and Mdi share the drive hd, the ordering bound is dropped, and the current through Mi before Ms is off is judged by its effect on the held samples.
     - tests/test_hold_entry.py, test_md_and_mb_share_one_gate_net and test_instant_follows_the_drive_and_t_minus_g_stays_within_the_limit at tt and the six 1.98 V corners: hd crosses 50 % 107 ps to 135 ps after the edge, Ms is off 18 ps to 34 ps later, and t minus g is at most 1.938 V (1.754 V at tt). Dynamic and step benches.
   * - H3
     - The 16 um stack's SFDR does not survive the layout's wiring: 58.3 dB at ss, 1.62 V, 125 C with the first layout's four wiring capacitances, while the slope stayed small, because the wiring of g and t to ground adds to the vin term of Vb.
     - high
     - Fixed by sizing against the HD2 budget of the block guide on a schematic with the wiring of the latest extraction: Cb 25 um, Ms 28 um, stack 24 um, and a wiring budget of 12 fF for g and 20 fF for t, printed by `make layout`.
     - `signoff sim signoff/bsw_fast_wired.toml step dynamic stress --schematic --samples 0` on commit 0193a0a: SFDR 68.9 dB worst (ss_1v62_125). After extraction 65.4 dB worst (ff_1v98_125) and 66.1 dB at ss_1v62_125 (signoff run on commit 0193a0a). tests/fixtures/hold_entry holds the sizing steps.

Review of the stack hold entry
------------------------------

One reviewer who had no part in the stack hold entry got only the specification, the block guide and the schematic of commit 0193a0a, and ran 81 ngspice cases on that schematic at all 13 corners and over 20 mismatch samples at tt. Every case it showed is listed here. The runs are the reviewer's decks (step, dynamic, wake-up, ramp, pedestal, kickback, wiring_budget, mismatch, stopped_clock, powerup and leakage), named as the reviewer named them, and were not committed. The block was not changed after the review, so each fix below is a listed miss or a pending row unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test, run or pending row
   * - S1
     - The rail-tied stress rows fail at all six 1.98 V corners (2.1602 V and 2.1566 V at ss_1v98_m40, latch NAND Mqbn2). Every rail-to-rail node overshoots its rail at the clock edges (clkb 2.139 V, hd 2.084 V, trkb 2.068 V), so 38 of 42 devices read over 1.98 V there. At tt and 1.62 V the worst is 1.962 V.
     - high
     - Not fixed. This is the rail overshoot of DR3, which the plan keeps binding; its third attempt belongs to the wake-up and set-up work. The limit is not changed.
     - Stress bench. Pending: bsw_fast:spec:stress_vgs, bsw_fast:spec:stress_vgd
   * - S2
     - Boosted devices pass 1.98 V at the six 1.98 V corners: at the start of track the falling hd couples through Md into yg and Mp passes the dip to g (46 mV to 92 mV below vss, t minus g 2.017 V), mtk undershoots to -0.106 V (Mtu at 2.087 V), and Ms reaches 2.091 V at ss_1v98_125 in a rising full-scale step.
     - high
     - Not fixed. A slower fall of hd (its nfet 8 um instead of 16 um) cut the dip of g at ff_1v98_m40 from -71 mV to -47 mV and at ss_1v62_m40 from -93 mV to -81 mV, and left the input kick of S3 as it was; it was not adopted, because Ms's stress of 2.091 V in the rising step keeps the rows over 1.98 V, and a slower hd is not expected to change it (not run). At 1.62 V and 1.8 V the boosted devices stay under 1.79 V and 1.89 V.
     - Stress bench at the six 1.98 V corners. Pending: bsw_fast:spec:stress_boosted_vgs, bsw_fast:spec:stress_boosted_vgd
   * - S3
     - At hold entry Mi and Mb are still on while g falls, so b falls by 23 % to 78 % of its level before Ms is off, and the charge drawn through Mi (31 fC to 43 fC) and Ms (7 fC to 13 fC) pulls the vin pin down by 57 mV to 173 mV behind 25 ohm in the last 30 ps in which Ms conducts (324 mV behind 50 ohm). The pedestal is -17.6 mV to -40.5 mV, and its cubic part explains HD3 at the 1.98 V corners.
     - medium
     - Not fixed. The plan accepts current through Mi before Ms is off and judges it by its effect on the held samples (H2), and no row fails: SFDR is 65.4 dB worst after extraction. A gi stack of 8 um and 12 um (Mpi, Mdi) turns Mi off sooner and cut the kick at ff_1v98_m40 and 1.4 V from 171 mV to 148 mV and 144 mV; it was not adopted for so small a gain. A driver of higher impedance than 25 ohm sees more distortion from it.
     - ngspice runs of the deck of tests/test_hold_entry.py on the schematic and on the two variants (not committed). Pending: ottswitchsizer:probe:hold_entry_input_kick
   * - S4
     - The HD2 budget is set at ss_1v62_125 only. At ff_1v62_m40 SFDR is 70.33 dB, under the 72 dB stretch row, and its quadrature part is about 3.5 ps/V, twice the budget's figure. The budget has no line for HD3, which is the largest spur at the 1.98 V corners.
     - low
     - Not fixed. The plan sizes the budget at ss_1v62_125, and the binding row holds at every corner. The block guide now names both caveats, and the track-distortion equation of the next step takes every corner.
     - Dynamic bench; the stretch row is printed by signoff as a note. Pending: ottswitchsizer:equations:track_distortion
   * - S5
     - Leakage in power-down is 99 nA to 6177 nA at the 125 C corners (ff_1v98_125 worst), against the 10 nA stretch row, through off pfets with vdd across them (Mtrkp, the path from t through Mt, Mp and Md, M7, M11).
     - low
     - Not fixed. The project has no power-down bench yet, so the stretch row is not measured in sign-off.
     - Pending: ottswitchsizer:bench:powerdown, with these figures
   * - S6
     - The hold_slope row reads the instant from DC inputs. Ramps at the sine's peak slope move the instant by -2.17 ps/V at tt and -4.72 ps/V at ss_1v62_125, and -6.99 ps/V at ss_1v62_125 with the budgeted wiring of g and t, where the step bench gives -1.69 ps/V and -2.11 ps/V.
     - low
     - Not fixed. The row is defined on DC inputs, and the dynamic bench judges the effect at 49 MHz. The block guide states which input the HD2 budget assumes.
     - Pending: ottswitchsizer:probe:slope_dependent_instant, with these figures
   * - S7
     - The boost time at ss_1v62_m40 with 1.4 V is 0.547 ns on the schematic and 0.572 ns with the budgeted wiring of g and t, so little margin is left for the wiring of gi, b and mtg.
     - low
     - Known and open: after extraction the boost time is 1.010 ns there.
     - Step bench. Pending: bsw_fast:spec:boost_time
   * - S8
     - With vdd ramped from 0 V in 20 ns and the clock running, t trails vdd by 0.63 V to 1.02 V, which forward-biases the p+ to n-well junctions of Mc and Mtu. The specification defines no supply ramp.
     - low
     - Not fixed. No row covers a supply ramp.
     - Pending: ottswitchsizer:probe:powerup_junction
   * - S9
     - Four statements of the block guide did not hold at 13 corners: the timing of hd and of the instant, t minus g, vdd minus t, and mtg equal to b in track, and the guide said that the stack alone sets the instant while b is already falling (S3).
     - low
     - Fixed in the block guide, with figures from the hold-entry deck at all 13 corners on commit 0193a0a.
     - "bsw_fast, the fast-charge bootstrapped switch", Operation

The reviewer also ran and found sound: SFDR 70.33 dB worst, settling 0.0014 % worst (0.0012 % over 20 samples), boost time 0.547 ns worst (0.365 ns over 20 samples), the six wake-up cases at every corner (0.068 mV worst, 0.089 mV over 20 samples, against 1 mV), supply current 105.4 uA, feedthrough -103.7 dB, hold delay 0.228 ns and slope -2.55 ps/V worst (-1.61 ps/V to -1.77 ps/V over 20 samples), vdd minus t 0.205 V, g 0.2 mV after disable, the start of track at ss_1v62_m40 with 1.4 V, the refresh of Cb within each hold phase (within 4.2 mV of vdd), a clock stopped low or high for 2 us (g minus vin droops from 1.811 V to 1.431 V at ff_1v98_125 with clk high, and the switch recovers), enable in every phase, and the spread under mismatch. It did not run the 60-sample datasheet run, mismatch away from tt, SFDR under mismatch, the extracted layout or the project's wiring variant, disable in hold, glitches on en, slow clock edges, other input frequencies, inputs outside the range, supply noise, or power-up with en low.

Review of the first attempted hold entry
----------------------------------------

One reviewer who had no part in the attempt got only the specification and the attempt's block guide, and ran about 50 ngspice cases on its schematic. Every case it showed is listed here. Because the attempt was not adopted, none of them is a fault of the block as built. Each stands as a requirement on the next attempt, and "Hold entry of bsw_fast" says what that attempt needs. The runs are the reviewer's decks on the uncommitted attempt, named as the reviewer named them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run that shows it
   * - F1
     - Mt and every device gated by mtg pass 1.98 V at all 13 corners, 2.40 V at tt. mtg carries C1 and lags t by up to 0.9 V after hb pulls b down, and lags b by 0.46 V to 0.64 V at the start of track.
     - high
     - Attempt not adopted. The next drive of Mt's gate must follow b and t without a large capacitor on mtg.
     - step_tt_1p8_27, step_ss_1p98_m40 and the other eleven corners
   * - F2
     - While mtg sits above t, the p+ drains of Mtl and Mtp on mtg are forward-biased by 0.81 V to 0.91 V for 1 ns to 2 ns after each hold entry, and C1's charge lifts t above vdd.
     - high
     - Attempt not adopted, same cause as F1.
     - step runs at all corners, en_ss162m40_rise_m03
   * - F3
     - At the start of track at the 1.98 V corners, g, b, mr, mtgb and dl3 swing 0.18 V to 0.32 V below vss and k, trk and dl1 overshoot, which puts 57 to 58 devices over 1.98 V. At tt, Mrv reaches 2.08 V.
     - high
     - Attempt not adopted. The next attempt must hold b at vss while any kick at the start of track is applied.
     - step_tt_1p98_m40, step_ss_1p98_125, step_ff_1p98_m40 and the other 1.98 V corners
   * - F4
     - The kick lifts g by about 0.24 V while Ms is still on, so Ms sees 2.00 V to 2.05 V at hold entry at the 1.98 V corners (tt and ss).
     - high
     - Attempt not adopted. The kick must not pass through Mt into g while Ms is on.
     - step_ss_1p98_m40, step_ss_1p98_125, step_tt_1p98_m40, step_tt_1p98_125
   * - F5
     - vdd minus v(t) reaches 0.306 V to 0.332 V at 7 of 13 corners about 0.1 ns after clk rises, over the own limit of 0.3 V, and 0.335 V with an input of 1.5 V at ss, 1.62 V, 125 C.
     - medium
     - Attempt not adopted. The block with the stack hold entry meets the row on the schematic and after extraction (0.195 V worst, commit 0193a0a).
     - step runs, range_ss_1p62_125
   * - F6
     - At hold entry b rises 130 mV to 255 mV above vin while Ms conducts, and the vin pin kicks up by 21 mV to 40 mV. The shift was the same at 0.4 V and 1.4 V.
     - medium
     - Attempt not adopted. The kick that causes it is the one of F4.
     - step runs at all corners
   * - F7
     - At 1.4 V, b, g and t fall 0.43 V to 0.58 V before hb rises, against the attempt's guide. It happened after Ms was off in every run, and the reviewer inferred Mc discharging t into vdd from the node voltages.
     - low
     - Attempt not adopted. Its guide overstated the order.
     - step_tt_1p8_27
   * - F8
     - With clk stopped high at ff, 1.98 V, 125 C and an input of 1.4 V, g minus vin droops from 1.67 V to 1.29 V in 1 us. There is no row for a stopped clock.
     - low
     - Not fixed. The leakage path (inferred, Mc at zero VGS from t into vdd) is the same in the block as built, which was not run in this case.
     - stop_ff_1p98_125

The reviewer also ran and found sound: hold delay 54 ps to 98 ps and slope 1.1 ps/V to 3.3 ps/V at all 13 corners, hb rising at least 0.18 ns after Ms was off, the latch state at the end of every phase, boost time 0.541 ns worst, supply current 47 uA to 54 uA, enable at 14 phases of clk and a power-up ramp at ss, 1.62 V, -40 C, inputs of 0.3 V and 1.5 V, and a 1 ns track phase. It did not run mismatch, the wake-up bench, enable and power-up at the other corners, feedthrough, leakage, SFDR at the 1.98 V corners or the dependence of the instant on the input slope, and it did not probe device currents.

Review of the second attempted hold entry
-----------------------------------------

A second reviewer, who had no part in the second attempt, got the specification, the attempt's block guide and its schematic (the netlist of commit c648487), and ran ngspice cases on that schematic only. Every case it showed is listed here. The attempt was not adopted, so these are not faults of the block as built, and each stands as a requirement on the next attempt. The runs are the reviewer's decks, named as the reviewer named them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run that shows it
   * - K1
     - SFDR at 49 MHz is under 60 dB at 9 of 13 corners on the schematic (49.35 dB at ss, 1.62 V, 125 C, 59.34 dB at tt), with HD2 the largest spur, although the DC slope is under 6.5 ps/V. The distortion is dynamic: 76.6 dB to 77.2 dB at 3 MHz. The hold delay follows the input's slope (161 ps at -0.153 V/ns and 212 ps at +0.154 V/ns at ss_1v62_125), because C1 is charged through Mtc as b follows the input, so mtg minus b is -55 mV on a rising input and +53 mV on a falling one just before the kick. Mtc and Mkl of 6 um cut the offset to about 15 mV but fought the kick (hold delay about 1.3 ns) and did not raise SFDR.
     - high
     - Attempt not adopted. The next drive of Mt's gate must follow b with a low resistance in track and must not be a node that charges C1 as the input moves ("Hold entry of bsw_fast", What the next attempt needs). The step bench holds the input at DC and cannot see this term (pending ottswitchsizer:probe:slope_dependent_instant).
     - sine_ss_1v62_125, sine_tt and the other eleven corners, acc_ss_1v62_125, lf_tt, ramp_tt, tc6_ss_1v62_125
   * - K2
     - Mt reaches 2.030 V to 2.033 V at tt about 0.26 ns after the rising clk with an input of 1.4 V, and 2.057 V at 1.5 V. The hard pull-down holds k, and with it mtg, until hbd falls 201 ps after clk, when b is already half-way up, and Mtc alone then lifts mtg.
     - high
     - Attempt not adopted. The pull-down of k must end before b rises, or mtg must be clamped near b.
     - entry_tt, oor_tt
   * - K3
     - At tt the last delay stage reaches 2.039 V, because hb falling couples into dl3 through Mhbp3 and Mhbn3, and the keepers of k reach 2.009 V to 2.017 V, because the rising clk couples into k through Mkp1.
     - medium
     - Attempt not adopted. The reviewer suggested a stronger last stage and the dl2 device next to k. The dl2 device next to k was an earlier step of the attempt and slowed the kick ("Hold entry of bsw_fast"), and a stronger last stage was not run.
     - entry_tt, sine_tt
   * - K4
     - In the first cycle after power-up with Cs discharged, Ms reaches 2.048 V between gate and drain at tt with an input of 1.4 V.
     - low
     - Not run on the block as built. A power-up case, not normal operation.
     - wake_tt
   * - K5
     - A ramp deck with nine instances of the cell at ss, 1.62 V, 125 C stops with "timestep too small" at the falling clk (node dl2), also with three instances, gear integration, rshunt and the clk moved by 3.7 ps.
     - low
     - Not fixed. No figure of that deck is used.
     - ramp_ss_1v62_125

The reviewer also ran and found sound: hold delay 103 ps to 234 ps and slope -0.94 ps/V to -5.85 ps/V at all 13 corners, boost time 158 ps to 452 ps, stress at the 1.62 V corners (1.876 V worst, 1.907 V in the enable runs), a kick of at least 1.40 V above b, Mi off before Mb turns on (gi minus b at most 0.033 V when hb rises), Vb equal at 0.4 V and 1.4 V, settling of 0.0013 % at tt and 0.016 % at ss_1v62_m40, enable and stopped-clock sequences at tt and ss_1v62_m40, inputs of 0.3 V and 1.5 V, and C1 20 % small (-6.54 ps/V at ff_1v98_125). It did not run extraction, mismatch, feedthrough, leakage, the enable and stopped-clock sequences at the other corners, or stress at the 1.98 V corners.
