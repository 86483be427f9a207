# The latch chain with a buffer between the second and third latch
block = "latch_chain_gate"
inputs = ["D", "D_N", "CLK", "CLK_N"]
outputs = ["Q", "Q_N"]
gap_sites = 4

cells = [
    { row = 0, name = "first", cell = "cml_latch_1", pins = { D = "D", D_N = "D_N", CLK = "clk_buf_n", CLK_N = "clk_buf", Q = "a", Q_N = "a_n" } },
    { row = 0, name = "second", cell = "cml_latch_1", pins = { D = "a", D_N = "a_n", CLK = "clk_buf", CLK_N = "clk_buf_n", Q = "b", Q_N = "b_n" } },
    { row = 0, name = "gate", cell = "cml_buf_1", pins = { A = "b", A_N = "b_n", Y = "c", Y_N = "c_n" } },
    { row = 1, name = "clock_buf", cell = "cml_bufef_1", pins = { A = "CLK", A_N = "CLK_N", Y = "clk_buf", Y_N = "clk_buf_n" } },
    { row = 1, name = "third", cell = "cml_latch_1", pins = { D = "c", D_N = "c_n", CLK = "clk_buf_n", CLK_N = "clk_buf", Q = "Q", Q_N = "Q_N" } },
]
