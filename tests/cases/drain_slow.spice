* Stand-in cells for the ring drain test: a 120 MHz sine, slower than the
* split ring at ss and 100 C (147 MHz), that runs on for exactly 1 ns after EN
* falls and then drops to 0 V. The period is 8.333 ns and the worst phase
* drains for 1.000 ns.
.subckt ring en ring_out vdd vss
Bring ring_out vss V = (time < {t_off + 1n}) ? 0.9 + 0.9 * sin(2 * 3.14159265358979 * 1.2e8 * time) : 0
Rsupply vdd vss 18k
.ends ring
.subckt tspc_toggle clk clr q qn vdd vss
Cload clk vss 2f
.ends tspc_toggle
