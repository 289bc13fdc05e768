* Lecuro controller: the RTL in Icarus through d_cosim, between logic bridges
* The bench compiles rtl/*.sv and rtl/cosim/lecuro_cosim.sv into lecuro_cosim.vvp in its run folder,
* which is also where the host reads writes.txt. Thresholds and levels follow the global param vdd.

.subckt lecuro_ctrl_xspice ref fb fine_hi fine_lo duty_hi en bias_fast search ratio1 ratio0
+ code5 code4 code3 code2 code1 code0 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop
+ zero trim5 trim4 trim3 trim2 trim1 trim0
+ lock lol cal_fail searching vdd vss

ain [ref fb fine_hi fine_lo duty_hi] [ref_d fb_d fine_hi_d fine_lo_d duty_hi_d] ctrl_in
actrl [ref_d fb_d fine_hi_d fine_lo_d duty_hi_d]
+ [en_d bias_fast_d search_d ratio1_d ratio0_d code5_d code4_d code3_d code2_d code1_d code0_d
+ dcc5_d dcc4_d dcc3_d dcc2_d dcc1_d dcc0_d chop_d zero_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ lock_d lol_d cal_fail_d searching_d] ctrl_rtl
aout [en_d bias_fast_d search_d ratio1_d ratio0_d code5_d code4_d code3_d code2_d code1_d code0_d
+ dcc5_d dcc4_d dcc3_d dcc2_d dcc1_d dcc0_d chop_d zero_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+ lock_d lol_d cal_fail_d searching_d]
+ [en bias_fast search ratio1 ratio0 code5 code4 code3 code2 code1 code0
+ dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop zero trim5 trim4 trim3 trim2 trim1 trim0
+ lock lol cal_fail searching] ctrl_out

* XSPICE defaults to 1 ns delays, a quarter of a ref cycle, so the bridges get 1 ps. The controller's
* outputs follow their clock by 200 ps, longer than the benches' largest step of 100 ps: Icarus
* reports an output at its own whole-ps time, and with a shorter delay an output that lands behind
* ngspice's time made d_cosim cut the step to a thousandth of the gap, over and over, until the run
* stalled (see the failure note on the model ramp).
.model ctrl_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["lecuro_cosim.vvp"] delay=200e-12
.model ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1e-12 t_fall=1e-12
.ends lecuro_ctrl_xspice
