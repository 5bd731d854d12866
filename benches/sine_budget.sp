bsw_fast sine transient for the CI budget

.param vdd=1.8

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* clock: 110 cycles of 10 ns, track while high
Vclk clk 0 PULSE(0 {vdd} 5.5n 50p 50p 4.45n 10n)

* input: 1 Vpp at 49 MHz about 0.9 V
Vsrc vsrc 0 SIN(0.9 0.5 49Meg)
Rs vsrc vin 25

Xdut vin vout clk en vdd 0 bsw_fast

.options reltol=1e-5
.tran 10p 1100n

.control
set num_threads=1
run
let points = length(time)
print points
meas tran vout_mean avg v(vout) from=100n to=1100n
.endc

.end
