* Stand-ins for a preset net that RC extraction split into pieces
* holder: the pieces hang on the net through wire resistance
.subckt holder vdd vss
R1 n n__p1 50
R2 n__p1 n__p2 50
C1 n__p2 vss 1f
Rleak n__p2 vdd 1meg
.ends

* holder_pulled: the far piece is held near vdd by a driver stronger than its wire
.subckt holder_pulled vdd vss
R1 n n__p1 10k
C1 n__p1 vss 1f
Rpull n__p1 vdd 1k
.ends

* holder_kit: the kit schematic's spelling, one node with a trailing #
.subckt holder_kit vdd vss
R1 n# vss 1meg
C1 n# vss 1f
.ends
