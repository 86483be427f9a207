* tiny_bias: a follower that drives VB, so the bias track carries more than base current
.subckt tiny_bias VB VCC VEE
XQ1 VCC ref VB VEE npn13G2 Nx=1
XR1 VCC ref VEE rppd w=1.8u l=1.82u b=0
XR2 VB VEE VEE rppd w=1.8u l=1.82u b=0
.ends tiny_bias
