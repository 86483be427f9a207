* schematics of the test macros in cells.lef: a tail is an npn13G2 with its base on VB

.subckt vb_bias VB VCC VEE
XQ1 c1 VB e1 VEE npn13G2 Nx=1
XQ4 VCC d VB VEE npn13G2 Nx=1
XR1 e1 VEE VEE rppd w=1.8u l=1.47u b=0
XR2 VCC d VEE rppd w=1.8u l=1.82u b=0
XR3 VCC c1 VEE rppd w=1.8u l=1.82u b=0
.ends vb_bias

.subckt vb_buf A Y VB VCC VEE
XQ1 Y A tail VEE npn13G2 Nx=1
XQ2 tail VB degen VEE npn13G2 Nx=1
XR1 VCC Y VEE rppd w=1.8u l=1.82u b=0
XR2 degen VEE VEE rppd w=1.8u l=1.47u b=0
.ends vb_buf

* two tails, and one HBT with VB on its collector, which is no tail
.subckt vb_pair A Y VB VCC VEE
XQ1 Y A tail1 VEE npn13G2 Nx=1
XQ2 tail1 VB degen1 VEE npn13G2 Nx=1
XQ3 tail2 VB degen2 VEE npn13G2 Nx=1
XQ4 VB A tail2 VEE npn13G2 Nx=1
XR1 VCC Y VEE rppd w=1.8u l=1.82u b=0
XR2 degen1 VEE VEE rppd w=1.8u l=1.47u b=0
XR3 degen2 VEE VEE rppd w=1.8u l=1.47u b=0
.ends vb_pair

.subckt vb_bank A Y VB VCC VEE
XQ0 Y A tail VEE npn13G2 Nx=1
XQ1 tail VB degen1 VEE npn13G2 Nx=1
XQ2 tail VB degen2 VEE npn13G2 Nx=1
XQ3 tail VB degen3 VEE npn13G2 Nx=1
XQ4 tail VB degen4 VEE npn13G2 Nx=1
XQ5 tail VB degen5 VEE npn13G2 Nx=1
XQ6 tail VB degen6 VEE npn13G2 Nx=1
XQ7 tail VB degen7 VEE npn13G2 Nx=1
XQ8 tail VB degen8 VEE npn13G2 Nx=1
XR0 VCC Y VEE rppd w=1.8u l=1.82u b=0
XR1 degen1 VEE VEE rppd w=1.8u l=1.47u b=0
XR2 degen2 VEE VEE rppd w=1.8u l=1.47u b=0
XR3 degen3 VEE VEE rppd w=1.8u l=1.47u b=0
XR4 degen4 VEE VEE rppd w=1.8u l=1.47u b=0
XR5 degen5 VEE VEE rppd w=1.8u l=1.47u b=0
XR6 degen6 VEE VEE rppd w=1.8u l=1.47u b=0
XR7 degen7 VEE VEE rppd w=1.8u l=1.47u b=0
XR8 degen8 VEE VEE rppd w=1.8u l=1.47u b=0
.ends vb_bank

.subckt vb_fill VB VCC VEE
.ends vb_fill

.subckt vb_fill1 VB VCC VEE
.ends vb_fill1

.subckt vb_span VB VCC VEE
.ends vb_span

.subckt vb_plain A Y VCC VEE
XQ1 Y A tail VEE npn13G2 Nx=1
XR1 VCC Y VEE rppd w=1.8u l=1.82u b=0
.ends vb_plain
