CI budget of bsw_fast
=====================

This page replaces the estimate in the plan's budget table (section CI and budgets) with measured times. Each simulation figure is the processor time of one ngspice 45 run with one thread, on the extracted layout of commit 2bfe417 at tt, taken from the decks that signoff wrote for that commit. The machine had 8 cores and nothing else heavy running.

One run of each bench
---------------------

.. list-table::
   :header-rows: 1

   * - bench
     - simulated time
     - processor time, extracted
     - how it was run
   * - step
     - 61 ns, 6 cycles
     - 51.3 s
     - ngspice on signoff's run.sp of step at tt, under /usr/bin/time
   * - stress
     - 310 ns, 31 cycles
     - 129.2 s
     - ngspice on signoff's run.sp of stress at tt, under /usr/bin/time
   * - 1.1 us sine (length of the dynamic bench)
     - 1100 ns, 110 cycles, 116,020 time points
     - 16 min 47 s
     - `signoff sim signoff/bsw_fast.toml sine_budget --corner tt` (benches/sine_budget.sp, reltol 1e-5), under time
   * - 1.1 us sine on the schematic
     - 1100 ns, 124,190 time points
     - 43 s
     - `signoff sim signoff/bsw_fast.toml sine_budget --corner tt --schematic` on the same netlist, under /usr/bin/time (signoff's own share included)

The extracted netlist has 1615 wiring resistors and 798 wiring capacitors around 87 device fingers (the 62 devices of the schematic), and every bench spends most of its time on them: the sine takes about 23 times as long after extraction as on the schematic.

The whole sign-off run
----------------------

`signoff run signoff/bsw_fast.toml` on commit 2bfe417 (13 corners of step and stress, 20 mismatch samples of step, DRC, LVS and extraction) took 7 min 40 s on 8 cores and 57 min 52 s of processor time. DRC, LVS and extraction took 9 s of it. Building the netlist and the layout takes about 30 s, and pytest about 16 s.

.. list-table:: Projected CI time on 2 cores
   :header-rows: 1

   * - item
     - runs
     - processor time
   * - step, 13 corners and 20 samples
     - 33
     - 28 min
   * - stress, 13 corners
     - 13
     - 28 min
   * - install, build, pytest, DRC, LVS, extraction
     -
     - about 2 min
   * - total, as built today
     -
     - about 58 min, so about 30 min on 2 cores
   * - dynamic bench at 13 corners, at today's cost per run
     - 13
     - about 218 min

What follows
------------

The plan's full set of 138 runs per block does not fit. The dynamic bench alone would take about 218 processor-minutes on the extracted layout, against a total budget of 45 minutes on 2 cores. As the plan says, the cost per run is cut first: fewer warm-up cycles, a looser but checked tolerance (the ideal-switch floor of 92 dB must still hold), and fewer wiring elements in the extracted netlist from a tighter layout. The corners and rows are never cut. Until those changes are measured, the dynamic bench is not added to CI, and its rows stay in signoff/pending.
