* Layout generator test case: a subcircuit without .ends
.subckt layout_unended in out vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
