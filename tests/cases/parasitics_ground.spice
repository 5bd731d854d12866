* Ground capacitance case: g has 3 fF to vss, which stays fixed, and 5 fF to b, which follows the input
C1 g__a_10_20n1 vss 3f
C2 g__a_10_20n2 b__w_5_5t0 5f
