* Stand-in register for the set-up test: a master-slave latch on bit 12 whose
* D reaches the master through two ideal delays, 0.2 ns and 0.35 ns. The
* larger of the two delayed copies is taken, so a rising D needs a lead of
* 0.2 ns and a falling D one of 0.35 ns.
.subckt hold_register load d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 vdd vss
Bdrive drive vss V = 2 * v(d12, vss)
Rrise drive rise_in 50
Trise rise_in vss rise vss Z0=50 TD=0.2n
Rrise_end rise vss 50
Rfall drive fall_in 50
Tfall fall_in vss fall vss Z0=50 TD=0.35n
Rfall_end fall vss 50
Bd d vss V = max(v(rise, vss), v(fall, vss))
Bmaster vss master I = v(load, vss) < 0.9 ? 1m * v(d, master) : 0
Cmaster master vss 1f
Rmaster master vss 1G
Bslave vss count12 I = v(load, vss) > 0.9 ? 1m * v(master, count12) : 0
Cslave count12 vss 1f
Rslave count12 vss 1G
Rbits0 count0 vss 1meg
Rbits1 count1 vss 1meg
Rbits2 count2 vss 1meg
Rbits3 count3 vss 1meg
Rbits4 count4 vss 1meg
Rbits5 count5 vss 1meg
Rbits6 count6 vss 1meg
Rbits7 count7 vss 1meg
Rbits8 count8 vss 1meg
Rbits9 count9 vss 1meg
Rbits10 count10 vss 1meg
Rbits11 count11 vss 1meg
Rsupply vdd vss 18k
.ends hold_register
