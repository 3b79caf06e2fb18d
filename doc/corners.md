# Corner sweep

The run recorded here was made on 2026-12-26 by benches/corners.py, the script of `make corners`,
on commit a78515b after `signoff extract signoff/core.toml core`, in six groups of cases at a time
beside the CI run of that commit, on the schematics of the bias and the DAC with the C-only
extraction of the drawn core (floorplan 7, 9-unit diode, 0.15u/14u supply sink). 18 of the 19
cases passed. trim_ss_1.32V_-20C failed: in its mismatch sample 1 ngspice stopped at code 27 with
"Transient op failed, timestep too small", after codes 63, 0 and 28 had run (540.13, 274.78 and
403.70 MHz), while its nominal run and sample 2 trimmed to 401.47 and 398.13 MHz. The case was not
run again and stands as a miss of the sweep. The table was written from the saved results of the six groups by the script's report
function, and the text below it is the script's own output.

Since that run the script also runs the pushing bench with four mismatch samples at tt, ss_hot,
ss_cold and ff_cold (pushing_tt to pushing_ff_cold, about 60 CPU minutes of the 124 that
`benches/corners.py --list` now plans), records each run's low_pct and high_pct in a table of its
own and judges every run against -6 to +6%, a target of the sweep alone on top of the locked 8%.
It runs JOBS cases side by side (`make corners JOBS=4`), and a run that fails is recorded as a miss
of its case with the run's own error, the other runs' figures standing. The final sweep on the
redrawn core replaces the table below; until then it is the a78515b run above, without the pushing
cases. Two cases were run with the new script on 2026-12-26 (`make corners JOBS=2
CASES="pushing_tt trim_ss_1.32V_-20C"`, same circuit as a78515b):

- trim_ss_1.32V_-20C, the miss above, rerun: still a miss. Sample 1 again stopped at code 27 with
  "Transient op failed, timestep too small" (ngspice: initial timepoint, trouble with node irefs)
  after codes 63, 0 and 28 (540.13, 274.78 and 403.70 MHz), and the nominal run and sample 2
  again trimmed to 401.47 and 398.13 MHz, both at code 27, so the failure repeats with the fixed
  seed.
  The other rows are met on the two runs that finished; 494 CPU s.
- pushing_tt: met, 886 CPU s. Each run, as the script's table gives it:

| Case | Run | Code | f at 1.2 V, MHz | low_pct | high_pct | Against +-6% |
|---|---|---|---|---|---|---|
| pushing_tt | nominal | 19 | 398.1 | -0.06145 | -4.774 | met |
| pushing_tt | sample 1 | 20 | 400.9 | -0.1422 | -4.767 | met |
| pushing_tt | sample 2 | 20 | 400 | -0.1862 | -4.719 | met |
| pushing_tt | sample 3 | 19 | 399.2 | 0.2981 | -5.103 | met |
| pushing_tt | sample 4 | 19 | 399.9 | -0.1255 | -4.659 | met |

Figures are from the schematics of the bias and the DAC with the C-only extraction of the drawn core, made by `make corners` outside CI. Each case runs one ngspice at a time. The points that `signoff run` already holds in CI (tt, ss_hot, ss_cold and ff_cold) are not run again. A row that the specification gives at typical alone is judged only at tt, 1.2 V, 27 C, and stretch rows are left out.

| Case | Purpose | Run by | Command | Figures | Result | CPU s |
|---|---|---|---|---|---|---|
| trim_tt_1.08V_-20C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.08 --at temp=-20 --samples 0 -j 1` | code 22, freq_error_pct 0.3531, swing_min_pct 106.2, ring_low_max_code0_pct 3.771, ring_high_min_code0_pct 99.56, ring_low_max_code63_pct 1.959, ring_high_min_code63_pct 98.88, ring_low_max_trim_pct 3.067, ring_high_min_trim_pct 99.18, ring_low_max_pct 3.771, ring_high_min_pct 98.88, phase_error_code0_pct 0.1094, phase_error_code63_pct 0.2704, phase_error_trim_pct 0.1962, power_uw 375.4, f0_mhz 302.9, f63_mhz 516.9, f_trim_mhz 401.4, power_bias_uw 74.17, power_core_uw 301.3 | pass (7 rows) | 97 |
| trim_tt_1.08V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.08 --at temp=85 --samples 0 -j 1` | code 17, freq_error_pct 0.03375, swing_min_pct 104.2, ring_low_max_code0_pct 5.896, ring_high_min_code0_pct 97.85, ring_low_max_code63_pct 3.702, ring_high_min_code63_pct 97.2, ring_low_max_trim_pct 5.16, ring_high_min_trim_pct 97.48, ring_low_max_pct 5.896, ring_high_min_pct 97.2, phase_error_code0_pct 0.06538, phase_error_code63_pct 0.2389, phase_error_trim_pct 0.1475, power_uw 374.4, f0_mhz 318.6, f63_mhz 531.9, f_trim_mhz 400.1, power_bias_uw 68.49, power_core_uw 305.9 | pass (7 rows) | 85 |
| trim_tt_1.32V_-20C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.32 --at temp=-20 --samples 0 -j 1` | code 24, freq_error_pct 0.2318, swing_min_pct 103.5, ring_low_max_code0_pct 5.085, ring_high_min_code0_pct 99.62, ring_low_max_code63_pct 4.467, ring_high_min_code63_pct 98.31, ring_low_max_trim_pct 4.952, ring_high_min_trim_pct 99.11, ring_low_max_pct 5.085, ring_high_min_pct 98.31, phase_error_code0_pct 0.2495, phase_error_code63_pct 0.1223, phase_error_trim_pct 0.05328, power_uw 580.2, f0_mhz 281, f63_mhz 578.1, f_trim_mhz 400.9, power_bias_uw 97.95, power_core_uw 482.3 | pass (7 rows) | 103 |
| trim_tt_1.32V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.32 --at temp=85 --samples 0 -j 1` | code 23, freq_error_pct 0.5399, swing_min_pct 102.7, ring_low_max_code0_pct 6.734, ring_high_min_code0_pct 98.28, ring_low_max_code63_pct 6.413, ring_high_min_code63_pct 96.21, ring_low_max_trim_pct 7.065, ring_high_min_trim_pct 97.29, ring_low_max_pct 7.065, ring_high_min_pct 96.21, phase_error_code0_pct 0.2197, phase_error_code63_pct 0.1228, phase_error_trim_pct 0.06981, power_uw 596.7, f0_mhz 274.8, f63_mhz 589.8, f_trim_mhz 402.2, power_bias_uw 94.69, power_core_uw 502 | pass (7 rows) | 114 |
| trim_ss_1.32V_-20C | sweep, mismatch | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 2 -j 1` |  | FAIL: unparsed mismatch figure '1 of 2 runs failed: the command of bench trim exited with 1: trim_code63: 540.13 MHz' | 353 |
| trim_ss_1.32V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ss_cold --at vdd=1.32 --at temp=85 --samples 0 -j 1` | code 24, freq_error_pct 0.3215, swing_min_pct 103.6, ring_low_max_code0_pct 6.48, ring_high_min_code0_pct 98.46, ring_low_max_code63_pct 4.806, ring_high_min_code63_pct 97.14, ring_low_max_trim_pct 6.036, ring_high_min_trim_pct 97.72, ring_low_max_pct 6.48, ring_high_min_pct 97.14, phase_error_code0_pct 0.1215, phase_error_code63_pct 0.1774, phase_error_trim_pct 0.06897, power_uw 559.3, f0_mhz 281.2, f63_mhz 547.6, f_trim_mhz 401.3, power_bias_uw 94.29, power_core_uw 465 | pass (7 rows) | 105 |
| trim_ss_1.2V_27C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ss_cold --at vdd=1.2 --at temp=27 --samples 0 -j 1` | code 26, freq_error_pct 0.3362, swing_min_pct 105.5, ring_low_max_code0_pct 4.585, ring_high_min_code0_pct 99.33, ring_low_max_code63_pct 2.503, ring_high_min_code63_pct 98.56, ring_low_max_trim_pct 3.678, ring_high_min_trim_pct 98.84, ring_low_max_pct 4.585, ring_high_min_pct 98.56, phase_error_code0_pct 0.05258, phase_error_code63_pct 0.2573, phase_error_trim_pct 0.1737, power_uw 455.3, f0_mhz 287.6, f63_mhz 506.7, f_trim_mhz 401.4, power_bias_uw 86.78, power_core_uw 368.5 | pass (7 rows) | 106 |
| trim_ff_1.08V_-20C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.08 --at temp=-20 --samples 0 -j 1` | code 15, freq_error_pct 0.3647, swing_min_pct 104.3, ring_low_max_code0_pct 4.617, ring_high_min_code0_pct 99.33, ring_low_max_code63_pct 3.372, ring_high_min_code63_pct 98.25, ring_low_max_trim_pct 4.474, ring_high_min_trim_pct 98.92, ring_low_max_pct 4.617, ring_high_min_pct 98.25, phase_error_code0_pct 0.01548, phase_error_code63_pct 0.2089, phase_error_trim_pct 0.08326, power_uw 384.9, f0_mhz 319, f63_mhz 596.6, f_trim_mhz 401.5, power_bias_uw 68.77, power_core_uw 316.1 | pass (7 rows) | 115 |
| trim_ff_1.08V_85C | sweep, mismatch | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.08 --at temp=85 --samples 2 -j 1` | code 12..13, freq_error_pct -0.6028..0.6396, swing_min_pct 102.8..102.9, ring_low_max_code0_pct 6.796..7.012, ring_high_min_code0_pct 97.24..97.6, ring_low_max_code63_pct 5.522..5.655, ring_high_min_code63_pct 95.91..96.31, ring_low_max_trim_pct 6.691..6.903, ring_high_min_trim_pct 96.72..97.13, ring_low_max_pct 6.796..7.012, ring_high_min_pct 95.91..96.31, phase_error_code0_pct 0.05476..0.888, phase_error_code63_pct 0.2019..1.275, phase_error_trim_pct 0.05048..1.008, power_uw 390.6..396.1, f0_mhz 323..325.8, f63_mhz 610.6..612.7, f_trim_mhz 397.6..402.6, power_bias_uw 64.33..65.95, power_core_uw 326.3..330.1 | pass (7 rows) | 324 |
| trim_ff_1.32V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.32 --at temp=85 --samples 0 -j 1` | code 25, freq_error_pct 0.3476, swing_min_pct 102, ring_low_max_code0_pct 6.317, ring_high_min_code0_pct 98.47, ring_low_max_code63_pct 7.874, ring_high_min_code63_pct 95.64, ring_low_max_trim_pct 7.596, ring_high_min_trim_pct 97.15, ring_low_max_pct 7.874, ring_high_min_pct 95.64, phase_error_code0_pct 0.2726, phase_error_code63_pct 0.07434, phase_error_trim_pct 0.1303, power_uw 652.4, f0_mhz 256, f63_mhz 608.4, f_trim_mhz 401.4, power_bias_uw 99.35, power_core_uw 553 | pass (7 rows) | 126 |
| trim_ff_1.2V_27C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.2 --at temp=27 --samples 0 -j 1` | code 18, freq_error_pct 0.2765, swing_min_pct 102.9, ring_low_max_code0_pct 5.794, ring_high_min_code0_pct 98.87, ring_low_max_code63_pct 5.592, ring_high_min_code63_pct 97.07, ring_low_max_trim_pct 6.074, ring_high_min_trim_pct 98.2, ring_low_max_pct 6.074, ring_high_min_pct 97.07, phase_error_code0_pct 0.1902, phase_error_code63_pct 0.1339, phase_error_trim_pct 0.05429, power_uw 496.9, f0_mhz 297.1, f63_mhz 624.5, f_trim_mhz 401.1, power_bias_uw 81.1, power_core_uw 415.7 | pass (7 rows) | 105 |
| dac_slow_cold_high | crossing, mismatch | signoff sim | `signoff sim signoff/kamphase.toml dac --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 2 -j 1` | min_step_lsb 0.8095..0.9944, dnl_lsb 0.005767..0.1905, inl_lsb 0.09321..0.1698, i0_ua 24.11..24.19, i63_ua 55.53..55.69, settle_lsb 3.918e-08..1.856e-07, ictl0_v 0.7244..0.7265, ictl63_v 0.6382..0.64 | pass (3 rows) | 55 |
| core_slow_cold_high | crossing | signoff sim | `signoff sim signoff/kamphase.toml core --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 0 -j 1` | freq_mhz 400.5, plain_freq_mhz 318.6, skew_gain_pct 25.72, skew_gain_low_pct 28.99, skew_gain_high_pct 19.43, fixed_current_low_pct -8.774, fixed_current_high_pct 1.937, ip_in_ratio 0.8515, ip_in_ratio_low 0.8488, ip_in_ratio_high 0.8313, ring_low_max_pct 4.157, ring_high_min_pct 99.34, fight_level_pct 9.645, headstart_pct 20.24, phase_error_pct 0.2711, node_phase_error_pct 0.2354 | pass (2 rows) | 154 |
| dac_fast_hot_low | crossing, mismatch | signoff sim | `signoff sim signoff/kamphase.toml dac --corner ff_cold --at vdd=1.08 --at temp=85 --samples 2 -j 1` | min_step_lsb 0.8488..0.9942, dnl_lsb 0.006379..0.1512, inl_lsb 0.09723..0.1541, i0_ua 24.11..24.18, i63_ua 55.35..55.47, settle_lsb 2.956e-08..1.43e-07, ictl0_v 0.6232..0.6252, ictl63_v 0.5212..0.5229 | pass (3 rows) | 34 |
| core_fast_hot_low | crossing | signoff sim | `signoff sim signoff/kamphase.toml core --corner ff_cold --at vdd=1.08 --at temp=85 --samples 0 -j 1` | freq_mhz 466.9, plain_freq_mhz 384.7, skew_gain_pct 21.36, skew_gain_low_pct 25.17, skew_gain_high_pct 17.76, fixed_current_low_pct 3.754, fixed_current_high_pct -8.022, ip_in_ratio 0.8001, ip_in_ratio_low 0.8142, ip_in_ratio_high 0.7844, ring_low_max_pct 7.717, ring_high_min_pct 96.5, fight_level_pct 14.61, headstart_pct 20.28, phase_error_pct 0.1227, node_phase_error_pct 0.2838 | pass (2 rows) | 148 |
| dac_slow_mos_fast_passives | crossing | plain deck | `ngspice -b build/corners/runs/dac_slow_mos_fast_passives/run.sp (mos_ss, res/cap/hbt_bcs, 1.08 V, 85 C)` | min_step_lsb 0.9905, dnl_lsb 0.009543, inl_lsb 0.1475, i0_ua 23.83, i63_ua 54.63, settle_lsb 1.671e-07, ictl0_v 0.5228, ictl63_v 0.4178 | pass (3 rows) | 17 |
| core_slow_mos_fast_passives | crossing | plain deck | `ngspice -b build/corners/runs/core_slow_mos_fast_passives/run.sp (mos_ss, res/cap/hbt_bcs, 1.08 V, 85 C)` | freq_mhz 414.8, plain_freq_mhz 331.4, skew_gain_pct 25.17, skew_gain_low_pct 26.69, skew_gain_high_pct 21.47, fixed_current_low_pct -8.185, fixed_current_high_pct 1.569, ip_in_ratio 0.8329, ip_in_ratio_low 0.8162, ip_in_ratio_high 0.8208, ring_low_max_pct 5.891, ring_high_min_pct 97.63, fight_level_pct 10.96, headstart_pct 19.09, phase_error_pct 0.2417, node_phase_error_pct 0.2258 | pass (2 rows) | 130 |
| dac_fast_mos_slow_passives | crossing | plain deck | `ngspice -b build/corners/runs/dac_fast_mos_slow_passives/run.sp (mos_ff, res/cap/hbt_wcs, 1.32 V, -20 C)` | min_step_lsb 0.9952, dnl_lsb 0.005075, inl_lsb 0.07949, i0_ua 24.64, i63_ua 56.72, settle_lsb 1.36e-07, ictl0_v 0.8215, ictl63_v 0.7368 | pass (3 rows) | 19 |
| core_fast_mos_slow_passives | crossing | plain deck | `ngspice -b build/corners/runs/core_fast_mos_slow_passives/run.sp (mos_ff, res/cap/hbt_wcs, 1.32 V, -20 C)` | freq_mhz 458.3, plain_freq_mhz 390.5, skew_gain_pct 17.36, skew_gain_low_pct 23.46, skew_gain_high_pct 13.14, fixed_current_low_pct 1.718, fixed_current_high_pct -5.256, ip_in_ratio 0.8077, ip_in_ratio_low 0.8279, ip_in_ratio_high 0.7878, ring_low_max_pct 5.42, ring_high_min_pct 98.67, fight_level_pct 13.02, headstart_pct 19.66, phase_error_pct 0.1403, node_phase_error_pct 0.3117 | pass (2 rows) | 152 |

19 of 19 cases run, 39.1 CPU minutes in all. The whole plan is estimated at 64 CPU minutes.
