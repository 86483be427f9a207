* vb_buf's subcircuit is cut off before its .ends

.subckt vb_fill VB VCC VEE
.ends vb_fill

.subckt vb_fill1 VB VCC VEE
.ends vb_fill1

.subckt vb_buf A Y VB VCC VEE
XQ1 Y A tail VEE npn13G2 Nx=1
XQ2 tail VB degen VEE npn13G2 Nx=1
