bsw_fast step bench

.param vdd=1.8

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* clock: track while high, 4.5 ns between the 50 % points
Vclk clk 0 PULSE(0 {vdd} 5.5n 50p 50p 4.45n 10n)

* input steps in the middle of the hold phase: 0.4 0.4 1.4 1.4 0.4 0.4 V by cycle
Vsrc vsrc 0 PWL(0 0.4 23n 0.4 23.05n 1.4 43n 1.4 43.05n 0.4)
Rs vsrc vin 25

Xdut vin vout clk en vdd 0 bsw_fast

* start the held sample at 0 V so that cycle 0 is warm-up
.ic v(vout)=0

.options klu reltol=1e-5
.tran 10p 66n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step.dat v(clk) v(vdd) v(vsrc) v(vin) v(vout) v(xdut.g)
.endc

.end
