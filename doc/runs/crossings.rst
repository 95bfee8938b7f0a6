Crossings
=========

Written by ``make crossings`` on 2026-12-23 from commit de69986: ``signoff sim bench/crossings.toml BENCH --corner CORNERS --samples 0`` for the replica, offset and calibrate benches at the corners of ``bench/crossings.toml``, with the drawn cells extracted where ``signoff/rawl.toml`` gives them a layout. Each block below is the command's whole output and its exit status.

replica
-------

Exit status 1.

::

   replica ss_cold_1v98: nonmonotonic_steps=0, step_p_pct=1.8935, bracket_p_code=22, step_n_pct=2.4404, bracket_n_code=12, step_max_pct=2.4404, r_main_ohm=352.18, r_full_ohm=137.22, r_main_p_ohm=425.38, r_main_n_ohm=352.18, r_full_p_ohm=137.22, r_full_n_ohm=108.36, half_unit_p_ratio=0.49479, half_unit_n_ratio=0.53574
   replica ff_hot_1v62: nonmonotonic_steps=0, step_p_pct=2.3655, bracket_p_code=11, step_n_pct=1.7274, bracket_n_code=29, step_max_pct=2.3655, r_main_ohm=333.59, r_full_ohm=153.34, r_main_p_ohm=333.59, r_main_n_ohm=498.35, r_full_p_ohm=107.61, r_full_n_ohm=153.34, half_unit_p_ratio=0.48845, half_unit_n_ratio=0.51817
   replica ff_hot_1v98: nonmonotonic_steps=0, step_p_pct=3.022, bracket_p_code=2, step_n_pct=2.2301, bracket_n_code=16, step_max_pct=3.022, r_main_ohm=263.3, r_full_ohm=119.23, r_main_p_ohm=263.3, r_main_n_ohm=387.51, r_full_p_ohm=84.937, r_full_n_ohm=119.23, half_unit_p_ratio=0.50433, half_unit_n_ratio=0.52771
   replica ss_hot_rc_low: nonmonotonic_steps=0, step_p_pct=1.6159, bracket_p_code=31, step_n_pct=1.2919, bracket_n_code=48, step_max_pct=1.6159, r_main_ohm=496.61, r_full_ohm=202.06, r_main_p_ohm=496.61, r_main_n_ohm=656.71, r_full_p_ohm=160.2, r_full_n_ohm=202.06, half_unit_p_ratio=0.48253, half_unit_n_ratio=0.5115
   replica ss_cold_rc_low: nonmonotonic_steps=0, step_p_pct=1.2661, bracket_p_code=48, step_n_pct=1.773, bracket_n_code=27, step_max_pct=1.773, r_main_ohm=476.86, r_full_ohm=203.74, r_main_p_ohm=631.6, r_main_n_ohm=476.86, r_full_p_ohm=203.74, r_full_n_ohm=146.73, half_unit_p_ratio=0.46901, half_unit_n_ratio=0.51926
   replica ff_cold_rc_high: nonmonotonic_steps=0, step_p_pct=2.8657, bracket_p_code=4, step_n_pct=3.0146, bracket_n_code=4, step_max_pct=3.0146, r_main_ohm=280.78, r_full_ohm=90.573, r_main_p_ohm=280.78, r_main_n_ohm=282.22, r_full_p_ohm=90.573, r_full_n_ohm=86.838, half_unit_p_ratio=0.49954, half_unit_n_ratio=0.55258
   replica sf: nonmonotonic_steps=0, step_p_pct=1.755, bracket_p_code=26, step_n_pct=2.2162, bracket_n_code=16, step_max_pct=2.2162, r_main_ohm=385.1, r_full_ohm=147.05, r_main_p_ohm=455.85, r_main_n_ohm=385.1, r_full_p_ohm=147.05, r_full_n_ohm=118.49, half_unit_p_ratio=0.48285, half_unit_n_ratio=0.52802
   replica fs: nonmonotonic_steps=0, step_p_pct=2.5845, bracket_p_code=8, step_n_pct=1.9365, bracket_n_code=23, step_max_pct=2.5845, r_main_ohm=314.34, r_full_ohm=138.22, r_main_p_ohm=314.34, r_main_n_ohm=449.23, r_full_p_ohm=101.4, r_full_n_ohm=138.22, half_unit_p_ratio=0.49403, half_unit_n_ratio=0.5257
   row replica_monotonic, met on the schematic: 0 steps (at most 0) at ss_cold_1v98; 8 values from 0 to 0
   row replica_step, met on the schematic: 3.02203 % (at most 5) at ff_hot_1v98; 8 values from 1.6159 to 3.022
   row replica_range_main, missed on the schematic: 263.297 ohm (at least 264) at ff_hot_1v98; 8 values from 263.3 to 496.61, 1 outside
   row replica_range_full, met on the schematic: 203.741 ohm (at most 216) at ss_cold_rc_low; 8 values from 90.573 to 203.74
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

   calibrate ss_cold_1v98: t_start=5.205e-07, t_done=4.1516e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-9.8905e-10..-9.6183e-10, idd_prestart_ua=0.00097237, idd_run=-0.0032954, idd_rest=-5.5166e-09, idd_avg_ma=3.2954, idd_idle_ua=0.0055166, i_pu=0.0041501, i_pd=-0.00417, r_pu_ohm=238.55, r_pd_ohm=237.41, pu_error_pct=-0.6037, pd_error_pct=-1.0783, calibrated=1, code_pu=23, code_pd=13, cycles_to_done=37, alarm=0, residue_pu_mv=0.000391, residue_pd_mv=0.0003856
   calibrate ff_hot_1v62: t_start=5.205e-07, t_done=4.1517e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-7.1603e-07..-6.7563e-07, idd_prestart_ua=0.69584, idd_run=-0.0026897, idd_rest=-7.9575e-07, idd_avg_ma=2.6897, idd_idle_ua=0.79575, i_pu=0.0033579, i_pd=-0.0033389, r_pu_ohm=241.22, r_pd_ohm=242.6, pu_error_pct=0.50781, pd_error_pct=1.082, calibrated=1, code_pu=11, code_pd=29, cycles_to_done=37, alarm=0, residue_pu_mv=0.03017, residue_pd_mv=0.001069
   calibrate ff_hot_1v98: t_start=5.205e-07, t_done=4.1516e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-1.2448e-06..-1.1557e-06, idd_prestart_ua=1.2003, idd_run=-0.0035099, idd_rest=-1.3206e-06, idd_avg_ma=3.5099, idd_idle_ua=1.3206, i_pu=0.0040739, i_pd=-0.0040627, r_pu_ohm=243.01, r_pd_ohm=243.68, pu_error_pct=1.2547, pd_error_pct=1.5323, calibrated=1, code_pu=2, code_pd=16, cycles_to_done=37, alarm=0, residue_pu_mv=0.01804, residue_pd_mv=0.0005995
   calibrate ss_hot_rc_low: t_start=5.205e-07, t_done=4.1518e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-3.1983e-08..-3.0093e-08, idd_prestart_ua=0.030979, idd_run=-0.0027561, idd_rest=-4.0985e-08, idd_avg_ma=2.7561, idd_idle_ua=0.040985, i_pu=0.0033971, i_pd=-0.0034144, r_pu_ohm=238.44, r_pd_ohm=237.23, pu_error_pct=-0.65003, pd_error_pct=-1.155, calibrated=1, code_pu=32, code_pd=49, cycles_to_done=37, alarm=0, residue_pu_mv=0.001008, residue_pd_mv=0.0004086
   calibrate ss_cold_rc_low: t_start=5.205e-07, t_done=4.1516e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-4.83e-10..-4.7567e-10, idd_prestart_ua=0.00047912, idd_run=-0.0026535, idd_rest=-5.5142e-09, idd_avg_ma=2.6535, idd_idle_ua=0.0055142, i_pu=0.0033544, i_pd=-0.0033681, r_pu_ohm=241.47, r_pd_ohm=240.49, pu_error_pct=0.61277, pd_error_pct=0.20596, calibrated=1, code_pu=48, code_pd=27, cycles_to_done=37, alarm=0, residue_pu_mv=0.0004008, residue_pd_mv=0.0003371
   calibrate ff_cold_rc_high: t_start=5.205e-07, t_done=4.1517e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-7.4364e-09..-5.5667e-09, idd_prestart_ua=0.0064293, idd_run=-0.0035178, idd_rest=-1.0364e-08, idd_avg_ma=3.5178, idd_idle_ua=0.010364, i_pu=0.0041723, i_pd=-0.0042035, r_pu_ohm=237.28, r_pd_ohm=235.52, pu_error_pct=-1.1337, pd_error_pct=-1.8675, calibrated=1, code_pu=5, code_pd=5, cycles_to_done=37, alarm=0, residue_pu_mv=0.0002897, residue_pd_mv=0.0003375
   calibrate sf: t_start=5.205e-07, t_done=4.1516e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-2.0125e-09..-1.3109e-09, idd_prestart_ua=0.001634, idd_run=-0.0030029, idd_rest=-5.9474e-09, idd_avg_ma=3.0029, idd_idle_ua=0.0059474, i_pu=0.0037172, i_pd=-0.0037166, r_pu_ohm=242.12, r_pd_ohm=242.16, pu_error_pct=0.88266, pd_error_pct=0.8987, calibrated=1, code_pu=26, code_pd=16, cycles_to_done=37, alarm=0, residue_pu_mv=0.0004071, residue_pd_mv=0.0003046
   calibrate fs: t_start=5.205e-07, t_done=4.1517e-06, t_released=1.505e-07, t_first_fall=2.005e-07, idd_point=-6.3111e-08..-6.1274e-08, idd_prestart_ua=0.062094, idd_run=-0.0030892, idd_rest=-7.8453e-08, idd_avg_ma=3.0892, idd_idle_ua=0.078453, i_pu=0.0037693, i_pd=-0.0037583, r_pu_ohm=238.77, r_pd_ohm=239.47, pu_error_pct=-0.51142, pd_error_pct=-0.22015, calibrated=1, code_pu=9, code_pd=24, cycles_to_done=37, alarm=0, residue_pu_mv=0.005834, residue_pd_mv=0.0003277
   row pull_up_error, met on the schematic: 1.2547 % (at least -7, at most 7) at ff_hot_1v98; 8 values from -1.1337 to 1.2547
   row pull_down_error, met on the schematic: -1.86754 % (at least -14, at most 14) at ff_cold_rc_high; 8 values from -1.8675 to 1.5323
   row cycles_to_done, met on the schematic: 37 cycles (at most 48) at ss_cold_1v98; 8 values from 37 to 37
   row supply_current, met on the schematic: 3.51781 mA (at most 8) at ff_cold_rc_high; 8 values from 2.6535 to 3.5178
   row calibration_typical, met on the schematic: 1 (at least 1) at ss_cold_1v98; 8 values from 1 to 1
   row calibration_corners, met on the schematic: 1 (at least 1) at ss_cold_1v98; 8 values from 1 to 1
   row pull_up_error_stretch, met on the schematic: 1.2547 % (at least -5, at most 5) at ff_hot_1v98; 8 values from -1.1337 to 1.2547
   row pull_down_error_stretch, met on the schematic: -1.86754 % (at least -10, at most 10) at ff_cold_rc_high; 8 values from -1.8675 to 1.5323
   row sense_residue_pull_up, met on the schematic: 0.03017 mV (at most 0.1) at ff_hot_1v62; 8 values from 0.0002897 to 0.03017
   row sense_residue_pull_down, met on the schematic: 0.001069 mV (at most 0.1) at ff_hot_1v62; 8 values from 0.0003046 to 0.001069
   row idle_current_before_start, missed on the schematic: 1.20028 uA (at most 1) at ff_hot_1v98; 8 values from 0.00047912 to 1.2003, 1 outside
   Not a sign-off. Schematic of rawl_preplica, rawl_nreplica, rawl_sense; runs in build/crossings/calibrate/spec
