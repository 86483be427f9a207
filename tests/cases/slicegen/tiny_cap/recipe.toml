# slicegen test case: a capacitor over a transistor and two resistors
cell = "tiny_cap"
sites = 64

[device.XQ1]
column = 20
row = "upper"

[device.XR1]
column = 20
row = "top"
mirror = true

[device.XR2]
column = 40
row = "bottom"
mirror = true

[device.XC1]
column = 3
row = 8

[pin.Y]
column = 50
row = 30
direction = "output"

[net_ma]
VCC = 1.0
VEE = 1.0
Y = 1.0
node = 0.01
