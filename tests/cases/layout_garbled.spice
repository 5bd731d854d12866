* Layout generator test case: a width that is not a number
.subckt layout_garbled in out vss
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=one nf=1
.ends layout_garbled
