* Stand-in cells for the tail-energy test. Each rising clock edge charges
* 20 fF from the counter's supply and each falling edge empties it to ground,
* so the counter takes C x VDD^2 = 64.8 fJ a ring cycle. The register is
* 180 kohm across its supply, 18 uW, so 90 fJ a cycle at 200 MHz.
.model etail_switch sw vt=0.9 vh=0 ron=1k roff=1e12
.subckt ring_buffer a y vdd vss
Bout y vss V = v(vdd, vss) - v(a, vss)
.ends ring_buffer
.subckt counter clk clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 vdd vss
Bclk_n clk_n vss V = 1.8 - v(clk, vss)
Scharge vdd bit clk vss etail_switch
Sempty bit vss clk_n vss etail_switch
Cbit bit vss 20f
.ends counter
.subckt hold_register load d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 vdd vss
Rsupply vdd vss 180k
.ends hold_register
