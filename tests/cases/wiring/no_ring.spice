* ring_nand, extracted by Magic
.subckt ring_nand a b y vdd vss
R0 y y__a_1_1t0 10
C0 y vss 1e-15
.ends ring_nand
