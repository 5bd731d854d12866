Hold entry of bsw_fast
======================

The sampling instant of bsw_fast is the moment at which Ms turns off after the falling clk, and it must not move with the input. The step bench measures it as hold_delay_ns and hold_slope_ps_per_v, and the dynamic bench measures its effect as SFDR at 49 MHz. Both are rows of the sign-off, and "bsw_fast results" gives their figures.

The adopted hold entry
----------------------

One edge turns Ms off. The clock gate's hold drive hd pulls g towards vss through the cascode Mp and Md, gi through Mpi and Mdi, and b through Mb, all at once. The Mt gate clock mtk falls one gate earlier, so that Mtu lifts Mt's gate towards vdd, and Mtp holds it at t once g is low. A stack referenced to vss and in saturation draws a current that depends little on g, so g falls from vin plus Vb to vin plus Vt in a time that hardly moves with the input. No kick capacitor, no latch supplied from t and b and no delay line takes part in setting the instant. "bsw_fast, the fast-charge bootstrapped switch" describes the circuit, its devices and its HD2 budget.

The second term of HD2 comes from Vb itself: every capacitance from g or t to a fixed node makes Vb fall with the input, and on the schematic this term was as large as the slope of the instant. The hold entry was therefore sized on a variant of the schematic that carries the wiring capacitance of the latest extraction, with Cb, Ms and the stack sized against the HD2 budget at ss, 1.62 V, 125 C. tests/fixtures/hold_entry holds every sizing step with its figures.

.. list-table:: The adopted hold entry, worst of 13 corners
   :header-rows: 1

   * - figure
     - limit
     - schematic
     - after extraction
   * - sfdr_db
     - at least 60 dB
     - 69.4 dB (ff_1v62_m40)
     - see "bsw_fast results"
   * - hold_delay_ns
     - at most 0.5 ns
     - 0.228 ns (ss_1v62_m40)
     - see "bsw_fast results"
   * - hold_slope_ps_per_v
     - at most 6.5 ps/V
     - 2.54 ps/V (ff_1v62_125)
     - see "bsw_fast results"

The schematic column is the run `signoff sim signoff/bsw_fast.toml step dynamic stress --schematic --samples 0` on commit 6480696.

Earlier attempts
----------------

The first cut of bsw_fast turned Ms off through paths enabled one delay line after the edge, with Mt still on, and its instant moved by about 25 ps/V (SFDR 45.6 dB to 67.1 dB on the schematic). Three input-referenced hold entries followed. Each met the slope on the schematic and failed after extraction, because a kick must beat the wiring capacitance of its node, and a node that follows b through a resistance lags it by R C times the input slope, which moves the instant with the input's slope. Their full record is in the repository's history (this page at commit 9d8680a).

.. list-table::
   :header-rows: 1

   * - attempt
     - best figures on the schematic
     - why it failed after extraction
   * - a latch on Mt's gate, kicked by C1 from the clock edges
     - 3.68 ps/V and 0.097 ns, SFDR 58.1 dB at ss_1v62_125
     - stress over 1.98 V at every corner already on the schematic, and the latch did not flip at tt_1v62_m40 after extraction
   * - a kick of Mt's gate straight from the clock edges
     - 5.87 ps/V and 0.234 ns, but SFDR 49.3 dB, from an instant that moved with the input's slope
     - SFDR 17.5 dB to 49.9 dB and settling 0.1424 % at ss_1v62_125
   * - a floating latch set by one kick capacitor
     - SFDR 62.3 dB to 84.8 dB, 8.64 ps/V
     - no valid track phase at any corner, because the kick did not flip the latch against its wiring capacitance
