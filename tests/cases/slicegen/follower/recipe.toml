# slicegen test case: the follower's VCC branch must be sized for its own current, not the rail's
cell = "follower"
sites = 40

[device.XQ1]
column = 7
row = "upper"

[device.XQ2]
column = 7
row = "lower"

[device.XR1]
column = 20
row = "bottom"
mirror = true

[pin.A]
column = 2
row = 34
direction = "input"

[pin.Y]
column = 30
row = 44
direction = "output"

[net_ma]
A = 0.005
VB = 0.005
VCC = 1.3
VEE = 1.3
Y = 0.8
