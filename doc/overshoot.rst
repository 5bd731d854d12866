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

The baseline is the committed netlist of commit 8341014 with only the delay line changed back to long channels and its MOS capacitors removed. Both rows come from ngspice 45 runs of the committed benches/stress.sp with the kit's ff models at -40 C and vdd 1.98 V, read by `python -m ottswitchsizer read stress`. Attempt 1 is the design of commit 8341014, and the same figures appear at ff_1v98_m40 in the run named in "bsw_fast results".

The long-channel stages were slow to pull their output against a fast input edge, so the Miller charge through their large Cgd lifted the output well above vdd, and the last stage drove the large hold NOR. Short stages pull hard, and the MOS capacitor takes the delay instead of the channel.

What remains
------------

The worst rail-tied devices are now M12 and M7n, whose drains (ygi and yg) float for the hold delay after the pull-ups are released, which leaves them open to coupling from gi and g through M10 and M8. The next attempts are weak keepers on yg and ygi, slew-controlled drivers, and Miller-neutralised stages. If none of them meets the row, it stays binding and unmet, and the best figure is printed with this analysis.
