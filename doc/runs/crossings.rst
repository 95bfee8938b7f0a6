Crossings
=========

Written by ``make crossings`` on 2026-12-23 from commit 569ddb0: ``signoff sim bench/crossings.toml BENCH --corner CORNERS --samples 0`` for the replica, offset and calibrate benches at the corners of ``bench/crossings.toml``, with the drawn cells extracted where ``signoff/rawl.toml`` gives them a layout. Each block below is the command's whole output and its exit status.

replica
-------

Exit status 0.

::

   replica ss_cold_1v98: nonmonotonic_steps=0, step_p_pct=1.8935, bracket_p_code=23, step_n_pct=2.4404, bracket_n_code=12, step_max_pct=2.4404, r_main_ohm=352.18, r_full_ohm=138.71, r_main_p_ohm=440.04, r_main_n_ohm=352.18, r_full_p_ohm=138.71, r_full_n_ohm=108.36, half_unit_p_ratio=0.49479, half_unit_n_ratio=0.53574
   replica ff_hot_1v62: nonmonotonic_steps=0, step_p_pct=2.3655, bracket_p_code=12, step_n_pct=1.7274, bracket_n_code=29, step_max_pct=2.3655, r_main_ohm=345.09, r_full_ohm=153.34, r_main_p_ohm=345.09, r_main_n_ohm=498.35, r_full_p_ohm=108.78, r_full_n_ohm=153.34, half_unit_p_ratio=0.48845, half_unit_n_ratio=0.51817
   replica ff_hot_1v98: nonmonotonic_steps=0, step_p_pct=3.022, bracket_p_code=3, step_n_pct=2.2301, bracket_n_code=16, step_max_pct=3.022, r_main_ohm=272.38, r_full_ohm=119.23, r_main_p_ohm=272.38, r_main_n_ohm=387.51, r_full_p_ohm=85.86, r_full_n_ohm=119.23, half_unit_p_ratio=0.50433, half_unit_n_ratio=0.52771
   replica ss_hot_rc_low: nonmonotonic_steps=0, step_p_pct=1.6159, bracket_p_code=32, step_n_pct=1.2919, bracket_n_code=48, step_max_pct=1.6159, r_main_ohm=513.73, r_full_ohm=202.06, r_main_p_ohm=513.73, r_main_n_ohm=656.71, r_full_p_ohm=161.94, r_full_n_ohm=202.06, half_unit_p_ratio=0.48253, half_unit_n_ratio=0.5115
   replica ss_cold_rc_low: nonmonotonic_steps=0, step_p_pct=1.2661, bracket_p_code=49, step_n_pct=1.773, bracket_n_code=27, step_max_pct=1.773, r_main_ohm=476.86, r_full_ohm=205.96, r_main_p_ohm=653.38, r_main_n_ohm=476.86, r_full_p_ohm=205.96, r_full_n_ohm=146.73, half_unit_p_ratio=0.46901, half_unit_n_ratio=0.51926
   replica ff_cold_rc_high: nonmonotonic_steps=0, step_p_pct=2.8657, bracket_p_code=5, step_n_pct=3.0146, bracket_n_code=4, step_max_pct=3.0146, r_main_ohm=282.22, r_full_ohm=91.558, r_main_p_ohm=290.46, r_main_n_ohm=282.22, r_full_p_ohm=91.558, r_full_n_ohm=86.838, half_unit_p_ratio=0.49954, half_unit_n_ratio=0.55258
   replica sf: nonmonotonic_steps=0, step_p_pct=1.755, bracket_p_code=27, step_n_pct=2.2162, bracket_n_code=16, step_max_pct=2.2162, r_main_ohm=385.1, r_full_ohm=148.65, r_main_p_ohm=471.57, r_main_n_ohm=385.1, r_full_p_ohm=148.65, r_full_n_ohm=118.49, half_unit_p_ratio=0.48285, half_unit_n_ratio=0.52802
   replica fs: nonmonotonic_steps=0, step_p_pct=2.5845, bracket_p_code=9, step_n_pct=1.9365, bracket_n_code=23, step_max_pct=2.5845, r_main_ohm=325.18, r_full_ohm=138.22, r_main_p_ohm=325.18, r_main_n_ohm=449.23, r_full_p_ohm=102.5, r_full_n_ohm=138.22, half_unit_p_ratio=0.49403, half_unit_n_ratio=0.5257
   row replica_monotonic, met on the schematic: 0 steps (at most 0) at ss_cold_1v98; 8 values from 0 to 0
   row replica_step, met on the schematic: 3.02203 % (at most 5) at ff_hot_1v98; 8 values from 1.6159 to 3.022
   row replica_range_main, met on the schematic: 272.375 ohm (at least 264) at ff_hot_1v98; 8 values from 272.38 to 513.73
   row replica_range_full, met on the schematic: 205.956 ohm (at most 216) at ss_cold_rc_low; 8 values from 91.558 to 205.96
   Not a sign-off. Schematic of rawl_preplica, rawl_nreplica; runs in build/crossings/replica/spec

offset
------

Exit status 0.

::

   offset ss_cold_1v98: out_before_rise=9.4607e-09, out_after_rise=1.98, delay_rise=1.5856e-09, out_before_fall=1.98, out_after_fall=9.76e-07, delay_fall=1.7774e-09, offset_mv=-0.29297, delay_ns=1.7774
   offset ff_hot_1v62: out_before_rise=5.6709e-05, out_after_rise=1.62, delay_rise=1.8988e-09, out_before_fall=1.62, out_after_fall=5.2769e-05, delay_fall=2.0889e-09, offset_mv=-0.72266, delay_ns=2.0889
   offset ff_hot_1v98: out_before_rise=9.678e-05, out_after_rise=1.98, delay_rise=1.3577e-09, out_before_fall=1.98, out_after_fall=0.00010508, delay_fall=1.4901e-09, offset_mv=-0.68359, delay_ns=1.4901
   offset ss_hot_rc_low: out_before_rise=2.5507e-06, out_after_rise=1.62, delay_rise=2.6294e-09, out_before_fall=1.62, out_after_fall=1.3784e-06, delay_fall=2.9022e-09, offset_mv=-0.72266, delay_ns=2.9022
   offset ss_cold_rc_low: out_before_rise=2.9818e-09, out_after_rise=1.62, delay_rise=2.3861e-09, out_before_fall=1.62, out_after_fall=4.8649e-08, delay_fall=2.7054e-09, offset_mv=-0.44922, delay_ns=2.7054
   offset ff_cold_rc_high: out_before_rise=3.7078e-07, out_after_rise=1.98, delay_rise=1.1714e-09, out_before_fall=1.98, out_after_fall=1.0433e-05, delay_fall=1.2972e-09, offset_mv=-0.13672, delay_ns=1.2972
   offset sf: out_before_rise=5.2932e-08, out_after_rise=1.8, delay_rise=1.7543e-09, out_before_fall=1.8, out_after_fall=-3.7928e-06, delay_fall=1.9361e-09, offset_mv=-0.44922, delay_ns=1.9361
   offset fs: out_before_rise=3.6512e-06, out_after_rise=1.8, delay_rise=1.7514e-09, out_before_fall=1.8, out_after_fall=2.713e-07, delay_fall=1.9443e-09, offset_mv=-0.48828, delay_ns=1.9443
   row comparator_delay, met: 2.902153 ns (at most 10) at ss_hot_rc_low; 8 values from 1.2972 to 2.9022
   Not a sign-off. Configured netlists; runs in build/crossings/offset/spec

calibrate
---------

Exit status 1.

::

   calibrate ss_cold_1v98: t_start=5.205e-07, t_done=4.1516e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-9.8308e-10..-9.5586e-10, idd_prestart_ua=0.0009664, idd_run=-0.0033208, idd_rest=-5.6728e-09, idd_avg_ma=3.3208, idd_idle_ua=0.0056729, i_pu=0.0041501, i_pd=-0.00417, r_pu_ohm=238.55, r_pd_ohm=237.41, pu_error_pct=-0.6037, pd_error_pct=-1.0783, calibrated=1, code_pu=24, code_pd=13, cycles_to_done=37, alarm=0, residue_pu_mv=0.0003659, residue_pd_mv=0.0003547
   calibrate ff_hot_1v62: t_start=5.205e-07, t_done=4.1518e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-7.1232e-07..-6.7192e-07, idd_prestart_ua=0.69213, idd_run=-0.0026907, idd_rest=-7.9208e-07, idd_avg_ma=2.6907, idd_idle_ua=0.79208, i_pu=0.0033579, i_pd=-0.0033389, r_pu_ohm=241.22, r_pd_ohm=242.6, pu_error_pct=0.50784, pd_error_pct=1.082, calibrated=1, code_pu=12, code_pd=29, cycles_to_done=37, alarm=0, residue_pu_mv=0.03052, residue_pd_mv=0.00088
   calibrate ff_hot_1v98: t_start=5.205e-07, t_done=4.1516e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-1.239e-06..-1.1499e-06, idd_prestart_ua=1.1945, idd_run=-0.0034871, idd_rest=-1.3155e-06, idd_avg_ma=3.4871, idd_idle_ua=1.3155, i_pu=0.0040739, i_pd=-0.0040627, r_pu_ohm=243.01, r_pd_ohm=243.68, pu_error_pct=1.2548, pd_error_pct=1.5323, calibrated=1, code_pu=3, code_pd=16, cycles_to_done=37, alarm=0, residue_pu_mv=0.01822, residue_pd_mv=0.0005802
   calibrate ss_hot_rc_low: t_start=5.205e-07, t_done=4.1517e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-3.1783e-08..-2.9893e-08, idd_prestart_ua=0.030779, idd_run=-0.0027439, idd_rest=-4.0855e-08, idd_avg_ma=2.7439, idd_idle_ua=0.040855, i_pu=0.0033971, i_pd=-0.0034144, r_pu_ohm=238.44, r_pd_ohm=237.23, pu_error_pct=-0.65003, pd_error_pct=-1.155, calibrated=1, code_pu=33, code_pd=49, cycles_to_done=37, alarm=0, residue_pu_mv=0.001005, residue_pd_mv=0.0004133
   calibrate ss_cold_rc_low: t_start=5.205e-07, t_done=4.1518e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-4.81e-10..-4.7366e-10, idd_prestart_ua=0.00047711, idd_run=-0.0026423, idd_rest=-5.7084e-09, idd_avg_ma=2.6423, idd_idle_ua=0.0057085, i_pu=0.0033544, i_pd=-0.0033681, r_pu_ohm=241.47, r_pd_ohm=240.49, pu_error_pct=0.61277, pd_error_pct=0.20596, calibrated=1, code_pu=49, code_pd=27, cycles_to_done=37, alarm=0, residue_pu_mv=0.0004065, residue_pd_mv=0.0003988
   calibrate ff_cold_rc_high: t_start=5.205e-07, t_done=4.1516e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-7.4187e-09..-5.5489e-09, idd_prestart_ua=0.0064115, idd_run=-0.0035035, idd_rest=-1.0198e-08, idd_avg_ma=3.5035, idd_idle_ua=0.010198, i_pu=0.0041723, i_pd=-0.0042035, r_pu_ohm=237.28, r_pd_ohm=235.52, pu_error_pct=-1.1337, pd_error_pct=-1.8675, calibrated=1, code_pu=6, code_pd=5, cycles_to_done=37, alarm=0, residue_pu_mv=0.0002771, residue_pd_mv=0.0002528
   calibrate sf: t_start=5.205e-07, t_done=4.1516e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-2.0079e-09..-1.3063e-09, idd_prestart_ua=0.0016295, idd_run=-0.0029863, idd_rest=-5.9573e-09, idd_avg_ma=2.9863, idd_idle_ua=0.0059573, i_pu=0.0037172, i_pd=-0.0037166, r_pu_ohm=242.12, r_pd_ohm=242.16, pu_error_pct=0.88266, pd_error_pct=0.8987, calibrated=1, code_pu=27, code_pd=16, cycles_to_done=37, alarm=0, residue_pu_mv=0.0003612, residue_pd_mv=0.0003542
   calibrate fs: t_start=5.205e-07, t_done=4.1517e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-6.2727e-08..-6.089e-08, idd_prestart_ua=0.06171, idd_run=-0.0030769, idd_rest=-7.8109e-08, idd_avg_ma=3.0769, idd_idle_ua=0.078109, i_pu=0.0037693, i_pd=-0.0037583, r_pu_ohm=238.77, r_pd_ohm=239.47, pu_error_pct=-0.51142, pd_error_pct=-0.22015, calibrated=1, code_pu=10, code_pd=24, cycles_to_done=37, alarm=0, residue_pu_mv=0.005761, residue_pd_mv=0.0003411
   row pull_up_error, met on the schematic: 1.25475 % (at least -7, at most 7) at ff_hot_1v98; 8 values from -1.1337 to 1.2548
   row pull_down_error, met on the schematic: -1.86754 % (at least -14, at most 14) at ff_cold_rc_high; 8 values from -1.8675 to 1.5323
   row cycles_to_done, met on the schematic: 37 cycles (at most 48) at ss_cold_1v98; 8 values from 37 to 37
   row supply_current, met on the schematic: 3.50351 mA (at most 8) at ff_cold_rc_high; 8 values from 2.6423 to 3.5035
   row calibration_typical, met on the schematic: 1 (at least 1) at ss_cold_1v98; 8 values from 1 to 1
   row calibration_corners, met on the schematic: 1 (at least 1) at ss_cold_1v98; 8 values from 1 to 1
   row pull_up_error_stretch, met on the schematic: 1.25475 % (at least -5, at most 5) at ff_hot_1v98; 8 values from -1.1337 to 1.2548
   row pull_down_error_stretch, met on the schematic: -1.86754 % (at least -10, at most 10) at ff_cold_rc_high; 8 values from -1.8675 to 1.5323
   row sense_residue_pull_up, met on the schematic: 0.03052 mV (at most 0.1) at ff_hot_1v62; 8 values from 0.0002771 to 0.03052
   row sense_residue_pull_down, met on the schematic: 0.00088 mV (at most 0.1) at ff_hot_1v62; 8 values from 0.0002528 to 0.00088
   row idle_current_before_start, missed on the schematic: 1.19448 uA (at most 1) at ff_hot_1v98; 8 values from 0.00047711 to 1.1945, 1 outside
   Not a sign-off. Schematic of rawl_preplica, rawl_nreplica, rawl_sense; runs in build/crossings/calibrate/spec
