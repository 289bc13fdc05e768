* Lecuro loop model: oscillator, filters and fine amplifier in Verilog-A, mixer, window and duty flags in XSPICE
* The fitted parameters come from a .param file included ahead of this one, and the bench loads
* lecuro_vco, lecuro_filter, lecuro_fineamp and lecuro_bias with pre_osdi.

.subckt lecuro_model ref fb en bias_fast search ratio1 ratio0
+ code5 code4 code3 code2 code1 code0 dcc5 dcc4 dcc3 dcc2 dcc1 dcc0 chop
+ zero trim5 trim4 trim3 trim2 trim1 trim0
+ fine_hi fine_lo duty_hi fout tdie vdd vss params: filter_start=-1 replica_start=-1

* bias and oscillator
Nbias en bias_fast level vss lecuro_bias_fit
Nvco code5 code4 code3 code2 code1 code0 x tdie tgate level en ratio1 ratio0 fb fout phase vss lecuro_vco_fit

* The filtered mirror gates lag the die's temperature by the bias filter's settling time, taken at
* the top of the passive spread (R and C each 15 % high).
rlag tdie tgate {bias_tau_slow * 1.15 * 1.15 / 1n}
clag tgate vss 1n

* mixer and its replica, XNOR(fb, high) = fb
aclocks [ref fb] [ref_d fb_d] bridge_in
axnor [ref_d fb_d] mix_d xnor_gate
areplica fb_d rep_d buffer_gate
amixer [mix_d rep_d] [mix rep] bridge_out

* filters and fine amplifier
Nfilter mix vfilt tdie vss lecuro_filter_main
Nreplica rep vrep tdie vss lecuro_filter_replica
Nfineamp vfilt vrep search x tdie vss lecuro_fineamp_fit

* window flags, sampled on the rising edge of ref
awindow_hi [x] [above_hi] window_hi
awindow_lo [x] [above_lo] window_lo
aflag_hi above_hi ref_d null null hi_q null flag
aflag_lo above_lo ref_d null null null lo_q flag

* port duty from the dcc code, averaged by dutydet's two RC sections (in % of duty, 1 V a percent)
bduty duty vss v = duty_open + duty_step * (32 * (v(dcc5, vss) > {vdd / 2}) + 16 * (v(dcc4, vss) > {vdd / 2})
+ + 8 * (v(dcc3, vss) > {vdd / 2}) + 4 * (v(dcc2, vss) > {vdd / 2}) + 2 * (v(dcc1, vss) > {vdd / 2})
+ + (v(dcc0, vss) > {vdd / 2}) - 32)
rduty1 duty duty_mid {duty_ra1}
cduty1 duty_mid vss {duty_ca1}
rduty2 duty_mid duty_avg {duty_ra2}
cduty2 duty_avg vss {duty_ca2}

* chopped comparator with its offset and trim in % of duty. A higher trim code lowers the reading in
* chop phase 0 and raises it in phase 1, and zero takes the signal away and leaves offset and trim.
btrim trim vss v = 32 * (v(trim5, vss) > {vdd / 2}) + 16 * (v(trim4, vss) > {vdd / 2})
+ + 8 * (v(trim3, vss) > {vdd / 2}) + 4 * (v(trim2, vss) > {vdd / 2}) + 2 * (v(trim1, vss) > {vdd / 2})
+ + (v(trim0, vss) > {vdd / 2})
bcompare compare vss v = (v(duty_avg, vss) - 50) * (1 - (v(zero, vss) > {vdd / 2}))
+ + (duty_offset - duty_trim_step * (v(trim, vss) - 32)) * (1 - 2 * (v(chop, vss) > {vdd / 2}))
aduty_in [compare] [above_50] duty_sign
aflag_duty above_50 ref_d null null duty_q null flag
aflags [hi_q lo_q duty_q] [fine_hi fine_lo duty_hi] bridge_out

.model lecuro_bias_fit lecuro_bias vdd={vdd} tau_fast={bias_tau_fast} tau_slow={bias_tau_slow}
.model lecuro_vco_fit lecuro_vco
+ vdd={vdd} phase0={vco_phase0} sharp={vco_sharp} ring_m40_0={ring_m40_0} ring_m40_1={ring_m40_1}
+ ring_m40_2={ring_m40_2} ring_m40_3={ring_m40_3} ring_25_0={ring_25_0} ring_25_1={ring_25_1}
+ ring_25_2={ring_25_2} ring_25_3={ring_25_3} ring_125_0={ring_125_0} ring_125_1={ring_125_1}
+ ring_125_2={ring_125_2} ring_125_3={ring_125_3} ring_imin={ring_imin} ring_imax={ring_imax}
+ coarse_m40={coarse_m40} coarse_125={coarse_125} tail_m40={tail_m40} tail_125={tail_125} ic0={coarse_0}
+ ic1={coarse_1} ic2={coarse_2} ic3={coarse_3} ic4={coarse_4} ic5={coarse_5} ic6={coarse_6} ic7={coarse_7}
+ ic8={coarse_8} ic9={coarse_9} ic10={coarse_10} ic11={coarse_11} ic12={coarse_12} ic13={coarse_13}
+ ic14={coarse_14} ic15={coarse_15} ic16={coarse_16} ic17={coarse_17} ic18={coarse_18} ic19={coarse_19}
+ ic20={coarse_20} ic21={coarse_21} ic22={coarse_22} ic23={coarse_23} ic24={coarse_24} ic25={coarse_25}
+ ic26={coarse_26} ic27={coarse_27} ic28={coarse_28} ic29={coarse_29} ic30={coarse_30} ic31={coarse_31}
+ ic32={coarse_32} ic33={coarse_33} ic34={coarse_34} ic35={coarse_35} ic36={coarse_36} ic37={coarse_37}
+ ic38={coarse_38} ic39={coarse_39} ic40={coarse_40} ic41={coarse_41} ic42={coarse_42} ic43={coarse_43}
+ ic44={coarse_44} ic45={coarse_45} ic46={coarse_46} ic47={coarse_47} ic48={coarse_48} ic49={coarse_49}
+ ic50={coarse_50} ic51={coarse_51} ic52={coarse_52} ic53={coarse_53} ic54={coarse_54} ic55={coarse_55}
+ ic56={coarse_56} ic57={coarse_57} ic58={coarse_58} ic59={coarse_59} ic60={coarse_60} ic61={coarse_61}
+ ic62={coarse_62} ic63={coarse_63} it0={tail_0} it1={tail_1} it2={tail_2} it3={tail_3} it4={tail_4}
+ it5={tail_5} it6={tail_6} it7={tail_7} it8={tail_8} it9={tail_9} it10={tail_10} it11={tail_11}
+ it12={tail_12} it13={tail_13} it14={tail_14} it15={tail_15} it16={tail_16} it17={tail_17} it18={tail_18}
+ it19={tail_19} it20={tail_20} it21={tail_21} it22={tail_22} it23={tail_23} it24={tail_24} it25={tail_25}
+ it26={tail_26} it27={tail_27} it28={tail_28} it29={tail_29} it30={tail_30} it31={tail_31} it32={tail_32}
+ it33={tail_33} it34={tail_34} it35={tail_35} it36={tail_36} it37={tail_37} it38={tail_38} it39={tail_39}
+ it40={tail_40} it41={tail_41} it42={tail_42} it43={tail_43} it44={tail_44} it45={tail_45} it46={tail_46}
+ it47={tail_47} it48={tail_48} it49={tail_49} it50={tail_50} it51={tail_51} it52={tail_52} it53={tail_53}
+ it54={tail_54} it55={tail_55} it56={tail_56} it57={tail_57} it58={tail_58} it59={tail_59} it60={tail_60}
+ it61={tail_61} it62={tail_62} it63={tail_63}
.model lecuro_filter_main lecuro_filter
+ vdd={vdd} offset={filter_offset} start={filter_start} high_m40={filter_high_m40} low_m40={filter_low_m40} up_m40={filter_up_m40}
+ down_m40={filter_down_m40} high_25={filter_high_25} low_25={filter_low_25} up_25={filter_up_25}
+ down_25={filter_down_25} high_125={filter_high_125} low_125={filter_low_125} up_125={filter_up_125}
+ down_125={filter_down_125}
.model lecuro_filter_replica lecuro_filter
+ vdd={vdd} offset={replica_offset} start={replica_start} high_m40={replica_high_m40} low_m40={replica_low_m40}
+ up_m40={replica_up_m40} down_m40={replica_down_m40} high_25={replica_high_25} low_25={replica_low_25}
+ up_25={replica_up_25} down_25={replica_down_25} high_125={replica_high_125} low_125={replica_low_125}
+ up_125={replica_up_125} down_125={replica_down_125}
.model lecuro_fineamp_fit lecuro_fineamp
+ vdd={vdd} pole={fine_pole} centre_m40={fine_centre_m40} width_m40={fine_width_m40} low_m40={fine_low_m40} high_m40={fine_high_m40}
+ centre_25={fine_centre_25} width_25={fine_width_25} low_25={fine_low_25} high_25={fine_high_25} centre_125={fine_centre_125} width_125={fine_width_125} low_125={fine_low_125} high_125={fine_high_125}

* Every bridge and gate has explicit 1 ps delays, because XSPICE defaults to 1 ns.
.model bridge_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=1p t_fall=1p
.model xnor_gate d_xnor rise_delay=1p fall_delay=1p
.model buffer_gate d_buffer rise_delay=1p fall_delay=1p
.model window_hi adc_bridge in_low=0.63 in_high=0.63 rise_delay=1p fall_delay=1p
.model window_lo adc_bridge in_low=0.37 in_high=0.37 rise_delay=1p fall_delay=1p
.model duty_sign adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model flag d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.ends lecuro_model
