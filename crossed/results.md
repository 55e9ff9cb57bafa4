# Crossed corners

Written by crossed/run.py from `signoff sim crossed/crossed.toml BENCH --corner C`,
one run folder for each bench and crossing. Every figure comes from the schematic,
except the model bench's, which come from the real-number model characterised on
the schematic at that crossing (its training cases alone, MODEL_CASES=training).
A figure in parentheses was printed but is not judged, by a run that failed or
for a row that does not apply at that crossing.

35 runs, 0 failed to run, 19 rows missed.

## Rows

| crossing | bench | blocks | row | limit | figure | status | run folder |
|---|---|---|---|---|---|---|---|
| ss_cold | rx_term | rx_term | vcm_settle | max 1000 us | 898.1 | met | build/crossed/ss_cold/rx_term |
| ss_cold | ctle_ac | bias, ctle | ctle_dc_gain | min -4 max -2 dB | -2.847 | met | build/crossed/ss_cold/ctle_ac |
| ss_cold | ctle_ac | bias, ctle | ctle_peaking_4ghz | min 4.5 max 7.5 dB | 6.143 | met | build/crossed/ss_cold/ctle_ac |
| ss_cold | vga_ac | vga | vga_gain_range | min 14 dB | 17.89 | met | build/crossed/ss_cold/vga_ac |
| ss_cold | vga_ac | vga | vga_step_min | min 0.5 dB | 1.138 | met | build/crossed/ss_cold/vga_ac |
| ss_cold | vga_ac | vga | vga_step_max | max 1.3 dB | 1.282 | met | build/crossed/ss_cold/vga_ac |
| ss_cold | vga_ac | vga | vga_bandwidth | min 5 GHz | (6.063) | not at the crossings | build/crossed/ss_cold/vga_ac |
| ss_cold | vga_ac | vga | vga_group_delay | max 8 ps | (6.404) | not at the crossings | build/crossed/ss_cold/vga_ac |
| ss_cold | comparator | comparator, clk_buf, ref_ladder | adc_thresholds | max 5 mV | 3.53 | met | build/crossed/ss_cold/comparator |
| ss_cold | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 1.001 | met | build/crossed/ss_cold/levels |
| ss_cold | gain_room | chain to the ADC, codes 0 and 15 | gain_room_200 | min 1 dB | 5.378 | met | build/crossed/ss_cold/gain_room |
| ss_cold | gain_room | chain to the ADC, codes 0 and 15 | gain_room_800 | min 1 dB | 1.272 | met | build/crossed/ss_cold/gain_room |
| ss_cold | gain_room | chain to the ADC, codes 0 and 15 | gain_room_120 | min 0.5 dB |  | not at the crossings | build/crossed/ss_cold/gain_room |
| ss_cold | gain_room | chain to the ADC, codes 0 and 15 | gain_room_120_crossed | min 0.5 dB | -1.186 | missed by 1.686 | build/crossed/ss_cold/gain_room |
| ss_cold | model | AGC on the model (training cases) | agc_binary_min | min 4 steps | 4 | met | build/crossed/ss_cold/model |
| ss_cold | model | AGC on the model (training cases) | agc_binary_max | max 4 steps | 4 | met | build/crossed/ss_cold/model |
| ss_cold | model | AGC on the model (training cases) | agc_linear | max 3 steps | 0 | met | build/crossed/ss_cold/model |
| ss_cold | model | AGC on the model (training cases) | agc_hold | max 1 codes |  | not run by the training cases | build/crossed/ss_cold/model |
| ss_cold | model | AGC on the model (training cases) | agc_hold_words | min 100000 words |  | not run by the training cases | build/crossed/ss_cold/model |
| ss_cold | model | AGC on the model (training cases) | agc_in_range | max 0 runs | 0 | met | build/crossed/ss_cold/model |
| ss_cold | model | AGC on the model (training cases) | agc_fail | min 1 flag | 0 | missed by 1 | build/crossed/ss_cold/model |
| ff_hot_low | rx_term | rx_term | vcm_settle | max 1000 us | 605.2 | met | build/crossed/ff_hot_low/rx_term |
| ff_hot_low | ctle_ac | bias, ctle | ctle_dc_gain | min -4 max -2 dB | -3.296 | met | build/crossed/ff_hot_low/ctle_ac |
| ff_hot_low | ctle_ac | bias, ctle | ctle_peaking_4ghz | min 4.5 max 7.5 dB | 4.243 | missed by 0.257 | build/crossed/ff_hot_low/ctle_ac |
| ff_hot_low | vga_ac | vga | vga_gain_range | min 14 dB | 15.71 | met | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | vga_ac | vga | vga_step_min | min 0.5 dB | 1.03 | met | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | vga_ac | vga | vga_step_max | max 1.3 dB | 1.086 | met | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | vga_ac | vga | vga_bandwidth | min 5 GHz | (9.97) | not at the crossings | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | vga_ac | vga | vga_group_delay | max 8 ps | (5.315) | not at the crossings | build/crossed/ff_hot_low/vga_ac |
| ff_hot_low | comparator | comparator, clk_buf, ref_ladder | adc_thresholds | max 5 mV | 1.76 | met | build/crossed/ff_hot_low/comparator |
| ff_hot_low | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 0.879 | missed by 0.071 | build/crossed/ff_hot_low/levels |
| ff_hot_low | gain_room | chain to the ADC, codes 0 and 15 | gain_room_200 | min 1 dB | -1.405 | missed by 2.405 | build/crossed/ff_hot_low/gain_room |
| ff_hot_low | gain_room | chain to the ADC, codes 0 and 15 | gain_room_800 | min 1 dB | 5.504 | met | build/crossed/ff_hot_low/gain_room |
| ff_hot_low | gain_room | chain to the ADC, codes 0 and 15 | gain_room_120 | min 0.5 dB |  | not at the crossings | build/crossed/ff_hot_low/gain_room |
| ff_hot_low | gain_room | chain to the ADC, codes 0 and 15 | gain_room_120_crossed | min 0.5 dB | 5.835 | met | build/crossed/ff_hot_low/gain_room |
| ff_hot_low | model | AGC on the model (training cases) | agc_binary_min | min 4 steps | 4 | met | build/crossed/ff_hot_low/model |
| ff_hot_low | model | AGC on the model (training cases) | agc_binary_max | max 4 steps | 4 | met | build/crossed/ff_hot_low/model |
| ff_hot_low | model | AGC on the model (training cases) | agc_linear | max 3 steps | 0 | met | build/crossed/ff_hot_low/model |
| ff_hot_low | model | AGC on the model (training cases) | agc_hold | max 1 codes |  | not run by the training cases | build/crossed/ff_hot_low/model |
| ff_hot_low | model | AGC on the model (training cases) | agc_hold_words | min 100000 words |  | not run by the training cases | build/crossed/ff_hot_low/model |
| ff_hot_low | model | AGC on the model (training cases) | agc_in_range | max 0 runs | 3 | missed by 3 | build/crossed/ff_hot_low/model |
| ff_hot_low | model | AGC on the model (training cases) | agc_fail | min 1 flag | 1 | met | build/crossed/ff_hot_low/model |
| ss_low_rc | rx_term | rx_term | vcm_settle | max 1000 us | 605.2 | met | build/crossed/ss_low_rc/rx_term |
| ss_low_rc | ctle_ac | bias, ctle | ctle_dc_gain | min -4 max -2 dB | -3.103 | met | build/crossed/ss_low_rc/ctle_ac |
| ss_low_rc | ctle_ac | bias, ctle | ctle_peaking_4ghz | min 4.5 max 7.5 dB | 3.405 | missed by 1.095 | build/crossed/ss_low_rc/ctle_ac |
| ss_low_rc | vga_ac | vga | vga_gain_range | min 14 dB | 14.56 | met | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | vga_ac | vga | vga_step_min | min 0.5 dB | 0.926 | met | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | vga_ac | vga | vga_step_max | max 1.3 dB | 1.051 | met | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | vga_ac | vga | vga_bandwidth | min 5 GHz | (7.895) | not at the crossings | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | vga_ac | vga | vga_group_delay | max 8 ps | (3.854) | not at the crossings | build/crossed/ss_low_rc/vga_ac |
| ss_low_rc | comparator | comparator, clk_buf, ref_ladder | adc_thresholds | max 5 mV | 3.64 | met | build/crossed/ss_low_rc/comparator |
| ss_low_rc | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 0.8303 | missed by 0.1197 | build/crossed/ss_low_rc/levels |
| ss_low_rc | gain_room | chain to the ADC, codes 0 and 15 | gain_room_200 | min 1 dB | -4.735 | missed by 5.735 | build/crossed/ss_low_rc/gain_room |
| ss_low_rc | gain_room | chain to the ADC, codes 0 and 15 | gain_room_800 | min 1 dB | 7.81 | met | build/crossed/ss_low_rc/gain_room |
| ss_low_rc | gain_room | chain to the ADC, codes 0 and 15 | gain_room_120 | min 0.5 dB |  | not at the crossings | build/crossed/ss_low_rc/gain_room |
| ss_low_rc | gain_room | chain to the ADC, codes 0 and 15 | gain_room_120_crossed | min 0.5 dB | 9.026 | met | build/crossed/ss_low_rc/gain_room |
| ss_low_rc | model | AGC on the model (training cases) | agc_binary_min | min 4 steps | 4 | met | build/crossed/ss_low_rc/model |
| ss_low_rc | model | AGC on the model (training cases) | agc_binary_max | max 4 steps | 4 | met | build/crossed/ss_low_rc/model |
| ss_low_rc | model | AGC on the model (training cases) | agc_linear | max 3 steps | 0 | met | build/crossed/ss_low_rc/model |
| ss_low_rc | model | AGC on the model (training cases) | agc_hold | max 1 codes |  | not run by the training cases | build/crossed/ss_low_rc/model |
| ss_low_rc | model | AGC on the model (training cases) | agc_hold_words | min 100000 words |  | not run by the training cases | build/crossed/ss_low_rc/model |
| ss_low_rc | model | AGC on the model (training cases) | agc_in_range | max 0 runs | 3 | missed by 3 | build/crossed/ss_low_rc/model |
| ss_low_rc | model | AGC on the model (training cases) | agc_fail | min 1 flag | 1 | met | build/crossed/ss_low_rc/model |
| ff_high_rc | rx_term | rx_term | vcm_settle | max 1000 us | 918.6 | met | build/crossed/ff_high_rc/rx_term |
| ff_high_rc | ctle_ac | bias, ctle | ctle_dc_gain | min -4 max -2 dB | -2.951 | met | build/crossed/ff_high_rc/ctle_ac |
| ff_high_rc | ctle_ac | bias, ctle | ctle_peaking_4ghz | min 4.5 max 7.5 dB | 7.395 | met | build/crossed/ff_high_rc/ctle_ac |
| ff_high_rc | vga_ac | vga | vga_gain_range | min 14 dB | 18.83 | met | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | vga_ac | vga | vga_step_min | min 0.5 dB | 1.213 | met | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | vga_ac | vga | vga_step_max | max 1.3 dB | 1.295 | met | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | vga_ac | vga | vga_bandwidth | min 5 GHz | (7.475) | not at the crossings | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | vga_ac | vga | vga_group_delay | max 8 ps | (5.764) | not at the crossings | build/crossed/ff_high_rc/vga_ac |
| ff_high_rc | comparator | comparator, clk_buf, ref_ladder | adc_thresholds | max 5 mV | 9.17 | missed by 4.17 | build/crossed/ff_high_rc/comparator |
| ff_high_rc | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 1.085 | met | build/crossed/ff_high_rc/levels |
| ff_high_rc | gain_room | chain to the ADC, codes 0 and 15 | gain_room_200 | min 1 dB | 7.434 | met | build/crossed/ff_high_rc/gain_room |
| ff_high_rc | gain_room | chain to the ADC, codes 0 and 15 | gain_room_800 | min 1 dB | -0.124 | missed by 1.124 | build/crossed/ff_high_rc/gain_room |
| ff_high_rc | gain_room | chain to the ADC, codes 0 and 15 | gain_room_120 | min 0.5 dB |  | not at the crossings | build/crossed/ff_high_rc/gain_room |
| ff_high_rc | gain_room | chain to the ADC, codes 0 and 15 | gain_room_120_crossed | min 0.5 dB | -2.746 | missed by 3.246 | build/crossed/ff_high_rc/gain_room |
| ff_high_rc | model | AGC on the model (training cases) | agc_binary_min | min 4 steps | 4 | met | build/crossed/ff_high_rc/model |
| ff_high_rc | model | AGC on the model (training cases) | agc_binary_max | max 4 steps | 4 | met | build/crossed/ff_high_rc/model |
| ff_high_rc | model | AGC on the model (training cases) | agc_linear | max 3 steps | 0 | met | build/crossed/ff_high_rc/model |
| ff_high_rc | model | AGC on the model (training cases) | agc_hold | max 1 codes |  | not run by the training cases | build/crossed/ff_high_rc/model |
| ff_high_rc | model | AGC on the model (training cases) | agc_hold_words | min 100000 words |  | not run by the training cases | build/crossed/ff_high_rc/model |
| ff_high_rc | model | AGC on the model (training cases) | agc_in_range | max 0 runs | 0 | met | build/crossed/ff_high_rc/model |
| ff_high_rc | model | AGC on the model (training cases) | agc_fail | min 1 flag | 0 | missed by 1 | build/crossed/ff_high_rc/model |
| ss_cold_low_rc | rx_term | rx_term | vcm_settle | max 1000 us | 605.2 | met | build/crossed/ss_cold_low_rc/rx_term |
| ss_cold_low_rc | ctle_ac | bias, ctle | ctle_dc_gain | min -4 max -2 dB | -2.623 | met | build/crossed/ss_cold_low_rc/ctle_ac |
| ss_cold_low_rc | ctle_ac | bias, ctle | ctle_peaking_4ghz | min 4.5 max 7.5 dB | 3.651 | missed by 0.849 | build/crossed/ss_cold_low_rc/ctle_ac |
| ss_cold_low_rc | vga_ac | vga | vga_gain_range | min 14 dB | 16.36 | met | build/crossed/ss_cold_low_rc/vga_ac |
| ss_cold_low_rc | vga_ac | vga | vga_step_min | min 0.5 dB | 1.034 | met | build/crossed/ss_cold_low_rc/vga_ac |
| ss_cold_low_rc | vga_ac | vga | vga_step_max | max 1.3 dB | 1.186 | met | build/crossed/ss_cold_low_rc/vga_ac |
| ss_cold_low_rc | vga_ac | vga | vga_bandwidth | min 5 GHz | (9.322) | not at the crossings | build/crossed/ss_cold_low_rc/vga_ac |
| ss_cold_low_rc | vga_ac | vga | vga_group_delay | max 8 ps | (7.859) | not at the crossings | build/crossed/ss_cold_low_rc/vga_ac |
| ss_cold_low_rc | comparator | comparator, clk_buf, ref_ladder | adc_thresholds | max 5 mV | 5.42 | missed by 0.42 | build/crossed/ss_cold_low_rc/comparator |
| ss_cold_low_rc | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 0.9157 | missed by 0.0343 | build/crossed/ss_cold_low_rc/levels |
| ss_cold_low_rc | gain_room | chain to the ADC, codes 0 and 15 | gain_room_200 | min 1 dB | -0.69 | missed by 1.69 | build/crossed/ss_cold_low_rc/gain_room |
| ss_cold_low_rc | gain_room | chain to the ADC, codes 0 and 15 | gain_room_800 | min 1 dB | 5.446 | met | build/crossed/ss_cold_low_rc/gain_room |
| ss_cold_low_rc | gain_room | chain to the ADC, codes 0 and 15 | gain_room_120 | min 0.5 dB |  | not at the crossings | build/crossed/ss_cold_low_rc/gain_room |
| ss_cold_low_rc | gain_room | chain to the ADC, codes 0 and 15 | gain_room_120_crossed | min 0.5 dB | 5.219 | met | build/crossed/ss_cold_low_rc/gain_room |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_binary_min | min 4 steps | 4 | met | build/crossed/ss_cold_low_rc/model |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_binary_max | max 4 steps | 4 | met | build/crossed/ss_cold_low_rc/model |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_linear | max 3 steps | 0 | met | build/crossed/ss_cold_low_rc/model |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_hold | max 1 codes |  | not run by the training cases | build/crossed/ss_cold_low_rc/model |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_hold_words | min 100000 words |  | not run by the training cases | build/crossed/ss_cold_low_rc/model |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_in_range | max 0 runs | 3 | missed by 3 | build/crossed/ss_cold_low_rc/model |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_fail | min 1 flag | 1 | met | build/crossed/ss_cold_low_rc/model |

## Figures of rx_term

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| vcm_v | 0.4275 | 0.4275 | 0.4275 | 0.4725 | 0.4275 |
| term_ohm | 120 | 80 | 80 | 120 | 80 |
| vcm_settle_us | 898.1 | 605.2 | 605.2 | 918.6 | 605.2 |

## Figures of ctle_ac

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| ctle_dc_gain_db | -2.847 | -3.296 | -3.103 | -2.951 | -2.623 |
| ctle_peak_gain_db | 3.3 | 2.088 | 1.005 | 4.492 | 1.972 |
| ctle_peak_ghz | 3.816 | 7.616 | 6.633 | 4.588 | 7.273 |
| ctle_peaking_db | 6.147 | 5.384 | 4.109 | 7.442 | 4.595 |
| ctle_gain_4ghz_db | 3.296 | 0.947 | 0.301 | 4.444 | 1.028 |
| ctle_gain_4ghz_rel_db | 6.143 | 4.243 | 3.405 | 7.395 | 3.651 |
| ctle_out_cm_v | 0.4918 | 0.477 | 0.5083 | 0.4989 | 0.5125 |
| ctle_current_ma | 1.444 | 2.35 | 1.959 | 1.967 | 1.906 |
| ctle_thd_420mv_pct | 4.63 | 4.197 | 5.452 | 2.236 | 6.453 |
| ctle_compression_420mv_pct | 9.303 | 12.18 | 16.43 | 6.659 | 17.34 |

## Figures of vga_ac

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| gain_range_db | 17.89 | 15.71 | 14.56 | 18.83 | 16.36 |
| step_min_db | 1.138 | 1.03 | 0.926 | 1.213 | 1.034 |
| step_max_db | 1.282 | 1.086 | 1.051 | 1.295 | 1.186 |
| bw_min_ghz | 6.063 | 9.97 | 7.895 | 7.475 | 9.322 |
| gd_var_max_ps | 6.404 | 5.315 | 3.854 | 5.764 | 7.859 |
| zero_min_ghz | 3.793 | 7.014 | 6.753 | 4.119 | 5.756 |
| gain_code0_db | -5.099 | -5.459 | -7.166 | -4.175 | -5.994 |
| gain_code15_db | 12.79 | 10.25 | 7.391 | 14.66 | 10.37 |
| reset_gain_range_db | 17.89 | 15.71 | 14.56 | 18.83 | 16.36 |
| reset_step_min_db | 1.138 | 1.03 | 0.926 | 1.213 | 1.034 |
| reset_step_max_db | 1.282 | 1.086 | 1.051 | 1.295 | 1.186 |
| reset_bw_min_ghz | 6.063 | 10.19 | 8.048 | 7.475 | 9.339 |
| reset_gd_var_max_ps | 5.184 | 3.664 | 2.452 | 3.664 | 6.281 |
| reset_zero_min_ghz | 3.793 | 7.014 | 6.753 | 4.119 | 5.756 |
| reset_zero_fit_rms | 0.0019 | 0.00276 | 0.0036 | 0.00166 | 0.00172 |
| reset_gain_code00_db | -5.099 | -5.459 | -7.166 | -4.175 | -5.994 |
| reset_bw_code00_ghz | 8.04 | 14.18 | 11.03 | 9.791 | 15.05 |
| reset_gdvar_code00_ps | 3.409 | 3.664 | 2.452 | 2.677 | 6.281 |
| reset_zero_code00_ghz | 3.793 | 7.014 | 6.753 | 4.119 | 5.756 |
| reset_gain_code01_db | -3.817 | -4.423 | -6.189 | -2.879 | -4.846 |
| reset_bw_code01_ghz | 7.83 | 13.93 | 10.74 | 9.659 | 14.56 |
| reset_gdvar_code01_ps | 1.363 | 2.767 | 1.391 | 1.164 | 4.121 |
| reset_zero_code01_ghz | 4.501 | 8.129 | 7.786 | 4.888 | 6.742 |
| reset_gain_code02_db | -2.56 | -3.388 | -5.225 | -1.591 | -3.721 |
| reset_bw_code02_ghz | 7.98 | 13.98 | 10.69 | 10.06 | 14.38 |
| reset_gdvar_code02_ps | 0.546 | 2.328 | 0.801 | 0.63 | 2.721 |
| reset_zero_code02_ghz | 5.333 | 9.434 | 8.976 | 5.802 | 7.884 |
| reset_gain_code03_db | -1.299 | -2.311 | -4.174 | -0.34 | -2.534 |
| reset_bw_code03_ghz | 8.213 | 13.96 | 10.5 | 10.72 | 14.1 |
| reset_gdvar_code03_ps | 0.782 | 1.976 | 0.505 | 0.166 | 1.585 |
| reset_zero_code03_ghz | 6.367 | 11.1 | 10.56 | 6.902 | 9.369 |
| reset_gain_code04_db | -0.041 | -1.225 | -3.131 | 0.926 | -1.361 |
| reset_bw_code04_ghz | 8.576 | 13.94 | 10.34 | 11.7 | 13.84 |
| reset_gdvar_code04_ps | 1.511 | 1.768 | 0.703 | 0.578 | 0.814 |
| reset_zero_code04_ghz | 7.617 | 13.12 | 12.45 | 8.244 | 11.15 |
| reset_gain_code05_db | 1.195 | -0.147 | -2.11 | 2.191 | -0.215 |
| reset_bw_code05_ghz | 8.62 | 13.56 | 10 | 12.27 | 13.26 |
| reset_gdvar_code05_ps | 2.511 | 1.566 | 1.078 | 1.427 | 0.256 |
| reset_zero_code05_ghz | 9.111 | 15.53 | 14.69 | 9.866 | 13.25 |
| reset_gain_code06_db | 2.427 | 0.934 | -1.103 | 3.472 | 0.915 |
| reset_bw_code06_ghz | 8.211 | 12.88 | 9.548 | 11.86 | 12.39 |
| reset_gdvar_code06_ps | 3.45 | 1.352 | 1.353 | 2.215 | 0.173 |
| reset_zero_code06_ghz | 10.92 | 18.45 | 17.36 | 11.86 | 15.77 |
| reset_gain_code07_db | 3.601 | 1.972 | -0.147 | 4.71 | 1.983 |
| reset_bw_code07_ghz | 7.414 | 11.98 | 9.014 | 10.16 | 11.37 |
| reset_gdvar_code07_ps | 4.166 | 1.275 | 1.55 | 2.802 | 0.43 |
| reset_zero_code07_ghz | 13.04 | 21.89 | 20.46 | 14.22 | 18.68 |
| reset_gain_code08_db | 4.765 | 3.003 | 0.785 | 5.96 | 3.029 |
| reset_bw_code08_ghz | 6.919 | 11.36 | 8.661 | 9.116 | 10.68 |
| reset_gdvar_code08_ps | 4.61 | 1.254 | 1.665 | 3.165 | 0.589 |
| reset_zero_code08_ghz | 15.6 | 26.06 | 24.15 | 17.12 | 22.15 |
| reset_gain_code09_db | 5.921 | 4.045 | 1.756 | 7.173 | 4.101 |
| reset_bw_code09_ghz | 6.598 | 10.92 | 8.41 | 8.489 | 10.19 |
| reset_gdvar_code09_ps | 4.888 | 1.244 | 1.734 | 3.387 | 0.694 |
| reset_zero_code09_ghz | 18.88 | 31.61 | 29.18 | 20.78 | 26.75 |
| reset_gain_code10_db | 7.073 | 5.08 | 2.699 | 8.41 | 5.15 |
| reset_bw_code10_ghz | 6.393 | 10.64 | 8.245 | 8.098 | 9.877 |
| reset_gdvar_code10_ps | 5.046 | 1.239 | 1.761 | 3.518 | 0.754 |
| reset_zero_code10_ghz | 22.99 | 38.7 | 35.48 | 25.45 | 32.45 |
| reset_gain_code11_db | 8.225 | 6.125 | 3.662 | 9.64 | 6.213 |
| reset_bw_code11_ghz | 6.257 | 10.44 | 8.138 | 7.847 | 9.655 |
| reset_gdvar_code11_ps | 5.134 | 1.236 | 1.764 | 3.594 | 0.789 |
| reset_zero_code11_ghz | 28.5 | 48.76 | 44.5 | 31.73 | 40.37 |
| reset_gain_code12_db | 9.372 | 7.156 | 4.588 | 10.9 | 7.247 |
| reset_bw_code12_ghz | 6.17 | 10.31 | 8.081 | 7.686 | 9.52 |
| reset_gdvar_code12_ps | 5.173 | 1.235 | 1.748 | 3.634 | 0.806 |
| reset_zero_code12_ghz | 35.8 | 62.83 | 56.87 | 40.29 | 50.96 |
| reset_gain_code13_db | 10.52 | 8.188 | 5.516 | 12.15 | 8.282 |
| reset_bw_code13_ghz | 6.115 | 10.24 | 8.053 | 7.584 | 9.431 |
| reset_gdvar_code13_ps | 5.184 | 1.235 | 1.721 | 3.654 | 0.812 |
| reset_zero_code13_ghz | 46.59 | 86 | 77.3 | 53.36 | 67.8 |
| reset_gain_code14_db | 11.65 | 9.222 | 6.458 | 13.4 | 9.328 |
| reset_bw_code14_ghz | 6.081 | 10.2 | 8.048 | 7.518 | 9.371 |
| reset_gdvar_code14_ps | 5.177 | 1.235 | 1.684 | 3.663 | 0.813 |
| reset_zero_code14_ghz | 66.55 | 139.3 | 124.5 | 80 | 105.8 |
| reset_gain_code15_db | 12.79 | 10.25 | 7.391 | 14.66 | 10.37 |
| reset_bw_code15_ghz | 6.063 | 10.19 | 8.063 | 7.475 | 9.339 |
| reset_gdvar_code15_ps | 5.159 | 1.236 | 1.641 | 3.664 | 0.809 |
| reset_zero_code15_ghz | 133.9 | 605.1 | 450.8 | 286.9 | 563.5 |
| reset_vga_current_ma | 4.127 | 6.434 | 5.81 | 5.133 | 5.792 |
| reset_vga_out_cm_v | 0.4435 | 0.44 | 0.4464 | 0.4844 | 0.4463 |
| reset_vga_source_v | 0.2217 | 0.2389 | 0.2373 | 0.2518 | 0.224 |
| eval_gain_range_db | 17.89 | 15.71 | 14.56 | 18.83 | 16.36 |
| eval_step_min_db | 1.138 | 1.03 | 0.926 | 1.213 | 1.034 |
| eval_step_max_db | 1.282 | 1.086 | 1.051 | 1.295 | 1.186 |
| eval_bw_min_ghz | 6.319 | 9.97 | 7.895 | 8.223 | 9.322 |
| eval_gd_var_max_ps | 6.404 | 5.315 | 3.854 | 5.764 | 7.859 |
| eval_zero_min_ghz | 3.793 | 7.021 | 6.76 | 4.119 | 5.758 |
| eval_zero_fit_rms | 0.00197 | 0.00314 | 0.00369 | 0.0018 | 0.0019 |
| eval_gain_code00_db | -5.099 | -5.459 | -7.166 | -4.175 | -5.994 |
| eval_bw_code00_ghz | 7.99 | 12.81 | 10.29 | 10.03 | 13.64 |
| eval_gdvar_code00_ps | 6.404 | 5.315 | 3.854 | 5.764 | 7.859 |
| eval_zero_code00_ghz | 3.793 | 7.021 | 6.76 | 4.119 | 5.758 |
| eval_gain_code01_db | -3.817 | -4.423 | -6.189 | -2.879 | -4.846 |
| eval_bw_code01_ghz | 7.821 | 12.62 | 10.05 | 9.937 | 13.24 |
| eval_gdvar_code01_ps | 4.235 | 4.412 | 2.789 | 4.198 | 5.696 |
| eval_zero_code01_ghz | 4.502 | 8.14 | 7.795 | 4.888 | 6.745 |
| eval_gain_code02_db | -2.56 | -3.388 | -5.225 | -1.591 | -3.721 |
| eval_bw_code02_ghz | 7.94 | 12.61 | 9.984 | 10.2 | 13.06 |
| eval_gdvar_code02_ps | 3.46 | 3.968 | 2.193 | 3.742 | 4.294 |
| eval_zero_code02_ghz | 5.335 | 9.449 | 8.988 | 5.803 | 7.889 |
| eval_gain_code03_db | -1.298 | -2.311 | -4.174 | -0.34 | -2.534 |
| eval_bw_code03_ghz | 8.115 | 12.54 | 9.813 | 10.63 | 12.8 |
| eval_gdvar_code03_ps | 2.687 | 3.611 | 1.647 | 3.28 | 3.155 |
| eval_zero_code03_ghz | 6.37 | 11.12 | 10.58 | 6.905 | 9.377 |
| eval_gain_code04_db | -0.041 | -1.225 | -3.131 | 0.927 | -1.36 |
| eval_bw_code04_ghz | 8.38 | 12.46 | 9.671 | 11.2 | 12.56 |
| eval_gdvar_code04_ps | 1.94 | 3.396 | 1.31 | 2.684 | 2.38 |
| eval_zero_code04_ghz | 7.621 | 13.15 | 12.47 | 8.248 | 11.16 |
| eval_gain_code05_db | 1.195 | -0.147 | -2.11 | 2.191 | -0.215 |
| eval_bw_code05_ghz | 8.398 | 12.17 | 9.411 | 11.45 | 12.12 |
| eval_gdvar_code05_ps | 0.932 | 3.187 | 1.098 | 1.829 | 1.817 |
| eval_zero_code05_ghz | 9.117 | 15.57 | 14.72 | 9.872 | 13.27 |
| eval_gain_code06_db | 2.427 | 0.934 | -1.103 | 3.472 | 0.915 |
| eval_bw_code06_ghz | 8.097 | 11.74 | 9.07 | 11.19 | 11.53 |
| eval_gdvar_code06_ps | 0.168 | 2.958 | 1.05 | 1.037 | 1.422 |
| eval_zero_code06_ghz | 10.93 | 18.5 | 17.4 | 11.87 | 15.79 |
| eval_gain_code07_db | 3.602 | 1.972 | -0.147 | 4.71 | 1.984 |
| eval_bw_code07_ghz | 7.503 | 11.19 | 8.667 | 10.29 | 10.84 |
| eval_gdvar_code07_ps | 0.748 | 2.769 | 0.98 | 0.445 | 1.157 |
| eval_zero_code07_ghz | 13.05 | 21.96 | 20.51 | 14.23 | 18.71 |
| eval_gain_code08_db | 4.766 | 3.003 | 0.785 | 5.961 | 3.03 |
| eval_bw_code08_ghz | 7.1 | 10.79 | 8.398 | 9.622 | 10.36 |
| eval_gdvar_code08_ps | 1.198 | 2.648 | 0.959 | 0.075 | 0.991 |
| eval_zero_code08_ghz | 15.62 | 26.15 | 24.2 | 17.14 | 22.18 |
| eval_gain_code09_db | 5.921 | 4.045 | 1.756 | 7.173 | 4.101 |
| eval_bw_code09_ghz | 6.815 | 10.5 | 8.19 | 9.148 | 10.01 |
| eval_gdvar_code09_ps | 1.484 | 2.566 | 0.95 | 0.183 | 0.879 |
| eval_zero_code09_ghz | 18.9 | 31.74 | 29.25 | 20.81 | 26.8 |
| eval_gain_code10_db | 7.073 | 5.08 | 2.7 | 8.41 | 5.15 |
| eval_bw_code10_ghz | 6.632 | 10.29 | 8.06 | 8.823 | 9.755 |
| eval_gdvar_code10_ps | 1.652 | 2.514 | 0.946 | 0.321 | 0.812 |
| eval_zero_code10_ghz | 23.02 | 38.87 | 35.58 | 25.49 | 32.51 |
| eval_gain_code11_db | 8.225 | 6.125 | 3.662 | 9.64 | 6.214 |
| eval_bw_code11_ghz | 6.502 | 10.15 | 7.975 | 8.594 | 9.584 |
| eval_gdvar_code11_ps | 1.751 | 2.479 | 0.944 | 0.406 | 0.769 |
| eval_zero_code11_ghz | 28.55 | 49.01 | 44.64 | 31.8 | 40.45 |
| eval_gain_code12_db | 9.372 | 7.156 | 4.588 | 10.9 | 7.247 |
| eval_bw_code12_ghz | 6.422 | 10.07 | 7.926 | 8.448 | 9.477 |
| eval_gdvar_code12_ps | 1.803 | 2.457 | 0.944 | 0.457 | 0.743 |
| eval_zero_code12_ghz | 35.88 | 63.21 | 57.08 | 40.42 | 51.09 |
| eval_gain_code13_db | 10.52 | 8.188 | 5.516 | 12.15 | 8.282 |
| eval_bw_code13_ghz | 6.37 | 10.01 | 7.9 | 8.342 | 9.4 |
| eval_gdvar_code13_ps | 1.828 | 2.44 | 0.944 | 0.489 | 0.726 |
| eval_zero_code13_ghz | 46.76 | 86.63 | 77.63 | 53.65 | 67.99 |
| eval_gain_code14_db | 11.65 | 9.222 | 6.458 | 13.4 | 9.328 |
| eval_bw_code14_ghz | 6.337 | 9.981 | 7.895 | 8.27 | 9.35 |
| eval_gdvar_code14_ps | 1.838 | 2.426 | 0.945 | 0.511 | 0.715 |
| eval_zero_code14_ghz | 67.06 | 140.5 | 125 | 81.17 | 106.1 |
| eval_gain_code15_db | 12.79 | 10.25 | 7.391 | 14.66 | 10.37 |
| eval_bw_code15_ghz | 6.319 | 9.97 | 7.907 | 8.223 | 9.322 |
| eval_gdvar_code15_ps | 1.838 | 2.413 | 0.946 | 0.527 | 0.707 |
| eval_zero_code15_ghz | 138.4 | 596.1 | 445.6 | 348.9 | 562.2 |
| eval_vga_current_ma | 4.127 | 6.434 | 5.81 | 5.133 | 5.792 |
| eval_vga_out_cm_v | 0.4435 | 0.44 | 0.4464 | 0.4844 | 0.4463 |
| eval_vga_source_v | 0.2217 | 0.2389 | 0.2373 | 0.2518 | 0.224 |
| vga_current_ma | 4.127 | 6.434 | 5.81 | 5.133 | 5.792 |
| vga_out_cm_v | 0.4435 | 0.44 | 0.4464 | 0.4844 | 0.4463 |
| vga_source_v | 0.2217 | 0.2389 | 0.2373 | 0.2518 | 0.224 |
| vga_wire_scale | 1 | 1 | 1 | 1 | 1 |
| vga_adc_load | 1 | 1 | 1 | 1 | 1 |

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
| threshold_error_km3_code0_mv | 0.96 | -1.5 | 3.62 | -9.17 | 5.42 |
| threshold_error_km2_code0_mv | 1.11 | -0.97 | 2.12 | -2.28 | 3.31 |
| threshold_error_km1_code0_mv | 0.02 | -0.45 | 0.87 | -1.09 | 1.39 |
| threshold_error_k0_code0_mv | -0.63 | -0.21 | -0.18 | -0.71 | -0.19 |
| threshold_error_kp1_code0_mv | -1.9 | 0.08 | -1.19 | -0.21 | -1.69 |
| threshold_error_kp2_code0_mv | -3.08 | 0.76 | -2.25 | 0.5 | -3.43 |
| threshold_error_kp3_code0_mv | -3.53 | 1.65 | -3.64 | 2.23 | -5.11 |
| threshold_error_km3_code15_mv | 2.3 | -1.76 | 3.29 | -3.46 | 5.13 |
| threshold_error_km2_code15_mv | 1.88 | -0.81 | 1.9 | -1.47 | 3.37 |
| threshold_error_km1_code15_mv | 0.75 | -0.47 | 0.7 | -0.5 | 1.64 |
| threshold_error_k0_code15_mv | -0.24 | -0.04 | 0.02 | -0.33 | -0.22 |
| threshold_error_kp1_code15_mv | -1.22 | 0.04 | -1.1 | 0.5 | -1.63 |
| threshold_error_kp2_code15_mv | -1.89 | 0.67 | -2.26 | 1.52 | -3.36 |
| threshold_error_kp3_code15_mv | -2.78 | 1.7 | -3.14 | 2.54 | -5.13 |
| threshold_error_max_mv | 3.53 | 1.76 | 3.64 | 9.17 | 5.42 |

## Figures of levels

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| vppd_mv | 800 | 800 | 800 | 800 | 800 |
| rlm_code0 | 1.033 | 0.9166 | 0.8823 | 1.085 | 0.9544 |
| rlm_code1 | 1.022 | 0.903 | 0.8647 | 1.093 | 0.9384 |
| rlm_code2 | 1.012 | 0.8905 | 0.8477 | 1.096 | 0.9251 |
| rlm_code3 | 1.001 | 0.879 | 0.8303 | 1.09 | 0.9157 |
| worst_code | 3 | 3 | 3 | 0 | 3 |
| level0_mv | -240.9 | -142.5 | -110.7 | -182.7 | -153 |
| level1_mv | -81.48 | -52.57 | -42.31 | -58.54 | -55 |
| level2_mv | 77.84 | 49.71 | 40.05 | 55.94 | 52.07 |
| level3_mv | 240 | 141.7 | 110.1 | 181.8 | 152.2 |
| rlm_800 | 1.001 | 0.879 | 0.8303 | 1.085 | 0.9157 |

## Figures of gain_room

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| vdd_v | 0.665 | 0.665 | 0.665 | 0.735 | 0.665 |
| temp_c | 0 | 105 | 105 | 0 | 0 |
| rscale | 1.2 | 0.8 | 0.8 | 1.2 | 0.8 |
| cscale | 1.2 | 0.8 | 0.8 | 1.2 | 0.8 |
| room_200_db | 5.378 | -1.405 | -4.735 | 7.434 | -0.69 |
| room_200_outer_mv | 317.6 | 145.4 | 99.14 | 444.8 | 157.9 |
| room_200_eye_mv | 125.8 | 80.36 | 49.54 | 75.68 | 82.24 |
| room_120_db | -1.186 | 5.835 | 9.026 | -2.746 | 5.219 |
| room_120_outer_mv | 196 | 87.34 | 60.49 | 259.3 | 93.77 |
| room_120_eye_mv | 85.98 | 48.35 | 30.01 | 85.99 | 49.16 |
| room_800_db | 1.272 | 5.504 | 7.81 | -0.124 | 5.446 |
| room_800_outer_mv | 147.7 | 90.74 | 69.58 | 191.7 | 91.35 |
| room_800_eye_mv | 54.97 | 46.38 | 29.49 | 99.83 | 43.21 |
| threshold_mv | 171 | 171 | 171 | 189 | 171 |
| ctle_out_cm_v | 0.4918 | 0.477 | 0.5083 | 0.4989 | 0.5125 |
| ctle_tail_v | 0.1811 | 0.2191 | 0.1922 | 0.2438 | 0.1681 |
| code15_vga_out_cm_v | 0.4435 | 0.44 | 0.4463 | 0.4844 | 0.4463 |
| code15_vga_tail_v | 0.2238 | 0.2409 | 0.2407 | 0.2504 | 0.2275 |
| code0_vga_out_cm_v | 0.4435 | 0.44 | 0.4463 | 0.4844 | 0.4463 |
| code0_vga_tail_v | 0.2238 | 0.2409 | 0.2407 | 0.2504 | 0.2275 |
| room_200_min_db | 5.378 | -1.405 | -4.735 | 7.434 | -0.69 |
| room_800_min_db | 1.272 | 5.504 | 7.81 | -0.124 | 5.446 |
| room_120_crossed_min_db | -1.186 | 5.835 | 9.026 | -2.746 | 5.219 |
| conditions | 1 | 1 | 1 | 1 | 1 |
| gain_room_cpu_s | 505 | 445 | 504 | 747 | 545 |

## Figures of model

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| char_chan_taps | 341 | 369 | 369 | 341 | 369 |
| char_chan_gain_db | -6.528 | -8.565 | -8.565 | -6.528 | -8.565 |
| char_ctle_taps | 74 | 37 | 38 | 72 | 36 |
| char_ctle_dc_db | -2.862 | -3.339 | -3.127 | -2.967 | -2.63 |
| char_ctle_poles | 2 | 2 | 2 | 2 | 2 |
| char_ctle_fit_error_pct | 1.145 | 1.175 | 1.206 | 1.101 | 1.12 |
| char_ctle_4ghz_db | 3.296 | 0.947 | 0.301 | 4.444 | 1.028 |
| char_vga_taps | 31 | 20 | 21 | 27 | 25 |
| char_vga_fit_error_max_pct | 1.295 | 1.899 | 1.817 | 1.7 | 1.876 |
| char_vga_poles_max | 5 | 5 | 5 | 5 | 4 |
| char_vga_leg_ohms | 53.21 | 38.89 | 54.42 | 31.49 | 41.85 |
| char_vga_out_cm_v | 0.4435 | 0.44 | 0.4463 | 0.4844 | 0.4463 |
| char_vga_curve_slope_min | 0.9978 | 0.9935 | 0.9919 | 1.003 | 0.9956 |
| char_vga_curve_slope_max | 1.026 | 1.007 | 0.9997 | 1.046 | 1.001 |
| char_vga_hp_tau_code00_us | 4.581 | 5.44 | 5.789 | 3.243 | 2.928 |
| char_vga_hp_tau_code08_us | 4.616 | 5.574 | 5.96 | 3.266 | 2.968 |
| char_vga_hp_tau_code15_us | 4.693 | 5.792 | 6.262 | 3.318 | 3.032 |
| char_vga_offset_in_sigma_mv | 7.243 | 7.055 | 7.213 | 7.521 | 7.262 |
| char_fe_offset_sigma_mv | 2.084 | 4.016 | 2.852 | 2.546 | 2.071 |
| char_slice_offset_sigma_mv | 6.517 | 7.298 | 6.901 | 7.115 | 6.477 |
| char_slice_offset_max_mv | 15.79 | 19.83 | 18.53 | 17.1 | 15.83 |
| char_t_sample_ps | 64.97 | 45.06 | 62.53 | 40.78 | 64.38 |
| char_t_output_ps | 165.4 | 118.1 | 183.6 | 101.2 | 163.4 |
| char_t_output_mean_ps | 153 | 110 | 159.3 | 93.79 | 151 |
| char_t_output_small_ps | 209.2 | 145.5 | 202.6 | 126 | 209.3 |
| char_time_channel_and_ctle_s | 2.2 | 1.9 | 1.7 | 1.5 | 1.7 |
| char_time_comparator_draws_s | 54.3 | 35.7 | 52.9 | 88.7 | 51.1 |
| char_time_curves_s | 91.2 | 126.4 | 120 | 126.3 | 99.7 |
| char_time_front_end_offset_s | 6.6 | 6 | 6.5 | 7.9 | 7.6 |
| char_time_slice_s | 39.3 | 40.4 | 39.1 | 35.8 | 54.1 |
| char_time_vga_s | 168.4 | 26.8 | 26.1 | 571.5 | 220.6 |
| char_wall_s | 220.8 | 136.3 | 152.8 | 642.2 | 276.9 |
| agc_binary_steps_min | 4 | 4 | 4 | 4 | 4 |
| agc_binary_steps_max | 4 | 4 | 4 | 4 | 4 |
| agc_linear_steps_max | 0 | 0 | 0 | 0 | 0 |
| agc_false_fails | 0 | 3 | 3 | 0 | 3 |
| agc_fail_flagged | 0 | 1 | 1 | 0 | 1 |
| hold_code_changes | 0 | 0 | 0 | 0 | 0 |
| cases | 9 | 9 | 9 | 9 | 9 |
| training_cases_only | 1 | 1 | 1 | 1 | 1 |
| phase_steps | 45 | 44 | 47 | 45 | 45 |
| gain_code0_db | -5.215 | -5.592 | -7.428 | -4.121 | -6.218 |
| gain_code15_db | 12.78 | 10.21 | 7.284 | 14.66 | 10.33 |
| need_200mv_db | 6.875 | 11.66 | 11.83 | 7.512 | 10.73 |
| need_200mv_code | 10 | 15 | 15 | 9 | 15 |
| need_120mv_db | 11.38 | 16.06 | 16.11 | 11.85 | 15.27 |
| need_120mv_code | 14 | 15 | 15 | 13 | 15 |
| need_800mv_db | -4.86 | 0.11 | 0.709 | -4.428 | -0.995 |
| need_800mv_code | 0 | 5 | 7 | 0 | 4 |
| room_code15_200mv_db | 5.903 | -1.444 | -4.548 | 7.148 | -0.407 |
| room_code15_120mv_db | -1.397 | 5.847 | 8.822 | -2.811 | 4.941 |
| room_code0_800mv_db | 0.355 | 5.702 | 8.137 | -0.307 | 5.223 |
| model_bench_wall_s | 300.6 | 210.8 | 223 | 731.2 | 338.7 |
