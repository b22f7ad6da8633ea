* Stand-in cells for the ring bench test: a ring that never starts.
.subckt ring en ring_out vdd vss
Rout ring_out vss 1k
Rsupply vdd vss 18k
.ends ring
.subckt tspc_toggle clk clr q qn vdd vss
Cload clk vss 2f
.ends tspc_toggle
