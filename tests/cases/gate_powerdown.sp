bsw_fast clock gate: power-down in track, enable while clk is high

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bsw_fast.spice

Vdd vdd 0 1.8

* xdut: en rises in hold, falls in mid-track, and clk is then held high for 20 ns
Vclka clka 0 PWL(0 0 5.5n 0 5.55n 1.8 10n 1.8 10.05n 0 15.5n 0 15.55n 1.8 20n 1.8 20.05n 0
+ 25.5n 0 25.55n 1.8 30n 1.8 30.05n 0 35.5n 0 35.55n 1.8 55.5n 1.8 55.55n 0)
Vena ena 0 PWL(0 0 12n 0 12.05n 1.8 37.75n 1.8 37.8n 0)
Vsrca srca 0 0.9
Rsa srca vina 25
Xdut vina vouta clka ena vdd 0 bsw_fast

* xlate: en rises in mid-track, so the switch must wait for the next rising clk edge
Vclkb clkb 0 PULSE(0 1.8 5.5n 50p 50p 4.45n 10n)
Venb enb 0 PWL(0 0 17.75n 0 17.8n 1.8)
Vsrcb srcb 0 0.9
Rsb srcb vinb 25
Xlate vinb voutb clkb enb vdd 0 bsw_fast

.tran 10p 60n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gate.dat v(clka) v(ena) v(vina) v(xdut.g) v(xdut.trk) v(clkb) v(enb) v(vinb) v(xlate.g) v(xlate.trk)
.endc

.end
