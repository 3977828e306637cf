hydsa_bitcell column read through the mux onto the data lines and sa_latch, sae held low

.csparam rail={vdd}

vsupply vdd 0 {vdd}
vpre pre_n 0 pwl(0 0 0.9n 0 0.95n {vdd} 1.65n {vdd} 1.7n 0)
vwl wl0 0 pwl(0 0 1n 0 1.05n {vdd} 1.6n {vdd} 1.65n 0)
vsae sae 0 0

* selected column: cell 0 holds q = 0
xc0 bl blb wl0 vdd 0 hydsa_bitcell
xc1 bl blb 0 vdd 0 hydsa_bitcell
xc2 bl blb 0 vdd 0 hydsa_bitcell
xc3 bl blb 0 vdd 0 hydsa_bitcell
xc4 bl blb 0 vdd 0 hydsa_bitcell
xc5 bl blb 0 vdd 0 hydsa_bitcell
xc6 bl blb 0 vdd 0 hydsa_bitcell
xc7 bl blb 0 vdd 0 hydsa_bitcell
xc8 bl blb 0 vdd 0 hydsa_bitcell
xc9 bl blb 0 vdd 0 hydsa_bitcell
xc10 bl blb 0 vdd 0 hydsa_bitcell
xc11 bl blb 0 vdd 0 hydsa_bitcell
xc12 bl blb 0 vdd 0 hydsa_bitcell
xc13 bl blb 0 vdd 0 hydsa_bitcell
xc14 bl blb 0 vdd 0 hydsa_bitcell
xc15 bl blb 0 vdd 0 hydsa_bitcell
xpre0 bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
xpre1 blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1

* mux of the selected column on, transmission gates of n 0.42 and p 0.84
xmuxn bl vdd dl 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xmuxp bl 0 dl vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
xmuxnb blb vdd dlb 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xmuxpb blb 0 dlb vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1

* the three other columns: bitlines held at VDD, their mux gates off
xoffn1 vdd 0 dl 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xoffp1 vdd vdd dl vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
xoffnb1 vdd 0 dlb 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xoffpb1 vdd vdd dlb vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
xoffn2 vdd 0 dl 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xoffp2 vdd vdd dl vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
xoffnb2 vdd 0 dlb 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xoffpb2 vdd vdd dlb vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
xoffn3 vdd 0 dl 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xoffp3 vdd vdd dl vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
xoffnb3 vdd 0 dlb 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xoffpb3 vdd vdd dlb vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1

* data lines: precharge, equaliser, the write stack that pulls them low, and
* the 16.96 um of wire that hydsa size assumes (0.285 fF per um), as capacitors
xdpre0 dl pre_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
xdpre1 dlb pre_n vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
xdeq dl pre_n dlb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
xwr dl 0 wmid 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1
xwrs wmid 0 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1
xwrb dlb 0 wmidb 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1
xwrsb wmidb 0 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1
cwire dl 0 4.83f
cwireb dlb 0 4.83f

* latch core with its outputs loaded
xdut dl dlb sae dout dout_n vdd 0 sa_latch
cdout dout 0 10f
cdoutn dout_n 0 10f

.nodeset v(xc0.q)=0 v(xc0.qb)={vdd}
.nodeset v(xc1.q)={vdd} v(xc2.q)={vdd} v(xc3.q)={vdd} v(xc4.q)={vdd} v(xc5.q)={vdd} v(xc6.q)={vdd} v(xc7.q)={vdd} v(xc8.q)={vdd} v(xc9.q)={vdd} v(xc10.q)={vdd} v(xc11.q)={vdd} v(xc12.q)={vdd} v(xc13.q)={vdd} v(xc14.q)={vdd} v(xc15.q)={vdd}

.control
tran 2p 2.8n

* wordline at 50 % to a 100 mV split between the latch nodes
let latch_split = v(xdut.sab) - v(xdut.sa)
meas tran t_latch trig v(wl0) val=0.5*rail rise=1 targ latch_split val=0.1 rise=1
let split_ps = 1e12 * t_latch
* Restore: the wordline falls at 1.6 ns and precharge runs from 1.7 ns. The charge
* drawn from vdd until 2.8 ns refills the column, the data lines and the latch nodes.
meas tran drawn integ i(vsupply) from=1.6n to=2.8n
meas tran bl_end find v(bl) at=1.6n
meas tran dl_end find v(dl) at=1.6n
meas tran sa_end find v(xdut.sa) at=1.6n
let restore_fj = -1e15 * rail * drawn
let bl_drop_v = rail - bl_end
let dl_drop_v = rail - dl_end
let sa_drop_v = rail - sa_end
print split_ps restore_fj bl_drop_v dl_drop_v sa_drop_v
wrdata latch_split.txt latch_split
.endc

.end
