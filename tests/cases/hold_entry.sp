bsw_fast hold entry with DC inputs

* supply and enable
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* clock of the step bench: track while high; the hold entry read is the one at 20.025 ns
Vclk clk 0 PULSE(0 {vdd} 5.5n 50p 50p 4.45n 10n)

* one switch at each end of the input range, 25 ohm sources
Vlow low 0 0.4
Rlow low vin1 25
Vhigh high 0 1.4
Rhigh high vin2 25
X1 vin1 vout1 clk en vdd 0 bsw_fast
X2 vin2 vout2 clk en vdd 0 bsw_fast
.ic v(vout1)=0.4 v(vout2)=1.4

.options klu reltol=1e-5
.tran 5p 21n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hold_entry.dat v(clk) v(vdd) v(vin1) v(vin2) v(x1.g) v(x1.t) v(x1.b) v(x1.mtg) v(x1.hd) v(x2.g) v(x2.t) v(x2.b) v(x2.mtg) v(x2.hd)
.endc

.end
