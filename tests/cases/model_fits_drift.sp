* Lecuro model fits with every band 0.6907 times the typical fits and the cdac current at
* 125 C scaled by 1.0250, so that 8 GHz needs x = 0.55 at code 63 and 25 C
* and x = 0.739 at 125 C: heating exhausts the coarse code. The bias is
* taken at 0.9885 and 1.0000 of its settled current at the two ends.
* Made by python3 benches/logic.py --make-cases from tests/cases/model_fits_tt.sp (Lecuro loop model: typical fits kept for the logic bench).
* Lecuro loop model: typical fits kept for the logic bench
* Made by bench model (benches/model.py) at tt_0p70v_25c, schematic, by
* signoff sim signoff/lecuro.toml model --corner tt_0p70v_25c on the tree of commit bb5c109 (cdac in
* whole-fin units), and copied from fits.sp in that run's folder. The logic bench sets its own duty_offset.
* To make it again: run that command, then copy fits.sp from the tt_0p70v_25c run folder over this
* file below these lines, and run python3 benches/logic.py --make-cases.
* The detector lines below (duty_ra1 to duty_ca2 and duty_trim_step, in place of duty_tau) and the
* two notes that follow were edited into this file when the model took dutydet's two RC sections and
* its trim, because making the file again needs the whole model bench. They are what lecuro/fit.py
* writes at tt_0p70v_25c (rscale and cscale 1); every other line is as the bench made it.
* duty_ra1 to duty_ca2 are dutydet's Ra1, Ca1, Ra2 and Ca2 as drawn at the corner's rscale and cscale, not a measurement
* duty_trim_step is 0.056 % of duty a code, typed from bench dutydet at typical
.param vdd=0.7
.param vco_phase0=0.125
.param vco_sharp=20
.param duty_offset=0
.param filter_high_m40=0.169350382
.param filter_low_m40=-8.6412335e-05
.param filter_up_m40=104201450
.param filter_down_m40=114050331
.param replica_high_m40=0.169350382
.param replica_low_m40=-8.6412335e-05
.param replica_up_m40=13434545.6
.param replica_down_m40=14704347.8
.param filter_high_25=0.168700577
.param filter_low_25=-0.00021004857
.param filter_up_25=94543112.4
.param filter_down_25=103759374
.param replica_high_25=0.168700577
.param replica_low_25=-0.00021004857
.param replica_up_25=12174629.4
.param replica_down_25=13361437.9
.param filter_high_125=0.172778116
.param filter_low_125=-0.000150785124
.param filter_up_125=83278876.9
.param filter_down_125=91675711.7
.param replica_high_125=0.172778116
.param replica_low_125=-0.000150785124
.param replica_up_125=10697021.2
.param replica_down_125=11775579.5
.param filter_offset=0
.param replica_offset=0.00079926657
.param coarse_m40=1.06972894
.param coarse_125=0.8572233263090188
.param coarse_0=5.56221531e-05
.param coarse_1=5.69502322e-05
.param coarse_2=5.82654014e-05
.param coarse_3=5.95934125e-05
.param coarse_4=6.09085295e-05
.param coarse_5=6.22360979e-05
.param coarse_6=6.35509685e-05
.param coarse_7=6.48782705e-05
.param coarse_8=6.61926181e-05
.param coarse_9=6.77369847e-05
.param coarse_10=6.92814418e-05
.param coarse_11=7.08254444e-05
.param coarse_12=7.23551618e-05
.param coarse_13=7.38987813e-05
.param coarse_14=7.54421965e-05
.param coarse_15=7.69850468e-05
.param coarse_16=7.85143441e-05
.param coarse_17=8.02736127e-05
.param coarse_18=8.2032802e-05
.param coarse_19=8.37915512e-05
.param coarse_20=8.55500294e-05
.param coarse_21=8.73077055e-05
.param coarse_22=8.90658466e-05
.param coarse_23=9.08228835e-05
.param coarse_24=9.25804512e-05
.param coarse_25=9.4767736e-05
.param coarse_26=9.69722132e-05
.param coarse_27=9.91585425e-05
.param coarse_28=0.000101361649
.param coarse_29=0.000103546974
.param coarse_30=0.000105749362
.param coarse_31=0.000107933656
.param coarse_32=0.000110135126
.param coarse_33=0.000112765329
.param coarse_34=0.000115394712
.param coarse_35=0.000118022016
.param coarse_36=0.000120650929
.param coarse_37=0.000123277733
.param coarse_38=0.000125903646
.param coarse_39=0.000128528646
.param coarse_40=0.000131152678
.param coarse_41=0.000134217663
.param coarse_42=0.000137271569
.param coarse_43=0.000140335689
.param coarse_44=0.000143383369
.param coarse_45=0.000146446982
.param coarse_46=0.000149490954
.param coarse_47=0.000152551979
.param coarse_48=0.000155595863
.param coarse_49=0.000159294266
.param coarse_50=0.000162990458
.param coarse_51=0.000166684412
.param coarse_52=0.000170386744
.param coarse_53=0.000174080154
.param coarse_54=0.000177767096
.param coarse_55=0.000181451667
.param coarse_56=0.000185147304
.param coarse_57=0.000189480463
.param coarse_58=0.000193809121
.param coarse_59=0.000198135308
.param coarse_60=0.000202457966
.param coarse_61=0.000206777069
.param coarse_62=0.000211091351
.param coarse_63=0.000215403202
.param tail_m40=1.08456929
.param tail_125=0.839288019360796
.param tail_0=7.51676385e-06
.param tail_1=7.69544805e-06
.param tail_2=7.87262576e-06
.param tail_3=8.05174898e-06
.param tail_4=8.22599677e-06
.param tail_5=8.40452575e-06
.param tail_6=8.58201488e-06
.param tail_7=8.76046756e-06
.param tail_8=8.93408999e-06
.param tail_9=9.11240584e-06
.param tail_10=9.29027227e-06
.param tail_11=9.4685607e-06
.param tail_12=9.81758196e-06
.param tail_13=9.9957452e-06
.param tail_14=1.01728767e-05
.param tail_15=1.03504464e-05
.param tail_16=1.05245624e-05
.param tail_17=1.07025234e-05
.param tail_18=1.1056278e-05
.param tail_19=1.12341173e-05
.param tail_20=1.14065505e-05
.param tail_21=1.15838579e-05
.param tail_22=1.1937332e-05
.param tail_23=1.21145549e-05
.param tail_24=1.24687531e-05
.param tail_25=1.28230241e-05
.param tail_26=1.29989641e-05
.param tail_27=1.33530515e-05
.param tail_28=1.37041457e-05
.param tail_29=1.405806e-05
.param tail_30=1.42338147e-05
.param tail_31=1.45874169e-05
.param tail_32=1.47582023e-05
.param tail_33=1.51116664e-05
.param tail_34=1.54621904e-05
.param tail_35=1.58152363e-05
.param tail_36=1.616586e-05
.param tail_37=1.65190952e-05
.param tail_38=1.68692609e-05
.param tail_39=1.72222229e-05
.param tail_40=1.75722206e-05
.param tail_41=1.79246538e-05
.param tail_42=1.84487494e-05
.param tail_43=1.88013118e-05
.param tail_44=1.91507708e-05
.param tail_45=1.95035255e-05
.param tail_46=2.00264285e-05
.param tail_47=2.03788097e-05
.param tail_48=2.09081146e-05
.param tail_49=2.1435016e-05
.param tail_50=2.19617502e-05
.param tail_51=2.24883164e-05
.param tail_52=2.28364886e-05
.param tail_53=2.33630976e-05
.param tail_54=2.38892491e-05
.param tail_55=2.44152476e-05
.param tail_56=2.49368883e-05
.param tail_57=2.54628726e-05
.param tail_58=2.61624324e-05
.param tail_59=2.66878108e-05
.param tail_60=2.72082429e-05
.param tail_61=2.77336719e-05
.param tail_62=2.84324718e-05
.param tail_63=2.89572772e-05
.param ring_imin=3.95392463e-05
.param ring_imax=0.000301103594
.param ring_m40_0=22.121660038159238
.param ring_m40_1=0.819518176
.param ring_m40_2=-0.0286877978
.param ring_m40_3=-0.0156811416
.param ring_25_0=22.183498538159238
.param ring_25_1=0.793887791
.param ring_25_2=-0.0334996224
.param ring_25_3=-0.0256716827
.param ring_125_0=22.31097353815924
.param ring_125_1=0.740801887
.param ring_125_2=-0.0375177927
.param ring_125_3=-0.0359123243
.param fine_low_m40=0.208559904
.param fine_high_m40=0.81702065
.param fine_centre_m40=0.00202913226
.param fine_width_m40=0.0396604654
.param fine_low_25=0.220490937
.param fine_high_25=0.8209556
.param fine_centre_25=-0.00014778202
.param fine_width_25=0.0392150499
.param fine_low_125=0.2741264
.param fine_high_125=0.821733837
.param fine_centre_125=-0.00288484558
.param fine_width_125=0.0448349939
.param fine_pole=165642900
.param bias_tau_fast=8.79130217e-08
.param bias_tau_slow=4.33247322e-06
.param duty_open=49.2331892
.param duty_step=0.332127797
.param duty_ra1=25000
.param duty_ca1=1.5e-13
.param duty_ra2=25000
.param duty_ca2=1.5e-13
.param duty_trim_step=0.056
