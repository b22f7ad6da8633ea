* Stand-in cells for the ring bench test: a ring that never starts.
.subckt ring en ring_out vdd vss
Rout ring_out vss 1k
Rsupply vdd vss 18k
.ends ring
.subckt ring_inv_f1 a y vdd vss
Cload a vss 2f
.ends ring_inv_f1
