* Layout generator test case: a finger of 415 nm, under the kit's 420 nm
.subckt layout_finger_narrow in out vss
XMa out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.83 nf=2
.ends layout_finger_narrow
