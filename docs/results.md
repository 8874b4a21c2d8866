# Results of the sign-off run

Written by `build/venv/bin/python -m kascaderx.results` (kascaderx/results.py) from the files of one sign-off run (`spec/values.csv`, `spec/table.md` and each bench run's log, which signoff leaves) and `.ci/run`'s record of itself; do not edit by hand. Every figure below is that run's.

Run: `.ci/run` on commit `a456386`, 2026-12-23, on 2 cores (`nproc`); 124.0 minutes of wall time in all (121.2 of them in `signoff run`), 241.2 CPU minutes (user and system time of `.ci/run` and everything it ran, bash's `times`). The status is signoff's: *on the schematic* where the bench ran on the hand-written transistor netlists (nothing on this kit is an extracted layout); the bench named before the figure's dot says what made the figure (README, Results).

| row | figure | tt | ss | ff | unit | limit | signoff's status |
|---|---|---|---|---|---|---|---|
| `channel_loss` | `channel.loss_8g_db` | 15.15 |  |  | dB | at least 15 | met on the schematic |
| `channel_pulse_check` | `channel.pulse_error_pct` | 0.0621 |  |  | % | at most 5 | met on the schematic |
| `prbs_tt` | `lane.bit_errors` | 0 |  |  |  | at most 0 | met on the schematic |
| `prbs` | `lane.bit_errors` | 0 | 0 | 0 |  | at most 0 | met on the schematic |
| `prbs_bits` | `lane.bits_checked` | 296 | 296 | 304 | bits | at least 254 | met on the schematic |
| `eye_height_ss` | `lane.eye_height_mv` |  | 222.69 |  | mVppd | at least 60 | met on the schematic |
| `eye_width_ss` | `lane.eye_width_ui` |  | 0.864 |  | UI | at least 0.4 | met on the schematic |
| `eye_height` | `lane.eye_height_mv` | 257.67 | 222.69 | 214.73 | mVppd | at least 60 (stretch) | met on the schematic (stretch) |
| `eye_width` | `lane.eye_width_ui` | 0.856 | 0.864 | 0.8 | UI | at least 0.4 (stretch) | met on the schematic (stretch) |
| `latency_ss` | `lane.latency_ui` |  | 14.422 |  | UI | at most 24 | met on the schematic |
| `latency` | `lane.latency_ui` | 13.723 | 14.422 | 13.306 | UI | at most 24 (stretch) | met on the schematic (stretch) |
| `energy_tt` | `lane.energy_pj_per_bit` | 0.2143 |  |  | pJ/bit | at most 1 | met on the schematic |
| `pd_eye_error` | `lane.pd_eye_error_pct` | 6.237 | 0.8917 | 1.7905 | % | at most 20 | met on the schematic |
| `ctle_peaking_ss` | `ctle.peaking_db` |  | 17.423 |  | dB | at least 12 | met on the schematic |
| `ctle_peaking` | `ctle.peaking_db` | 18.695 | 17.423 | 17.325 | dB | at least 12 (stretch) | met on the schematic (stretch) |
| `slicer_offset_trimmed` | `slicer.offset_trimmed_mv` | 4.5683 | 3.7727 | 5.3121 | mV | at most 10 | met on the schematic |
| `slicer_offset_raw` | `slicer.offset_raw_mv` | 26.588 | 27.15 | 25.789 | mV | printed (stretch) | measured on the schematic (stretch) |
| `slicer_trim_step` | `slicer.trim_step_mv` | 1.3849 | 1.4591 | 1.4691 | mV | at most 1.5 | met on the schematic |
| `slicer_trim_range` | `slicer.trim_range_mv` | 41.572 | 43.51 | 44.051 | mV | at least 45 | missed on the schematic |
| `frontend_offset_trimmed` | `ctle.frontend_offset_trimmed_mv` | 4.6444 | 3.4766 | 7.005 | mV | at most 10 | met on the schematic |
| `frontend_offset_trimmed_ss` | `ctle.frontend_offset_trimmed_mv` |  | 3.4766 |  | mV | at most 10 | met on the schematic |
| `frontend_offset_raw` | `ctle.frontend_offset_mv` | 27.291 | 21.133 | 34.694 | mV | printed (stretch) | measured on the schematic (stretch) |
| `pi_step_ss` | `pi.step_ps` |  | 2.4947 |  | ps | at most 3 | met on the schematic |
| `pi_inl_ss` | `pi.inl_ps` |  | 1.5247 |  | ps | at most 6 | met on the schematic |
| `pi_step` | `pi.step_ps` | 2.8964 | 2.4947 | 3.7409 | ps | at most 3 (stretch) | missed on the schematic (stretch) |
| `pi_inl` | `pi.inl_ps` | 1.9969 | 1.5247 | 3.2431 | ps | at most 6 (stretch) | met on the schematic (stretch) |
| `pi_step_die` | `lane.pi_step_ps` | 3.29 | 2.829 | 4.2362 | ps | at most 3 (stretch) | missed on the schematic (stretch) |
| `pi_inl_die` | `lane.pi_inl_ps` | 2.3616 | 1.8131 | 3.5574 | ps | at most 6 (stretch) | met on the schematic (stretch) |
| `model_eye_height` | `lane.model_eye_height_mv` | 273.74 | 224.67 | 218.58 | mV | at least 60 | met on the schematic |
| `model_eye_width` | `lane.model_eye_width_ui` | 0.912 | 0.892 | 0.844 | UI | at least 0.4 | met on the schematic |
| `model_eye_height_ss` | `model.eye_height_mv` |  | 234.64 |  | mV | at least 60 | met on the schematic |
| `eye_net_noise` | `lane.eye_net_noise_mv` | 188.62 | 152.65 | 120.77 | mV | at least 0 | met on the schematic |
| `device_noise` | `lane.model_noise_mv_rms` | 4.9031 | 4.1982 | 5.3735 | mV | printed (stretch) | measured on the schematic (stretch) |
| `timing_margin` | `lane.model_timing_margin_ui` | 0.58676 | 0.55741 | 0.31708 | UI | at least 0.25 (stretch) | met on the schematic (stretch) |
| `timing_margin_noise` | `lane.timing_margin_noise_ui` | 0.39476 | 0.38141 | 0.089081 | UI | at least 0.25 (stretch) | missed on the schematic (stretch) |
| `cdr_lock` | `lane.model_cdr_lock_us` | 0.974 | 1.018 | 1.138 | us | at most 4 (stretch) | met on the schematic (stretch) |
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
| `dfe_model_eye_height` | `lane.dfe_model_eye_height_mv` | 73.932 | 62.314 | 54.853 | mV | at least 60 | missed on the schematic |
| `dfe_model_off_eye_height` | `lane.dfe_model_off_eye_height_mv` | 77.37 | 53.94 | 41.729 | mV | printed (stretch) | measured on the schematic (stretch) |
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
| `dfe_model_eye_net_noise` | `lane.dfe_model_eye_net_noise_mv` | -13.153 | -10.763 | -45.437 | mV | at least 0 (stretch) | missed on the schematic (stretch) |
| `logic_pi_table_failures` | `logic.pi_table_failures` | 0 |  |  |  | at most 0 | met |

Figures that the benches print beside the rows (the same run; `lane` is die 1, *schematic* block runs and the transistor lane, `model` the link model on matched devices):

| figure | tt | ss | ff |
|---|---|---|---|
| `lane.die` | 1 | 1 | 1 |
| `lane.code_boost` | 1 | 1 | 1 |
| `lane.code_tde` | 31 | 31 | 31 |
| `lane.code_tdo` | 30 | 31 | 30 |
| `lane.code_tee` | 23 | 23 | 24 |
| `lane.code_teo` | 42 | 42 | 43 |
| `lane.code_tfe` | 39 | 39 | 39 |
| `lane.code_pi` | 14 | 4 | 54 |
| `lane.slicer_raw_de_mv` | 3.9399 | 4.2004 | 3.8754 |
| `lane.slicer_raw_do_mv` | 2.302 | 2.4952 | 2.9551 |
| `lane.slicer_raw_ee_mv` | 14.073 | 15.01 | 13.343 |
| `lane.slicer_raw_eo_mv` | -13.524 | -13.042 | -14.318 |
| `lane.frontend_raw_mv` | 21.395 | 16.34 | 24.904 |
| `lane.frontend_trimmed_mv` | -3.5126 | -2.7174 | -5.8148 |
| `lane.model_eye_height_mv` | 273.74 | 224.67 | 218.58 |
| `lane.model_cdr_lock_us_p300` | 0.974 | 1.018 | 1.138 |
| `lane.model_cdr_lock_us_m300` | 0.946 | 0.722 | 0.87 |
| `lane.model_cdr_unlocked_runs` | 0 | 0 | 0 |
| `lane.train_cdr_retried` | 0 | 0 | 0 |
| `lane.lane_op_zero_trims` | 0 | 0 | 0 |
| `lane.lane_cpu_s_per_ui` | 2.0098 | 1.9071 | 2.0452 |
| `lane.code_tsk` | 11 | 11 | 11 |
| `lane.train_skew_timed_out` | 0 | 0 | 0 |
| `lane.pi_edge_skew_ps` | -3.9313 | -4.9716 | -3.3478 |
| `lane.pi_edge_skew_trimmed_ps` | -1.8968 | -2.6555 | 1.5951 |
| `lane.pi_odd_skew_ckd_b_ps` | 0.56204 | -0.51333 | -0.88329 |
| `lane.pi_odd_skew_cke_b_ps` | -2.2953 | -2.7647 | -2.5342 |
| `lane.model_cdr_lock_skew_code` | 11 | 11 | 11 |
| `model.boost_code` |  | 1 |  |
| `model.eye_net_mv` |  | 224.86 |  |
| `model.noise_mv_rms` |  | 4.2103 |  |
| `model.noise_frontend_mv_rms` |  | 3.684 |  |
| `model.noise_slicer_mv_rms` |  | 2.0383 |  |
| `model.bathtub_opening_1e12_ui` |  | 0.82851 |  |
| `model.cdr_lock_us_p300` |  | 0.778 |  |
| `model.cdr_lock_us_m300` |  | 0.73 |  |
| `model.budget_frontend_offset_mv` |  | 3.4766 |  |
| `pi.skew_trim_range_ps` | 15.419 | 20.083 | 12.727 |
| `pi.skew_trim_step_ps` | 1.0528 | 1.3891 | 0.86437 |

Each bench's CPU minutes a corner (`bench_cpu_s`, printed by kascaderx/benchcpu.py after the bench: user and system time of the bench and every process it ran):

| bench | tt | ss | ff | runs | CPU minutes in all |
|---|---|---|---|---|---|
| `lane` | 34.2 | 32.6 | 38.5 | 3 | 105.3 |
| `pi` | 10.0 | 10.1 | 9.3 | 3 | 29.5 |
| `flow` | 27.6 |  |  | 1 | 27.6 |
| `slicer` | 7.3 | 7.1 | 7.2 | 3 | 21.6 |
| `ctle` | 3.1 | 3.0 | 12.2 | 3 | 18.3 |
| `model` |  | 6.8 |  | 1 | 6.8 |
| `logic` | 3.7 |  |  | 1 | 3.7 |
| `channel` | 0.5 |  |  | 1 | 0.5 |
| `sdc` | 0.4 |  |  | 1 | 0.4 |
| `reset` | 0.1 |  |  | 1 | 0.1 |
| all benches of the spec check |  |  |  |  | 213.8 |

| planted fault | CPU minutes of its bench runs |
|---|---|
| `ctle_boost_switch_gate` | 3.4 |
| `ctle_zero_cap` | 6.7 |
| `flow_stream_period` | 0.3 |
| `frontend_trim_polarity` | 7.3 |
| `logic_bbpd_sign` | 2.8 |
| `logic_dfe_lms_sign` | 3.5 |
