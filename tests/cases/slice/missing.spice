** sa_col4 cut down to three devices and the latch core, for tests/slice.test
.subckt sa_col4 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_n sel0 sel1 sel2 sel3 sae we din dout dout_n vdd vss
*.PININFO bl0:B blb0:B
XMPRE0 bl0 pre_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 m=1
* XMEQ0 left out
XMWDB wmidb din vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.265 as=0.265 pd=2.53 ps=2.53
+ m=1
xlatch dl dlb sae dout dout_n vdd vss sa_latch
.ends

* expanding   symbol:  sa_latch.sym # of pins=7
.subckt sa_latch dl dlb sae dout dout_n vdd vss
*.PININFO dl:I dlb:I sae:I dout:O dout_n:O vdd:B vss:B
XMISOL sa saebuf dl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37 m=1
.ends
