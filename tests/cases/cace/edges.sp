sa_latch placed with every pin tied, and figures printed around a limit of 40

vsupply vdd 0 {vdd}
vsae sae 0 0
vdl dl 0 {vdd}
vdlb dlb 0 {vdd}
xdut dl dlb sae vdd dout dout_n vdd 0 sa_latch

.control
op
let over_max = 40.001
let under_min = 39.999
let inside_max = 39.999
let inside_min = 40.001
let free = 5
print over_max under_min inside_max inside_min free
.endc

.end
