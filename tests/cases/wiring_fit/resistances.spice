* Written for tests/wiring_fit.test: a flattened cell whose every kind of
* terminal has a resistance worked out by hand in the test
.subckt ring en ring_out vdd vss
X1 s1__a fb__g1 xinv1_foot__a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X2 xinv1_foot__b vbn vss__a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
X3 s1__b fb__g2 xinv1_head__a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 xinv1_head__b vbp vdd__a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
X5 fb__d s1__c vss__b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 ring_out__a vbp vdd__b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X7 vss__c vbn vss__c vss sky130_fd_pr__nfet_01v8 w=0.42 l=4
Rw1 s1__a s1 100
Rw2 s1__b s1 300
Rw3 s1__c s1 50
Rw4 fb__g1 fb 150
Rw5 fb__g2 fb 250
Rw6 fb__d fb 100
Rw7 vss__a vss 400
Rw8 vss__b vss 200
Rw9 vss__c vss 1000
Rw10 vdd__a vdd 500
Rw11 vdd__b vdd 300
Rw12 xinv1_foot__a xinv1_foot__b 360
Rw13 xinv1_head__a xinv1_head__b 240
Rw14 ring_out__a ring_out 10
C1 s1 vss 1e-15
.ends
