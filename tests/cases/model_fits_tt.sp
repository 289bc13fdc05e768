* Lecuro loop model: typical fits kept for the logic bench
* Made by bench model (benches/model.py) at tt_0p70v_25c, schematic, in make model at commit a0698fe
* (run folder build/signoff/model/spec/model/tt_0p70v_25c), and copied from fits.sp there. The logic
* bench sets its own duty_offset.
* To make it again: make model, then copy fits.sp from the tt_0p70v_25c run folder over this file
* below these lines, and run python3 benches/logic.py --make-cases.
* duty_tau is the dutydet RC (50 kohm, 300 fF) as drawn, not a measurement
.param vdd=0.7
.param vco_phase0=0.125
.param vco_sharp=20
.param duty_offset=0
.param filter_high_m40=0.169362375
.param filter_low_m40=-7.7851276e-05
.param filter_up_m40=104198747
.param filter_down_m40=114047919
.param replica_high_m40=0.169362375
.param replica_low_m40=-7.7851276e-05
.param replica_up_m40=13434490.5
.param replica_down_m40=14704358
.param filter_high_25=0.168708655
.param filter_low_25=-0.000204032065
.param filter_up_25=94541979.1
.param filter_down_25=103758480
.param replica_high_25=0.168708655
.param replica_low_25=-0.000204032065
.param replica_up_25=12174610
.param replica_down_25=13361461.6
.param filter_high_125=0.17278878
.param filter_low_125=-0.00014249607
.param filter_up_125=83278068.2
.param filter_down_125=91675288.1
.param replica_high_125=0.17278878
.param replica_low_125=-0.00014249607
.param replica_up_125=10696983.3
.param replica_down_125=11775597.7
.param filter_offset=0
.param replica_offset=0.000793752728
.param coarse_m40=1.06979461
.param coarse_125=0.836729778
.param coarse_0=5.03181624e-05
.param coarse_1=5.16463086e-05
.param coarse_2=5.2961707e-05
.param coarse_3=5.42896113e-05
.param coarse_4=5.56047827e-05
.param coarse_5=5.69324427e-05
.param coarse_6=5.82473805e-05
.param coarse_7=5.95747878e-05
.param coarse_8=6.08894682e-05
.param coarse_9=6.24339709e-05
.param coarse_10=6.41951095e-05
.param coarse_11=6.57392359e-05
.param coarse_12=6.72684828e-05
.param coarse_13=6.88122473e-05
.param coarse_14=7.05725367e-05
.param coarse_15=7.21158963e-05
.param coarse_16=7.36445285e-05
.param coarse_17=7.56196018e-05
.param coarse_18=7.75945836e-05
.param coarse_19=7.95690108e-05
.param coarse_20=8.13435368e-05
.param coarse_21=8.33172993e-05
.param coarse_22=8.52909758e-05
.param coarse_23=8.72640403e-05
.param coarse_24=8.90372362e-05
.param coarse_25=9.14564273e-05
.param coarse_26=9.36445495e-05
.param coarse_27=9.60626222e-05
.param coarse_28=9.84808958e-05
.param coarse_29=0.000100897732
.param coarse_30=0.000103083752
.param coarse_31=0.000105499369
.param coarse_32=0.000107685153
.param coarse_33=0.000110530589
.param coarse_34=0.000113375112
.param coarse_35=0.000116218693
.param coarse_36=0.000118861261
.param coarse_37=0.000121702912
.param coarse_38=0.000124543561
.param coarse_39=0.000127383184
.param coarse_40=0.000130236355
.param coarse_41=0.000133732741
.param coarse_42=0.000137012959
.param coarse_43=0.000140505961
.param coarse_44=0.000143782919
.param coarse_45=0.000147272384
.param coarse_46=0.000150545974
.param coarse_47=0.000154031761
.param coarse_48=0.000157502332
.param coarse_49=0.000161640579
.param coarse_50=0.000165775955
.param coarse_51=0.000169908403
.param coarse_52=0.00017381121
.param coarse_53=0.000177937896
.param coarse_54=0.000182061507
.param coarse_55=0.000186182016
.param coarse_56=0.000190286081
.param coarse_57=0.000195265049
.param coarse_58=0.00020023926
.param coarse_59=0.000205208678
.param coarse_60=0.000209949818
.param coarse_61=0.000214909836
.param coarse_62=0.000219864896
.param coarse_63=0.000224815001
.param tail_m40=1.08485343
.param tail_125=0.818767945
.param tail_0=6.8112415e-06
.param tail_1=6.99004992e-06
.param tail_2=7.16787246e-06
.param tail_3=7.34656603e-06
.param tail_4=7.52088876e-06
.param tail_5=7.69948905e-06
.param tail_6=7.87712842e-06
.param tail_7=8.05562263e-06
.param tail_8=8.22982873e-06
.param tail_9=8.40823639e-06
.param tail_10=8.58570551e-06
.param tail_11=8.76401249e-06
.param tail_12=9.11316451e-06
.param tail_13=9.29135698e-06
.param tail_14=9.46863729e-06
.param tail_15=9.64674082e-06
.param tail_16=9.99563154e-06
.param tail_17=1.03507298e-05
.param tail_18=1.05270041e-05
.param tail_19=1.08818824e-05
.param tail_20=1.10580632e-05
.param tail_21=1.14127249e-05
.param tail_22=1.15888104e-05
.param tail_23=1.19432725e-05
.param tail_24=1.21147184e-05
.param tail_25=1.24690113e-05
.param tail_26=1.28201059e-05
.param tail_27=1.31740135e-05
.param tail_28=1.33501476e-05
.param tail_29=1.3704017e-05
.param tail_30=1.4054759e-05
.param tail_31=1.44084e-05
.param tail_32=1.45842179e-05
.param tail_33=1.49376936e-05
.param tail_34=1.52881074e-05
.param tail_35=1.5641381e-05
.param tail_36=1.59916167e-05
.param tail_37=1.63446888e-05
.param tail_38=1.66947581e-05
.param tail_39=1.70476408e-05
.param tail_40=1.75717085e-05
.param tail_41=1.80995735e-05
.param tail_42=1.84479183e-05
.param tail_43=1.89754764e-05
.param tail_44=1.9323647e-05
.param tail_45=1.98509071e-05
.param tail_46=2.01987013e-05
.param tail_47=2.07256704e-05
.param tail_48=2.12542114e-05
.param tail_49=2.1780837e-05
.param tail_50=2.23072902e-05
.param tail_51=2.28335852e-05
.param tail_52=2.33556749e-05
.param tail_53=2.38816656e-05
.param tail_54=2.44074995e-05
.param tail_55=2.49331861e-05
.param tail_56=2.56281979e-05
.param tail_57=2.63273321e-05
.param tail_58=2.70262191e-05
.param tail_59=2.77248709e-05
.param tail_60=2.82499174e-05
.param tail_61=2.89481701e-05
.param tail_62=2.96461935e-05
.param tail_63=3.03440024e-05
.param ring_imin=3.57872991e-05
.param ring_imax=0.000314438372
.param ring_m40_0=22.4922361
.param ring_m40_1=0.820244771
.param ring_m40_2=-0.0307848582
.param ring_m40_3=-0.0167557624
.param ring_25_0=22.5544106
.param ring_25_1=0.794690252
.param ring_25_2=-0.036806469
.param ring_25_3=-0.0264251805
.param ring_125_0=22.6821931
.param ring_125_1=0.741231372
.param ring_125_2=-0.0419077876
.param ring_125_3=-0.0356051275
.param fine_low_m40=0.208675666
.param fine_high_m40=0.816137482
.param fine_centre_m40=0.00202956165
.param fine_width_m40=0.0396751926
.param fine_low_25=0.220521724
.param fine_high_25=0.820050318
.param fine_centre_25=-0.000150144407
.param fine_width_25=0.0392258169
.param fine_low_125=0.273756381
.param fine_high_125=0.820558483
.param fine_centre_125=-0.0028826891
.param fine_width_125=0.0448375591
.param fine_pole=165654900
.param bias_tau_fast=8.80179225e-08
.param bias_tau_slow=4.33672104e-06
.param duty_open=49.3202679
.param duty_step=0.339264354
.param duty_tau=1.5e-08
