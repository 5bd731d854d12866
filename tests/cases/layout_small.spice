* Layout generator test case: an inverter, a switch in its own deep n-well and one MIM capacitor
.subckt layout_small in out clk vdd vss
XMn clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2
XMp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMs in clkb out out sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=2
XC out vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 mult=1
.ends layout_small
