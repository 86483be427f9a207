* cml_bias_1 row bias, drives VB for the current sources of one row
.subckt cml_bias_1 VB VCC VEE

* core: XQ1 runs at four times the current of XQ2, and the pair's
* collector drops are held equal
XQ1 c1 VB e1 VEE npn13G2 Nx=1
XQ2 c2 VB e2 VEE npn13G2 Nx=1
XR3 e2 e1 VEE rppd w=0.5u l=1.135u b=0
XRL1 d c1 VEE rppd w=0.7u l=5.890u b=0
XRL2 d c2 VEE rppd w=0.5u l=17.445u b=0

* the bandgap-style voltage across XRE: PTAT current of the core plus
* VBE / XRT through XRT
XRE e1 VEE VEE rppd w=3.0u l=2.300u b=0
XRT VB e1 VEE rppd w=2.2u l=5.685u b=0

* error amplifier. XQ3 holds XQ5's collector one VBE above VB
XQ5 d2 c1 amp VEE npn13G2 Nx=1
XQ6 d c2 amp VEE npn13G2 Nx=1
XRA amp VEE VEE rppd w=1.2u l=6.255u b=0
XRD VCC d VEE rppd w=1.0u l=10.625u b=0
XRD2 VCC d2 VEE rppd w=1.4u l=11.675u b=0
XQ3 d2 d2 VB VEE npn13G2 Nx=1

* beta helper, with a collector divider that keeps its VCE under 1.6 V
XQ4 c4 d VB VEE npn13G2 Nx=1
XRC4 VCC c4 VEE rppd w=3.4u l=7.605u b=0
XRB c4 VEE VEE rppd w=1.6u l=18.330u b=0

* MIM capacitors on d and d2 hold both nodes at high frequency, so the helper's
* output stays resistive. The 100 ohm in series with each puts a zero at about
* 1.6 GHz into that node's compensation, which keeps the loop's damping up
XRZ1 d2 dz2 VEE rppd w=2u l=0.5u b=0
XC1 dz2 VEE cap_cmim w=26.5u l=25u
XRZ2 d dz VEE rppd w=2u l=0.5u b=0
XC2 dz VEE cap_cmim w=26.5u l=25u

.ends cml_bias_1
