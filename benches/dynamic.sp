bsw_fast dynamic bench

.param vdd=1.8

* clock cycles before the 100 sampled ones, read by ottswitchsizer fft as well
.param warmup=2

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* clock: track while high, 10 ns period
Vclk clk 0 PULSE(0 {vdd} 5.5n 50p 50p 4.45n 10n)

* input: 1 Vpp at 49 MHz about 0.9 V, 49 cycles in 100 samples
Vsrc vsrc 0 SIN(0.9 0.5 49Meg)
Rs vsrc vin 25

Xdut vin vout clk en vdd 0 bsw_fast

* The 500 ps step only caps the largest step. Accuracy comes from reltol and from the
* breakpoints that the clock source sets at its corners. Against a 10 ps step with reltol 1e-5
* at tt, SFDR moved by 0.04 dB on the schematic and 0.34 dB after extraction, at a quarter and
* a sixth of the cost.
.options klu reltol=1e-4

* stop just after the rising clk that closes the last sampled cycle
.tran 500p {(warmup + 100) * 10n + 6n}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dynamic.dat v(clk) v(vdd) v(vsrc) v(vout) i(vdd)
.endc

.end
