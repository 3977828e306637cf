offset bench on a comparator that ignores sae

.param vdd=1.8

.subckt sa_latch dl dlb sae dout dout_n vdd vss
bout dout vss v = v(vdd) * (v(dl) > v(dlb) ? 1 : 0)
bout_n dout_n vss v = v(vdd) * (v(dl) > v(dlb) ? 0 : 1)
.ends

xdut dl dlb sae dout dout_n vdd 0 sa_latch
.include ../../benches/offset_latch.inc
.include ../../benches/offset_bisect.inc

.end
