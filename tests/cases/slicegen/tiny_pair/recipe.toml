# slicegen test case: a cell small enough to build from stand-in device cells
cell = "tiny_pair"
sites = 32

[device.XQ1]
column = 7
row = "upper"

[device.XQ2]
column = 7
row = "lower"

[device.XR1]
column = 7
row = "top"
mirror = true

[pin.A]
column = 2
row = 34
direction = "input"

[pin.Y]
column = 13
row = 44
direction = "output"

[net_ma]
A = 0.002
VB = 0.002
VCC = 1.0
VEE = 1.0
Y = 1.0
tail = 1.0
