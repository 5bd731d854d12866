* Layout generator test case: a port that reaches no device
.subckt layout_open_port in out en vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends layout_open_port
