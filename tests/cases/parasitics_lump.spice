* Wiring file case: xnet and ynet are not in the schematic, so they join vss; 49 aF is dropped, 51 aF kept
C1 g__a1 vss 2f
C2 g__a2 xnet__n1 1f
C3 g__a1 ynet 0.5f
C4 g vdd 49a
C5 g t 51a
C6 g yg 1.004f
C7 xnet ynet 9f
