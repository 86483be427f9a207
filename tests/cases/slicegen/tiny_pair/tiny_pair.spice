* tiny_pair: one switching transistor over one current source, for slicegen's own tests
.subckt tiny_pair A Y VB VCC VEE
XQ1 Y A tail VEE npn13G2 Nx=1
XQ2 tail VB VEE VEE npn13G2 Nx=1
XR1 VCC Y VEE rppd w=1.8u l=1.82u b=0
.ends tiny_pair
