First sizing of bsw_fast
========================

The first sizing of bsw_fast came from the short hand calculation below. It follows "ottswitchsizer architecture", sections Specification and Operation, and the budget table of section CI and budgets. The hold entry that replaced the first cut's was sized on a schematic that carries the wiring of the latest extraction ("bsw_fast, the fast-charge bootstrapped switch", section HD2 budget), so designs/bsw_fast.json no longer holds all of these sizes. The reasoning on settling and on Vb still applies, and the optimiser will replace both sizings.

Settling against on-resistance
------------------------------

Settling is sized at the slow corner ss, 1.62 V, 125 C, where Ms is weakest. The track phase is 4.5 ns, and up to 0.6 ns of it goes to the gate boost, so the input settles for about 3.9 ns. For an error of 0.1 % of a 1 V step the time constant must stay below

.. math::

   \tau \le \frac{3.9\ \text{ns}}{\ln 1000} = 0.565\ \text{ns},

so with the 2 pF sampling capacitor the series resistance must stay below 282 ohm and Ron below 257 ohm. Ron times W of Ms at a gate-source voltage of 1.38 V is about 1.41 kohm um at that corner, so settling alone needs W of at least 5.5 um. SFDR needs more: the ideal-switch bench of the plan reached 64.6 dB with Ms of 20 um, so Ms is drawn 20 um wide (8 fingers of 2.5 um at L = 0.15 um). Ron is then about 70 ohm, the time constant about 0.19 ns, and the settling error after 3.9 ns is far below the limit.

Boost voltage by charge conservation
------------------------------------

The boost voltage follows from the charge on the island of t and g when Mt connects them:

.. math::

   V_b = \frac{C_b\,V_{DD} + C_{pre}\,(v_p - v_{in}) - C_{gnd}\,v_{in}}{C_b + C_g}

Cb is drawn as a cap_mim_m3_1 of 18.5 um by 18.5 um, which gives 2 fF/um2 times (18.5 + 0.15)^2 um2, or 696 fF. Cg is about 75 fF and Cgnd about 38 fF for Ms of 20 um, as in the plan's budget. The fast-charge path lifts g to vp, about vdd minus Vt (1.2 V at tt, 1.8 V), before Mt connects, so Cpre lies between 0 and Cg.

.. list-table:: Vb at tt, 1.8 V, 27 C
   :header-rows: 1

   * - vin
     - hand, Cpre = 0
     - hand, Cpre = Cg
     - schematic (vboost figure of the step bench)
   * - 0.4 V
     - 1.605 V
     - 1.683 V
     - 1.640 V
   * - 1.4 V
     - 1.556 V
     - 1.537 V
     - 1.615 V

The schematic figures come from the run `signoff sim signoff/bsw_fast.toml step stress --schematic --samples 0` on commit 8341014. They lie between the two hand bounds at vin 0.4 V, and 60 mV above them at 1.4 V, where Mi and Mt still pass charge from b to the island after Mt connects, which the one-step formula leaves out. The equations of the next step of the plan treat this with Cpre and Cgnd taken from the device table.

The Vshift bound
----------------

Mt sees Vb plus Vshift between its gate and source in track. At ff, 1.98 V and vin 0.4 V, Vb reaches about 1.88 V with the pre-charge term (design review DR4), and the optimiser's margin on the boosted terms is 1.90 V, so Vshift may be at most 0.02 V. The first cut therefore took Vshift as zero, and the present block does too: Mt's gate is pulled to b itself in track, through the pair Mtv and Mtn. The speed-up of bsw_fast then comes from its two fast-charge paths alone, as the plan allows.

Other devices
-------------

The first cut drew the devices below. The block guide gives the present ones.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - Mi
     - 4 um, 2 fingers
     - moves b to vin in under 0.2 ns against Cb's bottom-plate and well capacitance
   * - Mt
     - 12 um pfet, 4 fingers
     - passes the boosted top plate to about 75 fF on g within the 0.6 ns boost time at ss, 1.62 V
   * - Mc
     - 4 um pfet
     - recharges Cb within the 5.5 ns hold phase
   * - Mgb, Mgib
     - 4 um and 1 um
     - pull g and gi to b at hold entry within about 0.1 ns
   * - Mb, Mp, Md
     - 6 um, 4 um, 4 um
     - pull b and g to vss after the hold delay
   * - M7, M8, M10 to M12
     - 2 um to 6 um
     - pre-charge g and gi to about vdd minus Vt at the start of track
   * - C1
     - cap_mim_m3_1, 5 um square, 53 fF
     - kicks Mt's gate up by a large part of vdd at hold entry, so that Mt turns off before g falls
   * - logic
     - 0.42 um nfet, 0.84 um pfet, wider for the track and hold drivers
     - the clock gate and the phase generator
