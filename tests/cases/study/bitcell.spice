* a 6T cell in the form of Magic's extraction, for the study's weak-cell writer
.subckt hydsa_bitcell bl blb wl vdd vss
X0 q qb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 bl wl__label5xt1 q vss sky130_fd_pr__nfet_01v8 ad=0.1365 pd=1.49 as=0.12095 ps=1.085 w=0.42 l=0.15
X2 vss q qb vss sky130_fd_pr__nfet_01v8 ad=0.2144 pd=1.95 as=0.12095 ps=1.085 w=0.64 l=0.15
X3 q qb vss vss sky130_fd_pr__nfet_01v8 ad=0.12095 pd=1.085 as=0.2144 ps=1.95 w=0.64 l=0.15
X4 vdd q qb vdd sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1197 ps=1.41 w=0.42 l=0.15
X5 qb wl__label5xt0 blb vss sky130_fd_pr__nfet_01v8 ad=0.12095 pd=1.085 as=0.1365 ps=1.49 w=0.42 l=0.15
Rw0 wl wl__label5xt0 10
Rw1 wl wl__label5xt1 10
.ends hydsa_bitcell
