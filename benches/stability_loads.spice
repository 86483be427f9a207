* Loads of extracted cells on VB for benches/stability.sp and ringdown.sp, written by flow/stability_loads.py
* Track: Metal3 0.5 um wide at its 125 C sheet resistance, 3.404 ohm and 0.989 fF per 14.4 um
* Row limit: 33 tails over 536.16 um, 60.96 um of it across the bias cell

.subckt stability_one VB FAR VCC VEE high low clock_high clock_low
Xone high low y_one yn_one VB VCC VEE cml_buf_1
Rfar FAR VB 1m
.ends stability_one

.subckt stability_cluster VB FAR VCC VEE high low clock_high clock_low
Xnear1 high low y_near1 yn_near1 VB VCC VEE cml_buf_1
Xnear2 high low y_near2 yn_near2 VB VCC VEE cml_buf_1
Xnear3 high low y_near3 yn_near3 VB VCC VEE cml_buf_1
Xnear4 high low y_near4 yn_near4 VB VCC VEE cml_buf_1
Xnear5 high low y_near5 yn_near5 VB VCC VEE cml_buf_1
Xnear6 high low y_near6 yn_near6 VB VCC VEE cml_buf_1
Xnear7 high low y_near7 yn_near7 VB VCC VEE cml_buf_1
Xnear8 high low y_near8 yn_near8 VB VCC VEE cml_buf_1
Rcluster VB FAR 60
Xfar1 high low y_far1 yn_far1 FAR VCC VEE cml_buf_1
Xfar2 high low y_far2 yn_far2 FAR VCC VEE cml_buf_1
Xfar3 high low y_far3 yn_far3 FAR VCC VEE cml_buf_1
Xfar4 high low y_far4 yn_far4 FAR VCC VEE cml_buf_1
.ends stability_cluster

.subckt stability_latches VB FAR VCC VEE high low clock_high clock_low
Xnear1 high low clock_high clock_low q_near1 qn_near1 VB VCC VEE cml_latch_1
Xnear2 high low clock_high clock_low q_near2 qn_near2 VB VCC VEE cml_latch_1
Xnear3 high low clock_high clock_low q_near3 qn_near3 VB VCC VEE cml_latch_1
Xnear4 high low clock_high clock_low q_near4 qn_near4 VB VCC VEE cml_latch_1
Xnear5 high low clock_high clock_low q_near5 qn_near5 VB VCC VEE cml_latch_1
Xnear6 high low clock_high clock_low q_near6 qn_near6 VB VCC VEE cml_latch_1
Xnear7 high low clock_high clock_low q_near7 qn_near7 VB VCC VEE cml_latch_1
Xnear8 high low clock_high clock_low q_near8 qn_near8 VB VCC VEE cml_latch_1
Rcluster VB FAR 60
Xfar1 high low clock_high clock_low q_far1 qn_far1 FAR VCC VEE cml_latch_1
Xfar2 high low clock_high clock_low q_far2 qn_far2 FAR VCC VEE cml_latch_1
Xfar3 high low clock_high clock_low q_far3 qn_far3 FAR VCC VEE cml_latch_1
Xfar4 high low clock_high clock_low q_far4 qn_far4 FAR VCC VEE cml_latch_1
.ends stability_latches

.subckt stability_spread VB FAR VCC VEE high low clock_high clock_low
Rtap0 VB tap0 14.409
Ctap0 tap0 VEE 4.188f
Rtap1 tap0 tap1 3.404
Ctap1 tap1 VEE 0.989f
Rtap2 tap1 tap2 3.404
Ctap2 tap2 VEE 0.989f
Rtap3 tap2 tap3 3.404
Ctap3 tap3 VEE 0.989f
Rtap4 tap3 tap4 3.404
Ctap4 tap4 VEE 0.989f
Rtap5 tap4 tap5 3.404
Ctap5 tap5 VEE 0.989f
Rtap6 tap5 tap6 3.404
Ctap6 tap6 VEE 0.989f
Rtap7 tap6 tap7 3.404
Ctap7 tap7 VEE 0.989f
Rtap8 tap7 tap8 3.404
Ctap8 tap8 VEE 0.989f
Rtap9 tap8 tap9 3.404
Ctap9 tap9 VEE 0.989f
Rtap10 tap9 tap10 3.404
Ctap10 tap10 VEE 0.989f
Rtap11 tap10 tap11 3.404
Ctap11 tap11 VEE 0.989f
Rtap12 tap11 tap12 3.404
Ctap12 tap12 VEE 0.989f
Rtap13 tap12 tap13 3.404
Ctap13 tap13 VEE 0.989f
Rtap14 tap13 tap14 3.404
Ctap14 tap14 VEE 0.989f
Rtap15 tap14 tap15 3.404
Ctap15 tap15 VEE 0.989f
Rtap16 tap15 tap16 3.404
Ctap16 tap16 VEE 0.989f
Rtap17 tap16 tap17 3.404
Ctap17 tap17 VEE 0.989f
Rtap18 tap17 tap18 3.404
Ctap18 tap18 VEE 0.989f
Rtap19 tap18 tap19 3.404
Ctap19 tap19 VEE 0.989f
Rtap20 tap19 tap20 3.404
Ctap20 tap20 VEE 0.989f
Rtap21 tap20 tap21 3.404
Ctap21 tap21 VEE 0.989f
Rtap22 tap21 tap22 3.404
Ctap22 tap22 VEE 0.989f
Rtap23 tap22 tap23 3.404
Ctap23 tap23 VEE 0.989f
Rtap24 tap23 tap24 3.404
Ctap24 tap24 VEE 0.989f
Rtap25 tap24 tap25 3.404
Ctap25 tap25 VEE 0.989f
Rtap26 tap25 tap26 3.404
Ctap26 tap26 VEE 0.989f
Rtap27 tap26 tap27 3.404
Ctap27 tap27 VEE 0.989f
Rtap28 tap27 tap28 3.404
Ctap28 tap28 VEE 0.989f
Rtap29 tap28 tap29 3.404
Ctap29 tap29 VEE 0.989f
Rtap30 tap29 tap30 3.404
Ctap30 tap30 VEE 0.989f
Rtap31 tap30 tap31 3.404
Ctap31 tap31 VEE 0.989f
Rtap32 tap31 tap32 3.404
Ctap32 tap32 VEE 0.989f
Rtap33 tap32 tap33 3.404
Ctap33 tap33 VEE 0.989f
Xrow1 high low y_row1 yn_row1 tap1 VCC VEE cml_buf_1
Xrow2 high low y_row2 yn_row2 tap2 VCC VEE cml_bufef_1
Xrow3 high low clock_high clock_low q_row3 qn_row3 tap3 VCC VEE cml_latch_1
Xrow4 high low y_row4 yn_row4 tap4 VCC VEE cml_buf_1
Xrow5 high low y_row5 yn_row5 tap5 VCC VEE cml_bufef_1
Xrow6 high low clock_high clock_low q_row6 qn_row6 tap6 VCC VEE cml_latch_1
Xrow7 high low y_row7 yn_row7 tap7 VCC VEE cml_buf_1
Xrow8 high low y_row8 yn_row8 tap8 VCC VEE cml_bufef_1
Xrow9 high low clock_high clock_low q_row9 qn_row9 tap9 VCC VEE cml_latch_1
Xrow10 high low y_row10 yn_row10 tap10 VCC VEE cml_buf_1
Xrow11 high low y_row11 yn_row11 tap11 VCC VEE cml_bufef_1
Xrow12 high low clock_high clock_low q_row12 qn_row12 tap12 VCC VEE cml_latch_1
Xrow13 high low y_row13 yn_row13 tap13 VCC VEE cml_buf_1
Xrow14 high low y_row14 yn_row14 tap14 VCC VEE cml_bufef_1
Xrow15 high low clock_high clock_low q_row15 qn_row15 tap15 VCC VEE cml_latch_1
Xrow16 high low y_row16 yn_row16 tap16 VCC VEE cml_buf_1
Xrow17 high low y_row17 yn_row17 tap17 VCC VEE cml_bufef_1
Xrow18 high low clock_high clock_low q_row18 qn_row18 tap18 VCC VEE cml_latch_1
Xrow19 high low y_row19 yn_row19 tap19 VCC VEE cml_buf_1
Xrow20 high low y_row20 yn_row20 tap20 VCC VEE cml_bufef_1
Xrow21 high low clock_high clock_low q_row21 qn_row21 tap21 VCC VEE cml_latch_1
Xrow22 high low y_row22 yn_row22 tap22 VCC VEE cml_buf_1
Xrow23 high low y_row23 yn_row23 tap23 VCC VEE cml_bufef_1
Xrow24 high low clock_high clock_low q_row24 qn_row24 tap24 VCC VEE cml_latch_1
Xrow25 high low y_row25 yn_row25 tap25 VCC VEE cml_buf_1
Xrow26 high low y_row26 yn_row26 tap26 VCC VEE cml_bufef_1
Xrow27 high low clock_high clock_low q_row27 qn_row27 tap27 VCC VEE cml_latch_1
Xrow28 high low y_row28 yn_row28 tap28 VCC VEE cml_buf_1
Xrow29 high low y_row29 yn_row29 tap29 VCC VEE cml_bufef_1
Xrow30 high low clock_high clock_low q_row30 qn_row30 tap30 VCC VEE cml_latch_1
Xrow31 high low y_row31 yn_row31 tap31 VCC VEE cml_buf_1
Xrow32 high low y_row32 yn_row32 tap32 VCC VEE cml_bufef_1
Xrow33 high low clock_high clock_low q_row33 qn_row33 tap33 VCC VEE cml_latch_1
Rfar FAR tap33 1m
.ends stability_spread

.subckt stability_far VB FAR VCC VEE high low clock_high clock_low
Rtap0 VB tap0 14.409
Ctap0 tap0 VEE 4.188f
Rtap1 tap0 tap1 3.404
Ctap1 tap1 VEE 0.989f
Rtap2 tap1 tap2 3.404
Ctap2 tap2 VEE 0.989f
Rtap3 tap2 tap3 3.404
Ctap3 tap3 VEE 0.989f
Rtap4 tap3 tap4 3.404
Ctap4 tap4 VEE 0.989f
Rtap5 tap4 tap5 3.404
Ctap5 tap5 VEE 0.989f
Rtap6 tap5 tap6 3.404
Ctap6 tap6 VEE 0.989f
Rtap7 tap6 tap7 3.404
Ctap7 tap7 VEE 0.989f
Rtap8 tap7 tap8 3.404
Ctap8 tap8 VEE 0.989f
Rtap9 tap8 tap9 3.404
Ctap9 tap9 VEE 0.989f
Rtap10 tap9 tap10 3.404
Ctap10 tap10 VEE 0.989f
Rtap11 tap10 tap11 3.404
Ctap11 tap11 VEE 0.989f
Rtap12 tap11 tap12 3.404
Ctap12 tap12 VEE 0.989f
Rtap13 tap12 tap13 3.404
Ctap13 tap13 VEE 0.989f
Rtap14 tap13 tap14 3.404
Ctap14 tap14 VEE 0.989f
Rtap15 tap14 tap15 3.404
Ctap15 tap15 VEE 0.989f
Rtap16 tap15 tap16 3.404
Ctap16 tap16 VEE 0.989f
Rtap17 tap16 tap17 3.404
Ctap17 tap17 VEE 0.989f
Rtap18 tap17 tap18 3.404
Ctap18 tap18 VEE 0.989f
Rtap19 tap18 tap19 3.404
Ctap19 tap19 VEE 0.989f
Rtap20 tap19 tap20 3.404
Ctap20 tap20 VEE 0.989f
Rtap21 tap20 tap21 3.404
Ctap21 tap21 VEE 0.989f
Rtap22 tap21 tap22 3.404
Ctap22 tap22 VEE 0.989f
Rtap23 tap22 tap23 3.404
Ctap23 tap23 VEE 0.989f
Rtap24 tap23 tap24 3.404
Ctap24 tap24 VEE 0.989f
Rtap25 tap24 tap25 3.404
Ctap25 tap25 VEE 0.989f
Rtap26 tap25 tap26 3.404
Ctap26 tap26 VEE 0.989f
Rtap27 tap26 tap27 3.404
Ctap27 tap27 VEE 0.989f
Rtap28 tap27 tap28 3.404
Ctap28 tap28 VEE 0.989f
Rtap29 tap28 tap29 3.404
Ctap29 tap29 VEE 0.989f
Rtap30 tap29 tap30 3.404
Ctap30 tap30 VEE 0.989f
Rtap31 tap30 tap31 3.404
Ctap31 tap31 VEE 0.989f
Rtap32 tap31 tap32 3.404
Ctap32 tap32 VEE 0.989f
Rtap33 tap32 tap33 3.404
Ctap33 tap33 VEE 0.989f
Xend high low clock_high clock_low q_end qn_end tap33 VCC VEE cml_latch_1
Rfar FAR tap33 1m
.ends stability_far
