# Crossed corners

Written by crossed/run.py from `signoff sim crossed/crossed.toml BENCH --corner C`,
one run folder for each bench and crossing. Every figure comes from the schematic.
A figure in parentheses was printed by a run that failed and is not judged.

25 runs, 4 failed to run, 5 rows missed.

## Rows

| crossing | bench | blocks | row | limit | figure | status | run folder |
|---|---|---|---|---|---|---|---|
| ss_cold | rx_term | rx_term | vcm_settle | max 1000 us | 898.1 | met | build/crossed/ss_cold/rx_term |
| ss_cold | ctle_ac | bias, ctle | - | - | - | ran, no row | build/crossed/ss_cold/ctle_ac |
| ss_cold | vga_ac | vga | vga_gain_range | min 14 dB | (17.92) | failed to run | build/crossed/ss_cold/vga_ac (1 of its ngspice runs took the transient operating point (vga_ac.log)) |
| ss_cold | vga_ac | vga | vga_step_min | min 0.5 dB | (1.129) | failed to run | build/crossed/ss_cold/vga_ac (1 of its ngspice runs took the transient operating point (vga_ac.log)) |
| ss_cold | vga_ac | vga | vga_step_max | max 1.3 dB | (1.323) | failed to run | build/crossed/ss_cold/vga_ac (1 of its ngspice runs took the transient operating point (vga_ac.log)) |
| ss_cold | vga_ac | vga | vga_bandwidth | min 5 GHz | (6.229) | failed to run | build/crossed/ss_cold/vga_ac (1 of its ngspice runs took the transient operating point (vga_ac.log)) |
| ss_cold | vga_ac | vga | vga_group_delay | max 8 ps | (46.76) | failed to run | build/crossed/ss_cold/vga_ac (1 of its ngspice runs took the transient operating point (vga_ac.log)) |
| ss_cold | comparator | comparator, clk_buf, ref_ladder | - | - | - | ran, no row | build/crossed/ss_cold/comparator |
| ss_cold | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | (0.5479) | failed to run | build/crossed/ss_cold/levels (4 of its ngspice runs took the transient operating point (levels.log)) |
| ff_hot_low | rx_term | rx_term | vcm_settle | max 1000 us | 605.2 | met | build/crossed/ff_hot_low/rx_term |
| ff_hot_low | ctle_ac | bias, ctle | - | - | - | ran, no row | build/crossed/ff_hot_low/ctle_ac |
| ff_hot_low | vga_ac | vga | vga_gain_range | min 14 dB | 15.95 | met | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | vga_ac | vga | vga_step_min | min 0.5 dB | 1.019 | met | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | vga_ac | vga | vga_step_max | max 1.3 dB | 1.122 | met | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | vga_ac | vga | vga_bandwidth | min 5 GHz | 10.79 | met | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | vga_ac | vga | vga_group_delay | max 8 ps | 19.11 | missed by 11.11 | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | comparator | comparator, clk_buf, ref_ladder | - | - | - | ran, no row | build/crossed/ff_hot_low/comparator |
| ff_hot_low | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 0.8784 | missed by 0.0716 | build/crossed/ff_hot_low/levels |
| ss_low_rc | rx_term | rx_term | vcm_settle | max 1000 us | 605.2 | met | build/crossed/ss_low_rc/rx_term |
| ss_low_rc | ctle_ac | bias, ctle | - | - | - | ran, no row | build/crossed/ss_low_rc/ctle_ac |
| ss_low_rc | vga_ac | vga | vga_gain_range | min 14 dB | 15.1 | met | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | vga_ac | vga | vga_step_min | min 0.5 dB | 0.898 | met | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | vga_ac | vga | vga_step_max | max 1.3 dB | 1.101 | met | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | vga_ac | vga | vga_bandwidth | min 5 GHz | 8.107 | met | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | vga_ac | vga | vga_group_delay | max 8 ps | 18.9 | missed by 10.9 | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | comparator | comparator, clk_buf, ref_ladder | - | - | - | ran, no row | build/crossed/ss_low_rc/comparator |
| ss_low_rc | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 0.8266 | missed by 0.1234 | build/crossed/ss_low_rc/levels |
| ff_high_rc | rx_term | rx_term | vcm_settle | max 1000 us | 918.6 | met | build/crossed/ff_high_rc/rx_term |
| ff_high_rc | ctle_ac | bias, ctle | - | - | - | ran, no row | build/crossed/ff_high_rc/ctle_ac |
| ff_high_rc | vga_ac | vga | vga_gain_range | min 14 dB | 18.45 | met | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | vga_ac | vga | vga_step_min | min 0.5 dB | 1.176 | met | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | vga_ac | vga | vga_step_max | max 1.3 dB | 1.268 | met | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | vga_ac | vga | vga_bandwidth | min 5 GHz | 8.439 | met | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | vga_ac | vga | vga_group_delay | max 8 ps | 43.55 | missed by 35.55 | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | comparator | comparator, clk_buf, ref_ladder | - | - | - | ran, no row | build/crossed/ff_high_rc/comparator |
| ff_high_rc | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 1.058 | met | build/crossed/ff_high_rc/levels |
| ss_cold_low_rc | rx_term | rx_term | vcm_settle | max 1000 us | 605.2 | met | build/crossed/ss_cold_low_rc/rx_term |
| ss_cold_low_rc | ctle_ac | bias, ctle | - | - | - | ran, no row | build/crossed/ss_cold_low_rc/ctle_ac |
| ss_cold_low_rc | vga_ac | vga | vga_gain_range | min 14 dB | (16.77) | failed to run | build/crossed/ss_cold_low_rc/vga_ac (1 of its ngspice runs took the transient operating point (vga_ac.log)) |
| ss_cold_low_rc | vga_ac | vga | vga_step_min | min 0.5 dB | (1.022) | failed to run | build/crossed/ss_cold_low_rc/vga_ac (1 of its ngspice runs took the transient operating point (vga_ac.log)) |
| ss_cold_low_rc | vga_ac | vga | vga_step_max | max 1.3 dB | (1.242) | failed to run | build/crossed/ss_cold_low_rc/vga_ac (1 of its ngspice runs took the transient operating point (vga_ac.log)) |
| ss_cold_low_rc | vga_ac | vga | vga_bandwidth | min 5 GHz | (9.276) | failed to run | build/crossed/ss_cold_low_rc/vga_ac (1 of its ngspice runs took the transient operating point (vga_ac.log)) |
| ss_cold_low_rc | vga_ac | vga | vga_group_delay | max 8 ps | (24.95) | failed to run | build/crossed/ss_cold_low_rc/vga_ac (1 of its ngspice runs took the transient operating point (vga_ac.log)) |
| ss_cold_low_rc | comparator | comparator, clk_buf, ref_ladder | - | - | - | ran, no row | build/crossed/ss_cold_low_rc/comparator |
| ss_cold_low_rc | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | (0.6976) | failed to run | build/crossed/ss_cold_low_rc/levels (4 of its ngspice runs took the transient operating point (levels.log)) |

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
| ctle_peak_gain_db | 3.468 | 2.322 | 1.206 | 4.687 | 2.181 |
| ctle_peak_ghz | 3.996 | 7.616 | 6.946 | 4.588 | 7.616 |
| ctle_peaking_db | 6.314 | 5.618 | 4.308 | 7.635 | 4.803 |
| ctle_gain_4ghz_db | 3.468 | 1.078 | 0.413 | 4.621 | 1.129 |
| ctle_out_cm_v | 0.4918 | 0.477 | 0.5083 | 0.4989 | 0.5125 |
| ctle_current_ma | 1.444 | 2.35 | 1.959 | 1.967 | 1.906 |
| ctle_thd_420mv_pct | 4.63 | 4.197 | 5.452 | 2.236 | 6.453 |
| ctle_compression_420mv_pct | 9.303 | 12.18 | 16.43 | 6.659 | 17.34 |

## Figures of vga_ac

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| gain_range_db | 17.92 | 15.95 | 15.1 | 18.45 | 16.77 |
| step_min_db | 1.129 | 1.019 | 0.898 | 1.176 | 1.022 |
| step_max_db | 1.323 | 1.122 | 1.101 | 1.268 | 1.242 |
| bw_min_ghz | 6.229 | 10.79 | 8.107 | 8.439 | 9.276 |
| gd_var_max_ps | 46.76 | 19.11 | 18.9 | 43.55 | 24.95 |
| gain_code0_db | -5.085 | -5.491 | -7.123 | -4.392 | -5.906 |
| gain_code15_db | 12.84 | 10.46 | 7.98 | 14.06 | 10.86 |
| zero_min_ghz | 3.496 | 6.773 | 6.618 | 4.002 | 5.094 |
| gain_code00_db | -5.085 | -5.491 | -7.123 | -4.392 | -5.906 |
| bw_code00_ghz | 24.49 | 32.19 | 25.71 | 32.81 | 31.92 |
| gdvar_code00_ps | 46.76 | 19.11 | 18.9 | 43.55 | 24.95 |
| zero_code00_ghz | 3.496 | 6.773 | 6.618 | 4.002 | 5.094 |
| gain_code01_db | -3.762 | -4.402 | -6.036 | -3.13 | -4.692 |
| bw_code01_ghz | 22.5 | 29.88 | 23.46 | 30.68 | 29.34 |
| gdvar_code01_ps | 34.43 | 13.95 | 13.28 | 32.74 | 17.87 |
| zero_code01_ghz | 3.875 | 7.308 | 7.166 | 4.379 | 5.63 |
| gain_code02_db | -2.495 | -3.315 | -4.964 | -1.876 | -3.479 |
| bw_code02_ghz | 20.57 | 27.56 | 21.23 | 28.6 | 26.78 |
| gdvar_code02_ps | 24.58 | 9.92 | 8.909 | 23.82 | 12.35 |
| zero_code02_ghz | 4.313 | 7.927 | 7.795 | 4.818 | 6.256 |
| gain_code03_db | -1.201 | -2.205 | -3.871 | -0.613 | -2.237 |
| bw_code03_ghz | 18.58 | 25.21 | 18.89 | 26.52 | 24.12 |
| gdvar_code03_ps | 16.26 | 6.748 | 5.455 | 16.43 | 8.019 |
| zero_code03_ghz | 4.833 | 8.662 | 8.546 | 5.336 | 7.008 |
| gain_code04_db | 0.069 | -1.083 | -2.77 | 0.655 | -1.018 |
| bw_code04_ghz | 16.56 | 22.8 | 16.51 | 24.41 | 21.46 |
| gdvar_code04_ps | 9.751 | 4.377 | 2.878 | 10.54 | 4.878 |
| zero_code04_ghz | 5.449 | 9.533 | 9.438 | 5.95 | 7.891 |
| gain_code05_db | 1.327 | 0.031 | -1.69 | 1.917 | 0.16 |
| bw_code05_ghz | 14.51 | 20.44 | 14.27 | 22.3 | 18.9 |
| gdvar_code05_ps | 4.903 | 2.736 | 1.112 | 6.184 | 2.757 |
| zero_code05_ghz | 6.171 | 10.55 | 10.47 | 6.671 | 8.912 |
| gain_code06_db | 2.584 | 1.152 | -0.611 | 3.185 | 1.346 |
| bw_code06_ghz | 12.43 | 18.14 | 12.27 | 20.1 | 16.37 |
| gdvar_code06_ps | 1.365 | 1.599 | 0.134 | 2.992 | 1.301 |
| zero_code06_ghz | 7.029 | 11.76 | 11.71 | 7.53 | 10.14 |
| gain_code07_db | 3.736 | 2.193 | 0.387 | 4.36 | 2.442 |
| bw_code07_ghz | 10.55 | 16.14 | 10.8 | 17.94 | 14.24 |
| gdvar_code07_ps | 0.984 | 0.879 | 0.879 | 0.873 | 0.394 |
| zero_code07_ghz | 7.975 | 13.1 | 13.07 | 8.473 | 11.49 |
| gain_code08_db | 4.884 | 3.232 | 1.375 | 5.539 | 3.537 |
| bw_code08_ghz | 8.993 | 14.45 | 9.765 | 15.67 | 12.51 |
| gdvar_code08_ps | 2.569 | 0.407 | 1.354 | 0.586 | 0.231 |
| zero_code08_ghz | 9.092 | 14.68 | 14.68 | 9.59 | 13.1 |
| gain_code09_db | 6.026 | 4.268 | 2.35 | 6.723 | 4.596 |
| bw_code09_ghz | 7.914 | 13.16 | 9.089 | 13.41 | 11.31 |
| gdvar_code09_ps | 3.584 | 0.112 | 1.633 | 1.533 | 0.581 |
| zero_code09_ghz | 10.42 | 16.55 | 16.59 | 10.92 | 14.98 |
| gain_code10_db | 7.163 | 5.306 | 3.319 | 7.915 | 5.671 |
| bw_code10_ghz | 7.217 | 12.23 | 8.65 | 11.47 | 10.48 |
| gdvar_code10_ps | 4.226 | 0.103 | 1.785 | 2.139 | 0.799 |
| zero_code10_ghz | 12.03 | 18.82 | 18.89 | 12.53 | 17.28 |
| gain_code11_db | 8.305 | 6.346 | 4.283 | 9.12 | 6.733 |
| bw_code11_ghz | 6.776 | 11.6 | 8.375 | 10.14 | 9.953 |
| gdvar_code11_ps | 4.62 | 0.204 | 1.85 | 2.511 | 0.92 |
| zero_code11_ghz | 13.99 | 21.59 | 21.71 | 14.49 | 20.09 |
| gain_code12_db | 9.443 | 7.383 | 5.232 | 10.33 | 7.775 |
| bw_code12_ghz | 6.509 | 11.2 | 8.21 | 9.325 | 9.625 |
| gdvar_code12_ps | 4.814 | 0.253 | 1.854 | 2.717 | 0.973 |
| zero_code12_ghz | 16.41 | 25 | 25.19 | 16.91 | 23.53 |
| gain_code13_db | 10.58 | 8.414 | 6.166 | 11.56 | 8.816 |
| bw_code13_ghz | 6.352 | 10.95 | 8.129 | 8.85 | 9.432 |
| gdvar_code13_ps | 4.887 | 0.268 | 1.821 | 2.814 | 0.99 |
| zero_code13_ghz | 19.43 | 29.27 | 29.53 | 19.93 | 27.84 |
| gain_code14_db | 11.71 | 9.439 | 7.082 | 12.8 | 9.842 |
| bw_code14_ghz | 6.27 | 10.83 | 8.107 | 8.579 | 9.324 |
| gdvar_code14_ps | 4.87 | 0.263 | 1.765 | 2.842 | 0.982 |
| zero_code14_ghz | 23.27 | 34.69 | 35.04 | 23.78 | 33.33 |
| bw_code15_ghz | 6.229 | 10.79 | 8.124 | 8.439 | 9.276 |
| gdvar_code15_ps | 4.82 | 0.245 | 1.695 | 2.828 | 0.965 |
| zero_code15_ghz | 28.3 | 41.78 | 42.25 | 28.81 | 40.5 |
| vga_current_ma | 3.379 | 5.43 | 4.465 | 4.698 | 4.413 |
| vga_out_cm_v | 0.4476 | 0.4326 | 0.4711 | 0.4359 | 0.4741 |
| vga_wire_scale | 1 | 1 | 1 | 1 | 1 |

## Figures of comparator

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| clk_to_q_small_ps | 206.4 | 128.5 | 185.1 | 108.1 | 184.9 |
| clk_to_q_large_ps | 125.8 | 94.19 | 132.9 | 82.98 | 124.7 |
| clk_to_q_small_edges | 14 | 14 | 14 | 5 | 14 |
| decision_errors | 0 | 0 | 0 | 6 | 0 |
| slice_code_errors | 0 | 0 | 0 | 0 | 0 |
| comparator_current_ua | 48.85 | 58.35 | 50.27 | 62.2 | 48.25 |
| clk_buf_current_ua | 32.37 | 42.64 | 34.66 | 45.66 | 32.37 |
| ladder_current_ua | 317 | 475.4 | 475.3 | 350.4 | 475.3 |

## Figures of levels

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| vppd_mv | 800 | 800 | 800 | 800 | 800 |
| rlm_code0 | 0.5949 | 0.9164 | 0.8803 | 1.067 | 0.8061 |
| rlm_code1 | 0.6042 | 0.9029 | 0.8619 | 1.071 | 0.7597 |
| rlm_code2 | 0.5479 | 0.8904 | 0.8444 | 1.069 | 0.7218 |
| rlm_code3 | 0.6442 | 0.8784 | 0.8266 | 1.058 | 0.6976 |
| worst_code | 2 | 3 | 3 | 3 | 3 |
| level0_mv | -173.1 | -144.3 | -114.4 | -271.2 | -147.4 |
| level1_mv | -83.44 | -53.24 | -43.83 | -88.34 | -62.49 |
| level2_mv | 80.23 | 50.42 | 41.54 | 84.46 | 59.3 |
| level3_mv | 172.7 | 143.6 | 113.8 | 270 | 146.8 |
| rlm_800 | 0.5479 | 0.8784 | 0.8266 | 1.058 | 0.6976 |
