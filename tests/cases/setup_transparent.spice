* Stand-in register whose bit 12 follows D at all times, so that even a D
* edge 0.5 ns after LOAD reaches the output.
.subckt hold_register load d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 vdd vss
Bfollow count12 vss V = v(d12, vss)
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
Rload load vss 1meg
Rsupply vdd vss 18k
.ends hold_register
