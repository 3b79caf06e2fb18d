# Corner sweep

The run recorded here was made on 2026-12-25 by `make corners` (benches/corners.py), in four
groups of cases at a time, on the schematic of the whole circuit with 2 fF of estimated wiring on
each ring node, not on the drawn core's extraction. Every case passed. Two
trim cases first failed in the script, not in the circuit: `signoff sim` exits 1 when it calls the
power row missed (502 and 556 uW at 1.32 V, 85 C), and that row holds at 1.2 V, 27 C alone. The two
core crossings first failed because the plain deck did not run the bench's post script. Both were
mended in the script and the four cases run again. The table below is the script's own output.

Figures are from the schematic, made by `make corners` outside CI. Each case runs one ngspice at a time. The points that `signoff run` already holds in CI (tt, ss_hot, ss_cold and ff_cold) are not run again. A row that the specification gives at typical alone is judged only at tt, 1.2 V, 27 C, and stretch rows are left out.

| Case | Purpose | Run by | Command | Figures | Result | CPU s |
|---|---|---|---|---|---|---|
| trim_tt_1.08V_-20C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.08 --at temp=-20 --samples 0 -j 1` | code 11, freq_error_pct 0.1688, swing_min_pct 103.6, ring_low_max_code0_pct 3.732, ring_high_min_code0_pct 101.1, ring_low_max_code63_pct 2.672, ring_high_min_code63_pct 101, ring_low_max_trim_pct 3.607, ring_high_min_trim_pct 101, ring_low_max_pct 3.732, ring_high_min_pct 101, phase_error_code0_pct 0.002833, phase_error_code63_pct 0.008987, phase_error_trim_pct 0.002967, power_uw 308.6, f0_mhz 348.3, f63_mhz 577.2, f_trim_mhz 400.7, power_bias_uw 93.64, power_core_uw 214.9 | pass (7 rows) | 186 |
| trim_tt_1.08V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.08 --at temp=85 --samples 0 -j 1` | code 9, freq_error_pct -0.06768, swing_min_pct 102.4, ring_low_max_code0_pct 5.988, ring_high_min_code0_pct 99.48, ring_low_max_code63_pct 4.559, ring_high_min_code63_pct 99.29, ring_low_max_trim_pct 5.904, ring_high_min_trim_pct 99.32, ring_low_max_pct 5.988, ring_high_min_pct 99.29, phase_error_code0_pct 0.001687, phase_error_code63_pct 0.006506, phase_error_trim_pct 0.002682, power_uw 309, f0_mhz 352.2, f63_mhz 591.1, f_trim_mhz 399.7, power_bias_uw 61.75, power_core_uw 247.3 | pass (7 rows) | 177 |
| trim_tt_1.32V_-20C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.32 --at temp=-20 --samples 0 -j 1` | code 12, freq_error_pct -0.2663, swing_min_pct 102.1, ring_low_max_code0_pct 4.808, ring_high_min_code0_pct 100.8, ring_low_max_code63_pct 4.72, ring_high_min_code63_pct 100.1, ring_low_max_trim_pct 4.771, ring_high_min_trim_pct 100.7, ring_low_max_pct 4.808, ring_high_min_pct 100.1, phase_error_code0_pct 0.00127, phase_error_code63_pct 0.006846, phase_error_trim_pct 0.003637, power_uw 485.9, f0_mhz 341.5, f63_mhz 629, f_trim_mhz 398.9, power_bias_uw 93.11, power_core_uw 392.8 | pass (7 rows) | 160 |
| trim_tt_1.32V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner tt --at vdd=1.32 --at temp=85 --samples 0 -j 1` | code 16, freq_error_pct -0.1446, swing_min_pct 101.6, ring_low_max_code0_pct 6.396, ring_high_min_code0_pct 99.75, ring_low_max_code63_pct 6.995, ring_high_min_code63_pct 98.11, ring_low_max_trim_pct 6.726, ring_high_min_trim_pct 99.25, ring_low_max_pct 6.995, ring_high_min_pct 98.11, phase_error_code0_pct 0.001526, phase_error_code63_pct 0.002888, phase_error_trim_pct 0.001495, power_uw 501.6, f0_mhz 314, f63_mhz 628.7, f_trim_mhz 399.4, power_bias_uw 90.8, power_core_uw 410.8 | pass (7 rows) | 159 |
| trim_ss_1.32V_-20C | sweep, mismatch | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 2 -j 1` | code 15..16, freq_error_pct -0.3711..0.2601, swing_min_pct 102.6..102.8, ring_low_max_code0_pct 4.494..6.26, ring_high_min_code0_pct 100.8..101.1, ring_low_max_code63_pct 3.891..4.754, ring_high_min_code63_pct 100.4..100.6, ring_low_max_trim_pct 4.288..5.699, ring_high_min_trim_pct 100.7..101, ring_low_max_pct 4.494..6.26, ring_high_min_pct 100.4..100.6, phase_error_code0_pct 0.002051..0.7282, phase_error_code63_pct 0.009699..0.4922, phase_error_trim_pct 0.003109..0.4744, power_uw 457.3..460.7, f0_mhz 330.3..331.2, f63_mhz 592.8..597.7, f_trim_mhz 398.5..401, power_bias_uw 91.56..93.57, power_core_uw 365.8..367.1 | pass (7 rows) | 495 |
| trim_ss_1.32V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ss_cold --at vdd=1.32 --at temp=85 --samples 0 -j 1` | code 16, freq_error_pct 0.1043, swing_min_pct 102.1, ring_low_max_code0_pct 6.295, ring_high_min_code0_pct 99.92, ring_low_max_code63_pct 5.739, ring_high_min_code63_pct 98.97, ring_low_max_trim_pct 6.244, ring_high_min_trim_pct 99.58, ring_low_max_pct 6.295, ring_high_min_pct 98.97, phase_error_code0_pct 0.002096, phase_error_code63_pct 0.007333, phase_error_trim_pct 0.001789, power_uw 463.9, f0_mhz 319.8, f63_mhz 600.8, f_trim_mhz 400.4, power_bias_uw 87.48, power_core_uw 376.4 | pass (7 rows) | 177 |
| trim_ss_1.2V_27C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ss_cold --at vdd=1.2 --at temp=27 --samples 0 -j 1` | code 15, freq_error_pct -0.1278, swing_min_pct 103.1, ring_low_max_code0_pct 4.568, ring_high_min_code0_pct 100.8, ring_low_max_code63_pct 3.37, ring_high_min_code63_pct 100.6, ring_low_max_trim_pct 4.346, ring_high_min_trim_pct 100.7, ring_low_max_pct 4.568, ring_high_min_pct 100.6, phase_error_code0_pct 0.001253, phase_error_code63_pct 0.008783, phase_error_trim_pct 0.002204, power_uw 370.8, f0_mhz 329.1, f63_mhz 567.1, f_trim_mhz 399.5, power_bias_uw 77.21, power_core_uw 293.6 | pass (7 rows) | 182 |
| trim_ff_1.08V_-20C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.08 --at temp=-20 --samples 0 -j 1` | code 6, freq_error_pct 0.6186, swing_min_pct 102.6, ring_low_max_code0_pct 4.423, ring_high_min_code0_pct 100.7, ring_low_max_code63_pct 4.022, ring_high_min_code63_pct 100.2, ring_low_max_trim_pct 4.436, ring_high_min_trim_pct 100.6, ring_low_max_pct 4.436, ring_high_min_pct 100.2, phase_error_code0_pct 0.001637, phase_error_code63_pct 0.007688, phase_error_trim_pct 0.003079, power_uw 325.1, f0_mhz 370.6, f63_mhz 652.1, f_trim_mhz 402.5, power_bias_uw 65.69, power_core_uw 259.4 | pass (7 rows) | 152 |
| trim_ff_1.08V_85C | sweep, mismatch | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.08 --at temp=85 --samples 2 -j 1` | code 7..8, freq_error_pct -0.1143..0.4817, swing_min_pct 101.6..101.7, ring_low_max_code0_pct 6.72..7.984, ring_high_min_code0_pct 98.65..99.06, ring_low_max_code63_pct 6.474..7.275, ring_high_min_code63_pct 97.66..98.06, ring_low_max_trim_pct 6.847..8.049, ring_high_min_trim_pct 98.39..98.83, ring_low_max_pct 6.847..8.049, ring_high_min_pct 97.66..98.06, phase_error_code0_pct 0.001744..0.5418, phase_error_code63_pct 0.007449..0.5101, phase_error_trim_pct 0.00216..0.5433, power_uw 333.8..336, f0_mhz 354.2..357.8, f63_mhz 657.1..663, f_trim_mhz 399.5..401.9, power_bias_uw 62.42..63.94, power_core_uw 271.2..272.1 | pass (7 rows) | 529 |
| trim_ff_1.32V_85C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.32 --at temp=85 --samples 0 -j 1` | code 19, freq_error_pct -0.4149, swing_min_pct 101.2, ring_low_max_code0_pct 5.966, ring_high_min_code0_pct 99.88, ring_low_max_code63_pct 7.931, ring_high_min_code63_pct 97.69, ring_low_max_trim_pct 6.844, ring_high_min_trim_pct 99.19, ring_low_max_pct 7.931, ring_high_min_pct 97.69, phase_error_code0_pct 0.001385, phase_error_code63_pct 0.004005, phase_error_trim_pct 0.001628, power_uw 556.5, f0_mhz 295.9, f63_mhz 630.2, f_trim_mhz 398.3, power_bias_uw 98.16, power_core_uw 458.3 | pass (7 rows) | 168 |
| trim_ff_1.2V_27C | sweep | signoff sim | `signoff sim signoff/kamphase.toml trim --corner ff_cold --at vdd=1.2 --at temp=27 --samples 0 -j 1` | code 10, freq_error_pct 0.182, swing_min_pct 101.7, ring_low_max_code0_pct 5.52, ring_high_min_code0_pct 100.2, ring_low_max_code63_pct 6.02, ring_high_min_code63_pct 98.93, ring_low_max_trim_pct 5.694, ring_high_min_trim_pct 99.98, ring_low_max_pct 6.02, ring_high_min_pct 98.93, phase_error_code0_pct 0.001272, phase_error_code63_pct 0.006832, phase_error_trim_pct 0.002466, power_uw 422.5, f0_mhz 346, f63_mhz 665.8, f_trim_mhz 400.7, power_bias_uw 78.89, power_core_uw 343.6 | pass (7 rows) | 150 |
| dac_slow_cold_high | crossing, mismatch | signoff sim | `signoff sim signoff/kamphase.toml dac --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 2 -j 1` | min_step_lsb 0.8379..0.9954, dnl_lsb 0.004592..0.1621, inl_lsb 0.07457..0.1593, i0_ua 24.11..24.19, i63_ua 55.58..55.74, settle_lsb 3.701e-08..2.222e-07, ictl0_v 0.7241..0.7246, ictl63_v 0.6516..0.6525 | pass (3 rows) | 81 |
| core_slow_cold_high | crossing | signoff sim | `signoff sim signoff/kamphase.toml core --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 0 -j 1` | freq_mhz 448.4, plain_freq_mhz 353.7, skew_gain_pct 26.78, skew_gain_low_pct 33.09, skew_gain_high_pct 18.79, fixed_current_low_pct -7.966, fixed_current_high_pct 2.236, ip_in_ratio 0.8511, ip_in_ratio_low 0.8608, ip_in_ratio_high 0.8292, ring_low_max_pct 4.179, ring_high_min_pct 100.9, fight_level_pct 9.622, headstart_pct 17.37, phase_error_pct 0.00763, node_phase_error_pct 0.006525 | pass (2 rows) | 124 |
| dac_fast_hot_low | crossing, mismatch | signoff sim | `signoff sim signoff/kamphase.toml dac --corner ff_cold --at vdd=1.08 --at temp=85 --samples 2 -j 1` | min_step_lsb 0.8694..0.9951, dnl_lsb 0.005221..0.1306, inl_lsb 0.08052..0.1421, i0_ua 24.12..24.19, i63_ua 55.44..55.56, settle_lsb 2.944e-08..1.516e-07, ictl0_v 0.6296..0.6302, ictl63_v 0.5417..0.5428 | pass (3 rows) | 42 |
| core_fast_hot_low | crossing | signoff sim | `signoff sim signoff/kamphase.toml core --corner ff_cold --at vdd=1.08 --at temp=85 --samples 0 -j 1` | freq_mhz 494.5, plain_freq_mhz 418.8, skew_gain_pct 18.07, skew_gain_low_pct 23.24, skew_gain_high_pct 14.52, fixed_current_low_pct 4.64, fixed_current_high_pct -7.498, ip_in_ratio 0.7959, ip_in_ratio_low 0.8116, ip_in_ratio_high 0.7806, ring_low_max_pct 7.356, ring_high_min_pct 98.28, fight_level_pct 14.62, headstart_pct 17.83, phase_error_pct 0.006356, node_phase_error_pct 0.003812 | pass (2 rows) | 134 |
| dac_slow_mos_fast_passives | crossing | plain deck | `ngspice -b build/corners/runs/dac_slow_mos_fast_passives/run.sp (mos_ss, res/cap/hbt_bcs, 1.08 V, 85 C)` | min_step_lsb 0.9926, dnl_lsb 0.007411, inl_lsb 0.1177, i0_ua 23.84, i63_ua 54.75, settle_lsb 1.738e-07, ictl0_v 0.5327, ictl63_v 0.4405 | pass (3 rows) | 27 |
| core_slow_mos_fast_passives | crossing | plain deck | `ngspice -b build/corners/runs/core_slow_mos_fast_passives/run.sp (mos_ss, res/cap/hbt_bcs, 1.08 V, 85 C)` | freq_mhz 458.2, plain_freq_mhz 362.1, skew_gain_pct 26.53, skew_gain_low_pct 30.8, skew_gain_high_pct 20.58, fixed_current_low_pct -6.665, fixed_current_high_pct 0.4234, ip_in_ratio 0.8331, ip_in_ratio_low 0.8334, ip_in_ratio_high 0.8172, ring_low_max_pct 6.19, ring_high_min_pct 99.34, fight_level_pct 11.15, headstart_pct 16.9, phase_error_pct 0.007165, node_phase_error_pct 0.006057 | pass (2 rows) | 114 |
| dac_fast_mos_slow_passives | crossing | plain deck | `ngspice -b build/corners/runs/dac_fast_mos_slow_passives/run.sp (mos_ff, res/cap/hbt_wcs, 1.32 V, -20 C)` | min_step_lsb 0.9961, dnl_lsb 0.003985, inl_lsb 0.0633, i0_ua 24.63, i63_ua 56.75, settle_lsb 1.405e-07, ictl0_v 0.8137, ictl63_v 0.7448 | pass (3 rows) | 33 |
| core_fast_mos_slow_passives | crossing | plain deck | `ngspice -b build/corners/runs/core_fast_mos_slow_passives/run.sp (mos_ff, res/cap/hbt_wcs, 1.32 V, -20 C)` | freq_mhz 508.6, plain_freq_mhz 443.2, skew_gain_pct 14.76, skew_gain_low_pct 21.75, skew_gain_high_pct 10.51, fixed_current_low_pct 0.8656, fixed_current_high_pct -3.667, ip_in_ratio 0.8059, ip_in_ratio_low 0.8265, ip_in_ratio_high 0.7871, ring_low_max_pct 5.148, ring_high_min_pct 100.3, fight_level_pct 12.73, headstart_pct 16.59, phase_error_pct 0.01566, node_phase_error_pct 0.003273 | pass (2 rows) | 141 |

19 of 19 cases run, 53.8 CPU minutes in all. The whole plan is estimated at 64 CPU minutes.
