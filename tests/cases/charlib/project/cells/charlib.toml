slews_ps = [5, 60]
loads_ff = [2, 30]
constraint_slews_ps = [5]

[[cell]]
name = "cml_x"
outputs = { Y = "A", Y_N = "A_N" }
