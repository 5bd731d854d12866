* Layout generator test case: L of 145 nm, under the kit's 150 nm
.subckt layout_length_short in out vss
XMa out in vss vss sky130_fd_pr__nfet_01v8 L=0.145 W=1 nf=1
.ends layout_length_short
