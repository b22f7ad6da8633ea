* Stand-in ring for the ring bench test at 1.71 V, written for
* tests/ring_bench.test: a source whose third rise through half of 1.71 V
* (0.855 V) falls inside the bench's first 4 ns try and whose third rise
* through 0.9 V falls after it. f = 561.5 MHz x (1 - 0.001 T) with no supply
* term: at 0 C the 0.855 V rises fall at 0.431, 2.212 and 3.993 ns and the
* 0.9 V rises at 0.445, 2.226 and 4.007 ns.
.subckt ring en ring_out vdd vss
Bring ring_out vss V = 0.9 - 0.9 * cos(2 * 3.14159265358979 * 5.615e8 * (1 - 0.001 * temper) * time)
Rsupply vdd vss 18k tc1=0.001
.ends ring
* q crosses mid-supply at every rise of ring_out through 0.9 V, rising and
* falling in turn
.subckt tspc_toggle clk clr q qn vdd vss
Cload clk vss 2f
Bq q vss V = 0.5 * v(vdd) * (1 + tanh(50 * sin(3.14159265358979 * 5.615e8 * (1 - 0.001 * temper) * time - 0.785398163397448)))
.ends tspc_toggle
