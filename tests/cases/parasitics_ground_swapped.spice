* Ground capacitance case: parasitics_ground.spice with its lines swapped
C2 g__a_10_20n2 b__w_5_5t0 5f
C1 g__a_10_20n1 vss 3f
