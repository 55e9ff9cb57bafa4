# Crossed corners

Written by crossed/run.py from `signoff sim crossed/crossed.toml BENCH --corner C`,
one run folder for each bench and crossing. Every figure comes from the schematic.
A figure in parentheses was printed by a run that failed and is not judged.

25 runs, 0 failed to run, 10 rows missed.

## Rows

| crossing | bench | blocks | row | limit | figure | status | run folder |
|---|---|---|---|---|---|---|---|
| ss_cold | rx_term | rx_term | vcm_settle | max 1000 us | 898.1 | met | build/crossed/ss_cold/rx_term |
| ss_cold | ctle_ac | bias, ctle | - | - | - | ran, no row | build/crossed/ss_cold/ctle_ac |
| ss_cold | vga_ac | vga | vga_gain_range | min 14 dB | 17.92 | met | build/crossed/ss_cold/vga_ac |
| ss_cold | vga_ac | vga | vga_step_min | min 0.5 dB | 1.131 | met | build/crossed/ss_cold/vga_ac |
| ss_cold | vga_ac | vga | vga_step_max | max 1.3 dB | 1.306 | missed by 0.006 | build/crossed/ss_cold/vga_ac |
| ss_cold | vga_ac | vga | vga_bandwidth | min 5 GHz | 6.274 | met | build/crossed/ss_cold/vga_ac |
| ss_cold | vga_ac | vga | vga_group_delay | max 8 ps | 46.83 | missed by 38.83 | build/crossed/ss_cold/vga_ac |
| ss_cold | comparator | comparator, clk_buf, ref_ladder | adc_thresholds | max 5 mV | 1.06 | met | build/crossed/ss_cold/comparator |
| ss_cold | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 1.003 | met | build/crossed/ss_cold/levels |
| ff_hot_low | rx_term | rx_term | vcm_settle | max 1000 us | 605.2 | met | build/crossed/ff_hot_low/rx_term |
| ff_hot_low | ctle_ac | bias, ctle | - | - | - | ran, no row | build/crossed/ff_hot_low/ctle_ac |
| ff_hot_low | vga_ac | vga | vga_gain_range | min 14 dB | 15.94 | met | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | vga_ac | vga | vga_step_min | min 0.5 dB | 1.018 | met | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | vga_ac | vga | vga_step_max | max 1.3 dB | 1.122 | met | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | vga_ac | vga | vga_bandwidth | min 5 GHz | 10.71 | met | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | vga_ac | vga | vga_group_delay | max 8 ps | 19.06 | missed by 11.06 | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | comparator | comparator, clk_buf, ref_ladder | adc_thresholds | max 5 mV | 4.33 | met | build/crossed/ff_hot_low/comparator |
| ff_hot_low | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 0.8783 | missed by 0.0717 | build/crossed/ff_hot_low/levels |
| ss_low_rc | rx_term | rx_term | vcm_settle | max 1000 us | 605.2 | met | build/crossed/ss_low_rc/rx_term |
| ss_low_rc | ctle_ac | bias, ctle | - | - | - | ran, no row | build/crossed/ss_low_rc/ctle_ac |
| ss_low_rc | vga_ac | vga | vga_gain_range | min 14 dB | 15.13 | met | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | vga_ac | vga | vga_step_min | min 0.5 dB | 0.901 | met | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | vga_ac | vga | vga_step_max | max 1.3 dB | 1.103 | met | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | vga_ac | vga | vga_bandwidth | min 5 GHz | 8.311 | met | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | vga_ac | vga | vga_group_delay | max 8 ps | 19.27 | missed by 11.27 | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | comparator | comparator, clk_buf, ref_ladder | adc_thresholds | max 5 mV | 1.8 | met | build/crossed/ss_low_rc/comparator |
| ss_low_rc | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 0.828 | missed by 0.122 | build/crossed/ss_low_rc/levels |
| ff_high_rc | rx_term | rx_term | vcm_settle | max 1000 us | 918.6 | met | build/crossed/ff_high_rc/rx_term |
| ff_high_rc | ctle_ac | bias, ctle | - | - | - | ran, no row | build/crossed/ff_high_rc/ctle_ac |
| ff_high_rc | vga_ac | vga | vga_gain_range | min 14 dB | 18.44 | met | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | vga_ac | vga | vga_step_min | min 0.5 dB | 1.175 | met | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | vga_ac | vga | vga_step_max | max 1.3 dB | 1.267 | met | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | vga_ac | vga | vga_bandwidth | min 5 GHz | 7.882 | met | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | vga_ac | vga | vga_group_delay | max 8 ps | 42.85 | missed by 34.85 | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | comparator | comparator, clk_buf, ref_ladder | adc_thresholds | max 5 mV | 8.12 | missed by 3.12 | build/crossed/ff_high_rc/comparator |
| ff_high_rc | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 1.085 | met | build/crossed/ff_high_rc/levels |
| ss_cold_low_rc | rx_term | rx_term | vcm_settle | max 1000 us | 605.2 | met | build/crossed/ss_cold_low_rc/rx_term |
| ss_cold_low_rc | ctle_ac | bias, ctle | - | - | - | ran, no row | build/crossed/ss_cold_low_rc/ctle_ac |
| ss_cold_low_rc | vga_ac | vga | vga_gain_range | min 14 dB | 16.8 | met | build/crossed/ss_cold_low_rc/vga_ac |
| ss_cold_low_rc | vga_ac | vga | vga_step_min | min 0.5 dB | 1.017 | met | build/crossed/ss_cold_low_rc/vga_ac |
| ss_cold_low_rc | vga_ac | vga | vga_step_max | max 1.3 dB | 1.24 | met | build/crossed/ss_cold_low_rc/vga_ac |
| ss_cold_low_rc | vga_ac | vga | vga_bandwidth | min 5 GHz | 9.668 | met | build/crossed/ss_cold_low_rc/vga_ac |
| ss_cold_low_rc | vga_ac | vga | vga_group_delay | max 8 ps | 25.36 | missed by 17.36 | build/crossed/ss_cold_low_rc/vga_ac |
| ss_cold_low_rc | comparator | comparator, clk_buf, ref_ladder | adc_thresholds | max 5 mV | 3.8 | met | build/crossed/ss_cold_low_rc/comparator |
| ss_cold_low_rc | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 0.9176 | missed by 0.0324 | build/crossed/ss_cold_low_rc/levels |

## Figures of rx_term

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| vcm_v | 0.4275 | 0.4275 | 0.4275 | 0.4725 | 0.4275 |
| term_ohm | 120 | 80 | 80 | 120 | 80 |
| vcm_settle_us | 898.1 | 605.2 | 605.2 | 918.6 | 605.2 |

## Figures of ctle_ac

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| ctle_dc_gain_db | -2.846 | -3.295 | -3.102 | -2.948 | -2.623 |
| ctle_peak_gain_db | 3.468 | 2.322 | 1.207 | 4.686 | 2.181 |
| ctle_peak_ghz | 3.996 | 7.616 | 6.946 | 4.588 | 7.616 |
| ctle_peaking_db | 6.314 | 5.618 | 4.309 | 7.634 | 4.804 |
| ctle_gain_4ghz_db | 3.468 | 1.078 | 0.414 | 4.62 | 1.129 |
| ctle_out_cm_v | 0.4918 | 0.477 | 0.5083 | 0.4989 | 0.5125 |
| ctle_current_ma | 1.444 | 2.35 | 1.959 | 1.967 | 1.906 |
| ctle_thd_420mv_pct | 4.63 | 4.197 | 5.452 | 2.236 | 6.453 |
| ctle_compression_420mv_pct | 9.303 | 12.18 | 16.43 | 6.659 | 17.34 |

## Figures of vga_ac

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| gain_range_db | 17.92 | 15.94 | 15.13 | 18.44 | 16.8 |
| step_min_db | 1.131 | 1.018 | 0.901 | 1.175 | 1.017 |
| step_max_db | 1.306 | 1.122 | 1.103 | 1.267 | 1.24 |
| bw_min_ghz | 6.274 | 10.71 | 8.311 | 7.882 | 9.668 |
| gd_var_max_ps | 46.83 | 19.06 | 19.27 | 42.85 | 25.36 |
| gain_code0_db | -5.107 | -5.48 | -7.197 | -4.178 | -6.018 |
| gain_code15_db | 12.81 | 10.46 | 7.938 | 14.26 | 10.78 |
| zero_min_ghz | 3.489 | 6.785 | 6.537 | 4.028 | 5.05 |
| gain_code00_db | -5.107 | -5.48 | -7.197 | -4.178 | -6.018 |
| bw_code00_ghz | 24.61 | 32.07 | 26.26 | 31.7 | 32.66 |
| gdvar_code00_ps | 46.83 | 19.06 | 19.27 | 42.85 | 25.36 |
| zero_code00_ghz | 3.489 | 6.785 | 6.537 | 4.028 | 5.05 |
| gain_code01_db | -3.801 | -4.391 | -6.109 | -2.917 | -4.778 |
| bw_code01_ghz | 22.63 | 29.75 | 24.01 | 29.59 | 30.05 |
| gdvar_code01_ps | 34.65 | 13.9 | 13.62 | 32.05 | 18.17 |
| zero_code01_ghz | 3.867 | 7.321 | 7.081 | 4.407 | 5.59 |
| gain_code02_db | -2.52 | -3.304 | -5.035 | -1.663 | -3.565 |
| bw_code02_ghz | 20.68 | 27.44 | 21.75 | 27.52 | 27.47 |
| gdvar_code02_ps | 24.69 | 9.868 | 9.235 | 23.14 | 12.65 |
| zero_code02_ghz | 4.305 | 7.941 | 7.708 | 4.847 | 6.214 |
| gain_code03_db | -1.237 | -2.195 | -3.94 | -0.401 | -2.343 |
| bw_code03_ghz | 18.71 | 25.08 | 19.42 | 25.44 | 24.87 |
| gdvar_code03_ps | 16.44 | 6.698 | 5.767 | 15.75 | 8.361 |
| zero_code03_ghz | 4.825 | 8.677 | 8.455 | 5.368 | 6.956 |
| gain_code04_db | 0.042 | -1.073 | -2.837 | 0.866 | -1.122 |
| bw_code04_ghz | 16.68 | 22.67 | 17.05 | 23.33 | 22.23 |
| gdvar_code04_ps | 9.883 | 4.328 | 3.177 | 9.876 | 5.207 |
| zero_code04_ghz | 5.44 | 9.549 | 9.342 | 5.985 | 7.837 |
| gain_code05_db | 1.3 | 0.04 | -1.756 | 2.128 | 0.071 |
| bw_code05_ghz | 14.63 | 20.3 | 14.79 | 21.19 | 19.65 |
| gdvar_code05_ps | 5.042 | 2.688 | 1.401 | 5.52 | 3.064 |
| zero_code05_ghz | 6.161 | 10.57 | 10.37 | 6.709 | 8.862 |
| gain_code06_db | 2.553 | 1.161 | -0.675 | 3.394 | 1.26 |
| bw_code06_ghz | 12.55 | 18 | 12.76 | 18.94 | 17.14 |
| gdvar_code06_ps | 1.505 | 1.553 | 0.184 | 2.334 | 1.605 |
| zero_code06_ghz | 7.02 | 11.78 | 11.6 | 7.572 | 10.08 |
| gain_code07_db | 3.707 | 2.202 | 0.325 | 4.569 | 2.355 |
| bw_code07_ghz | 10.67 | 16 | 11.22 | 16.7 | 15 |
| gdvar_code07_ps | 0.841 | 0.833 | 0.608 | 0.22 | 0.696 |
| zero_code07_ghz | 7.963 | 13.12 | 12.95 | 8.519 | 11.43 |
| gain_code08_db | 4.855 | 3.241 | 1.315 | 5.748 | 3.44 |
| bw_code08_ghz | 9.098 | 14.32 | 10.12 | 14.34 | 13.21 |
| gdvar_code08_ps | 2.427 | 0.363 | 1.089 | 1.233 | 0.111 |
| zero_code08_ghz | 9.081 | 14.7 | 14.55 | 9.642 | 13.02 |
| gain_code09_db | 5.996 | 4.277 | 2.292 | 6.93 | 4.511 |
| bw_code09_ghz | 7.998 | 13.03 | 9.393 | 12.1 | 11.92 |
| gdvar_code09_ps | 3.453 | 0.073 | 1.376 | 2.176 | 0.287 |
| zero_code09_ghz | 10.41 | 16.58 | 16.45 | 10.98 | 14.91 |
| gain_code10_db | 7.135 | 5.314 | 3.263 | 8.122 | 5.577 |
| bw_code10_ghz | 7.285 | 12.12 | 8.92 | 10.36 | 11.02 |
| gdvar_code10_ps | 4.098 | 0.145 | 1.535 | 2.777 | 0.504 |
| zero_code10_ghz | 12.02 | 18.84 | 18.74 | 12.59 | 17.19 |
| gain_code11_db | 8.276 | 6.354 | 4.229 | 9.325 | 6.64 |
| bw_code11_ghz | 6.839 | 11.49 | 8.611 | 9.247 | 10.43 |
| gdvar_code11_ps | 4.48 | 0.246 | 1.608 | 3.143 | 0.629 |
| zero_code11_ghz | 13.98 | 21.62 | 21.55 | 14.56 | 19.99 |
| gain_code12_db | 9.414 | 7.39 | 5.181 | 10.54 | 7.693 |
| bw_code12_ghz | 6.566 | 11.1 | 8.437 | 8.592 | 10.07 |
| gdvar_code12_ps | 4.675 | 0.293 | 1.62 | 3.342 | 0.69 |
| zero_code12_ghz | 16.39 | 25.03 | 25 | 16.99 | 23.42 |
| gain_code13_db | 10.55 | 8.421 | 6.118 | 11.77 | 8.735 |
| bw_code13_ghz | 6.404 | 10.86 | 8.343 | 8.208 | 9.84 |
| gdvar_code13_ps | 4.75 | 0.307 | 1.595 | 3.432 | 0.712 |
| zero_code13_ghz | 19.41 | 29.3 | 29.32 | 20.03 | 27.72 |
| gain_code14_db | 11.68 | 9.445 | 7.036 | 13.01 | 9.763 |
| bw_code14_ghz | 6.317 | 10.75 | 8.311 | 7.995 | 9.719 |
| gdvar_code14_ps | 4.749 | 0.301 | 1.547 | 3.451 | 0.71 |
| zero_code14_ghz | 23.26 | 34.73 | 34.81 | 23.89 | 33.18 |
| bw_code15_ghz | 6.274 | 10.71 | 8.325 | 7.882 | 9.668 |
| gdvar_code15_ps | 4.701 | 0.282 | 1.486 | 3.427 | 0.695 |
| zero_code15_ghz | 28.28 | 41.83 | 41.98 | 28.95 | 40.32 |
| vga_current_ma | 3.448 | 5.415 | 4.825 | 4.366 | 4.793 |
| vga_out_cm_v | 0.4425 | 0.4377 | 0.4437 | 0.4832 | 0.4448 |
| vga_wire_scale | 1 | 1 | 1 | 1 | 1 |

## Figures of comparator

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| clk_to_q_small_ps | 206.3 | 128.5 | 185.1 | 108.1 | 184.9 |
| clk_to_q_large_ps | 125.8 | 94.19 | 132.9 | 82.98 | 124.7 |
| clk_to_q_small_edges | 14 | 14 | 14 | 5 | 14 |
| decision_errors | 0 | 0 | 0 | 6 | 0 |
| slice_code_errors | 0 | 0 | 0 | 0 | 0 |
| comparator_current_ua | 48.85 | 58.35 | 50.27 | 62.2 | 48.24 |
| clk_buf_current_ua | 32.37 | 42.64 | 34.66 | 45.66 | 32.37 |
| ladder_current_ua | 317 | 475.4 | 475.3 | 350.4 | 475.3 |
| threshold_error_km3_code0_mv | 0.46 | -3.63 | 1.8 | -3.6 | 3.8 |
| threshold_error_km2_code0_mv | 1.06 | -2.3 | 0.78 | -2.75 | 2.01 |
| threshold_error_km1_code0_mv | 0.55 | -1.2 | 0.36 | -1.31 | 1.1 |
| threshold_error_k0_code0_mv | 0.25 | 0.2 | -0.17 | 0.28 | 0.18 |
| threshold_error_kp1_code0_mv | -0.31 | 0.83 | -0.25 | 1.44 | -0.99 |
| threshold_error_kp2_code0_mv | -0.37 | 2.08 | -0.84 | 3.51 | -2.13 |
| threshold_error_kp3_code0_mv | -0.84 | 4.33 | -1.34 | 8.12 | -2.97 |
| threshold_error_km3_code15_mv | 0.44 | -4.13 | 0.94 | -5.19 | 3.03 |
| threshold_error_km2_code15_mv | 0.41 | -2.53 | 0.58 | -2.92 | 2.15 |
| threshold_error_km1_code15_mv | 0.06 | -1.16 | 0.31 | -1.38 | 0.81 |
| threshold_error_k0_code15_mv | -0.24 | -0.22 | -0.23 | -0.3 | -0.22 |
| threshold_error_kp1_code15_mv | -0.53 | 1.17 | -0.31 | 1.38 | -1.25 |
| threshold_error_kp2_code15_mv | -0.46 | 2.11 | -0.99 | 3.02 | -2.13 |
| threshold_error_kp3_code15_mv | -0.55 | 4.13 | -0.94 | 5.97 | -3.03 |
| threshold_error_max_mv | 1.06 | 4.33 | 1.8 | 8.12 | 3.8 |

## Figures of levels

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| vppd_mv | 800 | 800 | 800 | 800 | 800 |
| rlm_code0 | 1.032 | 0.9162 | 0.8819 | 1.085 | 0.954 |
| rlm_code1 | 1.023 | 0.9026 | 0.8635 | 1.094 | 0.9388 |
| rlm_code2 | 1.016 | 0.8902 | 0.8459 | 1.098 | 0.9269 |
| rlm_code3 | 1.003 | 0.8783 | 0.828 | 1.092 | 0.9176 |
| worst_code | 3 | 3 | 3 | 0 | 3 |
| level0_mv | -243.5 | -144.4 | -113.7 | -183.1 | -157 |
| level1_mv | -82.2 | -53.3 | -43.5 | -58.61 | -56.35 |
| level2_mv | 78.57 | 50.48 | 41.22 | 56.07 | 53.36 |
| level3_mv | 242.6 | 143.7 | 113.1 | 182.2 | 156.1 |
| rlm_800 | 1.003 | 0.8783 | 0.828 | 1.085 | 0.9176 |
