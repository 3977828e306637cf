offset bench on a level 1 latch with +20 mV in series with dl

.param vdd=1.8
.param series=20m
.include offset_level1.inc

.subckt sa_latch dl dlb sae dout dout_n vdd vss
xlatch dl dlb sae dout dout_n vdd vss level1_latch
.ends

xdut dl dlb sae dout dout_n vdd 0 sa_latch
.include ../../benches/offset_latch.inc
.include ../../benches/offset_bisect.inc

.end
