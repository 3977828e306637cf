hydsa_bitcell column read through the mux onto the data lines and sa_latch, sae held low, both data values

.include column.inc
.csparam rail={vdd}

vpre pre_n 0 pwl(0 0 0.9n 0 0.95n {vdd} 1.65n {vdd} 1.7n 0)
vwl wl0 0 pwl(0 0 1n 0 1.05n {vdd} 1.6n {vdd} 1.65n 0)
vsae sae 0 0

* Each read has its own supply, for its energy. Cell 0 of each column is set by .ic,
* because with a .nodeset the stored 1 settled at q = 0 at ff_cold.

* read of a stored 0: cell 0 holds q = 0, so bl falls
vsupply0 vdd0 0 {vdd}
xc0_0 bl0 blb0 wl0 vdd0 0 hydsa_bitcell
xc1_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc2_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc3_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc4_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc5_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc6_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc7_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc8_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc9_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc10_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc11_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc12_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc13_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc14_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xc15_0 bl0 blb0 0 vdd0 0 hydsa_bitcell
xcol0 bl0 blb0 dl0 dlb0 pre_n vdd0 0 vdd0 0 bench_column
* the three other columns: bitlines held at VDD, their mux gates off
xoff1_0 vdd0 vdd0 dl0 dlb0 pre_n 0 vdd0 vdd0 0 bench_column
xoff2_0 vdd0 vdd0 dl0 dlb0 pre_n 0 vdd0 vdd0 0 bench_column
xoff3_0 vdd0 vdd0 dl0 dlb0 pre_n 0 vdd0 vdd0 0 bench_column
* data lines: precharge, equaliser, write stacks off, and the 12.94 fF of wire that
* the extracted sa_col4 carries on each data line, as capacitors
xdl0 dl0 dlb0 pre_n 0 0 0 vdd0 0 bench_dataline
cwire0 dl0 0 12.94f
cwireb0 dlb0 0 12.94f
xdut0 dl0 dlb0 sae pre_n dout0 dout_n0 vdd0 0 sa_latch
cdout0 dout0 0 10f
cdoutn0 dout_n0 0 10f
.ic v(xc0_0.q)=0 v(xc0_0.qb)={vdd}
.nodeset v(xc1_0.q)={vdd} v(xc2_0.q)={vdd} v(xc3_0.q)={vdd} v(xc4_0.q)={vdd} v(xc5_0.q)={vdd} v(xc6_0.q)={vdd} v(xc7_0.q)={vdd}
.nodeset v(xc8_0.q)={vdd} v(xc9_0.q)={vdd} v(xc10_0.q)={vdd} v(xc11_0.q)={vdd} v(xc12_0.q)={vdd} v(xc13_0.q)={vdd} v(xc14_0.q)={vdd} v(xc15_0.q)={vdd}

* read of a stored 1: cell 0 holds q = 1, so blb falls
vsupply1 vdd1 0 {vdd}
xc0_1 bl1 blb1 wl0 vdd1 0 hydsa_bitcell
xc1_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc2_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc3_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc4_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc5_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc6_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc7_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc8_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc9_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc10_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc11_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc12_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc13_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc14_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xc15_1 bl1 blb1 0 vdd1 0 hydsa_bitcell
xcol1 bl1 blb1 dl1 dlb1 pre_n vdd1 0 vdd1 0 bench_column
* the three other columns: bitlines held at VDD, their mux gates off
xoff1_1 vdd1 vdd1 dl1 dlb1 pre_n 0 vdd1 vdd1 0 bench_column
xoff2_1 vdd1 vdd1 dl1 dlb1 pre_n 0 vdd1 vdd1 0 bench_column
xoff3_1 vdd1 vdd1 dl1 dlb1 pre_n 0 vdd1 vdd1 0 bench_column
* data lines: precharge, equaliser, write stacks off, and the 12.94 fF of wire that
* the extracted sa_col4 carries on each data line, as capacitors
xdl1 dl1 dlb1 pre_n 0 0 0 vdd1 0 bench_dataline
cwire1 dl1 0 12.94f
cwireb1 dlb1 0 12.94f
xdut1 dl1 dlb1 sae pre_n dout1 dout_n1 vdd1 0 sa_latch
cdout1 dout1 0 10f
cdoutn1 dout_n1 0 10f
.ic v(xc0_1.q)={vdd} v(xc0_1.qb)=0
.nodeset v(xc1_1.q)={vdd} v(xc2_1.q)={vdd} v(xc3_1.q)={vdd} v(xc4_1.q)={vdd} v(xc5_1.q)={vdd} v(xc6_1.q)={vdd} v(xc7_1.q)={vdd}
.nodeset v(xc8_1.q)={vdd} v(xc9_1.q)={vdd} v(xc10_1.q)={vdd} v(xc11_1.q)={vdd} v(xc12_1.q)={vdd} v(xc13_1.q)={vdd} v(xc14_1.q)={vdd} v(xc15_1.q)={vdd}

.control
tran 2p 2.8n

* wordline at 50 %, and from there to a 100 mV split between the latch nodes
meas tran t_wl when v(wl0)=0.5*rail rise=1
let split0 = v(xdut0.sab) - v(xdut0.sa)
let split1 = v(xdut1.sa) - v(xdut1.sab)
meas tran t_latch0 trig v(wl0) val=0.5*rail rise=1 targ split0 val=0.1 rise=1
meas tran t_latch1 trig v(wl0) val=0.5*rail rise=1 targ split1 val=0.1 rise=1
let wl_ps = 1e12 * t_wl
let split0_ps = 1e12 * t_latch0
let split1_ps = 1e12 * t_latch1
let split_ps = split0_ps
if split1_ps gt split0_ps
  let split_ps = split1_ps
end

* Restore: the wordline falls at 1.6 ns and precharge runs from 1.7 ns. The charge
* drawn from each supply until 2.8 ns refills the falling bitline, data line and
* latch node of its read.
meas tran drawn0 integ i(vsupply0) from=1.6n to=2.8n
meas tran drawn1 integ i(vsupply1) from=1.6n to=2.8n
meas tran bl0_end find v(bl0) at=1.6n
meas tran dl0_end find v(dl0) at=1.6n
meas tran sa0_end find v(xdut0.sa) at=1.6n
meas tran bl1_end find v(blb1) at=1.6n
meas tran dl1_end find v(dlb1) at=1.6n
meas tran sa1_end find v(xdut1.sab) at=1.6n
let restore0_fj = -1e15 * rail * drawn0
let restore1_fj = -1e15 * rail * drawn1
let bl_drop0_v = rail - bl0_end
let dl_drop0_v = rail - dl0_end
let sa_drop0_v = rail - sa0_end
let bl_drop1_v = rail - bl1_end
let dl_drop1_v = rail - dl1_end
let sa_drop1_v = rail - sa1_end
print wl_ps split0_ps split1_ps split_ps
print restore0_fj bl_drop0_v dl_drop0_v sa_drop0_v
print restore1_fj bl_drop1_v dl_drop1_v sa_drop1_v
wrdata latch_split0.txt split0
wrdata latch_split1.txt split1
.endc

.end
