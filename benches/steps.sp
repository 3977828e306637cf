hydsa_bitcell column, the steps of the reference exercise: bare bitline, latch on the bitlines, switch opened and left closed

.include column.inc
.include steps.inc
.csparam rail={vdd}

vsupply vdd 0 {vdd}
vpre pre_n 0 pwl(0 0 0.9n 0 0.95n {vdd})
vwl wl0 0 pwl(0 0 1n 0 1.05n {vdd})
* sae at 50 % t_sae after the wordline at 50 %
vsae sae 0 pwl(0 0 {1.025n + t_sae - 25p} 0 {1.025n + t_sae + 25p} {vdd})

* Every column reads a stored 0 in its cell 0, so bl falls. Cell 0 is set by .ic,
* because with a .nodeset a stored 1 settled at q = 0 at ff_cold in read_core.

* step 1: the bare bitline, mux off
xc0_bare bl_bare blb_bare wl0 vdd 0 hydsa_bitcell
xc1_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc2_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc3_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc4_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc5_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc6_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc7_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc8_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc9_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc10_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc11_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc12_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc13_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc14_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xc15_bare bl_bare blb_bare 0 vdd 0 hydsa_bitcell
xcol_bare bl_bare blb_bare vdd vdd pre_n 0 vdd vdd 0 bench_column
.ic v(xc0_bare.q)=0 v(xc0_bare.qb)={vdd}
.nodeset v(xc1_bare.q)={vdd} v(xc2_bare.q)={vdd} v(xc3_bare.q)={vdd} v(xc4_bare.q)={vdd} v(xc5_bare.q)={vdd} v(xc6_bare.q)={vdd} v(xc7_bare.q)={vdd}
.nodeset v(xc8_bare.q)={vdd} v(xc9_bare.q)={vdd} v(xc10_bare.q)={vdd} v(xc11_bare.q)={vdd} v(xc12_bare.q)={vdd} v(xc13_bare.q)={vdd} v(xc14_bare.q)={vdd} v(xc15_bare.q)={vdd}

* steps 2 and 4: the latch on the data lines through switches held closed
xc0_closed bl_closed blb_closed wl0 vdd 0 hydsa_bitcell
xc1_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc2_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc3_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc4_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc5_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc6_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc7_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc8_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc9_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc10_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc11_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc12_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc13_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc14_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xc15_closed bl_closed blb_closed 0 vdd 0 hydsa_bitcell
xcol_closed bl_closed blb_closed dl_closed dlb_closed pre_n vdd 0 vdd 0 bench_column
* the three other columns: bitlines held at VDD, their mux gates off
xoff1_closed vdd vdd dl_closed dlb_closed pre_n 0 vdd vdd 0 bench_column
xoff2_closed vdd vdd dl_closed dlb_closed pre_n 0 vdd vdd 0 bench_column
xoff3_closed vdd vdd dl_closed dlb_closed pre_n 0 vdd vdd 0 bench_column
xdl_closed dl_closed dlb_closed pre_n 0 0 0 vdd 0 bench_dataline
cwire_closed dl_closed 0 12.94f
cwireb_closed dlb_closed 0 12.94f
xlatch_closed dl_closed dlb_closed sa_closed sab_closed 0 sae vdd 0 bench_latch
.ic v(xc0_closed.q)=0 v(xc0_closed.qb)={vdd}
.nodeset v(xc1_closed.q)={vdd} v(xc2_closed.q)={vdd} v(xc3_closed.q)={vdd} v(xc4_closed.q)={vdd} v(xc5_closed.q)={vdd} v(xc6_closed.q)={vdd} v(xc7_closed.q)={vdd}
.nodeset v(xc8_closed.q)={vdd} v(xc9_closed.q)={vdd} v(xc10_closed.q)={vdd} v(xc11_closed.q)={vdd} v(xc12_closed.q)={vdd} v(xc13_closed.q)={vdd} v(xc14_closed.q)={vdd} v(xc15_closed.q)={vdd}

* step 3: the same latch, its switches opened by sae
xc0_open bl_open blb_open wl0 vdd 0 hydsa_bitcell
xc1_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc2_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc3_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc4_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc5_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc6_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc7_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc8_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc9_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc10_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc11_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc12_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc13_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc14_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xc15_open bl_open blb_open 0 vdd 0 hydsa_bitcell
xcol_open bl_open blb_open dl_open dlb_open pre_n vdd 0 vdd 0 bench_column
* the three other columns: bitlines held at VDD, their mux gates off
xoff1_open vdd vdd dl_open dlb_open pre_n 0 vdd vdd 0 bench_column
xoff2_open vdd vdd dl_open dlb_open pre_n 0 vdd vdd 0 bench_column
xoff3_open vdd vdd dl_open dlb_open pre_n 0 vdd vdd 0 bench_column
xdl_open dl_open dlb_open pre_n 0 0 0 vdd 0 bench_dataline
cwire_open dl_open 0 12.94f
cwireb_open dlb_open 0 12.94f
xlatch_open dl_open dlb_open sa_open sab_open sae sae vdd 0 bench_latch
.ic v(xc0_open.q)=0 v(xc0_open.qb)={vdd}
.nodeset v(xc1_open.q)={vdd} v(xc2_open.q)={vdd} v(xc3_open.q)={vdd} v(xc4_open.q)={vdd} v(xc5_open.q)={vdd} v(xc6_open.q)={vdd} v(xc7_open.q)={vdd}
.nodeset v(xc8_open.q)={vdd} v(xc9_open.q)={vdd} v(xc10_open.q)={vdd} v(xc11_open.q)={vdd} v(xc12_open.q)={vdd} v(xc13_open.q)={vdd} v(xc14_open.q)={vdd} v(xc15_open.q)={vdd}

* the product: sa_latch with its own buffer, switches and output inverters
xc0_core bl_core blb_core wl0 vdd 0 hydsa_bitcell
xc1_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc2_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc3_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc4_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc5_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc6_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc7_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc8_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc9_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc10_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc11_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc12_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc13_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc14_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xc15_core bl_core blb_core 0 vdd 0 hydsa_bitcell
xcol_core bl_core blb_core dl_core dlb_core pre_n vdd 0 vdd 0 bench_column
* the three other columns: bitlines held at VDD, their mux gates off
xoff1_core vdd vdd dl_core dlb_core pre_n 0 vdd vdd 0 bench_column
xoff2_core vdd vdd dl_core dlb_core pre_n 0 vdd vdd 0 bench_column
xoff3_core vdd vdd dl_core dlb_core pre_n 0 vdd vdd 0 bench_column
xdl_core dl_core dlb_core pre_n 0 0 0 vdd 0 bench_dataline
cwire_core dl_core 0 12.94f
cwireb_core dlb_core 0 12.94f
xdut dl_core dlb_core sae pre_n dout dout_n vdd 0 sa_latch
cdout dout 0 10f
cdoutn dout_n 0 10f
.ic v(xc0_core.q)=0 v(xc0_core.qb)={vdd}
.nodeset v(xc1_core.q)={vdd} v(xc2_core.q)={vdd} v(xc3_core.q)={vdd} v(xc4_core.q)={vdd} v(xc5_core.q)={vdd} v(xc6_core.q)={vdd} v(xc7_core.q)={vdd}
.nodeset v(xc8_core.q)={vdd} v(xc9_core.q)={vdd} v(xc10_core.q)={vdd} v(xc11_core.q)={vdd} v(xc12_core.q)={vdd} v(xc13_core.q)={vdd} v(xc14_core.q)={vdd} v(xc15_core.q)={vdd}

.control
tran 2p 2.2n

* wordline at 50 % to each falling node at VDD/2
meas tran t_bare trig v(wl0) val=0.5*rail rise=1 targ v(bl_bare) val=0.5*rail fall=1
meas tran t_latch trig v(wl0) val=0.5*rail rise=1 targ v(bl_closed) val=0.5*rail fall=1
meas tran t_iso trig v(wl0) val=0.5*rail rise=1 targ v(sa_open) val=0.5*rail fall=1
meas tran t_noiso trig v(wl0) val=0.5*rail rise=1 targ v(sa_closed) val=0.5*rail fall=1
meas tran t_core trig v(wl0) val=0.5*rail rise=1 targ v(xdut.sa) val=0.5*rail fall=1
let t_bare_ps = 1e12 * t_bare
let t_latch_ps = 1e12 * t_latch
let t_iso_ps = 1e12 * t_iso
let t_noiso_ps = 1e12 * t_noiso
let t_core_ps = 1e12 * t_core
print t_bare_ps t_latch_ps t_iso_ps t_noiso_ps t_core_ps
wrdata steps.txt v(wl0) v(sae) v(bl_bare) v(bl_closed) v(sa_open) v(sa_closed) v(xdut.sa)
.endc

.end
