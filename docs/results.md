# Results of the sign-off run

Written by `build/venv/bin/python -m kascaderx.results` (kascaderx/results.py) from the files of one sign-off run (`spec/values.csv`, `spec/table.md` and each bench run's log, which signoff leaves) and `.ci/run`'s record of itself; do not edit by hand. Every figure below is that run's.

Run: `.ci/run` on commit `d3ebbf5`, 2026-12-22, on 2 cores (`nproc`); 67.5 minutes of wall time in all (65.1 of them in `signoff run`), 129.3 CPU minutes (user and system time of `.ci/run` and everything it ran, bash's `times`). The status is signoff's: *on the schematic* where the bench ran on the hand-written transistor netlists (nothing on this kit is an extracted layout); the bench named before the figure's dot says what made the figure (README, Results).

| row | figure | tt | ss | ff | unit | limit | signoff's status |
|---|---|---|---|---|---|---|---|
| `channel_loss` | `channel.loss_8g_db` | 15.15 |  |  | dB | at least 15 | met on the schematic |
| `channel_pulse_check` | `channel.pulse_error_pct` | 0.0621 |  |  | % | at most 5 | met on the schematic |
| `prbs_tt` | `lane.bit_errors` | 0 |  |  |  | at most 0 | met on the schematic |
| `prbs` | `lane.bit_errors` | 0 | 0 | 0 |  | at most 0 | met on the schematic |
| `prbs_bits` | `lane.bits_checked` | 296 | 296 | 304 | bits | at least 254 | met on the schematic |
| `eye_height_ss` | `lane.eye_height_mv` |  | 237.57 |  | mVppd | at least 60 | met on the schematic |
| `eye_width_ss` | `lane.eye_width_ui` |  | 0.864 |  | UI | at least 0.4 | met on the schematic |
| `eye_height` | `lane.eye_height_mv` | 274.52 | 237.57 | 228 | mVppd | at least 60 (stretch) | met on the schematic (stretch) |
| `eye_width` | `lane.eye_width_ui` | 0.864 | 0.864 | 0.808 | UI | at least 0.4 (stretch) | met on the schematic (stretch) |
| `latency_ss` | `lane.latency_ui` |  | 14.308 |  | UI | at most 24 | met on the schematic |
| `latency` | `lane.latency_ui` | 13.633 | 14.308 | 13.22 | UI | at most 24 (stretch) | met on the schematic (stretch) |
| `energy_tt` | `lane.energy_pj_per_bit` | 0.20209 |  |  | pJ/bit | at most 1 | met on the schematic |
| `pd_eye_error` | `lane.pd_eye_error_pct` | 1.838 | 1.37 | 3.3461 | % | at most 20 | met on the schematic |
| `ctle_peaking_ss` | `ctle.peaking_db` |  | 17.861 |  | dB | at least 12 | met on the schematic |
| `ctle_peaking` | `ctle.peaking_db` | 19.037 | 17.861 | 17.566 | dB | at least 12 (stretch) | met on the schematic (stretch) |
| `slicer_offset_trimmed` | `slicer.offset_trimmed_mv` | 4.572 | 3.7673 | 5.2934 | mV | at most 10 | met on the schematic |
| `slicer_offset_raw` | `slicer.offset_raw_mv` | 26.637 | 27.226 | 25.828 | mV | printed (stretch) | measured on the schematic (stretch) |
| `slicer_trim_step` | `slicer.trim_step_mv` | 1.3881 | 1.4611 | 1.4702 | mV | at most 1.5 | met on the schematic |
| `slicer_trim_range` | `slicer.trim_range_mv` | 41.651 | 43.561 | 44.068 | mV | at least 45 | missed on the schematic |
| `frontend_offset_trimmed` | `ctle.frontend_offset_trimmed_mv` | 4.6444 | 3.4766 | 7.0049 | mV | at most 10 | met on the schematic |
| `frontend_offset_trimmed_ss` | `ctle.frontend_offset_trimmed_mv` |  | 3.4766 |  | mV | at most 10 | met on the schematic |
| `frontend_offset_raw` | `ctle.frontend_offset_mv` | 27.291 | 21.133 | 34.693 | mV | printed (stretch) | measured on the schematic (stretch) |
| `pi_step_ss` | `pi.step_ps` |  | 2.455 |  | ps | at most 3 | met on the schematic |
| `pi_inl_ss` | `pi.inl_ps` |  | 1.52 |  | ps | at most 6 | met on the schematic |
| `pi_step` | `pi.step_ps` | 2.8547 | 2.455 | 3.7616 | ps | at most 3 (stretch) | missed on the schematic (stretch) |
| `pi_inl` | `pi.inl_ps` | 2.0307 | 1.52 | 3.2372 | ps | at most 6 (stretch) | met on the schematic (stretch) |
| `pi_step_die` | `lane.pi_step_ps` | 3.29 | 2.829 | 4.2362 | ps | at most 3 (stretch) | missed on the schematic (stretch) |
| `pi_inl_die` | `lane.pi_inl_ps` | 2.3616 | 1.8131 | 3.5574 | ps | at most 6 (stretch) | met on the schematic (stretch) |
| `model_eye_height` | `lane.model_eye_height_mv` | 279.56 | 234.32 | 220.37 | mV | at least 60 | met on the schematic |
| `model_eye_width` | `lane.model_eye_width_ui` | 0.916 | 0.88 | 0.856 | UI | at least 0.4 | met on the schematic |
| `model_eye_height_ss` | `model.eye_height_mv` |  | 239 |  | mV | at least 60 | met on the schematic |
| `eye_net_noise` | `lane.eye_net_noise_mv` | 190.05 | 159.38 | 117.13 | mV | at least 0 | met on the schematic |
| `device_noise` | `lane.model_noise_mv_rms` | 5.2152 | 4.406 | 5.7619 | mV | printed (stretch) | measured on the schematic (stretch) |
| `timing_margin` | `lane.model_timing_margin_ui` | 0.59799 | 0.57635 | 0.42009 | UI | at least 0.25 (stretch) | met on the schematic (stretch) |
| `timing_margin_noise` | `lane.timing_margin_noise_ui` | 0.40999 | 0.39635 | 0.16809 | UI | at least 0.25 (stretch) | missed on the schematic (stretch) |
| `cdr_lock` | `lane.model_cdr_lock_us` | 0.95 | 1.018 | 1.132 | us | at most 4 (stretch) | met on the schematic (stretch) |
| `logic_failures` | `logic.failures` | 0 |  |  |  | at most 0 | met |
| `logic_cases` | `logic.cases` | 17 |  |  | cases | at least 4 | met |
| `reset_unknowns` | `reset.unknown_outputs` | 0 |  |  | bits | at most 0 | met |
| `flow_route_violations` | `flow.route_violations` | 0 |  |  |  | at most 0 | met |
| `flow_setup_slack_ss` | `flow.setup_slack_ss_ns` | 0.0403 |  |  | ns | at least 0 | met |
| `flow_hold_slack_ss` | `flow.hold_slack_ss_ns` | 0.0474 |  |  | ns | at least 0 | met |
| `flow_setup_slack_ff` | `flow.setup_slack_ff_ns` | 0.1788 |  |  | ns | at least 0 | met |
| `flow_hold_slack_ff` | `flow.hold_slack_ff_ns` | 0.0168 |  |  | ns | at least 0 | met |
| `flow_derate` | `flow.derate_pct` | 5 |  |  | % | at least 5 | met |
| `flow_word_clock` | `flow.word_clock_period_ns` | 2 |  |  | ns | at most 2 | met |
| `flow_stream_clock` | `flow.stream_clock_period_ns` | 0.5 |  |  | ns | at most 0.5 | met |
| `dfe_channel_loss` | `channel.long_loss_8g_db` |  |  |  | dB | at least 25 | not measured |
| `dfe_channel_pulse_check` | `channel.long_pulse_error_pct` |  |  |  | % | at most 5 | not measured |
| `dfe_model_eye_height` | `lane.dfe_model_eye_height_mv` |  |  |  | mV | at least 60 | not measured |
| `dfe_model_off_eye_height` | `lane.dfe_model_off_eye_height_mv` |  |  |  | mV | printed (stretch) | not measured (stretch) |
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
| `dfe_model_eye_net_noise` | `lane.dfe_model_eye_net_noise_mv` |  |  |  | mV | at least 0 (stretch) | not measured (stretch) |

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
| `lane.code_pi` | 12 | 3 | 53 |
| `lane.slicer_raw_de_mv` | 3.9649 | 4.2191 | 3.889 |
| `lane.slicer_raw_do_mv` | 2.3066 | 2.4853 | 2.9584 |
| `lane.slicer_raw_ee_mv` | 14.135 | 15.094 | 13.44 |
| `lane.slicer_raw_eo_mv` | -13.547 | -13.092 | -14.333 |
| `lane.frontend_raw_mv` | 21.395 | 16.34 | 24.877 |
| `lane.frontend_trimmed_mv` | -3.5126 | -2.7174 | -5.8151 |
| `lane.model_eye_height_mv` | 279.56 | 234.32 | 220.37 |
| `lane.model_cdr_lock_us_p300` | 0.922 | 1.018 | 1.132 |
| `lane.model_cdr_lock_us_m300` | 0.95 | 0.718 | 1.064 |
| `lane.model_cdr_unlocked_runs` | 0 | 0 | 0 |
| `lane.train_cdr_retried` | 0 | 0 | 0 |
| `lane.lane_op_zero_trims` | 0 | 0 | 0 |
| `lane.lane_cpu_s_per_ui` | 1.2289 | 1.1636 | 1.1593 |
| `lane.code_tsk` | 11 | 11 | 12 |
| `lane.train_skew_timed_out` | 0 | 0 | 0 |
| `lane.pi_edge_skew_ps` | -3.9313 | -4.9716 | -3.3478 |
| `lane.pi_edge_skew_trimmed_ps` | -1.8968 | -2.6555 | 2.395 |
| `lane.pi_odd_skew_ckd_b_ps` | 0.56204 | -0.51333 | -0.88329 |
| `lane.pi_odd_skew_cke_b_ps` | -2.2953 | -2.7647 | -2.5342 |
| `lane.model_cdr_lock_skew_code` | 11 | 11 | 12 |
| `model.boost_code` |  | 1 |  |
| `model.eye_net_mv` |  | 229.18 |  |
| `model.noise_mv_rms` |  | 4.4187 |  |
| `model.noise_frontend_mv_rms` |  | 3.9129 |  |
| `model.noise_slicer_mv_rms` |  | 2.0528 |  |
| `model.bathtub_opening_1e12_ui` |  | 0.81651 |  |
| `model.cdr_lock_us_p300` |  | 0.806 |  |
| `model.cdr_lock_us_m300` |  | 0.894 |  |
| `model.budget_frontend_offset_mv` |  | 3.4766 |  |
| `pi.skew_trim_range_ps` | 15.422 | 20.089 | 12.731 |
| `pi.skew_trim_step_ps` | 1.05 | 1.3911 | 0.86503 |

Each bench's CPU minutes a corner (`bench_cpu_s`, printed by kascaderx/benchcpu.py after the bench: user and system time of the bench and every process it ran):

| bench | tt | ss | ff | runs | CPU minutes in all |
|---|---|---|---|---|---|
| `lane` | 17.4 | 17.0 | 18.2 | 3 | 52.6 |
| `pi` | 8.4 | 8.0 | 7.7 | 3 | 24.1 |
| `flow` | 18.4 |  |  | 1 | 18.4 |
| `slicer` | 4.2 | 3.6 | 3.7 | 3 | 11.5 |
| `model` |  | 4.5 |  | 1 | 4.5 |
| `ctle` | 0.9 | 1.0 | 0.9 | 3 | 2.9 |
| `logic` | 1.6 |  |  | 1 | 1.6 |
| `sdc` | 0.3 |  |  | 1 | 0.3 |
| `channel` | 0.2 |  |  | 1 | 0.2 |
| `reset` | 0.1 |  |  | 1 | 0.1 |
| all benches of the spec check |  |  |  |  | 116.4 |

| planted fault | CPU minutes of its bench runs |
|---|---|
| `ctle_boost_switch_gate` | 1.0 |
| `ctle_zero_cap` | 4.8 |
| `flow_stream_period` | 0.3 |
| `frontend_trim_polarity` | 2.6 |
| `logic_bbpd_sign` | 1.5 |
