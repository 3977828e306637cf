sa_latch gm of one finger of the latch pair at the metastable point

vsupply vdd 0 {vdd}
vsae sae 0 {vdd}
vdl dl 0 {vdd}
vdlb dlb 0 {vdd}
xdut dl dlb sae vdd dout dout_n vdd 0 sa_latch

* A 0 V source from sa to sab holds the latch at its metastable point, which Newton would
* otherwise leave for either stable state. It carries no current while the halves match.
vmeta xdut.sa xdut.sab 0

.control
op

* The device paths follow the instance names of the schematic netlist, and an extracted
* netlist renumbers them, so this deck runs with --schematic only.
let gm_n_us = 1e6 * @m.xdut.xmnl_1.msky130_fd_pr__nfet_01v8[gm]
let gm_p_us = 1e6 * @m.xdut.xmpl_1.msky130_fd_pr__pfet_01v8[gm]
let finger_gm_ratio = gm_p_us / gm_n_us
* the layout draws each latch pfet as 4 fingers and each latch nfet as 8
let latch_gm_ratio = 4 * gm_p_us / (8 * gm_n_us)
let latch_v = v(xdut.sa)
let tail_v = v(xdut.tail)
let meta_ua = 1e6 * i(vmeta)
print gm_n_us gm_p_us finger_gm_ratio latch_gm_ratio latch_v tail_v meta_ua
.endc

.end
