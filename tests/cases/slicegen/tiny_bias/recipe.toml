# slicegen test case: a cell that drives its bias track
cell = "tiny_bias"
sites = 40

[device.XQ1]
column = 7
row = "upper"

[device.XR1]
column = 7
row = "top"
mirror = true

[device.XR2]
column = 20
row = "bottom"
mirror = true

[net_ma]
VB = 0.6
VCC = 0.6
VEE = 0.6
ref = 0.01
