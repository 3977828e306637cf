hydsa_bitcell discharging the 5 pF bus of the reference exercise

.csparam rail={vdd}

vsupply vdd 0 {vdd}
xcell bus busb wl vdd 0 hydsa_bitcell
cbus bus 0 5p
cbusb busb 0 5p
vwl wl 0 pwl(0 0 1n 0 1.05n {vdd})
.ic v(bus)={vdd} v(busb)={vdd}
.nodeset v(xcell.q)=0 v(xcell.qb)={vdd}

.control
tran 20p 60n
meas tran t_half trig v(wl) val=0.5*rail rise=1 targ v(bus) val=0.5*rail fall=1
let t_half_ns = 1e9 * t_half
print t_half_ns
.endc

.end
