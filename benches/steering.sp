steering bench: share of the tail that a 250 mV differential input steers
* expect op : share_pct : level0_pos level0_neg level1_pos level1_neg

.include row_load.spice

* supplies, bias cell and the rest of the row
Vcc VCC 0 {vdd}
Vee VEE 0 0
Xbias VB VCC VEE cml_bias_1
Xrow VB VCC VEE cml_row_load

* level-0 pair, 125 mV either side of vdd - 0.15
Vlevel0_high level0_high 0 {vdd - 0.025}
Vlevel0_low level0_low 0 {vdd - 0.275}
Xlevel0_pos level0_high level0_low level0_pos_y level0_pos_y_n VB VCC VEE cml_buf_1
Xlevel0_neg level0_low level0_high level0_neg_y level0_neg_y_n VB VCC VEE cml_buf_1

* level-1 clock pair, 125 mV either side of vdd - 1.0, with D held high
Vlevel1_high level1_high 0 {vdd - 0.875}
Vlevel1_low level1_low 0 {vdd - 1.125}
Vd_high d_high 0 {vdd}
Vd_low d_low 0 {vdd - 0.3}
Xlevel1_pos d_high d_low level1_high level1_low level1_pos_q level1_pos_q_n VB VCC VEE cml_latch_1
Xlevel1_neg d_high d_low level1_low level1_high level1_neg_q level1_neg_q_n VB VCC VEE cml_latch_1

.control
set num_threads=1
save all @q.xlevel0_pos.xq1.qnpn13g2[ic] @q.xlevel0_pos.xq2.qnpn13g2[ic]
+ @q.xlevel0_neg.xq1.qnpn13g2[ic] @q.xlevel0_neg.xq2.qnpn13g2[ic]
+ @q.xlevel1_pos.xq5.qnpn13g2[ic] @q.xlevel1_pos.xq6.qnpn13g2[ic]
+ @q.xlevel1_neg.xq5.qnpn13g2[ic] @q.xlevel1_neg.xq6.qnpn13g2[ic]
op

* share of the transistor whose base is the higher one
let level0_pos_on = @q.xlevel0_pos.xq1.qnpn13g2[ic]
let level0_pos_off = @q.xlevel0_pos.xq2.qnpn13g2[ic]
let level0_neg_on = @q.xlevel0_neg.xq2.qnpn13g2[ic]
let level0_neg_off = @q.xlevel0_neg.xq1.qnpn13g2[ic]
let level1_pos_on = @q.xlevel1_pos.xq5.qnpn13g2[ic]
let level1_pos_off = @q.xlevel1_pos.xq6.qnpn13g2[ic]
let level1_neg_on = @q.xlevel1_neg.xq6.qnpn13g2[ic]
let level1_neg_off = @q.xlevel1_neg.xq5.qnpn13g2[ic]
let share_level0_pos_pct = 100 * level0_pos_on / (level0_pos_on + level0_pos_off)
let share_level0_neg_pct = 100 * level0_neg_on / (level0_neg_on + level0_neg_off)
let share_level1_pos_pct = 100 * level1_pos_on / (level1_pos_on + level1_pos_off)
let share_level1_neg_pct = 100 * level1_neg_on / (level1_neg_on + level1_neg_off)
print share_level0_pos_pct share_level0_neg_pct share_level1_pos_pct share_level1_neg_pct

echo op level0_pos share_pct $&share_level0_pos_pct > steering.txt
echo op level0_neg share_pct $&share_level0_neg_pct >> steering.txt
echo op level1_pos share_pct $&share_level1_pos_pct >> steering.txt
echo op level1_neg share_pct $&share_level1_neg_pct >> steering.txt
.endc
.end
