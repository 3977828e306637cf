capacitive dividers for the kickback post step, kicks known by hand

* A 1.8 V step at 1.5 ns through c_top onto c_bottom moves a node by
* 1.8 V x c_top / (c_top + c_bottom). The nodes start at 1.8 V, and the two
* falling lines ramp down together from 1.2 ns.
*   a_steady:  1.0 fF over 59.0 fF, 30 mV
*   a_firing:  0.4 fF over 59.6 fF, 12 mV on top of the shared ramp
*   b_steady:  0.2 fF over 59.8 fF, 6 mV
*   b_firing:  0.8 fF over 59.2 fF, 24 mV on top of the shared ramp

vstep step 0 pwl(0 0 1.5n 0 1.51n 1.8)
vramp ramp 0 pwl(0 1.8 1.2n 1.8 2.2n 0.8)
vhigh high 0 1.8

ca_steady step a_steady 1.0f
cb_a_steady a_steady 0 59.0f
ra_steady a_steady high 1e12
cb_steady step b_steady 0.2f
cb_b_steady b_steady 0 59.8f
rb_steady b_steady high 1e12

* Falling lines: both ends of each divider ride on the ramp, and the step is
* added on top of the small capacitor's end, so the line is the ramp plus the
* divided step.
ea_held a_held 0 ramp 0 1
ea_base a_base 0 ramp 0 1
ba_top a_top 0 v=v(ramp)+v(step)
ca_firing a_top a_firing 0.4f
cb_a_firing a_firing a_base 59.6f
ra_firing a_firing a_base 1e12
eb_held b_held 0 ramp 0 1
eb_base b_base 0 ramp 0 1
bb_top b_top 0 v=v(ramp)+v(step)
cb_firing b_top b_firing 0.8f
cb_b_firing b_firing b_base 59.2f
rb_firing b_firing b_base 1e12

.ic v(a_steady)=1.8 v(b_steady)=1.8 v(a_firing)=1.8 v(b_firing)=1.8

.control
tran 1p 2.1n
wrdata divider_a.txt v(a_steady) v(a_firing) v(a_held)
wrdata divider_b.txt v(b_steady) v(b_firing) v(b_held)
.endc

.end
