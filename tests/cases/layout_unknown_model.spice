* Layout generator test case: a transistor of a kit that is not installed
.subckt layout_unknown in out vss
XMn out in vss vss nokit_fet L=0.15 W=1 nf=1
.ends layout_unknown
