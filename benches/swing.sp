swing bench: single-ended swing of every cell output, driven and loaded by cells
* expect dc : swing_mv : xbuf.y xbuf.y_n xbufef.y xbufef.y_n xlatch.q xlatch.q_n

.include row_load.spice

* supplies, bias cell and the rest of the row
Vcc VCC 0 {vdd}
Vee VEE 0 0
Xbias VB VCC VEE cml_bias_1
Xrow VB VCC VEE cml_row_load

* ideal level-0 drive, data high at step 0 and low at step 1, clock high
Vstep step 0 0
Bdata data 0 V = {vdd} - 0.3 * v(step)
Bdata_n data_n 0 V = {vdd} - 0.3 + 0.3 * v(step)
Vclock clock 0 {vdd}
Vclock_n clock_n 0 {vdd - 0.3}

* drivers
Xdrive_buf data data_n buf_a buf_a_n VB VCC VEE cml_buf_1
Xdrive_bufef data data_n bufef_a bufef_a_n VB VCC VEE cml_buf_1
Xdrive_d data data_n latch_d latch_d_n VB VCC VEE cml_buf_1
Xdrive_clk clock clock_n latch_clk latch_clk_n VB VCC VEE cml_bufef_1

* cells under test
Xbuf buf_a buf_a_n buf_y buf_y_n VB VCC VEE cml_buf_1
Xbufef bufef_a bufef_a_n bufef_y bufef_y_n VB VCC VEE cml_bufef_1
Xlatch latch_d latch_d_n latch_clk latch_clk_n latch_q latch_q_n VB VCC VEE cml_latch_1

* fan-out of one, each an input of the output's own level
Xload_buf buf_y buf_y_n load_buf_y load_buf_y_n VB VCC VEE cml_buf_1
Xload_bufef data data_n bufef_y bufef_y_n load_bufef_q load_bufef_q_n VB VCC VEE cml_latch_1
Xload_latch latch_q latch_q_n load_latch_y load_latch_y_n VB VCC VEE cml_buf_1

.control
set num_threads=1
dc Vstep 0 1 0.1

* Each swing is taken high minus low, so an output of the wrong sense reads negative.
let swing_buf_y_mv = 1000 * (v(buf_y)[0] - v(buf_y)[10])
let swing_buf_y_n_mv = 1000 * (v(buf_y_n)[10] - v(buf_y_n)[0])
let swing_bufef_y_mv = 1000 * (v(bufef_y)[0] - v(bufef_y)[10])
let swing_bufef_y_n_mv = 1000 * (v(bufef_y_n)[10] - v(bufef_y_n)[0])
let swing_latch_q_mv = 1000 * (v(latch_q)[0] - v(latch_q)[10])
let swing_latch_q_n_mv = 1000 * (v(latch_q_n)[10] - v(latch_q_n)[0])
print swing_buf_y_mv swing_buf_y_n_mv swing_bufef_y_mv swing_bufef_y_n_mv swing_latch_q_mv swing_latch_q_n_mv

echo dc xbuf.y swing_mv $&swing_buf_y_mv > swing.txt
echo dc xbuf.y_n swing_mv $&swing_buf_y_n_mv >> swing.txt
echo dc xbufef.y swing_mv $&swing_bufef_y_mv >> swing.txt
echo dc xbufef.y_n swing_mv $&swing_bufef_y_n_mv >> swing.txt
echo dc xlatch.q swing_mv $&swing_latch_q_mv >> swing.txt
echo dc xlatch.q_n swing_mv $&swing_latch_q_n_mv >> swing.txt
.endc
.end
