* Capacitance reader case: a capacitor with one node, on line 3
C1 g vss 1f
C2 g 1f
