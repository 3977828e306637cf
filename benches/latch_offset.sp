sa_latch input offset, bisection of the data line split

xdut dl dlb sae vdd dout dout_n vdd 0 sa_latch
.include offset_latch.inc
.include offset_bisect.inc

.end
