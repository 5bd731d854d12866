bsw_fast track case: charge sharing, on-resistance and boost rise

* The hold phase is long enough for Mc and Mb to charge Cb to vdd, and the clock edges are
* ideal (20 ps). A small current drawn from vout late in track gives Ms's on-resistance.
.param vdd=1.8
.param vin_dc=0.9
.param iprobe=50u

* supply, enable and a DC input without source resistance
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vin vin 0 {vin_dc}

* clock: hold until 10 ns, then one track phase
Vclk clk 0 PULSE(0 {vdd} 10n 20p 20p 4.48n 100n)

* on-resistance probe: draw iprobe from vout from 14.05 ns
Iprobe vout 0 PWL(0 0 14.05n 0 14.1n {iprobe})

Xdut vin vout clk en vdd 0 bsw_fast

.ic v(vout)=0.9
.options reltol=1e-5 abstol=1e-13 vntol=1e-7
.tran 2p 14.46n

* device quantities are saved only when asked for
.save all
.save @m.xdut.xms.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xmi.msky130_fd_pr__nfet_01v8[gds]
.save @m.xdut.xmt.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xms.msky130_fd_pr__nfet_01v8[cgg]
.save @m.xdut.xmi.msky130_fd_pr__nfet_01v8[cgg] @m.xdut.xmc.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmtp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xms.msky130_fd_pr__nfet_01v8[cgso]
.save @m.xdut.xms.msky130_fd_pr__nfet_01v8[cgdo] @m.xdut.xms.msky130_fd_pr__nfet_01v8[cgbo]

.control
set num_threads=1
run

* track state before the probe
meas tran g_v find v(xdut.g) at=14n
meas tran t_v find v(xdut.t) at=14n
meas tran b_v find v(xdut.b) at=14n
meas tran gi_v find v(xdut.gi) at=14n
meas tran mtg_v find v(xdut.mtg) at=14n
meas tran vin_v find v(vin) at=14n
meas tran vout_before find v(vout) at=14n
meas tran vout_after find v(vout) at=14.45n
meas tran vin_after find v(vin) at=14.45n

* small-signal parameters of the devices in track; cgg leaves out the overlaps
meas tran ms_gds find @m.xdut.xms.msky130_fd_pr__nfet_01v8[gds] at=14n
meas tran mi_gds find @m.xdut.xmi.msky130_fd_pr__nfet_01v8[gds] at=14n
meas tran mt_gds find @m.xdut.xmt.msky130_fd_pr__pfet_01v8[gds] at=14n
meas tran ms_cgg find @m.xdut.xms.msky130_fd_pr__nfet_01v8[cgg] at=14n
meas tran mi_cgg find @m.xdut.xmi.msky130_fd_pr__nfet_01v8[cgg] at=14n
meas tran ms_cgso find @m.xdut.xms.msky130_fd_pr__nfet_01v8[cgso] at=14n
meas tran ms_cgdo find @m.xdut.xms.msky130_fd_pr__nfet_01v8[cgdo] at=14n
meas tran ms_cgbo find @m.xdut.xms.msky130_fd_pr__nfet_01v8[cgbo] at=14n

* charge returned to vdd and to mtg from the top plate at the start of track
meas tran mc_charge integ @m.xdut.xmc.msky130_fd_pr__pfet_01v8[id] from=9.9n to=14n
meas tran mtp_charge integ @m.xdut.xmtp.msky130_fd_pr__pfet_01v8[id] from=9.9n to=14n

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata track.dat v(clk) v(vin) v(xdut.g) v(xdut.t) v(xdut.b) v(xdut.gi) v(xdut.mtg) v(xdut.hd) v(xdut.mtk)
.endc

.end
