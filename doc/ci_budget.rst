CI budget of bsw_fast
=====================

This page replaces the estimate in the plan's budget table (section CI and budgets) with measured times. Each simulation figure is the processor time of one ngspice 45 run with one thread, on the extracted layout at tt, taken from the decks that signoff wrote for commit 3176403 and run again under /usr/bin/time. Four runs shared the 8 cores of the machine while they were timed, so the figures include some contention.

One run of each bench
---------------------

Every bench uses `.options klu`. On the extracted netlist of commit 5dcc172 a 100 ns sine took 35.8 s with KLU and 134.8 s with ngspice's default solver, with held values equal within 2 uV. That comparison was not repeated here.

.. list-table::
   :header-rows: 1

   * - bench
     - simulated time
     - settings
     - processor time, extracted
   * - dynamic
     - 1026 ns, 2 warm-up and 100 sampled cycles
     - `.tran 500p`, reltol 1e-4
     - 109 s
   * - dynamic, reference
     - the same
     - `.tran 10p`, reltol 1e-5
     - 624 s
   * - step
     - 66 ns
     - `.tran 10p`, reltol 1e-5
     - 41 s
   * - stress
     - 310 ns
     - `.tran 20p`, reltol 1e-4
     - 98 s

The dynamic bench's settings were checked three ways:

- The ideal-switch floor (an ngspice `sw` switch of 20 ohm into 2 pF, tests/test_fft.py) is 109.9 dB, against at least 92 dB.
- On the extracted layout at tt, the chosen settings give SFDR 53.28 dB and the reference 52.94 dB, 0.34 dB apart (limit 0.5 dB). The fitted slope is -28.50 ps/V against -29.66 ps/V, and the supply current 100.08 uA against 99.91 uA.
- On the schematic at tt, 10 warm-up cycles and 2 warm-up cycles gave SFDR within 0.03 dB of each other, and the chosen settings were within 0.04 dB of the reference (54.31 dB to 54.33 dB against 54.35 dB, on the netlist of commit 5dcc172 with the kit's tt section).

The whole sign-off run
----------------------

`signoff run signoff/bsw_fast.toml` on commit 3176403 (13 corners of step, stress and dynamic, 20 mismatch samples of step, DRC, LVS and extraction) took 12 min 7 s on 8 cores and 79.8 minutes of processor time. pytest (312 tests) took 104 s, of which the comparison of the two slopes at tt takes 55 s. Building the netlist and the layout takes about 80 s.

.. list-table:: Projected CI time on 2 cores
   :header-rows: 1

   * - item
     - runs
     - processor time
   * - dynamic, 13 corners
     - 13
     - 24 min
   * - step, 13 corners and 20 samples
     - 33
     - 23 min
   * - stress, 13 corners
     - 13
     - 21 min
   * - post scripts, DRC, LVS, extraction and signoff's own share
     -
     - 12 min
   * - install, build, pytest
     -
     - about 4 min
   * - total
     -
     - about 84 min, so about 44 min on 2 cores, because install, build and pytest run on one core

What follows
------------

The projected 44 minutes on 2 cores stay under CI's 60 minutes, but near the plan's mark of 45 minutes at which the cost per run is cut first. The step bench is the cheapest place to cut next: its 33 runs use a 10 ps step and reltol 1e-5, which were not checked against a looser setting. The wake-up, hold and power-down benches are not in the budget yet. The hold and power-down benches are short, but the wake-up bench (six cases of 12 cycles) would add about as much as the step bench, so one of the cuts must come before it joins CI.
