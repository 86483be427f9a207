block = "pair"
inputs = ["A", "A_N"]
outputs = ["Y", "Y_N"]
gap_sites = 4
cells = [
    { row = 0, name = "first", cell = "cml_buf_1", gap_sites = 0, pins = { A = "A", A_N = "A_N", Y = "mid", Y_N = "mid_n" } },
    { row = 0, name = "second", cell = "cml_buf_1", pins = { A = "mid", A_N = "mid_n", Y = "Y", Y_N = "Y_N" } },
]
