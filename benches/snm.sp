hydsa_bitcell butterfly curves and write trip

.csparam rail={vdd}

vsupply vdd 0 {vdd}
vbit bit 0 {vdd}
vword word 0 {vdd}

* hold, one storage node forced at a time
xholdq bit bit 0 vdd 0 hydsa_bitcell
vholdq xholdq.q 0 0
xholdqb bit bit 0 vdd 0 hydsa_bitcell
vholdqb xholdqb.qb 0 0

* read, both bitlines clamped at vdd
xreadq bit bit word vdd 0 hydsa_bitcell
vreadq xreadq.q 0 0
xreadqb bit bit word vdd 0 hydsa_bitcell
vreadqb xreadqb.qb 0 0

* write, bl pulled down against q = 1
xwrite write_bl bit word vdd 0 hydsa_bitcell
vwrite write_bl 0 {vdd}

* The write trip comes from .dc, not a slow transient ramp, because .dc follows the q = 1
* branch right up to its fold while a ramp lags behind near it. The .nodeset picks that
* branch at bl = vdd, and snm.tcl refuses a sweep that starts anywhere else.
.nodeset v(xwrite.q)={vdd} v(xwrite.qb)=0

.control
dc vholdq 0 $&rail 1m
wrdata hold_q.txt v(xholdq.qb)
dc vholdqb 0 $&rail 1m
wrdata hold_qb.txt v(xholdqb.q)
dc vreadq 0 $&rail 1m
wrdata read_q.txt v(xreadq.qb)
dc vreadqb 0 $&rail 1m
wrdata read_qb.txt v(xreadqb.q)
dc vwrite $&rail 0 -1m
wrdata write.txt v(xwrite.q)
.endc

.end
