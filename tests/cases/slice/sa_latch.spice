** sa_latch of the cut-down sa_col4 cases
.subckt sa_latch dl dlb sae dout dout_n vdd vss
*.PININFO dl:I dlb:I sae:I dout:O dout_n:O vdd:B vss:B
XMISOL sa saebuf dl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 m=1
.ends
