* Stimulus of the offset bench of the latch core alone. The including deck places the
* latch as xdut on dl dlb sae dout dout_n vdd and ground, and includes offset_bisect.inc.

.param tpre=0.6n tsae=0.7n

vsupply vdd 0 {vdd}

* data lines set through bench switches
vpre pre 0 pwl(0 {vdd} {tpre} {vdd} {tpre + 10p} 0)
vdlset dl_set 0 {vdd}
vdlbset dlb_set 0 {vdd - dv}
sdl dl dl_set pre 0 bench_switch
sdlb dlb dlb_set pre 0 bench_switch
.model bench_switch sw vt={vdd / 2} vh=0 ron=10 roff=1e15
cdl dl 0 17f
cdlb dlb 0 17f

* sense enable and loads
vsae sae 0 pwl(0 0 {tsae} 0 {tsae + 50p} {vdd})
cdout dout 0 10f
cdoutn dout_n 0 10f

