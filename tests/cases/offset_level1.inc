* sa_latch topology in level 1 devices, with {series} in front of dl

.subckt level1_latch dl dlb sae dout dout_n vdd vss
vseries dl_offset dl {series}
misol sa saebuf dl_offset vdd plv1 w=0.42u l=0.15u
misor sab saebuf dlb vdd plv1 w=0.42u l=0.15u
mnl sa sab tail vss nlv1 w=2u l=0.15u
mnr sab sa tail vss nlv1 w=2u l=0.15u
mpl sa sab vdd vdd plv1 w=1u l=0.15u
mpr sab sa vdd vdd plv1 w=1u l=0.15u
mfoot tail saebuf vss vss nlv1 w=1u l=0.15u
mbuf1n saeb sae vss vss nlv1 w=0.42u l=0.15u
mbuf1p saeb sae vdd vdd plv1 w=0.84u l=0.15u
mbuf2n saebuf saeb vss vss nlv1 w=1u l=0.15u
mbuf2p saebuf saeb vdd vdd plv1 w=2u l=0.15u
moutln dout_n sa vss vss nlv1 w=1u l=0.15u
moutlp dout_n sa vdd vdd plv1 w=2u l=0.15u
moutrn dout sab vss vss nlv1 w=1u l=0.15u
moutrp dout sab vdd vdd plv1 w=2u l=0.15u

* Level 1 devices have no capacitance of their own. These keep the regeneration time
* near that of the real latch, which the 5 ps steps of the bench can follow.
csa sa vss 20f
csab sab vss 20f
ctail tail vss 5f
csaeb saeb vss 1f
csaebuf saebuf vss 2f
.ends

.model nlv1 nmos level=1 vto=0.45 kp=250u lambda=0.1
.model plv1 pmos level=1 vto=-0.45 kp=90u lambda=0.1
