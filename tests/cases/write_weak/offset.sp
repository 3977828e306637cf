gate offset source of write_weak against a gate driven at the shifted voltage

* a level-1 stand-in for the kit's nfet, with the kit's instance parameters
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
m1 d g s b stand_in w={w*1u} l={l*1u}
.model stand_in nmos level=1 vto=0.5 kp=200u lambda=0.05
.ends

.include skewed.spice
vgate g 0 0.9
vdrain d 0 1.0
vshifted shifted 0 0.752
xskewed d g 0 skewed_cell
xplain plain shifted 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
vplain d plain 0

.control
op
let skewed_ua = -1e6 * i(vdrain) - 1e6 * i(vplain)
let plain_ua = 1e6 * i(vplain)
print skewed_ua plain_ua
.endc
.end
