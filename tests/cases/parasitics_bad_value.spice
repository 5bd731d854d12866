* Capacitance reader case: a value that is not a number, on line 3
C1 g vss 1f
C2 g vdd 1.2.3f
