block = "pair"
inputs = ["A", "A_N"]
outputs = ["Y", "Y_N"]
cells = [ { row = 0, name = "first", cell = 
