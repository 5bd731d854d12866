* Layout generator test case: sizes just within the generator's limits
* XMa: W/nf = 502.5 nm rounds to 500 nm, 5 nm short of W = 1.005 um (0.4975 %, limit 0.5 %)
* XMb: finger of 420 nm and L of 150 nm, the kit's minimum
.subckt layout_limits_within in out vss
XMa out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.005 nf=2
XMb out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2
.ends layout_limits_within
