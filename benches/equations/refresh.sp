bsw_fast refresh case: Cb recharged in one hold phase from a known deficit

* The block starts in hold with Cb short of vdd by the deficit, and the 5.5 ns hold phase of
* 100 MS/s follows.
.param vdd=1.8
.param vin_dc=0.9
.param deficit=0.2

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vin vin 0 {vin_dc}
Vclk clk 0 0
Xdut vin vout clk en vdd 0 bsw_fast

.ic v(xdut.t)={vdd-deficit} v(xdut.b)=0 v(vout)=0.9
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.tran 2p 5.51n

* device quantities are saved only when asked for
.save all
.save @m.xdut.xmc.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xmb.msky130_fd_pr__nfet_01v8[gds]

.control
set num_threads=1
run
meas tran t_start find v(xdut.t) at=2p
meas tran b_start find v(xdut.b) at=2p
meas tran t_end find v(xdut.t) at=5.5n
meas tran b_end find v(xdut.b) at=5.5n
meas tran mc_gds find @m.xdut.xmc.msky130_fd_pr__pfet_01v8[gds] at=5.5n
meas tran mb_gds find @m.xdut.xmb.msky130_fd_pr__nfet_01v8[gds] at=5.5n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata refresh.dat v(xdut.t) v(xdut.b) v(xdut.g)
.endc

.end
