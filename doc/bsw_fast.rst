bsw_fast, the fast-charge bootstrapped switch
=============================================

bsw_fast samples a 0.4 V to 1.4 V input onto its own 2 pF capacitor at 100 MS/s. Its gate is bootstrapped to the input plus about vdd, and two fast-charge paths lift g and gi to about vdd minus Vt before the boost capacitor connects, following "Design of a 625 MS/s, 12-bit two-channel time-interleaved ADC", Section 2. The schematic is cells/bsw_fast.spice, written by `make netlist` from designs/bsw_fast.json through ottswitchsizer/templates/bsw_fast.spice.j2.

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
   * - g
     - gate of Ms, vin plus Vb in track
   * - gi
     - gate of Mi, pre-driven to vdd minus Vt, then lifted with g
   * - t, b
     - top and bottom plate of Cb
   * - mtg
     - gate of Mt (and of M9, Mgb, Mgib): b in track, t in hold
   * - trk, trkb
     - track phase from the clock gate
   * - hb
     - hold phase for Mb and Md: rises one delay line after trk falls, falls as soon as trk rises
   * - yg, ygi
     - fast-charge and pre-drive nodes: pulled up while trkb is low, held by keepers through the delay line, pulled down after it
   * - k
     - drive of the kick capacitor C1, the inverse of trk

Operation
---------

In track, Mi connects b to vin, Mt passes t to g, and M9 lifts gi with g, so Ms sees Vb between gate and source whatever the input. Mt's gate follows b through Mtc (gate gi) and the pair Mtv and Mtn, so the shift of the plan's level shifter is zero.

Hold entry runs in three steps, set by the block's own phases:

1. trk falls. Mtn opens at once, and k rises one gate later. C1 kicks mtg up towards t, which turns Mt and M9 off and turns Mgb and Mgib on.
2. Mgb and Mgib pull g and gi down to b, which stops by itself at b, so Ms and Mi are off while b still sits at vin. As g falls below t, Mtp turns on and holds mtg at t. The fast-charge drivers (M7, M11) stop pulling up as soon as trkb rises, and weak keepers hold yg and ygi at vdd until the delay line has run, so the drivers neither fight this step nor float.
3. hb rises after the three-stage delay line. Mb pulls b to vss, and g and gi follow b through Mgb and Mgib, so t minus g never exceeds Vb. Md and the pull-downs of yg and ygi (M7n, M12n, enabled by the delay line) then take g and gi the rest of the way to vss, and Mc recharges Cb from vdd for the remainder of the hold phase.

The delay line is made of short inverters loaded by MOS capacitors rather than long-channel inverters. Long channels gave a large Miller overshoot on their outputs (see "Rail overshoot of bsw_fast").

At the start of track, trkb falls one gate after clk, which turns the pull-downs of yg and ygi off and their pull-ups on at once, so M7 and M11 pre-charge g and gi through M8 and M10 (gates on vdd). One gate later trk rises: hb falls and releases b, and Mtn with the falling k pulls mtg down so that Mt connects t to g.

Clock gate
----------

The clock gate is a latch that is transparent while clk is low and is cleared at once while en is low (its output NAND takes en directly). trk is clk AND the latch, so a track phase can only begin at a rising clk edge after en has been seen high in a clk-low phase, and it ends at once when en falls, even with clk stopped high. In power-down the block sits in hold, and Cb stays charged through Mc, so the first track phase after enable is fully boosted.

Devices
-------

Names in brackets are those of Fig. 4 of the reference.

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - role
   * - Ms [M1]
     - nfet_01v8 in deep n-well, body b
     - sampling device
   * - Cs, Cb [Cboost]
     - cap_mim_m3_1
     - sampling and boost capacitors
   * - Mi [M2]
     - nfet_01v8, body b
     - connects b to vin in track
   * - Mt [M5], M9, Mtp
     - pfet_01v8 in the n-well on t
     - pass t to g and g to gi in track; Mtp holds mtg at t in hold
   * - Mc
     - pfet_01v8 in the n-well on t, gate g
     - recharges Cb in hold
   * - Mgb, Mgib
     - nfet_01v8, body b, gate mtg
     - pull g and gi to b at hold entry
   * - Mb; Mp and Md
     - nfet_01v8
     - ground b; discharge g, Mp with gate on vdd
   * - M7 [M7], M7k, M8 [M8]
     - driver with keeper, and nfet with gate on vdd
     - fast charge of g
   * - M11, M11k, M12 [M11, M12], M10 [M10]
     - driver with keeper, and nfet with gate on vdd
     - pre-drive of gi
   * - C1, Mkp, Mkn [C1, M14, M15]
     - cap_mim_m3_1 and its driver
     - kicks mtg up at hold entry
   * - Mtc, Mtv, Mtn [M13]
     - nfet_01v8, body b
     - pull mtg to b in track; Mtv (gate vdd) shields Mtn when mtg rises
   * - latch, trk, delay line, hb
     - kit nfets and pfets
     - clock gate and phases, drawn at transistor level

Results
-------

The figures of the step, stress and dynamic benches over the 13 corners are in "bsw_fast results", with the run that made them. Every row that is not met is listed in signoff/pending. The hold entry described above moves the sampling instant with the input (about -25 ps/V at tt on the schematic, in tests/test_sampling_instant.py), which limits SFDR. "Hold entry of bsw_fast" records three attempts to fix it.
