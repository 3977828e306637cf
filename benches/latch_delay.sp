sa_latch sae to output delay, 100 mV split, both data values

.param split=0.1
.param tpre=1n tsae=1.1n
.csparam rail={vdd}

vsupply vdd 0 {vdd}
vsae sae 0 pwl(0 0 {tsae} 0 {tsae + 50p} {vdd})
vpre pre 0 pwl(0 {vdd} {tpre} {vdd} {tpre + 10p} 0)
.model bench_switch sw vt={vdd / 2} vh=0 ron=10 roff=1e15

* dl high, dout rises
xhigh dl_high dlb_high sae vdd dout_high dout_n_high vdd 0 sa_latch
vset_dl_high set_dl_high 0 {vdd}
vset_dlb_high set_dlb_high 0 {vdd - split}
sdl_high dl_high set_dl_high pre 0 bench_switch
sdlb_high dlb_high set_dlb_high pre 0 bench_switch
cdl_high dl_high 0 17f
cdlb_high dlb_high 0 17f
cdout_high dout_high 0 10f
cdout_n_high dout_n_high 0 10f

* dlb high, dout_n rises
xlow dl_low dlb_low sae vdd dout_low dout_n_low vdd 0 sa_latch
vset_dl_low set_dl_low 0 {vdd - split}
vset_dlb_low set_dlb_low 0 {vdd}
sdl_low dl_low set_dl_low pre 0 bench_switch
sdlb_low dlb_low set_dlb_low pre 0 bench_switch
cdl_low dl_low 0 17f
cdlb_low dlb_low 0 17f
cdout_low dout_low 0 10f
cdout_n_low dout_n_low 0 10f

* dl high by 2 mV, for the small-signal growth of the split
xsmall dl_small dlb_small sae vdd dout_small dout_n_small vdd 0 sa_latch
vset_dl_small set_dl_small 0 {vdd}
vset_dlb_small set_dlb_small 0 {vdd - 0.002}
sdl_small dl_small set_dl_small pre 0 bench_switch
sdlb_small dlb_small set_dlb_small pre 0 bench_switch
cdl_small dl_small 0 17f
cdlb_small dlb_small 0 17f
cdout_small dout_small 0 10f
cdout_n_small dout_n_small 0 10f

.control
tran 2p 3n

* outputs at the end of the run
let high_out = v(dout_high)[length(time) - 1]
let high_out_n = v(dout_n_high)[length(time) - 1]
let low_out = v(dout_low)[length(time) - 1]
let low_out_n = v(dout_n_low)[length(time) - 1]
if high_out lt 0.8 * rail
  echo "Error: with dl high, dout ends at $&high_out V"
end
if high_out_n gt 0.2 * rail
  echo "Error: with dl high, dout_n ends at $&high_out_n V"
end
if low_out_n lt 0.8 * rail
  echo "Error: with dlb high, dout_n ends at $&low_out_n V"
end
if low_out gt 0.2 * rail
  echo "Error: with dlb high, dout ends at $&low_out V"
end

* sae at 50 % to the rising output at 90 %
meas tran dout_rise trig v(sae) val=0.5*rail rise=1 targ v(dout_high) val=0.9*rail rise=1
meas tran dout_n_rise trig v(sae) val=0.5*rail rise=1 targ v(dout_n_low) val=0.9*rail rise=1
let dl_high_ps = 1e12 * dout_rise
let dlb_high_ps = 1e12 * dout_n_rise
let sae_to_out_ps = dl_high_ps
if dlb_high_ps gt dl_high_ps
  let sae_to_out_ps = dlb_high_ps
end
* Regeneration time constant. With a 100 mV start the split grows from 0.2 V to
* 0.6 V in tau ln 3, where both nodes have fallen far and g_m has dropped. From a
* 2 mV start the same ratio is timed from 10 to 30 mV, close to the metastable point.
let latch_split = v(xhigh.sa) - v(xhigh.sab)
meas tran t_low when latch_split=0.2 rise=1
meas tran t_high when latch_split=0.6 rise=1
let tau_ps = 1e12 * (t_high - t_low) / ln(3)
let small_split = v(xsmall.sa) - v(xsmall.sab)
meas tran t_small_low when small_split=0.01 rise=1
meas tran t_small_high when small_split=0.03 rise=1
let tau_small_ps = 1e12 * (t_small_high - t_small_low) / ln(3)
let small_out = v(dout_small)[length(time) - 1]
if small_out lt 0.8 * rail
  echo "Error: with dl high by 2 mV, dout ends at $&small_out V"
end
print dl_high_ps dlb_high_ps sae_to_out_ps tau_ps tau_small_ps
.endc

.end
