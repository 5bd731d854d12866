Rail overshoot of bsw_fast
==========================

Every rail-tied device of bsw_fast sits at exactly vdd between gate and source or drain at rest, so at the 1.98 V corners the stress rows have no margin (design review DR3). This page records the block's own overshoot at ff, 1.98 V, -40 C and the attempts against it. The stress rows stay binding whatever the result.

How it is measured
------------------

You get the figures from the stress bench, benches/stress.sp, which the generator writes from the schematic. The reader prints the largest abs(VGS) and abs(VGD) of every MOS device, separately for the boosted devices (a terminal on g, gi, t or mtg) and for rail-tied logic. Overshoot is the logic figure minus vdd.

Attempts
--------

.. list-table:: Rail-tied logic at ff, 1.98 V, -40 C
   :header-rows: 1

   * - attempt
     - delay line
     - vgs_logic_max_v
     - vgd_logic_max_v
     - worst device
     - overshoot
   * - baseline
     - three inverters with L = 0.5 um
     - 2.2530 V
     - 2.5106 V
     - XMdl3p, gate to drain
     - 531 mV
   * - 1
     - three inverters with L = 0.15 um, each loaded by a 1 um by 0.5 um MOS capacitor
     - 2.1255 V
     - 2.2149 V
     - XM12, gate to drain
     - 235 mV
   * - 2
     - as attempt 1, with weak keepers (XM7k, XM11k) holding yg and ygi at vdd through the hold delay
     - 2.1411 V
     - 2.1417 V
     - XM7n and XM7k, gate to drain; XMtn, gate to source
     - 162 mV

The baseline is the netlist of commit 8341014 with only the delay line changed back to long channels and its MOS capacitors removed. Attempt 1 is the netlist of commit 8341014, and attempt 2 the netlist of commit 3406205. Every row comes from an ngspice 45 run of that netlist's own generated benches/stress.sp, with the kit's ff models at -40 C and vdd 1.98 V, read by `python -m ottswitchsizer read stress`, outside signoff.

The long-channel stages were slow to pull their output against a fast input edge, so the Miller charge through their large Cgd lifted the output well above vdd, and the last stage drove the large hold NOR. Short stages pull hard, and the MOS capacitor takes the delay instead of the channel.

In attempt 1 the worst devices were M12 and M7n, whose drains (ygi and yg) floated for the hold delay after the pull-ups were released, which left them open to coupling from gi and g through M10 and M8. Attempt 2 holds both nodes with keepers, which cut the overshoot by another 73 mV.

Commit 2bfe417 moved the pull-downs of yg and ygi onto trkb and the delay line. On its schematic, the run named in "bsw_fast results" gives 2.1255 V (vgs) and 2.1221 V (vgd) for the rail-tied logic at ff_1v98_m40, both at the latch NAND (XMqbn2), so 146 mV. On its extracted layout the same corner gives 2.1779 V and 2.2490 V, at the track NAND (XMtrkbn2) and the last delay stage (XMdl3p): the wiring slows the edges that drive them and adds 123 mV.

What remains
------------

In the first cut, on the schematic the worst devices are the latch NAND and the fast-charge drivers. After extraction the worst are the track NAND and the last delay stage, which drives the large hold NOR. The next attempts are slew-controlled drivers and Miller-neutralised stages, and holding b during the start of track. If none of them meets the row, it stays binding and unmet, and the best figure is printed with this analysis.

The stack hold entry removed the delay line, the hold NOR and the keepers. On its schematic at ff_1v98_m40 the worst rail-tied devices are the latch NAND XMqbn2 (2.1255 V gate to source) and the series pfet of the Mt gate clock's NOR, XMmtkp2 (2.1346 V gate to drain), in the run `signoff sim signoff/bsw_fast.toml step dynamic stress --schematic --samples 0` on commit 6480696. After extraction the same corner gives 2.1975 V at XMqbn2 and 2.1764 V at the latch output inverter XMqp (`signoff run` on commit 0193a0a). The third attempt of the plan has not been made yet.
