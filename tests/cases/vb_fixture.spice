* VB fixture for cell runs until cml_bias_1 exists
Ivb_fixture VCC VB 1m
XQvb_fixture VB VB vb_fixture_emitter VEE npn13G2 Nx=1
XRvb_fixture vb_fixture_emitter VEE VEE rppd w=1.8u l=1.47u b=0
