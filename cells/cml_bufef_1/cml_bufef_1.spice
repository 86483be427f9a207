* cml_bufef_1 CML buffer with emitter-follower outputs, drive 1
.subckt cml_bufef_1 A A_N Y Y_N VB VCC VEE

* switching pair
XQ1 out_n A pair VEE npn13G2 Nx=1
XQ2 out A_N pair VEE npn13G2 Nx=1

* collector loads
XR1 VCC out_n VEE rppd w=1.8u l=1.82u b=0
XR2 VCC out VEE rppd w=1.8u l=1.82u b=0

* XRS drops about one VBE between pair and source. Without it the source
* of this one-level cell would see over 2.2 V collector-emitter at 3.36 V.
XRS pair tail VEE rppd w=1.8u l=6.0u b=0

* current source
XQ3 tail VB degen VEE npn13G2 Nx=1
XRE degen VEE VEE rppd w=1.8u l=1.47u b=0

* emitter followers
XQ4 VCC out_n Y_N VEE npn13G2 Nx=1
XQ5 VCC out Y VEE npn13G2 Nx=1

* Resistors, because a current source here would see over 2 V collector-emitter.
* 3.1 kohm sets 0.75 mA with Y high at 3.2 V and 27 C.
XR3 Y_N VEE VEE rppd w=1.5u l=17.8u b=0
XR4 Y VEE VEE rppd w=1.5u l=17.8u b=0

.ends cml_bufef_1
