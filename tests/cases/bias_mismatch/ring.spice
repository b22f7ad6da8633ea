* ring, extracted by Magic
.subckt ring en ring_out vdd vss
X0 xinv1_foot__a_1_2t0 vbn__a_3_4t0 vss__label3xt0 vss__label3xt1 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=0.5
X1 vbp__a_5_6t0 vdd__label2xt0 vss__label3xt2 vss__label3xt3 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=14
X2 vdd__label2xt1 vss__label3xt4 vbn__a_3_4t1 vdd__label2xt2 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=4
X3 vbp__a_5_6t1 vss__label3xt5 vss__label3xt6 vdd__label2xt3 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=4
X4 vbn__a_3_4t2 vdd__label2xt4 vdd__label2xt5 vss__label3xt7 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X5 vdd__label2xt6 vbp__a_5_6t2 vdd__label2xt6 vdd__label2xt7 sky130_fd_pr__pfet_01v8 ad=0.126 pd=1.14 as=0 ps=0 w=0.84 l=4
X6 vbp__a_5_6t3 vbp__a_5_6t3 vdd__label2xt12 vdd__label2xt13 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.5
X7 vss__label3xt12 vbn__a_3_4t3 vbn__a_3_4t3 vss__label3xt13 sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X8 vss__label3xt14 vbn__a_3_4t4 vss__label3xt14 vss__label3xt15 sky130_fd_pr__nfet_01v8 ad=0.063 pd=0.72 as=0 ps=0 w=0.42 l=4
X9 xinv1_head__a_7_8t0 vbp__a_5_6t4 vdd__label2xt14 vdd__label2xt15 sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.126 ps=1.14 w=0.84 l=0.5
R0 vbp vbp__a_5_6t0 20.5
C0 vbp vss 1e-15
.ends ring
* tspc_toggle, extracted by Magic
.subckt tspc_toggle clk clr q qn vdd vss
X0 vbn vdd vdd vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
.ends tspc_toggle
