* cml_buf_1 CML buffer, drive 1
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE

* switching pair
XQ1 Y_N A pair VEE npn13G2 Nx=1
XQ2 Y A_N pair VEE npn13G2 Nx=1

* collector loads
XR1 VCC Y_N VEE rppd w=1.8u l=1.82u b=0
XR2 VCC Y VEE rppd w=1.8u l=1.82u b=0

* XRS drops about one VBE between pair and source. Without it the source
* of this one-level cell would see over 2.2 V collector-emitter at 3.36 V.
XRS pair tail VEE rppd w=1.8u l=6.0u b=0

* current source
XQ3 tail VB degen VEE npn13G2 Nx=1
XRE degen VEE VEE rppd w=1.8u l=1.47u b=0

.ends cml_buf_1
