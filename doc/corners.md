# Corner sweep

The run recorded here was made on 2026-12-26 by benches/corners.py, the script of `make corners`,
on commit 4e365f2 after `signoff extract signoff/core.toml core`, in four groups of cases at a time beside the whole signoff run, on the schematics of the
bias and the DAC with the C-only extraction of the drawn core (floorplan 7, 10-unit diode,
0.15u/12u supply sink). Every case passed. The table was written from the saved results of the
four groups by the script's report function, and the text below it is the script's own output.

Figures are from the schematics of the bias and the DAC with the C-only extraction of the drawn core, made by `make corners` outside CI. Each case runs one ngspice at a time. The points that `signoff run` already holds in CI (tt, ss_hot, ss_cold and ff_cold) are not run again. A row that the specification gives at typical alone is judged only at tt, 1.2 V, 27 C, and stretch rows are left out.

| Case | Purpose | Run by | Command | Figures | Result | CPU s |
|---|---|---|---|---|---|---|
| trim_tt_1.08V_-20C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.08 --at temp=-20 --samples 0 -j 1` | code 29, freq_error_pct -0.2054, swing_min_pct 106.3, ring_low_max_code0_pct 3.86, ring_high_min_code0_pct 99.68, ring_low_max_code63_pct 2.195, ring_high_min_code63_pct 98.93, ring_low_max_trim_pct 3.071, ring_high_min_trim_pct 99.18, ring_low_max_pct 3.86, ring_high_min_pct 98.93, phase_error_code0_pct 0.07762, phase_error_code63_pct 0.2505, phase_error_trim_pct 0.1887, power_uw 377.6, f0_mhz 278.8, f63_mhz 492.7, f_trim_mhz 399.2, power_bias_uw 77.92, power_core_uw 299.6 | pass (7 rows) | 130 |
| trim_tt_1.08V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.08 --at temp=85 --samples 0 -j 1` | code 24, freq_error_pct -0.1036, swing_min_pct 104.2, ring_low_max_code0_pct 6.069, ring_high_min_code0_pct 98.01, ring_low_max_code63_pct 3.948, ring_high_min_code63_pct 97.23, ring_low_max_trim_pct 5.164, ring_high_min_trim_pct 97.5, ring_low_max_pct 6.069, ring_high_min_pct 97.23, phase_error_code0_pct 0.04003, phase_error_code63_pct 0.2269, phase_error_trim_pct 0.1442, power_uw 377.8, f0_mhz 292.3, f63_mhz 508.5, f_trim_mhz 399.6, power_bias_uw 72.37, power_core_uw 305.5 | pass (7 rows) | 124 |
| trim_tt_1.32V_-20C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.32 --at temp=-20 --samples 0 -j 1` | code 32, freq_error_pct 0.4673, swing_min_pct 103.5, ring_low_max_code0_pct 5.135, ring_high_min_code0_pct 99.72, ring_low_max_code63_pct 4.644, ring_high_min_code63_pct 98.5, ring_low_max_trim_pct 4.939, ring_high_min_trim_pct 99.1, ring_low_max_pct 5.135, ring_high_min_pct 98.5, phase_error_code0_pct 0.2947, phase_error_code63_pct 0.09517, phase_error_trim_pct 0.05091, power_uw 587.2, f0_mhz 257.3, f63_mhz 531.8, f_trim_mhz 401.9, power_bias_uw 103.9, power_core_uw 483.3 | pass (7 rows) | 105 |
| trim_tt_1.32V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.32 --at temp=85 --samples 0 -j 1` | code 30, freq_error_pct -0.372, swing_min_pct 102.7, ring_low_max_code0_pct 6.579, ring_high_min_code0_pct 98.51, ring_low_max_code63_pct 6.656, ring_high_min_code63_pct 96.4, ring_low_max_trim_pct 7.072, ring_high_min_trim_pct 97.3, ring_low_max_pct 7.072, ring_high_min_pct 96.4, phase_error_code0_pct 0.2519, phase_error_code63_pct 0.09179, phase_error_trim_pct 0.06344, power_uw 597.4, f0_mhz 248, f63_mhz 544.7, f_trim_mhz 398.5, power_bias_uw 99.31, power_core_uw 498.1 | pass (7 rows) | 124 |
| trim_ss_1.32V_-20C | sweep, mismatch | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 2 -j 1` | code 34..36, freq_error_pct -0.05976..0.2154, swing_min_pct 104.6..104.6, ring_low_max_code0_pct 4.017..4.821, ring_high_min_code0_pct 99.79..100.1, ring_low_max_code63_pct 3.406..3.605, ring_high_min_code63_pct 98.84..99, ring_low_max_trim_pct 3.878..4.191, ring_high_min_trim_pct 99.25..99.48, ring_low_max_pct 4.017..4.821, ring_high_min_pct 98.84..99, phase_error_code0_pct 0.2001..0.9348, phase_error_code63_pct 0.173..0.747, phase_error_trim_pct 0.08792..0.7564, power_uw 561.6..562.8, f0_mhz 250.9..254.7, f63_mhz 500.4..508.3, f_trim_mhz 399.8..400.9, power_bias_uw 104.2..106.2, power_core_uw 456.6..457.4 | pass (7 rows) | 361 |
| trim_ss_1.32V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ss_cold --at vdd=1.32 --at temp=85 --samples 0 -j 1` | code 32, freq_error_pct 0.4355, swing_min_pct 103.6, ring_low_max_code0_pct 6.528, ring_high_min_code0_pct 98.62, ring_low_max_code63_pct 5.152, ring_high_min_code63_pct 97.23, ring_low_max_trim_pct 6.035, ring_high_min_trim_pct 97.72, ring_low_max_pct 6.528, ring_high_min_pct 97.23, phase_error_code0_pct 0.1723, phase_error_code63_pct 0.159, phase_error_trim_pct 0.06784, power_uw 565.4, f0_mhz 256.2, f63_mhz 513.2, f_trim_mhz 401.7, power_bias_uw 99.95, power_core_uw 465.4 | pass (7 rows) | 110 |
| trim_ss_1.2V_27C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ss_cold --at vdd=1.2 --at temp=27 --samples 0 -j 1` | code 34, freq_error_pct 0.2464, swing_min_pct 105.5, ring_low_max_code0_pct 4.689, ring_high_min_code0_pct 99.46, ring_low_max_code63_pct 2.773, ring_high_min_code63_pct 98.63, ring_low_max_trim_pct 3.678, ring_high_min_trim_pct 98.83, ring_low_max_pct 4.689, ring_high_min_pct 98.63, phase_error_code0_pct 0.03275, phase_error_code63_pct 0.2371, phase_error_trim_pct 0.1798, power_uw 460, f0_mhz 264.1, f63_mhz 481.1, f_trim_mhz 401, power_bias_uw 91.77, power_core_uw 368.3 | pass (7 rows) | 110 |
| trim_ff_1.08V_-20C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.08 --at temp=-20 --samples 0 -j 1` | code 22, freq_error_pct 0.5613, swing_min_pct 104.3, ring_low_max_code0_pct 4.613, ring_high_min_code0_pct 99.45, ring_low_max_code63_pct 3.617, ring_high_min_code63_pct 98.35, ring_low_max_trim_pct 4.475, ring_high_min_trim_pct 98.92, ring_low_max_pct 4.613, ring_high_min_pct 98.35, phase_error_code0_pct 0.05536, phase_error_code63_pct 0.1888, phase_error_trim_pct 0.08492, power_uw 389.6, f0_mhz 292.3, f63_mhz 562.1, f_trim_mhz 402.2, power_bias_uw 72.95, power_core_uw 316.7 | pass (7 rows) | 112 |
| trim_ff_1.08V_85C | sweep, mismatch | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.08 --at temp=85 --samples 2 -j 1` | code 18..19, freq_error_pct -0.6324..0.3399, swing_min_pct 102.8..102.9, ring_low_max_code0_pct 6.587..6.958, ring_high_min_code0_pct 97.47..97.81, ring_low_max_code63_pct 5.77..5.954, ring_high_min_code63_pct 96..96.26, ring_low_max_trim_pct 6.598..6.894, ring_high_min_trim_pct 96.71..97.09, ring_low_max_pct 6.65..6.958, ring_high_min_pct 96..96.26, phase_error_code0_pct 0.08182..0.7656, phase_error_code63_pct 0.1818..0.9331, phase_error_trim_pct 0.05084..0.7539, power_uw 395.6..398.7, f0_mhz 292..297.4, f63_mhz 577.2..584.2, f_trim_mhz 397.5..401.4, power_bias_uw 68.31..69.17, power_core_uw 326.7..329.6 | pass (7 rows) | 305 |
| trim_ff_1.32V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.32 --at temp=85 --samples 0 -j 1` | code 33, freq_error_pct 0.3938, swing_min_pct 102, ring_low_max_code0_pct 5.962, ring_high_min_code0_pct 98.72, ring_low_max_code63_pct 7.91, ring_high_min_code63_pct 96.01, ring_low_max_trim_pct 7.597, ring_high_min_trim_pct 97.15, ring_low_max_pct 7.91, ring_high_min_pct 96.01, phase_error_code0_pct 0.2917, phase_error_code63_pct 0.07297, phase_error_trim_pct 0.1264, power_uw 658.4, f0_mhz 229.2, f63_mhz 552, f_trim_mhz 401.6, power_bias_uw 105.1, power_core_uw 553.3 | pass (7 rows) | 119 |
| trim_ff_1.2V_27C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.2 --at temp=27 --samples 0 -j 1` | code 25, freq_error_pct 0.07078, swing_min_pct 102.9, ring_low_max_code0_pct 5.671, ring_high_min_code0_pct 99.05, ring_low_max_code63_pct 5.741, ring_high_min_code63_pct 97.25, ring_low_max_trim_pct 6.082, ring_high_min_trim_pct 98.19, ring_low_max_pct 6.082, ring_high_min_pct 97.25, phase_error_code0_pct 0.2251, phase_error_code63_pct 0.09553, phase_error_trim_pct 0.05425, power_uw 500.6, f0_mhz 269.5, f63_mhz 577.2, f_trim_mhz 400.3, power_bias_uw 85.64, power_core_uw 414.9 | pass (7 rows) | 112 |
| dac_slow_cold_high | crossing, mismatch | signoff sim | `signoff sim signoff/kamphase.toml dac --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 2 -j 1` | min_step_lsb 0.8103..0.9948, dnl_lsb 0.00518..0.1897, inl_lsb 0.08445..0.1618, i0_ua 24.12..24.2, i63_ua 55.6..55.74, settle_lsb 3.555e-08..1.827e-07, ictl0_v 0.7338..0.7362, ictl63_v 0.6518..0.654 | pass (3 rows) | 50 |
| core_slow_cold_high | crossing | signoff sim | `signoff sim signoff/kamphase.toml core --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 0 -j 1` | freq_mhz 371.8, plain_freq_mhz 298.1, skew_gain_pct 24.7, skew_gain_low_pct 29.36, skew_gain_high_pct 17.97, fixed_current_low_pct -7.126, fixed_current_high_pct 0.9655, ip_in_ratio 0.8509, ip_in_ratio_low 0.8604, ip_in_ratio_high 0.8277, ring_low_max_pct 4.269, ring_high_min_pct 99.48, fight_level_pct 10.02, headstart_pct 20.59, phase_error_pct 0.2554, node_phase_error_pct 0.234 | pass (2 rows) | 132 |
| dac_fast_hot_low | crossing, mismatch | signoff sim | `signoff sim signoff/kamphase.toml dac --corner ff_cold --at vdd=1.08 --at temp=85 --samples 2 -j 1` | min_step_lsb 0.8492..0.9946, dnl_lsb 0.005869..0.1508, inl_lsb 0.08976..0.1481, i0_ua 24.13..24.19, i63_ua 55.43..55.54, settle_lsb 3.126e-08..1.535e-07, ictl0_v 0.6346..0.6368, ictl63_v 0.5371..0.5391 | pass (3 rows) | 37 |
| core_fast_hot_low | crossing | signoff sim | `signoff sim signoff/kamphase.toml core --corner ff_cold --at vdd=1.08 --at temp=85 --samples 0 -j 1` | freq_mhz 423.9, plain_freq_mhz 353.9, skew_gain_pct 19.79, skew_gain_low_pct 24.01, skew_gain_high_pct 16.38, fixed_current_low_pct 5.555, fixed_current_high_pct -8.949, ip_in_ratio 0.7949, ip_in_ratio_low 0.8117, ip_in_ratio_high 0.7783, ring_low_max_pct 7.499, ring_high_min_pct 96.67, fight_level_pct 14.88, headstart_pct 20.41, phase_error_pct 0.136, node_phase_error_pct 0.3115 | pass (2 rows) | 159 |
| dac_slow_mos_fast_passives | crossing | plain deck | `ngspice -b build/corners/runs/dac_slow_mos_fast_passives/run.sp (mos_ss, res/cap/hbt_bcs, 1.08 V, 85 C)` | min_step_lsb 0.9917, dnl_lsb 0.008304, inl_lsb 0.1314, i0_ua 23.84, i63_ua 54.71, settle_lsb 1.613e-07, ictl0_v 0.5334, ictl63_v 0.433 | pass (3 rows) | 15 |
| core_slow_mos_fast_passives | crossing | plain deck | `ngspice -b build/corners/runs/core_slow_mos_fast_passives/run.sp (mos_ss, res/cap/hbt_bcs, 1.08 V, 85 C)` | freq_mhz 387.1, plain_freq_mhz 311, skew_gain_pct 24.49, skew_gain_low_pct 26.93, skew_gain_high_pct 20.06, fixed_current_low_pct -6.624, fixed_current_high_pct 0.01316, ip_in_ratio 0.8333, ip_in_ratio_low 0.8303, ip_in_ratio_high 0.8169, ring_low_max_pct 6.126, ring_high_min_pct 97.82, fight_level_pct 11.34, headstart_pct 19.41, phase_error_pct 0.2225, node_phase_error_pct 0.2276 | pass (2 rows) | 146 |
| dac_fast_mos_slow_passives | crossing | plain deck | `ngspice -b build/corners/runs/dac_fast_mos_slow_passives/run.sp (mos_ff, res/cap/hbt_wcs, 1.32 V, -20 C)` | min_step_lsb 0.9956, dnl_lsb 0.004546, inl_lsb 0.07286, i0_ua 24.64, i63_ua 56.77, settle_lsb 1.533e-07, ictl0_v 0.8295, ictl63_v 0.7491 | pass (3 rows) | 19 |
| core_fast_mos_slow_passives | crossing | plain deck | `ngspice -b build/corners/runs/core_fast_mos_slow_passives/run.sp (mos_ff, res/cap/hbt_wcs, 1.32 V, -20 C)` | freq_mhz 419.1, plain_freq_mhz 361.8, skew_gain_pct 15.86, skew_gain_low_pct 22.01, skew_gain_high_pct 12.19, fixed_current_low_pct 2.779, fixed_current_high_pct -5.739, ip_in_ratio 0.803, ip_in_ratio_low 0.8254, ip_in_ratio_high 0.7821, ring_low_max_pct 5.323, ring_high_min_pct 98.82, fight_level_pct 13.33, headstart_pct 19.63, phase_error_pct 0.1653, node_phase_error_pct 0.3476 | pass (2 rows) | 157 |

19 of 19 cases run, 40.4 CPU minutes in all. The whole plan is estimated at 64 CPU minutes.
