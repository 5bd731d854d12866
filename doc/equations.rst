Equations of bsw_fast, part 1
=============================

The sizing equations predict the figures of bsw_fast from its design record and the device table
of one corner, without a full-switch simulation. Each is a sympy expression in
``ottswitchsizer.equations``, evaluated with numpy and scipy, and each has a static ngspice case
on the full switch netlist that it must match within 10 %. This part covers the on-resistance and
settling, the charge sharing between Cb and the gate, the gate boost time and the refresh of Cb.
Track distortion, charge injection, the cycles to a valid sample, and current and area follow in
part 2.

You compare the equations with their cases at one corner with ::

    python -m ottswitchsizer equations designs/bsw_fast.json --corner tt

which prints each prediction beside its case and the difference in %, and exits 1 when any
difference is past 10 %. ``--only`` picks groups (ron, charge_sharing, boost, refresh,
capacitance), and ``--step`` also compares the boost time with the step bench. A design record
that lacks a device, a corner that the specification does not name, or a corner without a device
table stops the command with exit 2 and one line.

Device tables
-------------

The tables in tables/ come from single-device ngspice runs at tt, ss_1v62_125, ss_1v62_m40,
ff_1v98_m40 and ff_1v98_125, written by ``make tables``. For nfet_01v8 and pfet_01v8 at
L = 0.15 um they hold, against finger width, the on-resistance at VDS near 0 against VGS and VSB,
the threshold against VSB, the drain current at VDS = vdd and at vdd / 2, the total gate
capacitance against VGS, the off-state gate-drain capacitance, the gate-drain overlap alone, and
the area, field-edge and gate-edge junction coefficients. nfet_01v8 in deep n-well uses the nfet's tables and adds the
p-well to deep n-well junction. The MIM capacitance per area and its edge growth are there too.
No coefficient in them is taken from a full-switch run.

Charge sharing
--------------

In track the island of t, g and gi ends at vin + Vb. Charge is counted from the hold state, in
which Cb holds vdd, g and gi sit at 0 V and t and mtg at vdd:

.. math::

   V_b = \frac{C_b V_{dd} + C_t (V_{dd} - v_{in}) + C_m (v_m - v_{in}) - C_{gnd} v_{in}
               + Q_{hold} + Q_{fast} - Q_{leak}}{C_b + C_t + C_{gnd} + C_{ch} + C_m}

=================  ==========================================================================
symbol             meaning
=================  ==========================================================================
C_b                boost capacitor, from the MIM table
C_t                t to vdd: the source junctions of Mc and Mtu on the well t
C_m                island to mtg: the gates of Mt and M9 in inversion, the drains of Mtu and Mtp
v_m                mtg in track, vin or the level Mtv passes, whichever is lower
C_gnd              g and gi to fixed nodes: cascode drain junctions and overlaps
C_ch               gates of Ms and Mi over their channels, averaged from 0 V to Vb
Q_hold             charge on the island side of the gates that change state: the overlaps of Ms,
                   Mi, Mt and M9, the channels of Mc and Mtp, and half the channels of Mp and Mpi,
                   which are on in hold and off in track
Q_fast             charge delivered through Mp and Mpi, from the start-of-track model
Q_leak             charge returned from t through Mc and Mtp while t is above vdd and g is low,
                   from the start-of-track model
=================  ==========================================================================

Every capacitance is averaged over its own swing from the table, and Vb is solved as a fixed
point. The case runs a 10 ns hold, an ideal clock edge and a 4 ns track phase with a DC input, and
reads v(g) - v(vin) at its end, at vin 0.4 V and 1.4 V. Both Vb and the loss vdd - Vb are judged.
About 20 fC returns from Cb to vdd at every start of track, because b (and with it t) rises
through Mi before Mt connects while Mc's gate is still low. That is about 15 % of the loss.

The same comparison runs on tests/cases/design_cb_near_cg.json, a test design with a 7 um square
Cb, about the size of the gate capacitance. There the equation gives Vb of 1.106 V at tt and
vin 0.4 V against 1.113 V in ngspice, and a formula without the gate parasitics gives 1.8 V. The
planted fault ``charge_sharing_parasitics`` drops them and must be caught by this comparison.

On-resistance and settling
--------------------------

Ron of Ms is read from the table at VGS = Vb from the charge-sharing equation and VSB = 0, because
the body of Ms follows vin through b. The settling error of a 1 V step is

.. math::

   \varepsilon = 100\,\% \cdot e^{-(T_{track} - T_{boost}) / \tau}, \qquad
   \tau = (R_s + R_{on})(C_s + C_{out})

The case draws 50 uA from vout late in the track phase and reads the change of v(vin) - v(vout),
at vin 0.4 V, 0.9 V and 1.4 V. The probe agrees with a lone 28 um device at the same gate voltage
within 2 %. Note that 1/gds from ngspice's operating point reads about 16 % lower, because it
leaves out the series resistance of source and drain.

Gate boost time
---------------

The boost time is taken from a reduced model of the start of track: the NAND, the two clock
buffers, the NOR of the Mt gate clock, the pull-down of mtg through Mtn and Mtv, the fast-charge
paths M7, Mp, M11 and Mpi, Mt, M9, Mc, Mtp, Mi, Mb and Cb, with each node's capacitance from the
tables (gate-drain overlaps counted twice where the two nodes swing apart). Every device follows
one law,

.. math::

   I = I_{sat}(V_{DS}) \tanh\frac{V_{DS}}{R_{on} I_{sat}(V_{DS})}, \qquad
   I_{sat}(V_{DS}) = I_{half} + (I_{full} - I_{half}) \frac{V_{DS} - V_{dd}/2}{V_{dd}/2}

with Ron, the threshold shift with VSB, and the currents at vdd / 2 and vdd from the table. The
network is integrated with scipy from the 50 % point of the rising clock. Mt starts when mtg falls
below t - abs(Vtp), and the boost time is the moment v(g) - vin reaches 90 % of its final value.
The case is the track case at vin 1.4 V with ideal clock edges. At ss_1v62_m40 it is also compared
once with the step bench on the schematic. The gate capacitance of Ms in the equation is checked
against ngspice's operating point at the end of track (cgg plus the overlaps).

Refresh
-------

In hold, Cb recharges from vdd through Mc, in parallel with Mtu and Mtp in series, and its bottom
plate goes to vss through Mb. The refresh equation integrates that network (nodes t, b and mtg)
with the same channel-current law as the boost time, from a known deficit over the 5.5 ns hold
phase. For small deficits it decays with

.. math::

   \tau = (R_c + R_b)\, C_b

where R_c is Mc in parallel with Mtu and Mtp, and R_b is Mb, all at VGS = vdd. The case starts
the hold phase with Cb 0.2 V short of vdd and reads the deficit after 5.5 ns. The deficit then
lies 4 to 7 time constants out, so 1.5 % to 2.5 % on the time constant moves it by 10 %. The
junctions in every node capacitance of the model count the gate edge of each source and drain,
with its own sidewall coefficient from the table.

In steady operation the deficit at the start of track settles at (vdd - Vb) k / (1 - k), with
k = exp(-T_hold / tau). The equation does not yet count the charge that the stack draws from t
through Mt at hold entry (signoff/pending, refresh_hold_entry).

Results
-------

``python -m ottswitchsizer equations designs/bsw_fast.json --corner C`` on commit 52e0a4b, and
the boost time against the step bench with ``--only boost --step`` at ss_1v62_m40. The same
comparisons run in tests/test_equations.py.

==================  ============  ==========  ==========  ========
case                corner        equation    ngspice     diff %
==================  ============  ==========  ==========  ========
ron_0v4 (ohm)       tt            28.93       28.83       +0.35
ron_1v4 (ohm)       tt            29.37       29.24       +0.45
vb_0v4 (V)          tt            1.696       1.694       +0.13
loss_0v4 (V)        tt            0.1043      0.1065      -2.04
loss_1v4 (V)        tt            0.1290      0.1300      -0.83
boost_1v4 (ns)      tt            0.3648      0.3578      +1.95
refresh (mV)        tt            1.793       1.913       -6.28
ron_0v4 (ohm)       ss_1v62_125   46.09       44.30       +4.05
ron_1v4 (ohm)       ss_1v62_125   46.96       44.98       +4.41
loss_0v4 (V)        ss_1v62_125   0.08806     0.08878     -0.82
loss_1v4 (V)        ss_1v62_125   0.1124      0.1105      +1.72
boost_1v4 (ns)      ss_1v62_125   0.5145      0.5086      +1.17
refresh (mV)        ss_1v62_125   8.422       8.813       -4.44
ron_0v4 (ohm)       ss_1v62_m40   29.07       28.83       +0.84
loss_0v4 (V)        ss_1v62_m40   0.08323     0.08366     -0.51
loss_1v4 (V)        ss_1v62_m40   0.1074      0.1044      +2.95
boost_1v4 (ns)      ss_1v62_m40   0.5647      0.5396      +4.66
boost, step bench   ss_1v62_m40   0.5647      0.5465      +3.34
refresh (mV)        ss_1v62_m40   6.781       7.074       -4.15
ron_0v4 (ohm)       ff_1v98_m40   18.94       19.97       -5.13
ron_1v4 (ohm)       ff_1v98_m40   19.11       20.18       -5.29
loss_0v4 (V)        ff_1v98_m40   0.1252      0.1298      -3.52
loss_1v4 (V)        ff_1v98_m40   0.1498      0.1550      -3.39
boost_1v4 (ns)      ff_1v98_m40   0.2645      0.2552      +3.65
refresh (mV)        ff_1v98_m40   0.2144      0.2374      -9.68
==================  ============  ==========  ==========  ========

Every case is within 10 % at the four corners. Vb itself is within 0.3 %, Ron at 0.9 V differs
by -5.29 % to +4.03 %, and the gate capacitance of Ms agrees with the operating point within
0.02 %. On the test design with the small Cb at tt, Vb is within 0.6 % and the loss within 0.9 %.
The closest to the limit is the refresh deficit at ff_1v98_m40, which lies 6.9 time constants
out, so 1.5 % on the time constant moves it by 10 %.

Earlier versions of the model missed some cases. The first published set (commit ff85c57, with a
closed-form refresh, junctions without their gate-edge sidewall, and the off-state gate-drain
capacitance as the overlap) missed the refresh deficit at tt (-10.27 %) and ff_1v98_m40
(-14.39 %). The recharge network (6240f80) and the gate-edge sidewall (bab3569) met the refresh,
but the boost then read +11.99 % at ss_1v62_125, because the off-state gate-drain capacitance
doubles at 125 C while the overlap does not. The overlap alone (52e0a4b) met every case. The
start-of-track model took 3.8 s of processor time for one input level at tt (one run on this
machine), which part 2 must bring down before the optimiser calls it thousands of times.
