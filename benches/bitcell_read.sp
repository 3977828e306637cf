hydsa_bitcell read current at q = 0

vsupply vdd 0 {vdd}
vword wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xc bl blb wl vdd 0 hydsa_bitcell

* An .op at the read bias gives the settled current with no time step to choose. The
* .nodeset only steers Newton to the q = 0 state, and the check below voids the run
* if the cell ends up anywhere else.
.nodeset v(xc.q)=0 v(xc.qb)={vdd}

.control
op
let iread_ua = -1e6 * i(vbl)
let bump_mv = 1e3 * v(xc.q)
let qb_v = v(xc.qb)
print iread_ua bump_mv qb_v
if qb_v < 0.5 * v(vdd)
  echo "Error: the cell does not hold q = 0 under read"
end
.endc

.end
