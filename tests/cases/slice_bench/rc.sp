RC discharges for the equalise post step, residuals known by hand

* Each node holds 1.8 V until the restore at 2.075 ns and then falls through
* its own R and C, so 1 ns later it reads 1.8 V exp(-1 ns / RC):
*   tau 200 ps: 12.13 mV    tau 100 ps: 0.0817 mV
*   tau 250 ps: 32.97 mV    tau 150 ps: 2.294 mV
* A difference that decays from 1.8 V with tau falls from 100 to 30 mV in
* tau ln(10 / 3). rc_recovery.txt holds the 100 and 150 ps ones as the two
* latch differences of latch_recovery, and rc_recovery_b.txt the same swapped,
* with the outputs of the second read held where they belong.

vdrop drop 0 pwl(0 1.8 2.075n 1.8 2.0751n 0)
r200 drop n200 2k
c200 n200 0 100f
r250 drop n250 2.5k
c250 n250 0 100f
r100 drop n100 1k
c100 n100 0 100f
r150 drop n150 1.5k
c150 n150 0 100f
.ic v(n200)=1.8 v(n250)=1.8 v(n100)=1.8 v(n150)=1.8
vup up 0 1.8
vdown down 0 0

.control
tran 0.1p 3.2n
wrdata rc_a.txt v(n200) v(n100) v(n250) v(n150)
wrdata rc_b.txt v(n250) v(n150) v(n200) v(n100)
wrdata rc_recovery.txt v(n100) v(n150) v(up) v(down) v(down) v(up)
wrdata rc_recovery_b.txt v(n150) v(n100) v(up) v(down) v(down) v(up)
.endc

.end
