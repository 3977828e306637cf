* hydsa_bitcell as an rc extraction names its nets
.subckt hydsa_bitcell bl blb wl vdd vss
X0 q__t1 qb__t3 vdd__t3 vdd__t2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 bl__t0 wl__t1 q__t0 vss__t4 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 vss__t1 q__t3 qb__t1 vss__t0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X3 q__t2 qb__t4 vss__t3 vss__t2 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X4 vdd__t1 q__t4 qb__t0 vdd__t0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 qb__t2 wl__t0 blb__t0 vss__t5 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw17 bl bl__t0 239.127
.ends hydsa_bitcell
