# Corner sweep

The run recorded here was made on 2026-12-26 by benches/corners.py, the script of `make corners`,
on commit 2dbc40a (the starved core: 4 um enable, 2.5 um switches, 10-unit diode, 0.15u/3.5u
supply sink) after `signoff extract signoff/core.toml core`, with `make corners JOBS=3` beside the
whole signoff run of that commit. 22 of its 23 cases passed. trim_ff_1.08V_85C failed in mismatch
sample 1, where the trim bench stopped with "n0: 1 rises through 20-80% of vdd from 10.06 to 15.05
ns, 2 needed". That was the bench's own reader, not the circuit: the ring-node rise figure then
asked for two rises in the measured periods, and a run that halts at its last ph0 edge can cut the
second one. The reader takes every edge that ends there since commit aae5d5a, and the case was run
again alone on commit a9d994e (`benches/corners.py --jobs 1 trim_ff_1.08V_85C`), where it passed.
The table below holds the rerun's line, and the failed line of the first run was:

| trim_ff_1.08V_85C | sweep, mismatch | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.08 --at temp=85 --samples 2 -j 1` | code 10, freq_error_pct 0.05148..0.424, swing_min_pct 102.1..102.2, ring_low_max_code0_pct 8.174..8.21, ring_high_min_code0_pct 96.41..96.58, ring_low_max_code63_pct 7.994..8.044, ring_high_min_code63_pct 95.66..95.72, ring_low_max_trim_pct 8.377..8.415, ring_high_min_trim_pct 96.1..96.25, ring_low_max_pct 8.377..8.415, ring_high_min_pct 95.66..95.72, phase_error_code0_pct 0.09585..0.8726, phase_error_code63_pct 0.3172..0.755, phase_error_trim_pct 0.1499..0.7704, power_uw 403.8..404.4, f0_mhz 340.7..342.8, f63_mhz 661.3..662.8, f_trim_mhz 400.2..401.7, power_bias_uw 66.28..66.63, power_core_uw 337.5..337.8 | FAIL: sample 1 failed: ring.py trim: n0: 1 rises through 20-80% of vdd from 10.06 to 15.05 ns, 2 needed (a miss); not measured in the failed runs: trimmed_frequency, phase_spacing_code0, phase_spacing_code63, phase_spacing_trimmed | 302 |

The miss of the sweep before (trim_ss_1.32V_-20C, sample 1, "timestep too small" at code 27 on
the core of commit a78515b) is gone on this core: the case passed with its two samples. Every
pushing run with mismatch lies within the sweep's 6% (worst -5.88% at ff_cold, 1.32 V, in the table
of its own below). The text below the title line is the script's own output.

Figures are from the schematics of the bias and the DAC with the C-only extraction of the drawn core, made by `make corners` outside CI. Each case runs one single-threaded ngspice at a time in its own folder, and up to JOBS cases run side by side. The points that `signoff run` already holds in CI (tt, ss_hot, ss_cold and ff_cold) are not run again in the trim sweep; the pushing cases run at those corners with mismatch samples, which CI does not run. A row that the specification gives at typical alone is judged only at tt, 1.2 V, 27 C, and stretch rows are left out. A run that failed is a miss of its case.

| Case | Purpose | Run by | Command | Figures | Result | CPU s |
|---|---|---|---|---|---|---|
| trim_tt_1.08V_-20C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.08 --at temp=-20 --samples 0 -j 1` | code 16, freq_error_pct -0.2024, swing_min_pct 105, ring_low_max_code0_pct 4.521, ring_high_min_code0_pct 99.38, ring_low_max_code63_pct 3.746, ring_high_min_code63_pct 98.92, ring_low_max_trim_pct 4.409, ring_high_min_trim_pct 99.17, ring_low_max_pct 4.521, ring_high_min_pct 98.92, phase_error_code0_pct 0.1761, phase_error_code63_pct 0.3543, phase_error_trim_pct 0.2722, power_uw 379.4, f0_mhz 325.9, f63_mhz 574.8, f_trim_mhz 399.2, power_bias_uw 72.95, power_core_uw 306.5 | pass (7 rows) | 98 |
| trim_tt_1.08V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.08 --at temp=85 --samples 0 -j 1` | code 13, freq_error_pct -0.07359, swing_min_pct 103.1, ring_low_max_code0_pct 7.329, ring_high_min_code0_pct 97.34, ring_low_max_code63_pct 5.936, ring_high_min_code63_pct 97.06, ring_low_max_trim_pct 7.184, ring_high_min_trim_pct 97.17, ring_low_max_pct 7.329, ring_high_min_pct 97.06, phase_error_code0_pct 0.1827, phase_error_code63_pct 0.371, phase_error_trim_pct 0.2431, power_uw 379.1, f0_mhz 333, f63_mhz 593, f_trim_mhz 399.7, power_bias_uw 67.24, power_core_uw 311.9 | pass (7 rows) | 84 |
| trim_tt_1.32V_-20C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.32 --at temp=-20 --samples 0 -j 1` | code 15, freq_error_pct -0.4504, swing_min_pct 102.7, ring_low_max_code0_pct 6.878, ring_high_min_code0_pct 98.6, ring_low_max_code63_pct 5.857, ring_high_min_code63_pct 98, ring_low_max_trim_pct 6.412, ring_high_min_trim_pct 98.57, ring_low_max_pct 6.878, ring_high_min_pct 98, phase_error_code0_pct 0.2179, phase_error_code63_pct 0.1913, phase_error_trim_pct 0.1606, power_uw 581, f0_mhz 328.6, f63_mhz 603.4, f_trim_mhz 398.2, power_bias_uw 97.44, power_core_uw 483.6 | pass (7 rows) | 97 |
| trim_tt_1.32V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.32 --at temp=85 --samples 0 -j 1` | code 19, freq_error_pct 0.2407, swing_min_pct 102, ring_low_max_code0_pct 8.387, ring_high_min_code0_pct 96.78, ring_low_max_code63_pct 8.551, ring_high_min_code63_pct 95.58, ring_low_max_trim_pct 8.561, ring_high_min_trim_pct 96.31, ring_low_max_pct 8.561, ring_high_min_pct 95.58, phase_error_code0_pct 0.1681, phase_error_code63_pct 0.2324, phase_error_trim_pct 0.1184, power_uw 605.4, f0_mhz 301, f63_mhz 610.9, f_trim_mhz 401, power_bias_uw 95.93, power_core_uw 509.5 | pass (7 rows) | 88 |
| trim_ss_1.32V_-20C | sweep, mismatch | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 2 -j 1` | code 21..23, freq_error_pct 0.1277..0.48, swing_min_pct 103.5..103.7, ring_low_max_code0_pct 4.388..6.427, ring_high_min_code0_pct 99.19..99.45, ring_low_max_code63_pct 4.16..4.881, ring_high_min_code63_pct 98.65..98.81, ring_low_max_trim_pct 4.189..5.496, ring_high_min_trim_pct 99.13..99.28, ring_low_max_pct 4.388..6.427, ring_high_min_pct 98.65..98.81, phase_error_code0_pct 0.212..1.034, phase_error_code63_pct 0.2836..0.5422, phase_error_trim_pct 0.1635..0.7083, power_uw 564.5..572.2, f0_mhz 300.7..314.2, f63_mhz 562..566.9, f_trim_mhz 400.5..401.9, power_bias_uw 99.61..102.3, power_core_uw 464.9..469.9 | pass (7 rows) | 386 |
| trim_ss_1.32V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ss_cold --at vdd=1.32 --at temp=85 --samples 0 -j 1` | code 20, freq_error_pct -0.3324, swing_min_pct 102.7, ring_low_max_code0_pct 8.18, ring_high_min_code0_pct 97.43, ring_low_max_code63_pct 7.108, ring_high_min_code63_pct 96.74, ring_low_max_trim_pct 7.728, ring_high_min_trim_pct 97.13, ring_low_max_pct 8.18, ring_high_min_pct 96.74, phase_error_code0_pct 0.1736, phase_error_code63_pct 0.2789, phase_error_trim_pct 0.1507, power_uw 564.6, f0_mhz 305.2, f63_mhz 578.2, f_trim_mhz 398.7, power_bias_uw 94.16, power_core_uw 470.4 | pass (7 rows) | 88 |
| trim_ss_1.2V_27C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ss_cold --at vdd=1.2 --at temp=27 --samples 0 -j 1` | code 21, freq_error_pct -0.1872, swing_min_pct 104.2, ring_low_max_code0_pct 5.602, ring_high_min_code0_pct 98.99, ring_low_max_code63_pct 4.515, ring_high_min_code63_pct 98.47, ring_low_max_trim_pct 5.195, ring_high_min_trim_pct 98.72, ring_low_max_pct 5.602, ring_high_min_pct 98.47, phase_error_code0_pct 0.1674, phase_error_code63_pct 0.3211, phase_error_trim_pct 0.2507, power_uw 460, f0_mhz 307.5, f63_mhz 553.5, f_trim_mhz 399.2, power_bias_uw 85.45, power_core_uw 374.6 | pass (7 rows) | 121 |
| trim_ff_1.08V_-20C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.08 --at temp=-20 --samples 0 -j 1` | code 9, freq_error_pct -0.4457, swing_min_pct 103.3, ring_low_max_code0_pct 5.482, ring_high_min_code0_pct 98.9, ring_low_max_code63_pct 5.149, ring_high_min_code63_pct 98.16, ring_low_max_trim_pct 5.429, ring_high_min_trim_pct 98.75, ring_low_max_pct 5.482, ring_high_min_pct 98.16, phase_error_code0_pct 0.1269, phase_error_code63_pct 0.2951, phase_error_trim_pct 0.1385, power_uw 389.3, f0_mhz 352.6, f63_mhz 642.8, f_trim_mhz 398.2, power_bias_uw 69.26, power_core_uw 320.1 | pass (7 rows) | 86 |
| trim_ff_1.08V_85C | sweep, mismatch | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.08 --at temp=85 --samples 2 -j 1` | code 10..11, freq_error_pct 0.05148..0.424, swing_min_pct 102.1..102.3, ring_low_max_code0_pct 6.785..8.21, ring_high_min_code0_pct 96.41..96.74, ring_low_max_code63_pct 7.601..8.043, ring_high_min_code63_pct 95.66..95.8, ring_low_max_trim_pct 7.277..8.415, ring_high_min_trim_pct 96.1..96.31, ring_low_max_pct 7.601..8.415, ring_high_min_pct 95.66..95.8, phase_error_code0_pct 0.09584..0.8727, phase_error_code63_pct 0.3172..0.9031, phase_error_trim_pct 0.1499..0.7704, power_uw 403.8..407.3, f0_mhz 334.8..342.8, f63_mhz 660.5..662.8, f_trim_mhz 400.2..401.7, power_bias_uw 66.28..67.59, power_core_uw 337.5..339.8 | pass (7 rows) | 278 |
| trim_ff_1.32V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.32 --at temp=85 --samples 0 -j 1` | code 22, freq_error_pct 0.5666, swing_min_pct 101.6, ring_low_max_code0_pct 7.847, ring_high_min_code0_pct 96.74, ring_low_max_code63_pct 9.718, ring_high_min_code63_pct 94.62, ring_low_max_trim_pct 8.706, ring_high_min_trim_pct 95.77, ring_low_max_pct 9.718, ring_high_min_pct 94.62, phase_error_code0_pct 0.1815, phase_error_code63_pct 0.1542, phase_error_trim_pct 0.08531, power_uw 669.9, f0_mhz 280.5, f63_mhz 620.7, f_trim_mhz 402.3, power_bias_uw 103.1, power_core_uw 566.9 | pass (7 rows) | 99 |
| trim_ff_1.2V_27C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.2 --at temp=27 --samples 0 -j 1` | code 13, freq_error_pct 0.5872, swing_min_pct 102.2, ring_low_max_code0_pct 7.103, ring_high_min_code0_pct 97.8, ring_low_max_code63_pct 7.346, ring_high_min_code63_pct 96.64, ring_low_max_trim_pct 7.172, ring_high_min_trim_pct 97.56, ring_low_max_pct 7.346, ring_high_min_pct 96.64, phase_error_code0_pct 0.1367, phase_error_code63_pct 0.2283, phase_error_trim_pct 0.1078, power_uw 506.4, f0_mhz 332, f63_mhz 650.3, f_trim_mhz 402.4, power_bias_uw 82.97, power_core_uw 423.4 | pass (7 rows) | 89 |
| dac_slow_cold_high | crossing, mismatch | signoff sim | `signoff sim signoff/kamphase.toml dac --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 2 -j 1` | min_step_lsb 0.8099..0.995, dnl_lsb 0.005063..0.1901, inl_lsb 0.08181..0.1615, i0_ua 24.11..24.19, i63_ua 55.56..55.7, settle_lsb 4.288e-08..2.214e-07, ictl0_v 0.7184..0.7213, ictl63_v 0.6418..0.6443 | pass (3 rows) | 60 |
| core_slow_cold_high | crossing | signoff sim | `signoff sim signoff/kamphase.toml core --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 0 -j 1` | freq_mhz 420.1, plain_freq_mhz 338.1, skew_gain_pct 24.26, skew_gain_low_pct 31.62, skew_gain_high_pct 18.84, fixed_current_low_pct -5.736, fixed_current_high_pct 2.998, ip_in_ratio 0.876, ip_in_ratio_low 0.9052, ip_in_ratio_high 0.8477, ring_low_max_pct 5.18, ring_high_min_pct 99.05, fight_level_pct 13.96, headstart_pct 26.78, phase_error_pct 0.4117, node_phase_error_pct 0.4569 | pass (2 rows) | 199 |
| dac_fast_hot_low | crossing, mismatch | signoff sim | `signoff sim signoff/kamphase.toml dac --corner ff_cold --at vdd=1.08 --at temp=85 --samples 2 -j 1` | min_step_lsb 0.8492..0.9948, dnl_lsb 0.005673..0.1508, inl_lsb 0.08713..0.1462, i0_ua 24.12..24.18, i63_ua 55.4..55.51, settle_lsb 4.198e-08..2.224e-07, ictl0_v 0.6222..0.6247, ictl63_v 0.5298..0.532 | pass (3 rows) | 33 |
| core_fast_hot_low | crossing | signoff sim | `signoff sim signoff/kamphase.toml core --corner ff_cold --at vdd=1.08 --at temp=85 --samples 0 -j 1` | freq_mhz 480.5, plain_freq_mhz 386.9, skew_gain_pct 24.19, skew_gain_low_pct 26.25, skew_gain_high_pct 23.09, fixed_current_low_pct 4.469, fixed_current_high_pct -7.211, ip_in_ratio 0.8115, ip_in_ratio_low 0.8326, ip_in_ratio_high 0.7935, ring_low_max_pct 9.017, ring_high_min_pct 95.45, fight_level_pct 19.57, headstart_pct 27.04, phase_error_pct 0.2289, node_phase_error_pct 0.347 | pass (2 rows) | 180 |
| dac_slow_mos_fast_passives | crossing | plain deck | `ngspice -b build/corners/runs/dac_slow_mos_fast_passives/run.sp (mos_ss, res/cap/hbt_bcs, 1.08 V, 85 C)` | min_step_lsb 0.9917, dnl_lsb 0.008263, inl_lsb 0.13, i0_ua 23.83, i63_ua 54.69, settle_lsb 2.39e-07, ictl0_v 0.5246, ictl63_v 0.428 | pass (3 rows) | 29 |
| core_slow_mos_fast_passives | crossing | plain deck | `ngspice -b build/corners/runs/core_slow_mos_fast_passives/run.sp (mos_ss, res/cap/hbt_bcs, 1.08 V, 85 C)` | freq_mhz 434.3, plain_freq_mhz 348.2, skew_gain_pct 24.72, skew_gain_low_pct 29.14, skew_gain_high_pct 21.3, fixed_current_low_pct -4.62, fixed_current_high_pct 0.5013, ip_in_ratio 0.8576, ip_in_ratio_low 0.8801, ip_in_ratio_high 0.8347, ring_low_max_pct 7.616, ring_high_min_pct 97.04, fight_level_pct 15.22, headstart_pct 26.18, phase_error_pct 0.3247, node_phase_error_pct 0.447 | pass (2 rows) | 211 |
| dac_fast_mos_slow_passives | crossing | plain deck | `ngspice -b build/corners/runs/dac_fast_mos_slow_passives/run.sp (mos_ff, res/cap/hbt_wcs, 1.32 V, -20 C)` | min_step_lsb 0.9958, dnl_lsb 0.00439, inl_lsb 0.06894, i0_ua 24.62, i63_ua 56.71, settle_lsb 1.949e-07, ictl0_v 0.8089, ictl63_v 0.7356 | pass (3 rows) | 27 |
| core_fast_mos_slow_passives | crossing | plain deck | `ngspice -b build/corners/runs/core_fast_mos_slow_passives/run.sp (mos_ff, res/cap/hbt_wcs, 1.32 V, -20 C)` | freq_mhz 490.5, plain_freq_mhz 414.7, skew_gain_pct 18.29, skew_gain_low_pct 22.25, skew_gain_high_pct 17.26, fixed_current_low_pct 0.2307, fixed_current_high_pct -2.763, ip_in_ratio 0.823, ip_in_ratio_low 0.8492, ip_in_ratio_high 0.801, ring_low_max_pct 6.631, ring_high_min_pct 98, fight_level_pct 18.04, headstart_pct 25.6, phase_error_pct 0.2106, node_phase_error_pct 0.397 | pass (2 rows) | 177 |
| pushing_tt | pushing, mismatch | signoff sim | `signoff sim signoff/kamphase.toml pushing --corner tt --samples 4 -j 1` | code 13..17, f_nominal_mhz 399.3..401.7, low_pct -1.315..1.219, high_pct -3.681..-0.2408, rise_low_ps 560.3..580.3, rise_nominal_ps 612.2..648.9, rise_high_ps 674.9..797, rise_growth_pct 19.31..37.34 | pass (5 rows) | 611 |
| pushing_ss_hot | pushing, mismatch | signoff sim | `signoff sim signoff/kamphase.toml pushing --corner ss_hot --samples 4 -j 1` | code 18..20, f_nominal_mhz 397.9..402.1, low_pct -3.386..-1.787, high_pct -1.964..0.5367, rise_low_ps 537.2..552.9, rise_nominal_ps 586.6..609.4, rise_high_ps 643..684.5, rise_growth_pct 19.69..23.81 | pass (5 rows) | 493 |
| pushing_ss_cold | pushing, mismatch | signoff sim | `signoff sim signoff/kamphase.toml pushing --corner ss_cold --samples 4 -j 1` | code 21..24, f_nominal_mhz 398.4..401.9, low_pct -4.889..-3.118, high_pct 0.7561..3.561, rise_low_ps 489.1..502.2, rise_nominal_ps 529.6..544.3, rise_high_ps 570.2..590.8, rise_growth_pct 16.58..18.65 | pass (5 rows) | 521 |
| pushing_ff_cold | pushing, mismatch | signoff sim | `signoff sim signoff/kamphase.toml pushing --corner ff_cold --samples 4 -j 1` | code 7..13, f_nominal_mhz 398.3..401.3, low_pct -0.4741..3.077, high_pct -5.879..-2.715, rise_low_ps 575.4..625.4, rise_nominal_ps 625.5..752.3, rise_high_ps 687..919.8, rise_growth_pct 17.98..47.06 | pass (5 rows) | 799 |

23 of 23 cases run, 80.9 CPU minutes in all. The whole plan is estimated at 124 CPU minutes.

## Supply pushing with mismatch

The pushing bench trims at 1.2 V and runs the trimmed code at 1.08 and 1.32 V, at each corner of the limits file with 4 mismatch samples of the binding rows' fixed seed. The sweep's own target is every run within -6 to +6% (low_pct and high_pct), on top of the locked rows supply_pushing_low and supply_pushing_high (-8 to +8%), which judge the same runs in the table above. A run that failed is a miss.

| Case | Run | Code | f at 1.2 V, MHz | low_pct | high_pct | Against +-6% |
|---|---|---|---|---|---|---|
| pushing_tt | nominal | 15 | 400.2 | 0.2028 | -2.406 | met |
| pushing_tt | sample 1 | 17 | 401.7 | 1.219 | -3.681 | met |
| pushing_tt | sample 2 | 15 | 399.3 | 0.436 | -2.734 | met |
| pushing_tt | sample 3 | 13 | 401.6 | -1.315 | -0.2408 | met |
| pushing_tt | sample 4 | 14 | 400 | 0.5073 | -2.78 | met |
| pushing_ss_hot | nominal | 19 | 398 | -2.484 | -0.9684 | met |
| pushing_ss_hot | sample 1 | 20 | 398.6 | -1.787 | -1.964 | met |
| pushing_ss_hot | sample 2 | 20 | 402.1 | -2.429 | -1.171 | met |
| pushing_ss_hot | sample 3 | 18 | 398.7 | -3.386 | 0.5367 | met |
| pushing_ss_hot | sample 4 | 18 | 397.9 | -2.229 | -1.256 | met |
| pushing_ss_cold | nominal | 22 | 398.4 | -3.904 | 1.911 | met |
| pushing_ss_cold | sample 1 | 24 | 401.9 | -3.118 | 0.7561 | met |
| pushing_ss_cold | sample 2 | 23 | 401.7 | -3.838 | 1.706 | met |
| pushing_ss_cold | sample 3 | 21 | 399.6 | -4.889 | 3.561 | met |
| pushing_ss_cold | sample 4 | 21 | 399.2 | -3.703 | 1.617 | met |
| pushing_ff_cold | nominal | 11 | 401.3 | 1.714 | -4.785 | met |
| pushing_ff_cold | sample 1 | 13 | 398.3 | 3.077 | -5.879 | met |
| pushing_ff_cold | sample 2 | 11 | 398.9 | 2.035 | -5.103 | met |
| pushing_ff_cold | sample 3 | 7 | 400.1 | -0.4741 | -2.715 | met |
| pushing_ff_cold | sample 4 | 10 | 400.4 | 2.115 | -5.139 | met |
