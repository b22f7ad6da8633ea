* Stand-in cells for the ring bench test: the ring of ring_standin.spice with
* a bit 0 that does not divide, its q rising once per ring period.
.subckt ring en ring_out vdd vss
Bring ring_out vss V = 0.9 + 0.9 * sin(2 * 3.14159265358979 * 5e8 * (1 - 0.001 * temper) * (1 + 0.1 * (v(vdd) - 1.8)) * time)
Rsupply vdd vss 18k tc1=0.001
.ends ring
.subckt tspc_toggle clk clr q qn vdd vss
Cload clk vss 2f
Bq q vss V = 0.5 * v(vdd) * (1 + tanh(50 * sin(2 * 3.14159265358979 * 5e8 * (1 - 0.001 * temper) * (1 + 0.1 * (v(vdd) - 1.8)) * time)))
.ends tspc_toggle
