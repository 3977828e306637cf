hydsa_bitcell column of 16 rows: bitline capacitance by charge, and the bare discharge

.param rows=16
.include column.inc
.csparam rail={vdd}

vsupply vdd 0 {vdd}

* charge measurement: bl ramps down 200 mV in 10 ns with every wordline low
xc0 blc blbc 0 vdd 0 hydsa_bitcell
xc1 blc blbc 0 vdd 0 hydsa_bitcell
xc2 blc blbc 0 vdd 0 hydsa_bitcell
xc3 blc blbc 0 vdd 0 hydsa_bitcell
xc4 blc blbc 0 vdd 0 hydsa_bitcell
xc5 blc blbc 0 vdd 0 hydsa_bitcell
xc6 blc blbc 0 vdd 0 hydsa_bitcell
xc7 blc blbc 0 vdd 0 hydsa_bitcell
xc8 blc blbc 0 vdd 0 hydsa_bitcell
xc9 blc blbc 0 vdd 0 hydsa_bitcell
xc10 blc blbc 0 vdd 0 hydsa_bitcell
xc11 blc blbc 0 vdd 0 hydsa_bitcell
xc12 blc blbc 0 vdd 0 hydsa_bitcell
xc13 blc blbc 0 vdd 0 hydsa_bitcell
xc14 blc blbc 0 vdd 0 hydsa_bitcell
xc15 blc blbc 0 vdd 0 hydsa_bitcell
xcolc blc blbc dlc dlbc vdd 0 vdd vdd 0 bench_column
vblc blc 0 pwl(0 {vdd} 1n {vdd} 11n {vdd - 0.2})
vblbc blbc 0 {vdd}
vdlc dlc 0 {vdd}
vdlbc dlbc 0 {vdd}
.nodeset v(xc0.q)={vdd} v(xc1.q)={vdd} v(xc2.q)={vdd} v(xc3.q)={vdd}
.nodeset v(xc4.q)={vdd} v(xc5.q)={vdd} v(xc6.q)={vdd} v(xc7.q)={vdd}
.nodeset v(xc8.q)={vdd} v(xc9.q)={vdd} v(xc10.q)={vdd} v(xc11.q)={vdd}
.nodeset v(xc12.q)={vdd} v(xc13.q)={vdd} v(xc14.q)={vdd} v(xc15.q)={vdd}

* bare discharge: the same column, cell 0 holds q = 0 and its wordline rises at 1 ns
xd0 bld blbd wl0 vdd 0 hydsa_bitcell
xd1 bld blbd 0 vdd 0 hydsa_bitcell
xd2 bld blbd 0 vdd 0 hydsa_bitcell
xd3 bld blbd 0 vdd 0 hydsa_bitcell
xd4 bld blbd 0 vdd 0 hydsa_bitcell
xd5 bld blbd 0 vdd 0 hydsa_bitcell
xd6 bld blbd 0 vdd 0 hydsa_bitcell
xd7 bld blbd 0 vdd 0 hydsa_bitcell
xd8 bld blbd 0 vdd 0 hydsa_bitcell
xd9 bld blbd 0 vdd 0 hydsa_bitcell
xd10 bld blbd 0 vdd 0 hydsa_bitcell
xd11 bld blbd 0 vdd 0 hydsa_bitcell
xd12 bld blbd 0 vdd 0 hydsa_bitcell
xd13 bld blbd 0 vdd 0 hydsa_bitcell
xd14 bld blbd 0 vdd 0 hydsa_bitcell
xd15 bld blbd 0 vdd 0 hydsa_bitcell
xcold bld blbd dld dlbd pre_n 0 vdd vdd 0 bench_column
vdld dld 0 {vdd}
vdlbd dlbd 0 {vdd}
vpre pre_n 0 pwl(0 0 0.9n 0 0.95n {vdd})
vwl wl0 0 pwl(0 0 1n 0 1.05n {vdd})
.nodeset v(xd0.q)=0 v(xd0.qb)={vdd}
.nodeset v(xd1.q)={vdd} v(xd2.q)={vdd} v(xd3.q)={vdd} v(xd4.q)={vdd} v(xd5.q)={vdd}
.nodeset v(xd6.q)={vdd} v(xd7.q)={vdd} v(xd8.q)={vdd} v(xd9.q)={vdd} v(xd10.q)={vdd}
.nodeset v(xd11.q)={vdd} v(xd12.q)={vdd} v(xd13.q)={vdd} v(xd14.q)={vdd} v(xd15.q)={vdd}

.control
tran 2p 11n

* Charge that leaves the column while bl ramps down, over the last 8 ns of
* the ramp. The source current counts positive into its plus node, which is
* the column's charge flowing out, so C = charge / -dV.
meas tran charge integ i(vblc) from=3n to=11n
meas tran v_from find v(blc) at=3n
meas tran v_to find v(blc) at=11n
let cbl_ff = 1e15 * charge / (v_from - v_to)

* wordline at 50 % to a 100 mV split and to VDD/2 on bl
meas tran t_split trig v(wl0) val=0.5*rail rise=1 targ v(bld) val=rail-0.1 fall=1
meas tran t_half trig v(wl0) val=0.5*rail rise=1 targ v(bld) val=0.5*rail fall=1
let split_ps = 1e12 * t_split
let half_ps = 1e12 * t_half
print cbl_ff split_ps half_ps
.endc

.end
