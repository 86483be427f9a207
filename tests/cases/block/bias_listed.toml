block = "pair"
inputs = ["A", "A_N"]
outputs = ["Y", "Y_N"]
gap_sites = 4
cells = [
    { row = 0, name = "bias", cell = "cml_bias_1", pins = {} },
    { row = 0, name = "first", cell = "cml_buf_1", pins = { A = "A", A_N = "A_N", Y = "Y", Y_N = "Y_N" } },
]
