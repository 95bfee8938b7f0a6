Crossings
=========

Written by ``make crossings`` on 2026-12-23 from commit 3889e8a: ``signoff sim bench/crossings.toml BENCH --corner CORNERS --samples 0`` for the replica, offset and calibrate benches at the corners of ``bench/crossings.toml``, with the drawn cells extracted where ``signoff/rawl.toml`` gives them a layout. Each block below is the command's whole output and its exit status.

replica
-------

Exit status 0.

::

   replica ss_cold_1v98: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=1.4728, bracket_p_code=26, step_n_pct=1.7827, bracket_n_code=18, step_max_pct=1.7827, r_main_ohm=362.13, r_full_ohm=156.91, r_main_p_ohm=398.01, r_main_n_ohm=362.13, r_full_p_ohm=156.91, r_full_n_ohm=133.99, half_unit_p_ratio=0.44741, half_unit_n_ratio=0.46405
   replica ff_hot_1v62: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=1.744, bracket_p_code=15, step_n_pct=1.5694, bracket_n_code=26, step_max_pct=1.744, r_main_ohm=331.13, r_full_ohm=154.06, r_main_p_ohm=331.13, r_main_n_ohm=416.38, r_full_p_ohm=130.55, r_full_n_ohm=154.06, half_unit_p_ratio=0.45393, half_unit_n_ratio=0.45629
   replica ff_hot_1v98: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=2.0601, bracket_p_code=7, step_n_pct=1.7896, bracket_n_code=18, step_max_pct=2.0601, r_main_ohm=289.18, r_full_ohm=134.53, r_main_p_ohm=289.18, r_main_n_ohm=363.6, r_full_p_ohm=114.01, r_full_n_ohm=134.53, half_unit_p_ratio=0.47109, half_unit_n_ratio=0.46872
   replica ss_hot_rc_low: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=1.3691, bracket_p_code=31, step_n_pct=1.3117, bracket_n_code=38, step_max_pct=1.3691, r_main_ohm=426.41, r_full_ohm=181.61, r_main_p_ohm=426.41, r_main_n_ohm=490.84, r_full_p_ohm=168.11, r_full_n_ohm=181.61, half_unit_p_ratio=0.44359, half_unit_n_ratio=0.45635
   replica ss_cold_rc_low: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=1.1628, bracket_p_code=44, step_n_pct=1.7138, bracket_n_code=20, step_max_pct=1.7138, r_main_ohm=373.22, r_full_ohm=198.09, r_main_p_ohm=502.46, r_main_n_ohm=373.22, r_full_p_ohm=198.09, r_full_n_ohm=138.09, half_unit_p_ratio=0.41862, half_unit_n_ratio=0.44465
   replica ff_cold_rc_high: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=1.8348, bracket_p_code=13, step_n_pct=1.8769, bracket_n_code=15, step_max_pct=1.8769, r_main_ohm=324.41, r_full_ohm=127.89, r_main_p_ohm=324.41, r_main_n_ohm=341.56, r_full_p_ohm=127.89, r_full_n_ohm=126.38, half_unit_p_ratio=0.46159, half_unit_n_ratio=0.47021
   replica sf: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=1.4226, bracket_p_code=28, step_n_pct=1.7587, bracket_n_code=19, step_max_pct=1.7587, r_main_ohm=370.13, r_full_ohm=160.56, r_main_p_ohm=407.26, r_main_n_ohm=370.13, r_full_p_ohm=160.56, r_full_n_ohm=136.95, half_unit_p_ratio=0.43484, half_unit_n_ratio=0.46227
   replica fs: nonmonotonic_steps=0, nonmonotonic_p_steps=0, nonmonotonic_n_steps=0, step_p_pct=1.7945, bracket_p_code=14, step_n_pct=1.6353, bracket_n_code=23, step_max_pct=1.7945, r_main_ohm=328.89, r_full_ohm=145.81, r_main_p_ohm=328.89, r_main_n_ohm=394.08, r_full_p_ohm=129.66, r_full_n_ohm=145.81, half_unit_p_ratio=0.45798, half_unit_n_ratio=0.45494
   row replica_monotonic, met: 0 steps (at most 0) at ss_cold_1v98; 8 values from 0 to 0
   row replica_step, met: 2.06014 % (at most 5) at ff_hot_1v98; 8 values from 1.3691 to 2.0601
   row replica_range_main, met: 289.183 ohm (at least 264) at ff_hot_1v98; 8 values from 289.18 to 426.41
   row replica_range_full, met: 198.086 ohm (at most 216) at ss_cold_rc_low; 8 values from 127.89 to 198.09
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

   calibrate ss_cold_1v98: t_start=5.205e-07, t_done=4.1517e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-1.0831e-09..-1.0589e-09, idd_prestart_ua=0.0010696, idd_run=-0.0032823, idd_rest=-6.4793e-09, idd_avg_ma=3.2823, idd_idle_ua=0.0064793, done_level=1.98, i_pu=0.0040919, i_pd=-0.0040981, r_pu_ohm=241.94, r_pd_ohm=241.57, pu_error_pct=0.80899, pd_error_pct=0.65623, i_hold_pu=0.0018443..0.0053679, v_hold_pu=0.396..1.584, i_hold_pd=-0.0059353..-0.001738, v_hold_pd=0.396..1.584, ron_pu_20=1.2295, ron_pd_20=0.94936, ron_pu_50=1.0081, ron_pd_50=1.0066, ron_pu_80=0.89465, ron_pd_80=1.112, mm_pupd_pct=0.15276, calibrated=1, code_pu=26 and 7 more
   calibrate ff_hot_1v62: t_start=5.205e-07, t_done=4.1517e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-5.8143e-07..-5.4107e-07, idd_prestart_ua=0.56125, idd_run=-0.0026893, idd_rest=-6.5101e-07, idd_avg_ma=2.6893, idd_idle_ua=0.65101, done_level=1.62, i_pu=0.0033681, i_pd=-0.0033889, r_pu_ohm=240.49, r_pd_ohm=239.01, pu_error_pct=0.20376, pd_error_pct=-0.41081, i_hold_pu=0.0014862..0.0046628, v_hold_pu=0.324..1.296, i_hold_pd=-0.0044854..-0.0015103, v_hold_pd=0.324..1.296, ron_pu_20=1.1581, ron_pd_20=0.89388, ron_pu_50=1.002, ron_pd_50=0.99589, ron_pu_80=0.90834, ron_pd_80=1.2039, mm_pupd_pct=0.61457, calibrated=1, code_pu=15 and 7 more
   calibrate ff_hot_1v98: t_start=5.205e-07, t_done=4.1518e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-9.7684e-07..-8.877e-07, idd_prestart_ua=0.93227, idd_run=-0.0034215, idd_rest=-1.0396e-06, idd_avg_ma=3.4215, idd_idle_ua=1.0396, done_level=1.98, i_pu=0.0041307, i_pd=-0.0041555, r_pu_ohm=239.67, r_pd_ohm=238.24, pu_error_pct=-0.13862, pd_error_pct=-0.73363, i_hold_pu=0.0017703..0.0059872, v_hold_pu=0.396..1.584, i_hold_pd=-0.0058874..-0.0017941, v_hold_pd=0.396..1.584, ron_pu_20=1.1024, ron_pd_20=0.91966, ron_pu_50=0.99861, ron_pd_50=0.99266, ron_pu_80=0.93204, ron_pd_80=1.121, mm_pupd_pct=0.59501, calibrated=1, code_pu=8 and 7 more
   calibrate ss_hot_rc_low: t_start=5.205e-07, t_done=4.1517e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-2.8157e-08..-2.6201e-08, idd_prestart_ua=0.027162, idd_run=-0.0026486, idd_rest=-3.7154e-08, idd_avg_ma=2.6486, idd_idle_ua=0.037154, done_level=1.62, i_pu=0.0033564, i_pd=-0.0033654, r_pu_ohm=241.33, r_pd_ohm=240.68, pu_error_pct=0.55503, pd_error_pct=0.28448, i_hold_pu=0.001585..0.0042105, v_hold_pu=0.324..1.296, i_hold_pd=-0.0041001..-0.0015771, v_hold_pd=0.324..1.296, ron_pu_20=1.2825, ron_pd_20=0.856, ron_pu_50=1.0055, ron_pd_50=1.0028, ron_pu_80=0.85173, ron_pd_80=1.317, mm_pupd_pct=0.27055, calibrated=1, code_pu=31 and 7 more
   calibrate ss_cold_rc_low: t_start=5.205e-07, t_done=4.1518e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-5.2403e-10..-5.167e-10, idd_prestart_ua=0.00052017, idd_run=-0.0026864, idd_rest=-5.9993e-09, idd_avg_ma=2.6864, idd_idle_ua=0.0059993, done_level=1.62, i_pu=0.0033585, i_pd=-0.0033695, r_pu_ohm=241.18, r_pd_ohm=240.39, pu_error_pct=0.49009, pd_error_pct=0.16231, i_hold_pu=0.0017525..0.0039484, v_hold_pu=0.324..1.296, i_hold_pd=-0.0040935..-0.0015475, v_hold_pd=0.324..1.296, ron_pu_20=1.3677, ron_pd_20=0.87235, ron_pu_50=1.0049, ron_pd_50=1.0016, ron_pu_80=0.77032, ron_pd_80=1.3192, mm_pupd_pct=0.32779, calibrated=1, code_pu=44 and 7 more
   calibrate ff_cold_rc_high: t_start=5.205e-07, t_done=4.1516e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-5.755e-09..-4.0863e-09, idd_prestart_ua=0.004899, idd_run=-0.0033022, idd_rest=-9.7369e-09, idd_avg_ma=3.3022, idd_idle_ua=0.0097369, done_level=1.98, i_pu=0.004128, i_pd=-0.0041103, r_pu_ohm=239.82, r_pd_ohm=240.86, pu_error_pct=-0.073667, pd_error_pct=0.35669, i_hold_pu=0.0017556..0.0060126, v_hold_pu=0.396..1.584, i_hold_pd=-0.0062432..-0.001703, v_hold_pd=0.396..1.584, ron_pu_20=1.0977, ron_pd_20=0.9689, ron_pu_50=0.99926, ron_pd_50=1.0036, ron_pu_80=0.93985, ron_pd_80=1.0572, mm_pupd_pct=-0.43035, calibrated=1, code_pu=14 and 7 more
   calibrate sf: t_start=5.205e-07, t_done=4.1516e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-1.9463e-09..-1.1763e-09, idd_prestart_ua=0.0015054, idd_run=-0.0029782, idd_rest=-5.9683e-09, idd_avg_ma=2.9782, idd_idle_ua=0.0059683, done_level=1.8, i_pu=0.0037425, i_pd=-0.0037106, r_pu_ohm=240.48, r_pd_ohm=242.55, pu_error_pct=0.20067, pd_error_pct=1.0608, i_hold_pu=0.0017317..0.004776, v_hold_pu=0.36..1.44, i_hold_pd=-0.0052695..-0.0015935, v_hold_pd=0.36..1.44, ron_pu_20=1.2563, ron_pd_20=0.9413, ron_pu_50=1.002, ron_pd_50=1.0106, ron_pu_80=0.86621, ron_pd_80=1.1386, mm_pupd_pct=-0.86009, calibrated=1, code_pu=28 and 7 more
   calibrate fs: t_start=5.205e-07, t_done=4.1517e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-5.4126e-08..-5.2413e-08, idd_prestart_ua=0.053226, idd_run=-0.0030177, idd_rest=-6.7762e-08, idd_avg_ma=3.0177, idd_idle_ua=0.067763, done_level=1.8, i_pu=0.0037682, i_pd=-0.0037933, r_pu_ohm=238.84, r_pd_ohm=237.26, pu_error_pct=-0.48312, pd_error_pct=-1.1411, i_hold_pu=0.0016361..0.0053251, v_hold_pu=0.36..1.44, i_hold_pd=-0.0051438..-0.0016585, v_hold_pd=0.36..1.44, ron_pu_20=1.1267, ron_pd_20=0.90444, ron_pu_50=0.99517, ron_pd_50=0.98859, ron_pu_80=0.91681, ron_pd_80=1.1664, mm_pupd_pct=0.65795, calibrated=1, code_pu=15 and 7 more
   row pull_up_error, met: 0.808989 % (at least -7, at most 7) at ss_cold_1v98; 8 values from -0.48312 to 0.80899
   row pull_down_error, met: -1.14107 % (at least -14, at most 14) at fs; 8 values from -1.1411 to 1.0608
   row cycles_to_done, met: 37 cycles (at most 48) at ss_cold_1v98; 8 values from 37 to 37
   row supply_current, met: 3.42152 mA (at most 8) at ff_hot_1v98; 8 values from 2.6486 to 3.4215
   row calibration_typical, met: 1 (at least 1) at ss_cold_1v98; 8 values from 1 to 1
   row calibration_corners, met: 1 (at least 1) at ss_cold_1v98; 8 values from 1 to 1
   row pull_up_error_stretch, met: 0.808989 % (at least -5, at most 5) at ss_cold_1v98; 8 values from -0.48312 to 0.80899
   row pull_down_error_stretch, met: -1.14107 % (at least -10, at most 10) at fs; 8 values from -1.1411 to 1.0608
   row sense_residue_pull_up, met: 0.03072 mV (at most 0.1) at ff_hot_1v62; 8 values from 0.0001149 to 0.03072
   row sense_residue_pull_down, met: 0.0005722 mV (at most 0.1) at ff_hot_1v62; 8 values from 0.0001329 to 0.0005722
   row idle_current_before_start, met: 0.932275 uA (at most 1) at ff_hot_1v98; 8 values from 0.00052017 to 0.93227
   row ron_pull_up_20, met: 1.36765 (at least 0.9, at most 1.4) at ss_cold_rc_low; 8 values from 1.0977 to 1.3677
   row ron_pull_up_50, met: 1.00809 (at least 0.9, at most 1.1) at ss_cold_1v98; 8 values from 0.99517 to 1.0081
   row ron_pull_up_80, met: 0.939847 (at least 0.6, at most 1.1) at ff_cold_rc_high; 8 values from 0.77032 to 0.93985
   row ron_pull_down_20, met: 0.968901 (at least 0.6, at most 1.1) at ff_cold_rc_high; 8 values from 0.856 to 0.9689
   row ron_pull_down_50, met: 0.988589 (at least 0.9, at most 1.1) at fs; 8 values from 0.98859 to 1.0106
   row ron_pull_down_80, met: 1.31915 (at least 0.9, at most 1.4) at ss_cold_rc_low; 8 values from 1.0572 to 1.3192
   row mm_pupd, met: -0.860092 % (at least -10, at most 10) at sf; 8 values from -0.86009 to 0.65795
   Not a sign-off. Configured netlists; runs in build/crossings/calibrate/spec
