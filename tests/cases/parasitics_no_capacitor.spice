* Capacitance reader case: devices and resistors, no capacitor
.subckt parasitics_no_capacitor a b
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 a b 10
.ends
