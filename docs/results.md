# Results of the sign-off run

Written by `build/venv/bin/python -m kascaderx.results` (kascaderx/results.py) from the files of one sign-off run (`spec/values.csv`, `spec/table.md` and each bench run's log, which signoff leaves) and `.ci/run`'s record of itself; do not edit by hand. Every figure below is that run's.

Run: `.ci/run` on commit `7e22013`, 2026-12-22, on 2 cores (`nproc`); 51.0 minutes of wall time in all (49.3 of them in `signoff run`), 97.4 CPU minutes (user and system time of `.ci/run` and everything it ran, bash's `times`). The status is signoff's: *on the schematic* where the bench ran on the hand-written transistor netlists (nothing on this kit is an extracted layout); the bench named before the figure's dot says what made the figure (README, Results).

| row | figure | tt | ss | ff | unit | limit | signoff's status |
|---|---|---|---|---|---|---|---|
| `channel_loss` | `channel.loss_8g_db` | 15.15 |  |  | dB | at least 15 | met on the schematic |
| `channel_pulse_check` | `channel.pulse_error_pct` | 0.0621 |  |  | % | at most 5 | met on the schematic |
| `prbs_tt` | `lane.bit_errors` | 0 |  |  |  | at most 0 | met on the schematic |
| `prbs` | `lane.bit_errors` | 0 | 0 | 0 |  | at most 0 | met on the schematic |
| `prbs_bits` | `lane.bits_checked` | 304 | 296 | 304 | bits | at least 254 | met on the schematic |
| `eye_height_ss` | `lane.eye_height_mv` |  | 237.83 |  | mVppd | at least 60 | met on the schematic |
| `eye_width_ss` | `lane.eye_width_ui` |  | 0.864 |  | UI | at least 0.4 | met on the schematic |
| `eye_height` | `lane.eye_height_mv` | 274.73 | 237.83 | 249.02 | mVppd | at least 60 (stretch) | met on the schematic (stretch) |
| `eye_width` | `lane.eye_width_ui` | 0.864 | 0.864 | 0.92 | UI | at least 0.4 (stretch) | met on the schematic (stretch) |
| `latency_ss` | `lane.latency_ui` |  | 14.318 |  | UI | at most 24 | met on the schematic |
| `latency` | `lane.latency_ui` | 13.649 | 14.318 | 13.162 | UI | at most 24 (stretch) | met on the schematic (stretch) |
| `energy_tt` | `lane.energy_pj_per_bit` | 0.19803 |  |  | pJ/bit | at most 1 | met on the schematic |
| `pd_eye_error` | `lane.pd_eye_error_pct` | 2.2811 | 2.046 | 8.0966 | % | at most 20 | met on the schematic |
| `ctle_peaking_ss` | `ctle.peaking_db` |  | 17.861 |  | dB | at least 12 | met on the schematic |
| `ctle_peaking` | `ctle.peaking_db` | 19.037 | 17.861 | 17.566 | dB | at least 12 (stretch) | met on the schematic (stretch) |
| `slicer_offset_trimmed` | `slicer.offset_trimmed_mv` | 4.572 | 3.7673 | 5.2934 | mV | at most 10 | met on the schematic |
| `slicer_offset_raw` | `slicer.offset_raw_mv` | 26.637 | 27.226 | 25.828 | mV | printed (stretch) | measured on the schematic (stretch) |
| `slicer_trim_step` | `slicer.trim_step_mv` | 1.3881 | 1.4611 | 1.4702 | mV | at most 1.5 | met on the schematic |
| `slicer_trim_range` | `slicer.trim_range_mv` | 41.651 | 43.561 | 44.068 | mV | at least 45 | missed on the schematic |
| `frontend_offset_trimmed` | `ctle.frontend_offset_trimmed_mv` | 4.6444 | 3.4766 | 7.0049 | mV | at most 10 | met on the schematic |
| `frontend_offset_trimmed_ss` | `ctle.frontend_offset_trimmed_mv` |  | 3.4766 |  | mV | at most 10 | met on the schematic |
| `frontend_offset_raw` | `ctle.frontend_offset_mv` | 27.291 | 21.133 | 34.693 | mV | printed (stretch) | measured on the schematic (stretch) |
| `pi_step_ss` | `pi.step_ps` |  | 2.4376 |  | ps | at most 3 | met on the schematic |
| `pi_inl_ss` | `pi.inl_ps` |  | 1.5376 |  | ps | at most 6 | met on the schematic |
| `pi_step` | `pi.step_ps` | 2.8733 | 2.4376 | 3.7733 | ps | at most 3 (stretch) | missed on the schematic (stretch) |
| `pi_inl` | `pi.inl_ps` | 1.9497 | 1.5376 | 3.2346 | ps | at most 6 (stretch) | met on the schematic (stretch) |
| `pi_step_die` | `lane.pi_step_ps` | 3.5079 | 4.796 | 3.9756 | ps | at most 3 (stretch) | missed on the schematic (stretch) |
| `pi_inl_die` | `lane.pi_inl_ps` | 4.0741 | 4.2923 | 4.5283 | ps | at most 6 (stretch) | met on the schematic (stretch) |
| `model_eye_height` | `lane.model_eye_height_mv` | 268.46 | 232.97 | 228.85 | mV | at least 60 | met on the schematic |
| `model_eye_width` | `lane.model_eye_width_ui` | 0.916 | 0.876 | 0.912 | UI | at least 0.4 | met on the schematic |
| `model_eye_height_ss` | `model.eye_height_mv` |  | 240.18 |  | mV | at least 60 | met on the schematic |
| `eye_net_noise` | `lane.eye_net_noise_mv` | 178.95 | 158.03 | 125.54 | mV | at least 0 | met on the schematic |
| `device_noise` | `lane.model_noise_mv_rms` | 5.2152 | 4.406 | 5.8374 | mV | printed (stretch) | measured on the schematic (stretch) |
| `timing_margin` | `lane.model_timing_margin_ui` | 0.51476 | 0.46281 | 0.46752 | UI | at least 0.25 (stretch) | met on the schematic (stretch) |
| `timing_margin_noise` | `lane.timing_margin_noise_ui` | 0.32676 | 0.28681 | 0.19152 | UI | at least 0.25 (stretch) | missed on the schematic (stretch) |
| `cdr_lock` | `lane.model_cdr_lock_us` | 2.716 | 1.378 | 13 | us | at most 4 (stretch) | missed on the schematic (stretch) |
| `logic_failures` | `logic.failures` | 0 |  |  |  | at most 0 | met |
| `logic_cases` | `logic.cases` | 13 |  |  | cases | at least 4 | met |
| `reset_unknowns` | `reset.unknown_outputs` | 0 |  |  | bits | at most 0 | met |
| `flow_route_violations` | `flow.route_violations` | 0 |  |  |  | at most 0 | met |
| `flow_setup_slack_ss` | `flow.setup_slack_ss_ns` | 0.1057 |  |  | ns | at least 0 | met |
| `flow_hold_slack_ss` | `flow.hold_slack_ss_ns` | 0.047 |  |  | ns | at least 0 | met |
| `flow_setup_slack_ff` | `flow.setup_slack_ff_ns` | 0.1783 |  |  | ns | at least 0 | met |
| `flow_hold_slack_ff` | `flow.hold_slack_ff_ns` | 0.0161 |  |  | ns | at least 0 | met |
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
| `lane.code_boost` | 1 | 1 | 2 |
| `lane.code_tde` | 31 | 31 | 31 |
| `lane.code_tdo` | 31 | 31 | 30 |
| `lane.code_tee` | 23 | 23 | 23 |
| `lane.code_teo` | 42 | 41 | 42 |
| `lane.code_tfe` | 39 | 39 | 40 |
| `lane.code_pi` | 53 | 14 | 56 |
| `lane.slicer_raw_de_mv` | 3.9649 | 4.2191 | 3.889 |
| `lane.slicer_raw_do_mv` | 2.3066 | 2.4853 | 2.9584 |
| `lane.slicer_raw_ee_mv` | 14.135 | 15.094 | 13.44 |
| `lane.slicer_raw_eo_mv` | -13.547 | -13.092 | -14.333 |
| `lane.frontend_raw_mv` | 21.395 | 16.34 | 19.224 |
| `lane.frontend_trimmed_mv` | -3.5126 | -2.7174 | -5.3233 |
| `lane.model_eye_height_mv` | 268.46 | 232.97 | 228.85 |
| `lane.model_cdr_lock_us_p300` | 2.716 | 0.982 | 13 |
| `lane.model_cdr_lock_us_m300` | 0.874 | 1.378 | 0.836 |
| `lane.model_cdr_unlocked_runs` | 0 | 0 | 4 |
| `lane.train_cdr_retried` | 0 | 0 | 0 |
| `lane.lane_op_zero_trims` | 0 | 0 | 0 |
| `lane.lane_cpu_s_per_ui` | 1.0335 | 1.0286 | 1.0629 |
| `model.boost_code` |  | 1 |  |
| `model.eye_net_mv` |  | 230.36 |  |
| `model.noise_mv_rms` |  | 4.4187 |  |
| `model.noise_frontend_mv_rms` |  | 3.9129 |  |
| `model.noise_slicer_mv_rms` |  | 2.0528 |  |
| `model.bathtub_opening_1e12_ui` |  | 0.81651 |  |
| `model.cdr_lock_us_p300` |  | 0.934 |  |
| `model.cdr_lock_us_m300` |  | 0.97 |  |
| `model.budget_frontend_offset_mv` |  | 3.4766 |  |

Each bench's CPU minutes a corner (`bench_cpu_s`, printed by kascaderx/benchcpu.py after the bench: user and system time of the bench and every process it ran):

| bench | tt | ss | ff | runs | CPU minutes in all |
|---|---|---|---|---|---|
| `lane` | 11.7 | 11.6 | 12.5 | 3 | 35.8 |
| `flow` | 18.6 |  |  | 1 | 18.6 |
| `pi` | 4.8 | 5.6 | 4.6 | 3 | 15.1 |
| `slicer` | 3.5 | 3.3 | 3.3 | 3 | 10.1 |
| `model` |  | 3.7 |  | 1 | 3.7 |
| `ctle` | 0.9 | 0.9 | 1.0 | 3 | 2.8 |
| `logic` | 0.9 |  |  | 1 | 0.9 |
| `sdc` | 0.3 |  |  | 1 | 0.3 |
| `channel` | 0.2 |  |  | 1 | 0.2 |
| `reset` | 0.1 |  |  | 1 | 0.1 |
| all benches of the spec check |  |  |  |  | 87.5 |

| planted fault | CPU minutes of its bench runs |
|---|---|
| `ctle_boost_switch_gate` | 0.8 |
| `ctle_zero_cap` | 3.8 |
| `flow_stream_period` | 0.3 |
| `frontend_trim_polarity` | 2.1 |
| `logic_bbpd_sign` | 0.9 |
