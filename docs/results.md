# Results of the sign-off run

Written by `build/venv/bin/python -m kascaderx.results` (kascaderx/results.py) from the files of one sign-off run (`spec/values.csv`, `spec/table.md` and each bench run's log, which signoff leaves) and `.ci/run`'s record of itself; do not edit by hand. Every figure below is that run's.

Run: `.ci/run` on commit `98053e3`, 2026-12-24, on 8 cores (`nproc`); 54.5 minutes of wall time in all (51.3 of them in `signoff run`), 322.7 CPU minutes (user and system time of `.ci/run` and everything it ran, bash's `times`). The status is signoff's: *on the schematic* where the bench ran on the hand-written transistor netlists (nothing on this kit is an extracted layout); the bench named before the figure's dot says what made the figure (README, Results).

| row | figure | tt | ss | ff | unit | limit | signoff's status |
|---|---|---|---|---|---|---|---|
| `channel_loss` | `channel.loss_8g_db` | 15.15 |  |  | dB | at least 15 | met on the schematic |
| `channel_pulse_check` | `channel.pulse_error_pct` | 0.0621 |  |  | % | at most 5 | met on the schematic |
| `prbs_tt` | `lane.bit_errors` | 0 |  |  |  | at most 0 | met on the schematic |
| `prbs` | `lane.bit_errors` | 0 | 0 | 0 |  | at most 0 | met on the schematic |
| `prbs_bits` | `lane.bits_checked` | 296 | 296 | 304 | bits | at least 254 | met on the schematic |
| `eye_height_ss` | `lane.eye_height_mv` |  | 222.87 |  | mVppd | at least 60 | met on the schematic |
| `eye_width_ss` | `lane.eye_width_ui` |  | 0.864 |  | UI | at least 0.4 | met on the schematic |
| `eye_height` | `lane.eye_height_mv` | 257.65 | 222.87 | 215.05 | mVppd | at least 60 (stretch) | met on the schematic (stretch) |
| `eye_width` | `lane.eye_width_ui` | 0.856 | 0.864 | 0.8 | UI | at least 0.4 (stretch) | met on the schematic (stretch) |
| `latency_ss` | `lane.latency_ui` |  | 14.422 |  | UI | at most 24 | met on the schematic |
| `latency` | `lane.latency_ui` | 13.706 | 14.422 | 13.306 | UI | at most 24 (stretch) | met on the schematic (stretch) |
| `energy_tt` | `lane.energy_pj_per_bit` | 0.21903 |  |  | pJ/bit | at most 1 | met on the schematic |
| `pd_eye_error` | `lane.pd_eye_error_pct` | 6.3649 | 1.2032 | 1.8716 | % | at most 20 | met on the schematic |
| `ctle_peaking_ss` | `ctle.peaking_db` |  | 17.423 |  | dB | at least 12 | met on the schematic |
| `ctle_peaking` | `ctle.peaking_db` | 18.695 | 17.423 | 17.325 | dB | at least 12 (stretch) | met on the schematic (stretch) |
| `slicer_offset_trimmed` | `slicer.offset_trimmed_mv` | 5.3801 | 3.857 | 5.255 | mV | at most 10 | met on the schematic |
| `slicer_offset_raw` | `slicer.offset_raw_mv` | 32.259 | 33.263 | 31.224 | mV | printed (stretch) | measured on the schematic (stretch) |
| `slicer_trim_step` | `slicer.trim_step_mv` | 1.3449 | 1.3342 | 1.4195 | mV | at most 1.5 | met on the schematic |
| `slicer_trim_range` | `slicer.trim_range_mv` | 37.985 | 39.625 | 38.343 | mV | at least 45 | missed on the schematic |
| `frontend_offset_trimmed` | `ctle.frontend_offset_trimmed_mv` | 4.6444 | 3.4766 | 7.005 | mV | at most 10 | met on the schematic |
| `frontend_offset_trimmed_ss` | `ctle.frontend_offset_trimmed_mv` |  | 3.4766 |  | mV | at most 10 | met on the schematic |
| `frontend_offset_raw` | `ctle.frontend_offset_mv` | 27.291 | 21.133 | 34.694 | mV | printed (stretch) | measured on the schematic (stretch) |
| `pi_step_ss` | `pi.step_ps` |  | 2.4943 |  | ps | at most 3 | met on the schematic |
| `pi_inl_ss` | `pi.inl_ps` |  | 1.5262 |  | ps | at most 6 | met on the schematic |
| `pi_step` | `pi.step_ps` | 2.8405 | 2.4943 | 3.7403 | ps | at most 3 (stretch) | missed on the schematic (stretch) |
| `pi_inl` | `pi.inl_ps` | 2.0261 | 1.5262 | 3.2433 | ps | at most 6 (stretch) | met on the schematic (stretch) |
| `pi_step_die` | `lane.pi_step_ps` | 3.29 | 2.829 | 4.2362 | ps | at most 3 (stretch) | missed on the schematic (stretch) |
| `pi_inl_die` | `lane.pi_inl_ps` | 2.3616 | 1.8131 | 3.5574 | ps | at most 6 (stretch) | met on the schematic (stretch) |
| `model_eye_height` | `lane.model_eye_height_mv` | 274.05 | 225.55 | 219.07 | mV | at least 60 | met on the schematic |
| `model_eye_width` | `lane.model_eye_width_ui` | 0.912 | 0.892 | 0.844 | UI | at least 0.4 | met on the schematic |
| `model_eye_height_ss` | `model.eye_height_mv` |  | 234.78 |  | mV | at least 60 | met on the schematic |
| `eye_net_noise` | `lane.eye_net_noise_mv` | 188.84 | 154.1 | 121.1 | mV | at least 0 | met on the schematic |
| `device_noise` | `lane.model_noise_mv_rms` | 4.9034 | 4.1793 | 5.3783 | mV | printed (stretch) | measured on the schematic (stretch) |
| `timing_margin` | `lane.model_timing_margin_ui` | 0.58762 | 0.57751 | 0.3189 | UI | at least 0.25 (stretch) | met on the schematic (stretch) |
| `timing_margin_noise` | `lane.timing_margin_noise_ui` | 0.39562 | 0.40151 | 0.090897 | UI | at least 0.25 (stretch) | missed on the schematic (stretch) |
| `cdr_lock` | `lane.model_cdr_lock_us` | 0.986 | 1.01 | 1.04 | us | at most 4 (stretch) | met on the schematic (stretch) |
| `logic_failures` | `logic.failures` | 0 |  |  |  | at most 0 | met |
| `logic_cases` | `logic.cases` | 30 |  |  | cases | at least 4 | met |
| `reset_unknowns` | `reset.unknown_outputs` | 0 |  |  | bits | at most 0 | met |
| `flow_route_violations` | `flow.route_violations` | 0 |  |  |  | at most 0 | met |
| `flow_setup_slack_ss` | `flow.setup_slack_ss_ns` | 0.0977 |  |  | ns | at least 0 | met |
| `flow_hold_slack_ss` | `flow.hold_slack_ss_ns` | 0.0561 |  |  | ns | at least 0 | met |
| `flow_setup_slack_ff` | `flow.setup_slack_ff_ns` | 0.1778 |  |  | ns | at least 0 | met |
| `flow_hold_slack_ff` | `flow.hold_slack_ff_ns` | 0.0213 |  |  | ns | at least 0 | met |
| `flow_derate` | `flow.derate_pct` | 5 |  |  | % | at least 5 | met |
| `flow_word_clock` | `flow.word_clock_period_ns` | 2 |  |  | ns | at most 2 | met |
| `flow_stream_clock` | `flow.stream_clock_period_ns` | 0.5 |  |  | ns | at most 0.5 | met |
| `dfe_channel_loss` | `channel.long_loss_8g_db` | 26.045 |  |  | dB | at least 25 | met on the schematic |
| `dfe_channel_pulse_check` | `channel.long_pulse_error_pct` | 0.041 |  |  | % | at most 5 | met on the schematic |
| `dfe_model_eye_height` | `lane.dfe_model_eye_height_mv` | 73.5 | 61.526 | 55.898 | mV | at least 60 | missed on the schematic |
| `dfe_model_off_eye_height` | `lane.dfe_model_off_eye_height_mv` | 77.483 | 54.307 | 41.622 | mV | printed (stretch) | measured on the schematic (stretch) |
| `dfe_prbs_ss` | `dfe.bit_errors` |  |  |  |  | at most 0 | not measured |
| `dfe_bits_ss` | `dfe.bits_checked` |  |  |  | bits | at least 254 | not measured |
| `dfe_eye_height_ss` | `dfe.eye_height_mv` |  |  |  | mVppd | at least 60 | not measured |
| `dfe_eye_width_ss` | `dfe.eye_width_ui` |  |  |  | UI | at least 0.4 | not measured |
| `dfe_latency_ss` | `dfe.latency_ui` |  |  |  | UI | at most 24 | not measured |
| `dfe_pd_eye_error_ss` | `dfe.pd_eye_error_pct` |  |  |  | % | at most 20 | not measured |
| `dfe_h1_error_ss` | `dfe.h1_error_pct` |  |  |  | % | at most 20 | not measured |
| `dfe_energy_ss` | `dfe.energy_pj_per_bit` |  |  |  | pJ/bit | at most 1 (stretch) | not measured (stretch) |
| `sdc_word_clock` | `sdc.word_clock_period_ns` | 2 |  |  | ns | at most 2 | met |
| `sdc_stream_clock` | `sdc.stream_clock_period_ns` | 0.5 |  |  | ns | at most 0.5 | met |
| `dfe_model_eye_net_noise` | `lane.dfe_model_eye_net_noise_mv` | -13.674 | -10.975 | -44.548 | mV | at least 0 (stretch) | missed on the schematic (stretch) |
| `slicer_cal_failures` | `slicer.cal_failures` | 0 | 0 | 0 |  | at most 0 | met on the schematic |
| `logic_pi_table_failures` | `logic.pi_table_failures` | 0 |  |  |  | at most 0 | met |

Figures that the benches print beside the rows (the same run; `lane` is die 1, *schematic* block runs and the transistor lane, `model` the link model on matched devices):

| figure | tt | ss | ff |
|---|---|---|---|
| `lane.die` | 1 | 1 | 1 |
| `lane.code_boost` | 1 | 1 | 1 |
| `lane.code_tde` | 31 | 31 | 31 |
| `lane.code_tdo` | 31 | 30 | 29 |
| `lane.code_tee` | 23 | 23 | 24 |
| `lane.code_teo` | 43 | 43 | 43 |
| `lane.code_tfe` | 39 | 39 | 39 |
| `lane.code_pi` | 13 | 4 | 54 |
| `lane.slicer_raw_de_mv` | 3.8185 | 3.9564 | 3.7431 |
| `lane.slicer_raw_do_mv` | 2.3171 | 2.5644 | 2.9557 |
| `lane.slicer_raw_ee_mv` | 13.422 | 13.844 | 12.812 |
| `lane.slicer_raw_eo_mv` | -13.562 | -13.049 | -14.381 |
| `lane.frontend_raw_mv` | 21.395 | 16.34 | 24.877 |
| `lane.frontend_trimmed_mv` | -3.5126 | -2.7174 | -5.8148 |
| `lane.model_eye_height_mv` | 274.05 | 225.55 | 219.07 |
| `lane.model_cdr_lock_us_p300` | 0.97 | 1.01 | 1.04 |
| `lane.model_cdr_lock_us_m300` | 0.986 | 0.714 | 0.87 |
| `lane.model_cdr_unlocked_runs` | 0 | 0 | 0 |
| `lane.train_cdr_retried` | 0 | 0 | 0 |
| `lane.lane_op_zero_trims` | 1 | 1 | 0 |
| `lane.lane_cpu_s_per_ui` | 1.8091 | 1.6931 | 1.9385 |
| `lane.code_tsk` | 11 | 11 | 11 |
| `lane.train_skew_timed_out` | 0 | 0 | 0 |
| `lane.pi_edge_skew_ps` | -3.9313 | -4.9716 | -3.3478 |
| `lane.pi_edge_skew_trimmed_ps` | -1.8968 | -2.6555 | 1.5951 |
| `lane.pi_odd_skew_ckd_b_ps` | 0.56204 | -0.51333 | -0.88329 |
| `lane.pi_odd_skew_cke_b_ps` | -2.2953 | -2.7647 | -2.5342 |
| `lane.model_cdr_lock_skew_code` | 11 | 11 | 11 |
| `model.boost_code` |  | 1 |  |
| `model.eye_net_mv` |  | 225.15 |  |
| `model.noise_mv_rms` |  | 4.1913 |  |
| `model.noise_frontend_mv_rms` |  | 3.684 |  |
| `model.noise_slicer_mv_rms` |  | 1.9988 |  |
| `model.bathtub_opening_1e12_ui` |  | 0.82851 |  |
| `model.cdr_lock_us_p300` |  | 0.942 |  |
| `model.cdr_lock_us_m300` |  | 0.738 |  |
| `model.budget_frontend_offset_mv` |  | 3.4766 |  |
| `pi.skew_trim_range_ps` | 15.419 | 20.083 | 12.727 |
| `pi.skew_trim_step_ps` | 1.0528 | 1.3891 | 0.86437 |

Each bench's CPU minutes a corner (`bench_cpu_s`, printed by kascaderx/benchcpu.py after the bench: user and system time of the bench and every process it ran):

| bench | tt | ss | ff | runs | CPU minutes in all |
|---|---|---|---|---|---|
| `lane` | 45.0 | 43.6 | 40.9 | 3 | 129.5 |
| `slicer` | 22.0 | 22.4 | 24.9 | 3 | 69.2 |
| `pi` | 13.0 | 13.5 | 12.3 | 3 | 38.8 |
| `flow` | 29.2 |  |  | 1 | 29.2 |
| `ctle` | 2.8 | 2.8 | 6.6 | 3 | 12.3 |
| `model` |  | 9.2 |  | 1 | 9.2 |
| `logic` | 4.6 |  |  | 1 | 4.6 |
| `sdc` | 0.5 |  |  | 1 | 0.5 |
| `channel` | 0.4 |  |  | 1 | 0.4 |
| `reset` | 0.2 |  |  | 1 | 0.2 |
| all benches of the spec check |  |  |  |  | 293.9 |

| planted fault | CPU minutes of its bench runs |
|---|---|
| `ctle_boost_switch_gate` | 2.7 |
| `ctle_zero_cap` | 6.8 |
| `flow_stream_period` | 0.3 |
| `frontend_trim_polarity` | 7.1 |
| `logic_bbpd_sign` | 2.8 |
| `logic_dfe_lms_sign` | 3.8 |
