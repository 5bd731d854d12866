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

The stack hold entry
--------------------

The block with the stack hold entry has 42 MOS devices instead of 59, and its layout is smaller. `.ci/run` on a clean clone of commit e1012c6 with an empty HOME, on 8 cores and timed by /usr/bin/time, took 498 s of wall time and 39.3 minutes of processor time (2328 s user and 29 s system), against 79.8 minutes for the sign-off run alone on commit 3176403. pytest (416 tests) took 123 s of it, the sign-off run 327 s for its benches, and install and build 48 s. On 2 cores that projects to about 22 minutes.

The dynamic bench's settings were checked again on the schematic of commit 6480696, by ngspice runs of benches/dynamic.sp and of a copy with `.tran 10p` and reltol 1e-5, with the kit's models of each corner as tests/kit.py writes them (the copies were not committed):

.. list-table::
   :header-rows: 1

   * - corner
     - SFDR, bench settings
     - SFDR, reference
     - HD2, bench settings
     - HD2, reference
   * - tt
     - 76.33 dB
     - 76.52 dB
     - -77.68 dBc
     - -77.39 dBc
   * - ss_1v62_125
     - 72.25 dB
     - 72.03 dB
     - -72.25 dBc
     - -72.03 dBc
   * - ff_1v98_125
     - 74.67 dB
     - 73.99 dB
     - -78.47 dBc
     - -75.61 dBc

At ff_1v98_125 the bench reads SFDR 0.68 dB above the reference, past the 0.5 dB kept so far, and HD2 2.9 dB low. SFDR there is set by HD3 and stays 14 dB above the row, so no verdict depends on it, but the bench's settings are not yet proven at SFDR near 75 dB. signoff/pending lists it as ottswitchsizer:probe:dynamic_bench_accuracy.

The equations and the extracted size
------------------------------------

The equations of part 1 add about 2.5 minutes of pytest on one core (tests/test_equations.py, 132 s on its own), and signoff runs the planted charge-sharing fault in about 50 s. `.ci/run` on a clean clone of commit 7531580 with an empty HOME, on 8 cores and timed by /usr/bin/time, took 772 s of wall time and 46.8 minutes of processor time (2769 s user and 41 s system). pytest (502 tests) took 297 s of it and install and build 59 s. On 2 cores that projects to about 26 minutes, because pytest, install and build run on one core.

signoff's extraction of the present layout (the clean-clone run of commit 9ffbaaf) holds 95 MOS instances (one for each finger), 658 capacitors and 1785 resistors. One extracted dynamic-bench run at tt, signoff's deck run again by ngspice with one thread under /usr/bin/time, took 41.6 s of processor time while two other jobs shared the machine.

What follows
------------

With the stack hold entry and the equations the projection is about 26 minutes on 2 cores, well under CI's 60 minutes and the plan's mark of 45 minutes at which the cost per run is cut first. The wake-up, hold and power-down benches are not in the budget yet. The hold and power-down benches are short, and the wake-up bench (six cases of 12 cycles in one run) must be timed before it joins CI. The step bench's 10 ps step and reltol 1e-5 were not checked against a looser setting.
