* one load of benches/stability_loads.spice on the bias cell, chosen by the parameter selected:
* 1 a cml_buf_1 on the pin, 2 the cluster of design review finding 16, 3 the limit row of mixed
* cells, 4 the bare track at its limit length with a cml_latch_1 at the far end, 5 the cluster of 2
* with cml_latch_1 in place of cml_buf_1
.if (selected == 1)
Xload VB FAR VCC VEE high low clock_high clock_low stability_one
.elseif (selected == 2)
Xload VB FAR VCC VEE high low clock_high clock_low stability_cluster
.elseif (selected == 3)
Xload VB FAR VCC VEE high low clock_high clock_low stability_spread
.elseif (selected == 4)
Xload VB FAR VCC VEE high low clock_high clock_low stability_far
.elseif (selected == 5)
Xload VB FAR VCC VEE high low clock_high clock_low stability_latches
.endif
