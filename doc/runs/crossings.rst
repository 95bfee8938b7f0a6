Crossings
=========

Written by ``make crossings`` on 2026-12-23 from commit 8654813: ``signoff sim bench/crossings.toml BENCH --corner CORNERS --samples 0`` for the replica, offset and calibrate benches at the corners of ``bench/crossings.toml``, with the drawn cells extracted where ``signoff/rawl.toml`` gives them a layout. Each block below is the command's whole output and its exit status.

replica
-------

Exit status 0.

::

   replica ss_cold_1v98: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=1.8935, bracket_p_code=24, step_n_pct=2.4404, bracket_n_code=12, step_max_pct=2.4404, r_main_ohm=352.18, r_full_ohm=140.23, r_main_p_ohm=455.76, r_main_n_ohm=352.18, r_full_p_ohm=140.23, r_full_n_ohm=108.36, half_unit_p_ratio=0.49479, half_unit_n_ratio=0.53574
   replica ff_hot_1v62: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=2.3653, bracket_p_code=13, step_n_pct=1.7274, bracket_n_code=29, step_max_pct=2.3653, r_main_ohm=357.39, r_full_ohm=153.34, r_main_p_ohm=357.39, r_main_n_ohm=498.35, r_full_p_ohm=109.97, r_full_n_ohm=153.34, half_unit_p_ratio=0.48845, half_unit_n_ratio=0.51817
   replica ff_hot_1v98: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=3.0219, bracket_p_code=4, step_n_pct=2.2301, bracket_n_code=16, step_max_pct=3.0219, r_main_ohm=282.09, r_full_ohm=119.23, r_main_p_ohm=282.09, r_main_n_ohm=387.51, r_full_p_ohm=86.799, r_full_n_ohm=119.23, half_unit_p_ratio=0.50434, half_unit_n_ratio=0.52771
   replica ss_hot_rc_low: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=1.6159, bracket_p_code=33, step_n_pct=1.2919, bracket_n_code=48, step_max_pct=1.6159, r_main_ohm=532.08, r_full_ohm=202.06, r_main_p_ohm=532.08, r_main_n_ohm=656.71, r_full_p_ohm=163.72, r_full_n_ohm=202.06, half_unit_p_ratio=0.48253, half_unit_n_ratio=0.5115
   replica ss_cold_rc_low: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=1.2661, bracket_p_code=50, step_n_pct=1.773, bracket_n_code=27, step_max_pct=1.773, r_main_ohm=476.86, r_full_ohm=208.22, r_main_p_ohm=676.71, r_main_n_ohm=476.86, r_full_p_ohm=208.22, r_full_n_ohm=146.73, half_unit_p_ratio=0.46901, half_unit_n_ratio=0.51926
   replica ff_cold_rc_high: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=2.8657, bracket_p_code=6, step_n_pct=3.0146, bracket_n_code=4, step_max_pct=3.0146, r_main_ohm=282.22, r_full_ohm=92.564, r_main_p_ohm=300.83, r_main_n_ohm=282.22, r_full_p_ohm=92.564, r_full_n_ohm=86.838, half_unit_p_ratio=0.49954, half_unit_n_ratio=0.55258
   replica sf: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=1.755, bracket_p_code=28, step_n_pct=2.2162, bracket_n_code=16, step_max_pct=2.2162, r_main_ohm=385.1, r_full_ohm=150.28, r_main_p_ohm=488.41, r_main_n_ohm=385.1, r_full_p_ohm=150.28, r_full_n_ohm=118.49, half_unit_p_ratio=0.48285, half_unit_n_ratio=0.52802
   replica fs: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=2.5845, bracket_p_code=10, step_n_pct=1.9365, bracket_n_code=23, step_max_pct=2.5845, r_main_ohm=336.79, r_full_ohm=138.22, r_main_p_ohm=336.79, r_main_n_ohm=449.23, r_full_p_ohm=103.63, r_full_n_ohm=138.22, half_unit_p_ratio=0.49403, half_unit_n_ratio=0.5257
   row replica_monotonic, met: 0 steps (at most 0) at ss_cold_1v98; 8 values from 0 to 0
   row replica_step, met: 3.02187 % (at most 5) at ff_hot_1v98; 8 values from 1.6159 to 3.0219
   row replica_range_main, met: 282.087 ohm (at least 264) at ff_hot_1v98; 8 values from 282.09 to 532.08
   row replica_range_full, met: 208.219 ohm (at most 216) at ss_cold_rc_low; 8 values from 92.564 to 208.22
   Not a sign-off. Configured netlists; runs in build/crossings/replica/spec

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

Exit status 0.

::

   calibrate ss_cold_1v98: t_start=5.205e-07, t_done=4.1516e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-9.5335e-10..-9.3969e-10, idd_prestart_ua=0.00094646, idd_run=-0.0032991, idd_rest=-5.2372e-09, idd_avg_ma=3.2991, idd_idle_ua=0.0052372, done_level=1.98, i_pu=0.0041501, i_pd=-0.00417, r_pu_ohm=238.55, r_pd_ohm=237.41, pu_error_pct=-0.6037, pd_error_pct=-1.0783, calibrated=1, code_pu=25, code_pd=13, cycles_to_done=37, alarm=0, residue_pu_mv=0.0003463, residue_pd_mv=0.0003248
   calibrate ff_hot_1v62: t_start=5.205e-07, t_done=4.1518e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-5.3325e-07..-4.9286e-07, idd_prestart_ua=0.51306, idd_run=-0.0026704, idd_rest=-6.0985e-07, idd_avg_ma=2.6704, idd_idle_ua=0.60986, done_level=1.62, i_pu=0.0033581, i_pd=-0.0033389, r_pu_ohm=241.21, r_pd_ohm=242.6, pu_error_pct=0.50212, pd_error_pct=1.082, calibrated=1, code_pu=13, code_pd=29, cycles_to_done=37, alarm=0, residue_pu_mv=0.03085, residue_pd_mv=0.0008811
   calibrate ff_hot_1v98: t_start=5.205e-07, t_done=4.1518e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-9.0155e-07..-8.1244e-07, idd_prestart_ua=0.85701, idd_run=-0.0034891, idd_rest=-9.7274e-07, idd_avg_ma=3.4891, idd_idle_ua=0.97274, done_level=1.98, i_pu=0.0040741, i_pd=-0.0040627, r_pu_ohm=243, r_pd_ohm=243.68, pu_error_pct=1.2492, pd_error_pct=1.5323, calibrated=1, code_pu=4, code_pd=16, cycles_to_done=37, alarm=0, residue_pu_mv=0.01839, residue_pd_mv=0.000644
   calibrate ss_hot_rc_low: t_start=5.205e-07, t_done=4.1517e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-2.5324e-08..-2.3587e-08, idd_prestart_ua=0.024427, idd_run=-0.002733, idd_rest=-3.4012e-08, idd_avg_ma=2.733, idd_idle_ua=0.034012, done_level=1.62, i_pu=0.0033971, i_pd=-0.0034144, r_pu_ohm=238.44, r_pd_ohm=237.23, pu_error_pct=-0.65038, pd_error_pct=-1.155, calibrated=1, code_pu=34, code_pd=49, cycles_to_done=37, alarm=0, residue_pu_mv=0.0009583, residue_pd_mv=0.0003765
   calibrate ss_cold_rc_low: t_start=5.205e-07, t_done=4.1516e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-4.8299e-10..-4.7685e-10, idd_prestart_ua=0.00047902, idd_run=-0.0026294, idd_rest=-5.2527e-09, idd_avg_ma=2.6294, idd_idle_ua=0.0052527, done_level=1.62, i_pu=0.0033544, i_pd=-0.0033681, r_pu_ohm=241.47, r_pd_ohm=240.49, pu_error_pct=0.61277, pd_error_pct=0.20596, calibrated=1, code_pu=50, code_pd=27, cycles_to_done=37, alarm=0, residue_pu_mv=0.0003539, residue_pd_mv=0.0003354
   calibrate ff_cold_rc_high: t_start=5.205e-07, t_done=4.1517e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-5.7415e-09..-3.8266e-09, idd_prestart_ua=0.0046661, idd_run=-0.003478, idd_rest=-8.1237e-09, idd_avg_ma=3.478, idd_idle_ua=0.0081237, done_level=1.98, i_pu=0.0041723, i_pd=-0.0042035, r_pu_ohm=237.28, r_pd_ohm=235.52, pu_error_pct=-1.1337, pd_error_pct=-1.8675, calibrated=1, code_pu=7, code_pd=5, cycles_to_done=37, alarm=0, residue_pu_mv=0.000331, residue_pd_mv=0.0003177
   calibrate sf: t_start=5.205e-07, t_done=4.1518e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-1.8257e-09..-1.1033e-09, idd_prestart_ua=0.0013981, idd_run=-0.0029825, idd_rest=-5.5452e-09, idd_avg_ma=2.9825, idd_idle_ua=0.0055452, done_level=1.8, i_pu=0.0037172, i_pd=-0.0037166, r_pu_ohm=242.12, r_pd_ohm=242.16, pu_error_pct=0.88266, pd_error_pct=0.8987, calibrated=1, code_pu=28, code_pd=16, cycles_to_done=37, alarm=0, residue_pu_mv=0.0003522, residue_pd_mv=0.0003599
   calibrate fs: t_start=5.205e-07, t_done=4.1517e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-4.924e-08..-4.7409e-08, idd_prestart_ua=0.048252, idd_run=-0.0030543, idd_rest=-6.1799e-08, idd_avg_ma=3.0543, idd_idle_ua=0.061799, done_level=1.8, i_pu=0.0037693, i_pd=-0.0037583, r_pu_ohm=238.77, r_pd_ohm=239.47, pu_error_pct=-0.51179, pd_error_pct=-0.22015, calibrated=1, code_pu=11, code_pd=24, cycles_to_done=37, alarm=0, residue_pu_mv=0.005831, residue_pd_mv=0.0003059
   row pull_up_error, met: 1.24918 % (at least -7, at most 7) at ff_hot_1v98; 8 values from -1.1337 to 1.2492
   row pull_down_error, met: -1.86754 % (at least -14, at most 14) at ff_cold_rc_high; 8 values from -1.8675 to 1.5323
   row cycles_to_done, met: 37 cycles (at most 48) at ss_cold_1v98; 8 values from 37 to 37
   row supply_current, met: 3.48911 mA (at most 8) at ff_hot_1v98; 8 values from 2.6294 to 3.4891
   row calibration_typical, met: 1 (at least 1) at ss_cold_1v98; 8 values from 1 to 1
   row calibration_corners, met: 1 (at least 1) at ss_cold_1v98; 8 values from 1 to 1
   row pull_up_error_stretch, met: 1.24918 % (at least -5, at most 5) at ff_hot_1v98; 8 values from -1.1337 to 1.2492
   row pull_down_error_stretch, met: -1.86754 % (at least -10, at most 10) at ff_cold_rc_high; 8 values from -1.8675 to 1.5323
   row sense_residue_pull_up, met: 0.03085 mV (at most 0.1) at ff_hot_1v62; 8 values from 0.000331 to 0.03085
   row sense_residue_pull_down, met: 0.0008811 mV (at most 0.1) at ff_hot_1v62; 8 values from 0.0003059 to 0.0008811
   row idle_current_before_start, met: 0.85701 uA (at most 1) at ff_hot_1v98; 8 values from 0.00047902 to 0.85701
   Not a sign-off. Configured netlists; runs in build/crossings/calibrate/spec
