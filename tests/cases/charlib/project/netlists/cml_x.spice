* cml_x, a resistor stand-in for a buffer
.subckt cml_x A A_N Y Y_N VB VCC VEE
R1 A Y 1k
R2 A_N Y_N 1k
Cw0 VB VEE 1f
.ends cml_x
