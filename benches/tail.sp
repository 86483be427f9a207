tail bench: start-up of cml_bias_1 under the longest row, the tails at its pin and at its far end, and the output resistance of one tail

.include row_limit.spice

* supply, bias cell and the row on VB
.param ramp=1n
Vcc VCC 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vee VEE 0 0
Xbias VB VCC VEE cml_bias_1
Xrow VB VCC VEE far cml_row_limit

* reference tail as in every cell, collector held by Vreference
* The collector rises with the supply so that uic does not step it to 1.4 V at time zero.
XQreference reference VB reference_degen VEE npn13G2 Nx=1
XRreference reference_degen VEE VEE rppd w=1.8u l=1.47u b=0
Vreference reference 0 dc 1.4 pwl(0 0 {ramp} 1.4)

* the row's last tail at its far end, collector held as the reference's
XQfar far_collector far far_degen VEE npn13G2 Nx=1
XRfar far_degen VEE VEE rppd w=1.8u l=1.47u b=0
Vfar far_collector 0 dc 1.4 pwl(0 0 {ramp} 1.4)

* On the slow ramp the core switches on within about 1 ns, at 2.1 V to 2.9 V of supply.
* With the default chgtol of 10 fC the step control misses the femtocoulomb charges of
* these HBTs and crosses that edge in steps of tmax, after which ngspice stopped in
* "timestep too small" on a bias cell HBT at some grid points, even at a tmax of 50 ps.
* With Gear, a chgtol of 1 aC and a trtol of 1 the step control follows the edge.
.options method=gear chgtol=1e-18 trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point with the collector at 1.4 V
op
wrdata tail_op.txt v(vb) i(vreference) v(far) i(vfar)

* collector sweep over and past the range the cells use
dc Vreference 1.0 1.8 0.01
wrdata tail_sweep.txt i(vreference)

* Each ramp is followed by 60 ns at full supply and tail.py judges the last 10 ns. The
* npn13G2 Nx=1 thermal time constant is rth * cth = 11.4 kK/W * 0.43 pJ/K = 4.9 ns, so
* self-heating has had ten time constants by then.
tran 10p 61n 0 10p uic
wrdata tail_ramp_1ns.txt v(vb) i(vreference) v(vcc)

alterparam ramp=10u
reset
tran 1n 10.06u 0 1n uic
wrdata tail_ramp_10us.txt v(vb) i(vreference) v(vcc)
.endc

.end
