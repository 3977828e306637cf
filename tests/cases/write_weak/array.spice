* a cell of sa_col4_array as an rc extraction names it, with the pass gate of
* the cell below on the same bitline and one device line continued
.subckt sa_col4_array wl0 wl1 bl0 blb0 vdd vss
X0 x0_0_q__a_1t0 x0_0_qb__a_2t1 vdd__l1 vdd__l2 sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 bl0__l3 wl0__l4 x0_0_q__a_1t2 vss__l5 sky130_fd_pr__nfet_01v8
+ ad=0.1365 pd=1.49 as=0.12095 ps=1.085 w=0.42 l=0.15
X2 vss__l6 x0_0_q__a_1t3 x0_0_qb__a_2t2 vss__l7 sky130_fd_pr__nfet_01v8 ad=0.2144 pd=1.95 as=0.12095 ps=1.085 w=0.64 l=0.15
X3 x0_0_q__a_1t4 x0_0_qb vss__l8 vss__l9 sky130_fd_pr__nfet_01v8 ad=0.12095 pd=1.085 as=0.2144 ps=1.95 w=0.64 l=0.15
X4 vdd__l10 x0_0_q x0_0_qb__a_2t3 vdd__l11 sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1197 ps=1.41 w=0.42 l=0.15
X5 x0_0_qb__a_2t4 wl0__l12 blb0__l13 vss__l14 sky130_fd_pr__nfet_01v8 ad=0.12095 pd=1.085 as=0.1365 ps=1.49 w=0.42 l=0.15
X6 bl0 wl1 x0_1_q vss sky130_fd_pr__nfet_01v8 ad=0.1365 pd=1.49 as=0.12095 ps=1.085 w=0.42 l=0.15
R0 x0_0_q x0_0_q__a_1t0 100
R1 x0_0_qb x0_0_qb__a_2t1 100
C0 bl0 vss 1f
.ends sa_col4_array
