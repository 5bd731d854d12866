* Layout generator test case: an ideal resistor, which can't be drawn
.subckt layout_ideal in out vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
R1 in out 1k
.ends layout_ideal
