* Lecuro loop model: typical fits kept for the logic bench
* Made by bench model (benches/model.py) at tt_0p70v_25c, schematic, under a scratch configuration,
* and copied from fits.sp in its run folder. Two cells of that run were not the present ones: the
* cdac drawn now has no operating point at every code in the fit's DC sweep, so the bias and cdac of
* the first loop's netlist stood in, and their cold and hot sweeps stopped at code 42 for the same
* reason. The bias start-up deck found no operating point either, so bias_tau_fast and bias_tau_slow
* are the plan's figures, not measurements. duty_offset is 0 here; the logic bench sets its own.
* To make it again: signoff sim CONFIG model --corner tt_0p70v_25c with bench model in CONFIG, then
* copy fits.sp from the run folder over this file below these lines.
* duty_tau is the dutydet RC (50 kohm, 300 fF) as drawn, not a measurement
.param vdd=0.7
.param vco_phase0=0.125
.param vco_sharp=20
.param duty_offset=0
.param filter_high_m40=0.169460165
.param filter_low_m40=8.82213951e-06
.param filter_up_m40=104147584
.param filter_down_m40=113994837
.param replica_high_m40=0.169460165
.param replica_low_m40=8.82213951e-06
.param replica_up_m40=13434903.4
.param replica_down_m40=14705186.2
.param filter_high_25=0.168812219
.param filter_low_25=-0.000107696379
.param filter_up_25=94512876.6
.param filter_down_25=103729266
.param replica_high_25=0.168812219
.param replica_low_25=-0.000107696379
.param replica_up_25=12175378
.param replica_down_25=13362655.7
.param filter_high_125=0.172906558
.param filter_low_125=-1.87853387e-05
.param filter_up_125=83265306.2
.param filter_down_125=91665899.3
.param replica_high_125=0.172906558
.param replica_low_125=-1.87853387e-05
.param replica_up_125=10696457.1
.param replica_down_125=11775617.1
.param filter_offset=0
.param replica_offset=0.000710388341
.param coarse_m40=0.902219194
.param coarse_125=1.06613902
.param coarse_0=5.73918333e-05
.param coarse_1=5.8636867e-05
.param coarse_2=5.98817565e-05
.param coarse_3=6.11265274e-05
.param coarse_4=6.23702906e-05
.param coarse_5=6.36148666e-05
.param coarse_6=6.48593111e-05
.param coarse_7=6.61036892e-05
.param coarse_8=6.73478808e-05
.param coarse_9=6.8592035e-05
.param coarse_10=6.98360906e-05
.param coarse_11=7.10799939e-05
.param coarse_12=7.23227316e-05
.param coarse_13=7.35664172e-05
.param coarse_14=7.48099965e-05
.param coarse_15=7.60534367e-05
.param coarse_16=7.72959668e-05
.param coarse_17=7.85391845e-05
.param coarse_18=8.10189128e-05
.param coarse_19=8.22618066e-05
.param coarse_20=8.35032705e-05
.param coarse_21=8.47459225e-05
.param coarse_22=8.7224574e-05
.param coarse_23=8.84669111e-05
.param coarse_24=9.09448691e-05
.param coarse_25=9.21868586e-05
.param coarse_26=9.46642959e-05
.param coarse_27=9.59059217e-05
.param coarse_28=9.71458841e-05
.param coarse_29=9.83872699e-05
.param coarse_30=0.000100863618
.param coarse_31=0.000102104701
.param coarse_32=0.000104614042
.param coarse_33=0.000107089085
.param coarse_34=0.000109563625
.param coarse_35=0.00011203775
.param coarse_36=0.000114509459
.param coarse_37=0.000116982751
.param coarse_38=0.000119456076
.param coarse_39=0.000121928007
.param coarse_40=0.000123164957
.param coarse_41=0.000125636636
.param coarse_42=0.000128107891
.param coarse_43=0.000130578726
.param coarse_44=0.000133046772
.param coarse_45=0.000135516616
.param coarse_46=0.000137986174
.param coarse_47=0.000140455239
.param coarse_48=0.000144147972
.param coarse_49=0.000146615773
.param coarse_50=0.000150313857
.param coarse_51=0.000152780618
.param coarse_52=0.000155244086
.param coarse_53=0.000157709934
.param coarse_54=0.000161404855
.param coarse_55=0.000163869661
.param coarse_56=0.000166330733
.param coarse_57=0.000168794477
.param coarse_58=0.000172486476
.param coarse_59=0.000174948987
.param coarse_60=0.000177408126
.param coarse_61=0.000179869821
.param coarse_62=0.000183558616
.param coarse_63=0.000186019197
.param tail_m40=0.907166272
.param tail_125=1.04680051
.param tail_0=8.17594019e-06
.param tail_1=8.17596867e-06
.param tail_2=8.17599084e-06
.param tail_3=8.17601037e-06
.param tail_4=9.19266994e-06
.param tail_5=9.19269748e-06
.param tail_6=9.19272114e-06
.param tail_7=9.19275092e-06
.param tail_8=9.19276937e-06
.param tail_9=9.19279637e-06
.param tail_10=9.19282544e-06
.param tail_11=9.19284815e-06
.param tail_12=1.02089036e-05
.param tail_13=1.02089324e-05
.param tail_14=1.02089607e-05
.param tail_15=1.02089855e-05
.param tail_16=1.12244665e-05
.param tail_17=1.12244966e-05
.param tail_18=1.12245648e-05
.param tail_19=1.12245947e-05
.param tail_20=1.22395511e-05
.param tail_21=1.22395834e-05
.param tail_22=1.22396567e-05
.param tail_23=1.22396919e-05
.param tail_24=1.2239752e-05
.param tail_25=1.22397839e-05
.param tail_26=1.22398593e-05
.param tail_27=1.22398881e-05
.param tail_28=1.32543692e-05
.param tail_29=1.32544016e-05
.param tail_30=1.32544861e-05
.param tail_31=1.32545239e-05
.param tail_32=1.52822997e-05
.param tail_33=1.52823949e-05
.param tail_34=1.52824759e-05
.param tail_35=1.52825593e-05
.param tail_36=1.62957581e-05
.param tail_37=1.62958564e-05
.param tail_38=1.62960053e-05
.param tail_39=1.62960439e-05
.param tail_40=1.73050628e-05
.param tail_41=1.73051587e-05
.param tail_42=1.73052533e-05
.param tail_43=1.73053525e-05
.param tail_44=1.83177966e-05
.param tail_45=1.831789e-05
.param tail_46=1.83180034e-05
.param tail_47=1.83181105e-05
.param tail_48=2.13456204e-05
.param tail_49=2.13457421e-05
.param tail_50=2.13459263e-05
.param tail_51=2.13460532e-05
.param tail_52=2.23571167e-05
.param tail_53=2.23572529e-05
.param tail_54=2.23574277e-05
.param tail_55=2.23575718e-05
.param tail_56=2.33645104e-05
.param tail_57=2.33646452e-05
.param tail_58=2.33648445e-05
.param tail_59=2.33649647e-05
.param tail_60=2.43754588e-05
.param tail_61=2.43756019e-05
.param tail_62=2.43757928e-05
.param tail_63=2.43759384e-05
.param ring_imin=4.40130116e-05
.param ring_imax=0.00025741493
.param ring_m40_0=22.4909337
.param ring_m40_1=0.816481308
.param ring_m40_2=-0.0257528462
.param ring_m40_3=-0.00992606175
.param ring_25_0=22.5518455
.param ring_25_1=0.789330294
.param ring_25_2=-0.027910921
.param ring_25_3=-0.0172577359
.param ring_125_0=22.6794128
.param ring_125_1=0.735689695
.param ring_125_2=-0.0304757798
.param ring_125_3=-0.0268432141
.param fine_low_m40=0.207463949
.param fine_high_m40=0.824982766
.param fine_centre_m40=0.00203768329
.param fine_width_m40=0.0389337489
.param fine_low_25=0.220162701
.param fine_high_25=0.820787122
.param fine_centre_25=-0.000144697271
.param fine_width_25=0.0391095917
.param fine_low_125=0.269323015
.param fine_high_125=0.806261194
.param fine_centre_125=-0.00290931591
.param fine_width_125=0.0445272372
.param fine_pole=165641400
.param bias_tau_fast=5e-08
.param bias_tau_slow=1.6e-06
.param duty_open=49.3234388
.param duty_step=0.336274625
.param duty_tau=1.5e-08
