* Stand-in cells for the ring bench test: a source whose frequency falls
* linearly with temperature, a resistor whose current is known, and an exact
* divide-by-two of the source as bit 0.
* f = 500 MHz x (1 - 0.001 T) x (1 + 0.1 (VDD - 1.8)), so f(0 C) = 500 MHz and
* f(100 C) = 450 MHz at 1.8 V, and 10 mV more supply adds 0.1 %.
* R = 18 kohm x (1 + 0.001 (T - 27)), so at 25 C it draws 1.8^2 / 17964 = 180.36 uW.
.subckt ring en ring_out vdd vss
Bring ring_out vss V = 0.9 + 0.9 * sin(2 * 3.14159265358979 * 5e8 * (1 - 0.001 * temper) * (1 + 0.1 * (v(vdd) - 1.8)) * time)
Rsupply vdd vss 18k tc1=0.001
.ends ring
* q crosses mid-supply at every rise of ring_out, rising and falling in turn
.subckt tspc_toggle clk clr q qn vdd vss
Cload clk vss 2f
Bq q vss V = 0.5 * v(vdd) * (1 + tanh(50 * sin(3.14159265358979 * 5e8 * (1 - 0.001 * temper) * (1 + 0.1 * (v(vdd) - 1.8)) * time)))
.ends tspc_toggle
