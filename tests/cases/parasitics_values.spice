* Capacitance reader case: scale suffixes, a continuation, pieces of one net and a capacitor inside a net
.subckt parasitics_values a b vss
X1 a__p1 b__p1 vss nokit_device w=1
R1 a__p1 a__p2 12.5
C1 a__p1 b__p1 1.5f
C2 a__p2 B__p7 2e-15
C3 a__p1 vss 0.25p $ from Magic's inline comment
c4 b__p3 vss 500aF
C5 a__p2
+ vss
+ 1.25e-15
C6 a__p1 a__p2 7f
.ends
