* ring, extracted by Magic
.subckt ring en ring_out vdd vss
X0 s1__x fb__a_1_2t0 xinv1_foot vss__label3xt0 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=0.5
X1 s1 fb xinv1_head__a_9_5t0 vdd__label2xt0 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.126 ps=1.14 w=0.84 l=0.15
X2 fbx vbn__a_7_1t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0 ps=0 w=0.42 l=4
R0 fb fb__a_1_2t0 120.5
R1 s1 s1__x 80.25
R2 vss vss__label3xt0 12.5
Cw0 fb vss 1e-15
Cw1 vdd__label2xt0 fb__a_1_2t0 2e-15
Cw2 fb__a_1_2t0 s1__x 4e-15
Cw3 fbx vss 8e-15
Cw4 s1 fbx 16e-15
Cw5 xinv1_foot vss__label3xt0 32e-15
Cw6 xinv1_foot xinv1_head__a_9_5t0 64e-15
Cw7 vbp vbn__a_7_1t0 128e-15
Cw8 ring_out__label1xt0 vss 256e-15
Cw9 en s2 512e-15
.ends ring
