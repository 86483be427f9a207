stability bench: damping of the VB port of cml_bias_1 under a row of extracted cells, by AC

.include stability_loads.spice

* the load of the sign-off row's point
.param selected = {load}
.include stability_select.spice

Vcc VCC 0 {vdd}
Vee VEE 0 0
Vhigh high 0 {vdd}
Vlow low 0 {vdd - 0.3}
Vclock_high clock_high 0 {vdd - 0.85}
Vclock_low clock_low 0 {vdd - 1.15}
Xbias VB VCC VEE cml_bias_1

* 1 Tohm from every node to ground, and pivots down to 1e-6 of their column. The operating point's
* gmin stepping met a singular matrix without them (slow, 3.04 V, 125 C: loads 2 and 4 at node dz
* without the shunt, load 1 in its cml_buf_1 without the pivot limit), and ngspice_log.py voids such a run.
.option rshunt=1e12 pivrel=1e-6

* unit current into the pin, so that v(vb) is the port impedance
Iport 0 VB dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 100meg 50g
wrdata stability.txt real(v(vb)) imag(v(vb))
.endc

.end
