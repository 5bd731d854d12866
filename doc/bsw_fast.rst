bsw_fast, the fast-charge bootstrapped switch
=============================================

bsw_fast samples a 0.4 V to 1.4 V input onto its own 2 pF capacitor at 100 MS/s. Its gate is bootstrapped to the input plus about vdd, and two fast-charge paths lift g and gi to about vdd minus Vt before the boost capacitor connects, following "Design of a 625 MS/s, 12-bit two-channel time-interleaved ADC", Section 2. Ms is turned off by one clock edge that pulls g to vss through a cascoded stack, so the sampling instant does not move with the input. The schematic is cells/bsw_fast.spice, written by `make netlist` from the sizes in designs/bsw_fast.json and the topology in ottswitchsizer/cell.py.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vin
     - input
     - analog input, 0.4 V to 1.4 V
   * - vout
     - output
     - top plate of the 2 pF sampling capacitor
   * - clk
     - input
     - sampling clock, track while high
   * - en
     - input
     - enable, power-down while low
   * - vdd
     - supply
     - 1.8 V, also the deep n-well bias
   * - vss
     - ground
     - substrate

Inner nets
----------

You can probe these from a testbench as v(xdut.NAME).

.. list-table::
   :header-rows: 1

   * - net
     - meaning
   * - g, gi
     - gates of Ms and Mi, vin plus Vb in track
   * - t, b
     - top and bottom plate of Cb
   * - mtg
     - gate of Mt and M9: b in track, vdd and then t in hold
   * - trkb, trk, hd
     - the clock gate's phase and its buffers: trkb and hd are high in hold, trk in track
   * - mtk
     - clock of the Mt gate, high in track: falls one gate before hd rises and rises one gate after hd falls
   * - yg, ygi
     - the nodes between the cascodes Mp and Mpi and their drivers: vdd in track, vss in hold

Operation
---------

In track, Mi connects b to vin, Mt passes t to g and M9 lifts gi with g, so Ms and Mi see Vb between gate and source whatever the input. Mt's gate is held at b through Mtv and Mtn, so the shift of the reference's level shifter is zero. At 1.62 V with the input at 1.4 V, Mtv (gate vdd) cannot pass b in full, and mtg sits 0.08 V to 0.10 V below b, which leaves Mt fully on.

Hold entry is set by one edge. When clk falls, trkb rises, and one gate later trk and mtk fall. One gate after that hd rises, and it drives three devices at once: Md pulls g towards vss through the cascode Mp (gate on vdd), Mdi pulls gi through Mpi, and Mb pulls b to vss. The stack is in saturation while g falls, so g falls from vin plus Vb to vin plus Vt in a time that hardly depends on the input, and Ms turns off at that moment. On the schematic, with DC inputs, hd crosses 50 % 107 ps to 189 ps after the falling clk (189 ps at ss_1v62_m40) and g minus vin falls through 0.5 V 18 ps to 44 ps later, at both ends of the input range and at all 13 corners (the deck of tests/test_hold_entry.py on the schematic of commit 0193a0a). After extraction the sampling instant comes later, so don't place the next stage's phase by these figures: "bsw_fast results" gives the hold delay at each corner on the schematic and after extraction. No kick capacitor, no latch supplied from t and b, and no delay line takes part. Note that Mi and Mb are still on while g falls, so b falls by a quarter to three quarters of its level before Ms is off, and the charge that this draws through Mi and Ms pulls the vin pin down by 57 mV to 173 mV behind the 25 ohm source (design review S3). The plan accepts this and judges it by its effect on the held samples.

The fall of mtk lets go of Mtn and turns on Mtu, which lifts mtg towards vdd. Once g is low, Mtp (gate g) holds mtg at t. Mt stays on while t is above vdd plus abs(Vtp), so at high inputs the stack draws some charge from t as well. b falls with g, because Mb is on the same drive as Md, so t falls with b and t minus g stays within 1.94 V during hold entry at the 1.98 V corners (in hold it is vdd). Mc (gate g) then recharges Cb from vdd for the rest of the hold phase.

At the start of track the order is reversed. When clk rises, trkb falls, trk rises and hd falls: Md, Mdi and Mb let go, and M7 and M11 lift yg and ygi to vdd, so that g and gi are pre-charged through Mp and Mpi to about vdd minus Vt. One gate later mtk rises: Mtu lets go and Mtn pulls mtg to b, which is still near vss, so Mt connects t to the pre-charged g at once. t dips by less than when Mt meets an uncharged g, and vdd minus t stays within 0.21 V on the schematic. When hd falls, it couples through Md into yg before M7 lifts it, and Mp passes the dip to g, which goes 46 mV to 93 mV below vss at the start of track (design review S2).

Clock gate
----------

The clock gate is a latch that is transparent while clk is low and is cleared at once while en is low (its output NAND takes en directly). trkb is the NAND of clk and the latch, so a track phase can only begin at a rising clk edge after en has been seen high in a clk-low phase, and it ends at once when en falls, even with clk stopped high. In power-down the block sits in hold, and Cb stays charged through Mc, so the first track phase after enable is fully boosted.

Devices
-------

Names in brackets are those of Fig. 4 of the reference. Sizes are in designs/bsw_fast.json.

.. list-table::
   :header-rows: 1

   * - device
     - kind, size
     - role and reason for the size
   * - Ms [M1]
     - nfet_01v8 in deep n-well, body b, 28 um
     - sampling device; at 28 um the on-resistance is low enough that the Vb term of HD2 (below) fits the budget, and a rising full-scale step keeps Ms below 1.98 V at tt (1.917 V with 24 um against 1.988 V with 20 um, both with Cb of 22 um, steps v7bnw and v6cnw of tests/fixtures/hold_entry)
   * - Cs
     - cap_mim_m3_1, 31.5 um square
     - sampling capacitor, 2 pF
   * - Cb [Cboost]
     - cap_mim_m3_1, 25 um square
     - boost capacitor, 1.27 pF; large against Cg, so that the vin terms of Vb stay small
   * - Mi [M2]
     - nfet_01v8, body b, 12 um
     - connects b to vin in track; sets how fast b follows the input at the start of track
   * - Mt [M5], M9
     - pfet_01v8 in the n-well on t, 12 um and 4 um
     - pass t to g and g to gi in track
   * - Mc
     - pfet_01v8 in the n-well on t, gate g, 4 um
     - recharges Cb in hold
   * - Mp, Md [M8, M7]
     - nfet_01v8, 24 um each
     - the stack that sets the sampling instant, cascode Mp with its gate on vdd; the plan found that a much wider stack loses SFDR to its drain capacitance on g
   * - M7 [M7]
     - pfet_01v8, 8 um
     - lifts yg in track, so that Mp pre-charges g (fast charge)
   * - Mpi, Mdi, M11 [M10, M12, M11]
     - nfet_01v8, pfet_01v8, 4 um, 4 um, 3 um
     - the same for gi
   * - Mb
     - nfet_01v8, 4 um
     - grounds b from the same drive as Md; a stronger Mb raised the slope of the instant (step v4b), most likely because b then pulls g down through Cb and Mt at high inputs
   * - Mtv, Mtn [M13]
     - nfet_01v8, body b, 8 um each
     - pull mtg to b in track, Mtv (gate vdd) shields Mtn from mtg in hold
   * - Mtu
     - pfet_01v8 in the n-well on t, gate mtk, 4 um
     - lifts mtg to vdd at hold entry
   * - Mtp
     - pfet_01v8 in the n-well on t, gate g, 1 um
     - holds mtg at t once g is low
   * - hd driver
     - 32 um pfet, 16 um nfet, after a NAND of 6 um and an inverter of 12 um and 6 um
     - drives Md, Mdi, Mb, M7, M11 and the NOR (about 55 um of gate)
   * - mtk NOR
     - 8 um pfets, 4 um nfets
     - drives Mtu and Mtn
   * - latch
     - 0.84 um pfets, 0.42 um nfets
     - the clock gate

HD2 budget
----------

The sampling switch's second harmonic has two terms that add in phase, both equivalent to a sampling instant that moves by k per volt of input:

.. math::

   \frac{HD_2}{\text{fundamental}} \approx \frac{A\,\omega}{2}\left(k + \frac{C_s\,R_{on}}{V_{ov}}\,\alpha\right),
   \qquad \alpha = \frac{C_{gnd} + C_{pre}}{C_b + C_g}

k is the slope of the instant itself (the step bench's hold_slope). The second term comes from Vb: α is the fall of Vb per volt of input, from the charge-conservation equation of the plan ("ottswitchsizer architecture", section Operation), Cgnd counts every capacitance from g or t to a fixed node (the junctions and gate overlaps of the devices on g and t, the n-well of t, and the wiring), and Cpre is the part of Cg that the fast charge has pre-charged. A change of Vb by α per volt changes Ron by Ron α / Vov per volt, and the time constant Cs Ron by Cs Ron α / Vov. For the plan's 66 dB margin on SFDR, with A = 0.5 V at 49 MHz, the sum must stay below 6.5 ps/V. HD2 also has a smaller part in quadrature, which the fit does not see, and the table takes it from the schematic run.

The budget is set at ss, 1.62 V, 125 C, where Ron is highest. The figures come from `signoff sim signoff/bsw_fast.toml step dynamic --schematic` and from the same runs on variants with lumped capacitors from g or t to vss (`make variant WIRING=tests/cases/budget_g10.json VARIANT=build/variant/budget_g10.spice`, then `signoff sim signoff/bsw_fast_wired.toml step dynamic --schematic --corner ss_1v62_125 -D variant=build/variant/budget_g10.spice`, and the same for 20 fF and for t), on commit 0193a0a.

.. list-table:: HD2 budget at ss_1v62_125
   :header-rows: 1

   * - term
     - where it comes from
     - ps/V
   * - instant slope k
     - hold slope of the step bench on the schematic
     - 2.14
   * - Vb term of the devices, with Cpre
     - fitted slope of the dynamic bench on the schematic (2.70 ps/V) less k
     - 0.56
   * - quadrature part
     - SFDR on the schematic (72.2 dB) against the fitted slope, as an equivalent slope
     - 1.7
   * - wiring of g to ground, 12 fF
     - 0.079 ps/V per fF, from the variants with 10 fF and 20 fF on g
     - 0.95
   * - wiring of t to ground, 20 fF
     - 0.056 ps/V per fF, from the variants with 10 fF and 20 fF on t
     - 1.12
   * - all in-phase terms within the budget
     - 2.14 + 0.56 + 0.95 + 1.12, with the quadrature part added as a root sum of squares
     - 5.1
   * - limit for 66 dBc
     - k A omega / 2
     - 6.5

The budget assumes the input of the dynamic bench, a 49 MHz sine whose consecutive samples lie near opposite ends of the range. A ramp at the sine's peak slope moves the instant by up to -4.72 ps/V at ss_1v62_125 on the schematic, more than the fit of the sine samples gives (design review S6), and at ff_1v62_m40 the quadrature part is about 3.5 ps/V, twice the figure at ss_1v62_125 (S4). The 1.5 ps/V that remain are for the wiring of the other nets and for the wiring resistance, which the extracted layout shows (its fitted slope at ss_1v62_125 is listed in "bsw_fast results"). One fF on the island moves α by 1 / (Cb + Cg), about 0.71e-3, so the measured 0.079 ps/V per fF on g corresponds to Cs Ron / Vov of about 111 ps/V, or Ron of about 52 ohm at Vov of 0.93 V. Cb, Ms and the stack were sized against this budget, in the steps listed in tests/fixtures/hold_entry/steps.csv:

- Cb from 18.5 um to 25 um, which cut the fall of Vb between the ends of the input range at ss_1v62_125 from 67 mV (step v2) to 49 mV (step v9c), both with wiring;
- Mp and Md from 16 um to 24 um, which lowered the step slope at ss_1v62_125 from 5.7 ps/V to 3.7 ps/V, while Mb went from 8 um to 4 um, which lowered it further;
- Ms from 20 um to 28 um, which lowered Ron and with it the Vb term.

Wiring budget
-------------

The budget sets the ground capacitance of each net that the boost or the sampling instant depends on. designs/bsw_fast.json holds it as wiring_budget_ff, and `make layout` extracts the capacitance of the layout it has drawn and prints each budgeted net beside its budget. g and t are budgeted for HD2 (the section above). t's figure includes the n-well of Mt, M9, Mc, Mtu and Mtp, which sits on t. The other six share out the boost time's margin at ss_1v62_m40: the schematic reaches 0.540 ns against the row's 0.6 ns, and the budget gives about 40 ps of the 60 ps to capacitance and leaves the rest to wiring resistance. Each figure is the capacitance that costs that share at the net's sensitivity (section "Boost time after extraction").

.. list-table::
   :header-rows: 1

   * - net
     - budget
     - reason
     - extracted, layout of commit e529fba
   * - g
     - 12 fF
     - HD2 through the Vb term, 0.079 ps/V per fF
     - 8.86 fF
   * - t
     - 20 fF
     - HD2 through the Vb term, 0.056 ps/V per fF
     - 17.02 fF
   * - gi
     - 2 fF
     - 15 ps of boost at 7.3 ps per fF
     - 3.69 fF
   * - mtg
     - 2 fF
     - 7 ps at 3.6 ps per fF
     - 3.32 fF
   * - mtk
     - 2 fF
     - 9 ps at 4.5 ps per fF
     - 6.66 fF
   * - trkb
     - 3 fF
     - 3 ps at 1.1 ps per fF
     - 13.89 fF
   * - trk
     - 3 fF
     - 3 ps at 1.0 ps per fF
     - 14.93 fF
   * - hd
     - 10 fF
     - 2 ps at 0.2 ps per fF
     - 24.37 fF

The present floorplan keeps g and t within budget and puts the other six over it, for example::

    layout: ground capacitance of g: 8.86 fF (budget 12.00 fF)
    layout: ground capacitance of gi: 3.69 fF (budget 2.00 fF) over budget

The budgets of the clock path are far below what a buffer chain spread over the block can reach, which is another sign that the start of track needs margin on the schematic before the floorplan can meet it.

A net over its budget is marked "over budget" but does not stop the command, because the sign-off benches judge its effect. In the present floorplan g does not run far, so no plate tied to b is drawn under it. A floorplan that puts g over its budget should run g over such a plate, which turns its ground capacitance into capacitance to b.

Sizing with the wiring
----------------------

You size the block on a variant of the schematic that carries the wiring of the latest extraction as lumped capacitors. `make wiring` reads the layout's own extraction (build/layout/extract/bsw_fast.spice, written by `make layout`) and writes designs/bsw_fast.wiring.json, with every capacitor of g, gi, t, b and mtg. `make variant` adds them to the schematic as cells/bsw_fast_wired.spice, and

    signoff sim signoff/bsw_fast_wired.toml step dynamic stress --schematic --samples 0

runs the benches on it. The sizing steps of the hold entry, each with its parent, its change, the wiring it carried and its figures at four or all 13 corners, are in tests/fixtures/hold_entry/steps.csv and figures.csv. The steps before the first layout carried the wiring of the block before this hold entry (wiring_9d8680a.json there), and later steps the wiring of each new layout.

Boost time after extraction
---------------------------

After extraction the boost time at ss_1v62_m40 with the input at 1.4 V is about 1.0 ns, against 0.54 ns on the schematic. Every stage of the start of track slows down, and the wiring resistance costs about as much as the wiring capacitance. The table gives the 50 % points after the rising clock, from the track case deck (benches/equations/track.sp, with KLU) on the schematic, on signoff's extracted netlist of the layout of commit 9ffbaaf, and on copies of that netlist with its capacitors removed or with resistors set to 1 ohm. The copies and the script that ran them were not committed.

.. list-table::
   :header-rows: 1

   * - netlist
     - trkb falls
     - trk rises
     - hd falls
     - mtk rises
     - Mt on
     - boost t90
   * - schematic
     - 30 ps
     - 101 ps
     - 142 ps
     - 208 ps
     - 282 ps
     - 540 ps
   * - extracted
     - 57 ps
     - 178 ps
     - 243 ps
     - 370 ps
     - 495 ps
     - 1004 ps
   * - extracted, no capacitors
     - 44 ps
     - 141 ps
     - 192 ps
     - 281 ps
     - 383 ps
     - 732 ps
   * - extracted, all resistors 1 ohm
     - 41 ps
     - 135 ps
     - 189 ps
     - 288 ps
     - 387 ps
     - 794 ps
   * - extracted, rails at 1 ohm
     - 54 ps
     - 163 ps
     - 218 ps
     - 335 ps
     - 457 ps
     - 962 ps
   * - extracted, clock nets at 1 ohm
     - 44 ps
     - 152 ps
     - 215 ps
     - 324 ps
     - 440 ps
     - 946 ps
   * - extracted, g, t, b, gi, mtg, yg, ygi and mtn at 1 ohm
     - 57 ps
     - 178 ps
     - 243 ps
     - 370 ps
     - 483 ps
     - 906 ps

"Mt on" is the moment mtg falls 0.5 V below t. The rise after Mt connects doubles (258 ps to 509 ps), because b carries 131 fF of wiring: 58 fF to t, which only adds to Cb, 23 fF to vdd (the p-well of Ms over its deep n-well), 15 fF to vss and about 12 fF to nets of the clock gate. Each driven gate of the clock path sits 470 ohm to 910 ohm from its driver in the extracted resistor network (effective resistance from the driving drains to the gate terminal). The schematic itself leaves only 60 ps of the 0.6 ns, so the clock path and Mi must get faster as well as the wiring shorter.

The start-of-track model of "Equations of bsw_fast, part 1" gives the boost time's sensitivity to ground capacitance on each net, which is what a wiring budget for the boost must share out. The table adds 10 fF from one net to vss at ss_1v62_m40 with the input at 1.4 V, in the model and in the track case on the schematic (`timeline.simulate` with `wiring`, and copies of the schematic with one added capacitor, on commit 6c44d11; the script was not committed).

.. list-table::
   :header-rows: 1

   * - net with 10 fF more
     - model
     - ngspice
     - extracted capacitance of the net
   * - gi
     - +74.5 ps
     - +73.4 ps
     - 9.6 fF
   * - mtk
     - +38.2 ps
     - +45.3 ps
     - 11.3 fF
   * - mtg
     - +25.3 ps
     - +36.4 ps
     - 13.6 fF
   * - g
     - +27.4 ps
     - +22.7 ps
     - 22.3 fF, 8.9 fF of it to ground
   * - trkb
     - +10.6 ps
     - +10.8 ps
     - 13.9 fF
   * - trk
     - +10.3 ps
     -
     - 15.0 fF
   * - hd
     - +1.9 ps
     -
     - 24.6 fF
   * - t
     - -5.3 ps
     - -3.9 ps
     - 82.2 fF, 17.0 fF of it to ground
   * - b
     - -6.5 ps
     - -4.9 ps
     - 131.1 fF

gi, which lifts Mi's gate after Mt connects, costs about 7 ps per fF, and gi, mtk and mtg together account for about 170 ps of the extracted boost time. In the model, doubling M9, M11 and Mpi and taking the Mt gate clock and its pull-down from 8 um to 12 um gains about 30 ps on the schematic and 75 ps with the extracted capacitance, far short of the 400 ps needed. A layout trial with Mi at 16 um and M9 at 8 um gave 0.979 ns after extraction at ss_1v62_m40, against 1.010 ns, and a layout of 4197 um2. The boost path therefore needs a faster start of track on the schematic as well as shorter wiring on gi, mtk and mtg.

Two changes of the start of track were tried: Mi's gate on g without M9, M11, Mpi and Mdi, and then mtk as the inverse of trkb, so that Mt connects one gate before hd falls (hold entry is unchanged, because mtk still falls with trkb). On the schematic at ss_1v62_m40 with vin 1.4 V they took the boost from 540 ps to 457 ps and 377 ps (the track case on hand-edited copies of the schematic of commit 7531580, not committed). The separate pre-drive of gi slows the boost here, because gi follows g through M9 after Mt connects.

Both were then laid out and run after extraction, by `signoff sim signoff/bsw_fast.toml step stress --corner ss_1v62_m40,tt,ff_1v98_125,ss_1v98_m40 --samples 0` on copies of commit a732654 with the topology in ottswitchsizer/cell.py and the design record edited (the copies were not committed). The present block's figures come from the signoff run of the clean-clone CI of commit 9ffbaaf and the same command.

.. list-table::
   :header-rows: 1

   * - variant
     - layout
     - boost at ss_1v62_m40, 0.4 V / 1.4 V
     - t_junction, worst of the four corners
     - stress at tt, VGS / VGD
     - settling, worst
   * - present block
     - 3090 um2
     - 0.845 ns / 1.010 ns
     - 0.195 V (13 corners)
     - 2.0253 V / 1.9900 V
     - 0.044 % (13 corners)
   * - Mi's gate on g, without M9, M11, Mpi and Mdi
     - 3563 um2
     - 0.730 ns / 0.824 ns
     - 0.156 V
     - 2.0159 V / 1.958 V
     - 0.070 %
   * - the same, and mtk the inverse of trkb
     - 3707 um2
     - 0.544 ns / 0.636 ns
     - 0.393 V (ff_1v98_125)
     - 1.9704 V / 1.9576 V
     - 0.024 %
   * - the same, with Mc at 8 um
     - 3707 um2
     - 0.546 ns / 0.636 ns
     - 0.350 V (ss_1v98_m40)
     - 1.9429 V / 1.9404 V
     - 0.024 %

Connecting Mt one gate earlier brings the boost within 40 ps of the row after extraction, but t then meets an uncharged g and dips past the 0.3 V junction limit, which a wider Mc only eases. None of the variants is adopted. The next attempt starts from Mi's gate on g and must connect Mt early without the dip of t, with the equations, the layout and a review following the new topology.

Results
-------

The figures of the step, stress and dynamic benches over the 13 corners, on the schematic, on the wiring variant and after extraction, are in "bsw_fast results", with the run that made them. Every row that is not met is listed in signoff/pending. "Hold entry of bsw_fast" records the earlier hold entries and why they were replaced.
