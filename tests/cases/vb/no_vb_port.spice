* vb_buf takes its bias from a port of another name

.subckt vb_fill VB VCC VEE
.ends vb_fill

.subckt vb_fill1 VB VCC VEE
.ends vb_fill1

.subckt vb_buf A Y BIAS VCC VEE
XQ1 Y A tail VEE npn13G2 Nx=1
XQ2 tail BIAS degen VEE npn13G2 Nx=1
XR1 VCC Y VEE rppd w=1.8u l=1.82u b=0
XR2 degen VEE VEE rppd w=1.8u l=1.47u b=0
.ends vb_buf
