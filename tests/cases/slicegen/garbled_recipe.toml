cell = "tiny_pair"
sites = "sixteen"
[device.XQ1]
column = 7
