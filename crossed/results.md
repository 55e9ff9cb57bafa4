# Crossed corners

Written by crossed/run.py from `signoff sim crossed/crossed.toml BENCH --corner C`,
one run folder for each bench and crossing. Every figure comes from the schematic,
except the model bench's, which come from the real-number model characterised on
the schematic at that crossing (its training cases alone, MODEL_CASES=training).
A figure in parentheses was printed but is not judged, by a run that failed or
for a row that does not apply at that crossing.

10 runs, 5 failed to run, 4 rows missed.

## Rows

| crossing | bench | blocks | row | limit | figure | status | run folder |
|---|---|---|---|---|---|---|---|
| ss_cold | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 1.001 | met | build/crossed/ss_cold/levels |
| ss_cold | model | AGC on the model (training cases) | agc_binary_min | min 4 steps |  | failed to run | build/crossed/ss_cold/model (model ss_cold: the command of bench model exited with 1: model: /work/main/build/crossed/ss_cold/model/sim/spec/model/ss_cold/characterise/vga/op/op.log: Note: Transient op started; see build/crossed/ss_cold/model/sim/spec/model/ss_cold/command.log) |
| ss_cold | model | AGC on the model (training cases) | agc_binary_max | max 4 steps |  | failed to run | build/crossed/ss_cold/model (model ss_cold: the command of bench model exited with 1: model: /work/main/build/crossed/ss_cold/model/sim/spec/model/ss_cold/characterise/vga/op/op.log: Note: Transient op started; see build/crossed/ss_cold/model/sim/spec/model/ss_cold/command.log) |
| ss_cold | model | AGC on the model (training cases) | agc_linear | max 3 steps |  | failed to run | build/crossed/ss_cold/model (model ss_cold: the command of bench model exited with 1: model: /work/main/build/crossed/ss_cold/model/sim/spec/model/ss_cold/characterise/vga/op/op.log: Note: Transient op started; see build/crossed/ss_cold/model/sim/spec/model/ss_cold/command.log) |
| ss_cold | model | AGC on the model (training cases) | agc_hold | max 1 codes |  | failed to run | build/crossed/ss_cold/model (model ss_cold: the command of bench model exited with 1: model: /work/main/build/crossed/ss_cold/model/sim/spec/model/ss_cold/characterise/vga/op/op.log: Note: Transient op started; see build/crossed/ss_cold/model/sim/spec/model/ss_cold/command.log) |
| ss_cold | model | AGC on the model (training cases) | agc_hold_words | min 100000 words |  | failed to run | build/crossed/ss_cold/model (model ss_cold: the command of bench model exited with 1: model: /work/main/build/crossed/ss_cold/model/sim/spec/model/ss_cold/characterise/vga/op/op.log: Note: Transient op started; see build/crossed/ss_cold/model/sim/spec/model/ss_cold/command.log) |
| ss_cold | model | AGC on the model (training cases) | agc_in_range | max 0 runs |  | failed to run | build/crossed/ss_cold/model (model ss_cold: the command of bench model exited with 1: model: /work/main/build/crossed/ss_cold/model/sim/spec/model/ss_cold/characterise/vga/op/op.log: Note: Transient op started; see build/crossed/ss_cold/model/sim/spec/model/ss_cold/command.log) |
| ss_cold | model | AGC on the model (training cases) | agc_fail | min 1 flag |  | failed to run | build/crossed/ss_cold/model (model ss_cold: the command of bench model exited with 1: model: /work/main/build/crossed/ss_cold/model/sim/spec/model/ss_cold/characterise/vga/op/op.log: Note: Transient op started; see build/crossed/ss_cold/model/sim/spec/model/ss_cold/command.log) |
| ff_hot_low | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 0.879 | missed by 0.071 | build/crossed/ff_hot_low/levels |
| ff_hot_low | model | AGC on the model (training cases) | agc_binary_min | min 4 steps | 4 | met | build/crossed/ff_hot_low/model |
| ff_hot_low | model | AGC on the model (training cases) | agc_binary_max | max 4 steps | 4 | met | build/crossed/ff_hot_low/model |
| ff_hot_low | model | AGC on the model (training cases) | agc_linear | max 3 steps | 0 | met | build/crossed/ff_hot_low/model |
| ff_hot_low | model | AGC on the model (training cases) | agc_hold | max 1 codes |  | not run by the training cases | build/crossed/ff_hot_low/model |
| ff_hot_low | model | AGC on the model (training cases) | agc_hold_words | min 100000 words |  | not run by the training cases | build/crossed/ff_hot_low/model |
| ff_hot_low | model | AGC on the model (training cases) | agc_in_range | max 0 runs | 3 | missed by 3 | build/crossed/ff_hot_low/model |
| ff_hot_low | model | AGC on the model (training cases) | agc_fail | min 1 flag | 1 | met | build/crossed/ff_hot_low/model |
| ss_low_rc | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio | 0.8303 | missed by 0.1197 | build/crossed/ss_low_rc/levels |
| ss_low_rc | model | AGC on the model (training cases) | agc_binary_min | min 4 steps | 4 | met | build/crossed/ss_low_rc/model |
| ss_low_rc | model | AGC on the model (training cases) | agc_binary_max | max 4 steps | 4 | met | build/crossed/ss_low_rc/model |
| ss_low_rc | model | AGC on the model (training cases) | agc_linear | max 3 steps | 0 | met | build/crossed/ss_low_rc/model |
| ss_low_rc | model | AGC on the model (training cases) | agc_hold | max 1 codes |  | not run by the training cases | build/crossed/ss_low_rc/model |
| ss_low_rc | model | AGC on the model (training cases) | agc_hold_words | min 100000 words |  | not run by the training cases | build/crossed/ss_low_rc/model |
| ss_low_rc | model | AGC on the model (training cases) | agc_in_range | max 0 runs | 3 | missed by 3 | build/crossed/ss_low_rc/model |
| ss_low_rc | model | AGC on the model (training cases) | agc_fail | min 1 flag | 1 | met | build/crossed/ss_low_rc/model |
| ff_high_rc | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio |  | failed to run | build/crossed/ff_high_rc/levels (no exit status (exit missing)) |
| ff_high_rc | model | AGC on the model (training cases) | agc_binary_min | min 4 steps |  | failed to run | build/crossed/ff_high_rc/model (model ff_high_rc: the command of bench model exited with 1: model: VGA code 11: transient slope 0.906 disagrees with its taps; see build/crossed/ff_high_rc/model/sim/spec/model/ff_high_rc/command.log) |
| ff_high_rc | model | AGC on the model (training cases) | agc_binary_max | max 4 steps |  | failed to run | build/crossed/ff_high_rc/model (model ff_high_rc: the command of bench model exited with 1: model: VGA code 11: transient slope 0.906 disagrees with its taps; see build/crossed/ff_high_rc/model/sim/spec/model/ff_high_rc/command.log) |
| ff_high_rc | model | AGC on the model (training cases) | agc_linear | max 3 steps |  | failed to run | build/crossed/ff_high_rc/model (model ff_high_rc: the command of bench model exited with 1: model: VGA code 11: transient slope 0.906 disagrees with its taps; see build/crossed/ff_high_rc/model/sim/spec/model/ff_high_rc/command.log) |
| ff_high_rc | model | AGC on the model (training cases) | agc_hold | max 1 codes |  | failed to run | build/crossed/ff_high_rc/model (model ff_high_rc: the command of bench model exited with 1: model: VGA code 11: transient slope 0.906 disagrees with its taps; see build/crossed/ff_high_rc/model/sim/spec/model/ff_high_rc/command.log) |
| ff_high_rc | model | AGC on the model (training cases) | agc_hold_words | min 100000 words |  | failed to run | build/crossed/ff_high_rc/model (model ff_high_rc: the command of bench model exited with 1: model: VGA code 11: transient slope 0.906 disagrees with its taps; see build/crossed/ff_high_rc/model/sim/spec/model/ff_high_rc/command.log) |
| ff_high_rc | model | AGC on the model (training cases) | agc_in_range | max 0 runs |  | failed to run | build/crossed/ff_high_rc/model (model ff_high_rc: the command of bench model exited with 1: model: VGA code 11: transient slope 0.906 disagrees with its taps; see build/crossed/ff_high_rc/model/sim/spec/model/ff_high_rc/command.log) |
| ff_high_rc | model | AGC on the model (training cases) | agc_fail | min 1 flag |  | failed to run | build/crossed/ff_high_rc/model (model ff_high_rc: the command of bench model exited with 1: model: VGA code 11: transient slope 0.906 disagrees with its taps; see build/crossed/ff_high_rc/model/sim/spec/model/ff_high_rc/command.log) |
| ss_cold_low_rc | levels | ctle, vga (800 mVppd) | rlm_800 | min 0.95 ratio |  | failed to run | build/crossed/ss_cold_low_rc/levels (no exit status (exit missing)) |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_binary_min | min 4 steps |  | failed to run | build/crossed/ss_cold_low_rc/model (command.log holds no figure) |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_binary_max | max 4 steps |  | failed to run | build/crossed/ss_cold_low_rc/model (command.log holds no figure) |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_linear | max 3 steps |  | failed to run | build/crossed/ss_cold_low_rc/model (command.log holds no figure) |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_hold | max 1 codes |  | failed to run | build/crossed/ss_cold_low_rc/model (command.log holds no figure) |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_hold_words | min 100000 words |  | failed to run | build/crossed/ss_cold_low_rc/model (command.log holds no figure) |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_in_range | max 0 runs |  | failed to run | build/crossed/ss_cold_low_rc/model (command.log holds no figure) |
| ss_cold_low_rc | model | AGC on the model (training cases) | agc_fail | min 1 flag |  | failed to run | build/crossed/ss_cold_low_rc/model (command.log holds no figure) |

## Figures of levels

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| vppd_mv | 800 | 800 | 800 |  |  |
| rlm_code0 | 1.033 | 0.9166 | 0.8823 |  |  |
| rlm_code1 | 1.022 | 0.903 | 0.8647 |  |  |
| rlm_code2 | 1.012 | 0.8905 | 0.8477 |  |  |
| rlm_code3 | 1.001 | 0.879 | 0.8303 |  |  |
| worst_code | 3 | 3 | 3 |  |  |
| level0_mv | -240.9 | -142.5 | -110.7 |  |  |
| level1_mv | -81.48 | -52.57 | -42.31 |  |  |
| level2_mv | 77.84 | 49.71 | 40.05 |  |  |
| level3_mv | 240 | 141.7 | 110.1 |  |  |
| rlm_800 | 1.001 | 0.879 | 0.8303 |  |  |

## Figures of model

| figure | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss_cold_low_rc |
|---|---|---|---|---|---|
| char_chan_taps |  | 369 | 369 |  |  |
| char_chan_gain_db |  | -8.565 | -8.565 |  |  |
| char_ctle_taps |  | 37 | 38 |  |  |
| char_ctle_dc_db |  | -3.339 | -3.127 |  |  |
| char_ctle_poles |  | 2 | 2 |  |  |
| char_ctle_fit_error_pct |  | 1.175 | 1.206 |  |  |
| char_ctle_4ghz_db |  | 0.947 | 0.301 |  |  |
| char_vga_taps |  | 20 | 21 |  |  |
| char_vga_fit_error_max_pct |  | 1.899 | 1.817 |  |  |
| char_vga_poles_max |  | 5 | 5 |  |  |
| char_vga_leg_ohms |  | 38.89 | 54.42 |  |  |
| char_vga_out_cm_v |  | 0.44 | 0.4463 |  |  |
| char_vga_curve_slope_min |  | 0.9994 | 0.9878 |  |  |
| char_vga_curve_slope_max |  | 1.008 | 0.9986 |  |  |
| char_vga_hp_tau_code00_us |  | 5.485 | 5.799 |  |  |
| char_vga_hp_tau_code08_us |  | 5.62 | 5.971 |  |  |
| char_vga_hp_tau_code15_us |  | 5.843 | 6.274 |  |  |
| char_vga_offset_in_sigma_mv |  | 7.055 | 7.213 |  |  |
| char_fe_offset_sigma_mv |  | 4.016 | 2.852 |  |  |
| char_slice_offset_sigma_mv |  | 7.298 | 6.901 |  |  |
| char_slice_offset_max_mv |  | 19.83 | 18.53 |  |  |
| char_t_sample_ps |  | 45.06 | 62.53 |  |  |
| char_t_output_ps |  | 118.1 | 183.6 |  |  |
| char_t_output_mean_ps |  | 110 | 159.3 |  |  |
| char_t_output_small_ps |  | 145.5 | 202.6 |  |  |
| char_time_channel_and_ctle_s |  | 1.7 | 1.8 |  |  |
| char_time_comparator_draws_s |  | 42.9 | 195.6 |  |  |
| char_time_curves_s |  | 38.1 | 111.9 |  |  |
| char_time_front_end_offset_s |  | 7 | 16.5 |  |  |
| char_time_slice_s |  | 40.1 | 151 |  |  |
| char_time_vga_s |  | 25.9 | 78 |  |  |
| char_wall_s |  | 110.1 | 364.2 |  |  |
| agc_binary_steps_min |  | 4 | 4 |  |  |
| agc_binary_steps_max |  | 4 | 4 |  |  |
| agc_linear_steps_max |  | 0 | 0 |  |  |
| agc_false_fails |  | 3 | 3 |  |  |
| agc_fail_flagged |  | 1 | 1 |  |  |
| hold_code_changes |  | 0 | 0 |  |  |
| cases |  | 9 | 9 |  |  |
| training_cases_only |  | 1 | 1 |  |  |
| phase_steps |  | 45 | 46 |  |  |
| gain_code0_db |  | -5.592 | -7.428 |  |  |
| gain_code15_db |  | 10.21 | 7.284 |  |  |
| need_200mv_db |  | 11.58 | 11.79 |  |  |
| need_200mv_code |  | 15 | 15 |  |  |
| need_120mv_db |  | 16.08 | 16.13 |  |  |
| need_120mv_code |  | 15 | 15 |  |  |
| need_800mv_db |  | 0.101 | 0.699 |  |  |
| need_800mv_code |  | 5 | 7 |  |  |
| room_code15_200mv_db |  | -1.366 | -4.51 |  |  |
| room_code15_120mv_db |  | 5.868 | 8.849 |  |  |
| room_code0_800mv_db |  | 5.692 | 8.127 |  |  |
| model_bench_wall_s |  | 312.4 | 633.8 |  |  |
