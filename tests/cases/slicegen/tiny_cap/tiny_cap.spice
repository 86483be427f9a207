* tiny_cap: a follower whose base node has a MIM capacitor to VEE over the devices
.subckt tiny_cap Y VCC VEE
XR1 VCC node VEE rppd w=1.8u l=1.82u b=0
XQ1 VCC node Y VEE npn13G2 Nx=1
XR2 Y VEE VEE rppd w=1.8u l=1.82u b=0
XC1 node VEE cap_cmim w=26.5u l=25u
.ends tiny_cap
