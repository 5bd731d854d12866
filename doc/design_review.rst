Design review of bsw_fast
=========================

This table carries the findings of the plan's review ("Design review of the architecture") and of its second review into the project. Each row names the failing case, how severe it is, what the project did about it, and the test, run or pending row that covers it. Figures come from the run of `signoff run signoff/bsw_fast.toml` on commit 2bfe417, on the extracted layout, and those marked "schematic" from `signoff sim signoff/bsw_fast.toml step stress --schematic --samples 0` on the same commit (see "bsw_fast results"). Rows still open in signoff/pending are named by their key.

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
     - Not built in this step. The track-distortion equation and the dynamic bench come with the equations and the benches of later steps.
     - pending: bsw_fast:spec:sfdr, ottswitchsizer:equations:track_distortion
   * - DR2
     - Boost time had no equation, so the objective would shrink Mt, Mi and the drivers until the boost takes 1.6 ns.
     - high
     - The first sizing is by hand with the boost time in view (Mt 12 um). The equation waits for the equations step.
     - Step bench at all 13 corners: 0.497 ns worst on the schematic, 1.068 ns at ss_1v62_m40 after extraction. Pending: bsw_fast:spec:boost_time, ottswitchsizer:equations:boost_time
   * - DR3
     - At 1.98 V every rail-tied device sits at exactly the stress limit, so any overshoot fails the stress rows.
     - high
     - The 1.90 V margin applies only to boosted terms. The block's own overshoot at ff, 1.98 V, -40 C was measured, and two attempts (a delay line of short, capacitor-loaded stages, then keepers on the released drivers) cut the worst rail-tied figure from 2.511 V to 2.142 V ("Rail overshoot of bsw_fast"). The rows stay binding.
     - Stress bench at all 13 corners. Pending: bsw_fast:spec:stress_vgs, bsw_fast:spec:stress_vgd with the best figure
   * - DR4
     - Vb by Cb vdd / (Cb + Cg) leaves out the charge that the fast path puts on g, so Vb at ff, 1.98 V is higher than predicted.
     - high
     - The hand sizing uses the charge-conservation formula with Cpre and Cgnd and compares it with the schematic ("First sizing of bsw_fast"). Vshift is taken as zero, inside the recomputed bound.
     - Stress bench. Pending: ottswitchsizer:equations:charge_sharing
   * - DR5
     - With Mt's gate at vin minus Vshift, the switch never turns on at ss, 1.62 V, -40 C with vin 1.4 V.
     - high
     - Mt's gate is pulled to b in track (Mtc, Mtv, Mtn), so it starts low.
     - Step bench at ss_1v62_m40: the switch turns on with vin 1.4 V and settles to 0.0027 %, but boost_t90_hi_ns is 1.068 ns after extraction (listed under bsw_fast:spec:boost_time)
   * - DR6
     - A wrong hold-entry order overstresses Mc, drains Cb through Mt, and can forward-bias the junction of the n-well on t.
     - high
     - Hold entry is sequenced by the block: C1 kicks Mt off, Mgb and Mgib take g and gi to b, then Mb grounds b with g following ("bsw_fast, the fast-charge bootstrapped switch", Operation). The stress bench prints vdd minus t, and the own row t_junction judges it.
     - Stress bench at all 13 corners. Met on the schematic (0.254 V worst). Pending: bsw_fast:spec:t_junction (0.4745 V at ff_1v98_125 after extraction)
   * - DR7
     - A device table from one corner fails the Ron case or the settling sizing at another corner.
     - medium
     - Not built in this step. The hand sizing takes Ron W at ss, 1.62 V, 125 C.
     - pending: ottswitchsizer:equations:ron_settling
   * - DR8
     - The CI budget overran 60 minutes.
     - medium
     - The budget was measured on one extracted run of each bench and one 1.1 us sine transient ("CI budget of bsw_fast"). Today's sign-off takes 58 processor-minutes, about 30 minutes on 2 cores, but an extracted dynamic run takes 17 minutes, so the dynamic bench must be made cheaper per run before it joins CI.
     - CI wall time, printed by .ci/run. Pending: ottswitchsizer:bench:dynamic
   * - DR9
     - Ms width halved cannot fail settling for any Ms that meets SFDR.
     - medium
     - No fix: the fault stays as a listed miss, and the design is not resized to catch it.
     - pending: ottswitchsizer:fault:ms_width_halved
   * - DR10
     - The charge-sharing fault had a detection window of about 10 mV.
     - medium
     - Not built in this step.
     - pending: ottswitchsizer:fault:charge_sharing_parasitics
   * - DR11
     - A switch that never turns on reads 0 mV in the wake-up figure.
     - medium
     - Not built in this step. The rule stands in the plan's measurement table for the wake-up bench.
     - pending: bsw_fast:spec:wakeup, bsw_fast:spec:wakeup_mismatch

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
     - Own row t_junction at all 13 corners: t no longer falls at hold entry, and the schematic meets the row (0.254 V), but after extraction t dips by up to 0.4745 V at the start of track (ff_1v98_125), so the row is open. Pending: bsw_fast:spec:t_junction
   * - R2.2
     - While vout lags vin after a full-scale step, Ms sees Vb plus the part of the step across it, above the Vb of the stress table, and a logic overshoot miss can hide it.
     - high
     - The stress bench takes steps from the opposite sample at every corner, prints every device's figure (stress_xms_v and so on), and judges boosted devices in rows of their own, apart from rail-tied logic. The optimiser constraint waits for the optimiser.
     - Own rows stress_boosted_vgs and stress_boosted_vgd. After extraction Ms reaches 1.856 V at most, but the boosted rows are open at the six 1.98 V corners (2.025 V, XM10 at ss_1v98_m40). Pending: bsw_fast:spec:stress_boosted_vgs, bsw_fast:spec:stress_boosted_vgd, ottswitchsizer:optimiser
   * - R2.3
     - With clk stopped high, en low does not end the track phase, because the clock-gate latch holds the 1 while clk is high, and its state after power-up with clk high is undefined.
     - high
     - Fixed: the latch's output NAND takes en directly, so en low clears it at once, and it sets again only in a clk-low phase.
     - Own row powerdown_clk_high (stress bench ends with en falling in track and clk held high): met at all 13 corners, worst 0.8 mV at ff_1v98_125 after extraction. tests/test_netlist.py runs the same case at tt on the schematic.
