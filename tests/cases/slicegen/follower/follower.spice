* follower: an emitter follower whose collector sits on a VCC rail that carries far more than it
.subckt follower A Y VB VCC VEE
XQ1 VCC A Y VEE npn13G2 Nx=1
XQ2 Y VB VEE VEE npn13G2 Nx=1
XR1 Y VEE VEE rppd w=1.8u l=1.82u b=0
.ends follower
