* Stand-in cells for the ring drain test: a 500 MHz sine that runs on for
* exactly 1 ns after EN falls (at t_off) and then drops to 0 V. Where the sine
* is above mid-supply at the cut, the last edge is the cut itself, so the
* worst phase drains for 1.000 ns and the period is 2.000 ns.
.subckt ring en ring_out vdd vss
Bring ring_out vss V = (time < {t_off + 1n}) ? 0.9 + 0.9 * sin(2 * 3.14159265358979 * 5e8 * time) : 0
Rsupply vdd vss 18k
.ends ring
.subckt tspc_toggle clk clr q qn vdd vss
Cload clk vss 2f
.ends tspc_toggle
