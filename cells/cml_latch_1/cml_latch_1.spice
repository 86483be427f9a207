* cml_latch_1 CML D latch, drive 1, transparent while CLK is high
.subckt cml_latch_1 D D_N CLK CLK_N Q Q_N VB VCC VEE

* data pair
XQ1 Q_N D track VEE npn13G2 Nx=1
XQ2 Q D_N track VEE npn13G2 Nx=1

* hold pair
XQ3 Q_N Q hold VEE npn13G2 Nx=1
XQ4 Q Q_N hold VEE npn13G2 Nx=1

* clock pair
XQ5 track CLK tail VEE npn13G2 Nx=1
XQ6 hold CLK_N tail VEE npn13G2 Nx=1

* current source
XQ7 tail VB degen VEE npn13G2 Nx=1
XRE degen VEE VEE rppd w=1.8u l=1.47u b=0

* collector loads
XR1 VCC Q_N VEE rppd w=1.8u l=1.82u b=0
XR2 VCC Q VEE rppd w=1.8u l=1.82u b=0

.ends cml_latch_1
