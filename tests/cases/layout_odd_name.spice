* Layout generator test case: an instance name with brackets, which Tcl would read as a command
.subckt layout_odd_name in out vss
XM[1] out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends layout_odd_name
