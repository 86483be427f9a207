* a device line with a parameter that is not a number
.subckt tiny_pair A Y VB VCC VEE
XQ1 Y A tail VEE npn13G2 Nx=one
.ends
