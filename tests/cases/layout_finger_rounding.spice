* Layout generator test case: W/nf = 497.5 nm rounds 5 nm away from W = 0.995 um (0.503 %, limit 0.5 %)
.subckt layout_finger_rounding in out vss
XMa out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.995 nf=2
.ends layout_finger_rounding
