# Results of the sign-off run

Written by `build/venv/bin/python -m kascaderx.results` (kascaderx/results.py) from the files of one sign-off run (`spec/values.csv`, `spec/table.md` and each bench run's log, which signoff leaves) and `.ci/run`'s record of itself; do not edit by hand. Every figure below is that run's.

Run: `.ci/run` on a clean clone of commit `48be115`, 2026-12-21, on 2 cores (`nproc`); 106.9 minutes of wall time in all (105.0 of them in `signoff run`), 206.2 CPU minutes (user and system time of `.ci/run` and everything it ran, bash's `times`). The status is signoff's: *on the schematic* where the bench ran on the hand-written transistor netlists (nothing on this kit is an extracted layout); the bench named before the figure's dot says what made the figure (README, Results).

| row | figure | tt | ss | ff | unit | limit | signoff's status |
|---|---|---|---|---|---|---|---|
| `channel_loss` | `channel.loss_8g_db` | 15.15 |  |  | dB | at least 15 | met on the schematic |
| `channel_pulse_check` | `channel.pulse_error_pct` | 0.0621 |  |  | % | at most 5 | met on the schematic |
| `prbs_tt` | `lane.bit_errors` | 0 |  |  |  | at most 0 | met on the schematic |
| `prbs` | `lane.bit_errors` | 0 | 0 | 0 |  | at most 0 | met on the schematic |
| `prbs_bits` | `lane.bits_checked` | 298 | 297 | 298 | bits | at least 254 | met on the schematic |
| `eye_height_ss` | `lane.eye_height_mv` |  | 220.14 |  | mVppd | at least 60 | met on the schematic |
| `eye_width_ss` | `lane.eye_width_ui` |  | 0.872 |  | UI | at least 0.4 | met on the schematic |
| `eye_height` | `lane.eye_height_mv` | 258.35 | 220.14 | 187.53 | mVppd | at least 60 (stretch) | met on the schematic (stretch) |
| `eye_width` | `lane.eye_width_ui` | 0.88 | 0.872 | 0.808 | UI | at least 0.4 (stretch) | met on the schematic (stretch) |
| `latency_ss` | `lane.latency_ui` |  | 14.465 |  | UI | at most 24 | met on the schematic |
| `latency` | `lane.latency_ui` | 13.589 | 14.465 | 13.31 | UI | at most 24 (stretch) | met on the schematic (stretch) |
| `energy_tt` | `lane.energy_pj_per_bit` | 0.076598 |  |  | pJ/bit | at most 1 | met on the schematic |
| `pd_eye_error` | `lane.pd_eye_error_pct` | 4.2496 | 13.7 | 0.2446 | % | at most 20 | met on the schematic |
| `ctle_peaking_ss` | `ctle.peaking_db` |  | 18.052 |  | dB | at least 12 | met on the schematic |
| `ctle_peaking` | `ctle.peaking_db` | 18.953 | 18.052 | 17.304 | dB | at least 12 (stretch) | met on the schematic (stretch) |
| `slicer_offset_trimmed` | `slicer.offset_trimmed_mv` | 4.6104 | 3.7864 | 5.3311 | mV | at most 10 | met on the schematic |
| `slicer_offset_raw` | `slicer.offset_raw_mv` | 26.642 | 27.23 | 25.836 | mV | printed (stretch) | measured on the schematic (stretch) |
| `slicer_trim_step` | `slicer.trim_step_mv` | 1.3984 | 1.4667 | 1.4808 | mV | at most 1.5 | met on the schematic |
| `slicer_trim_range` | `slicer.trim_range_mv` | 41.946 | 43.723 | 44.368 | mV | at least 45 | missed on the schematic |
| `frontend_offset_trimmed` | `ctle.frontend_offset_trimmed_mv` | 4.4459 | 4.085 | 6.109 | mV | at most 10 | met on the schematic |
| `frontend_offset_raw` | `ctle.frontend_offset_mv` | 59.348 | 42.977 | 75.874 | mV | printed (stretch) | measured on the schematic (stretch) |
| `pi_step_ss` | `pi.step_ps` |  | 2.6711 |  | ps | at most 3 | met on the schematic |
| `pi_inl_ss` | `pi.inl_ps` |  | 2.4439 |  | ps | at most 6 | met on the schematic |
| `pi_step` | `pi.step_ps` | 3.4059 | 2.6711 | 4.3985 | ps | at most 3 (stretch) | missed on the schematic (stretch) |
| `pi_inl` | `pi.inl_ps` | 3.0058 | 2.4439 | 4.5324 | ps | at most 6 (stretch) | met on the schematic (stretch) |
| `pi_step_die` | `lane.pi_step_ps` |  |  |  | ps | at most 3 (stretch) | not measured (stretch) |
| `pi_inl_die` | `lane.pi_inl_ps` |  |  |  | ps | at most 6 (stretch) | not measured (stretch) |
| `model_eye_height` | `model.eye_height_mv` | 268.05 | 234.85 | 225.83 | mV | at least 60 | met on the schematic |
| `model_eye_width` | `model.eye_width_ui` | 0.884 | 0.852 | 0.912 | UI | at least 0.4 | met on the schematic |
| `model_eye_height_ss` | `model.eye_height_mv` |  | 234.85 |  | mV | at least 60 | met on the schematic |
| `eye_net_noise` | `model.eye_net_noise_mv` | 88.059 | 80.581 | 36.773 | mV | at least 0 | met on the schematic |
| `device_noise` | `model.noise_mv_rms` | 11.966 | 10.178 | 12.366 | mV | printed (stretch) | measured on the schematic (stretch) |
| `timing_margin` | `model.timing_margin_ui` | 0.48019 | 0.45937 | 0.43813 | UI | at least 0.25 (stretch) | met on the schematic (stretch) |
| `timing_margin_noise` | `lane.timing_margin_noise_ui` |  |  |  | UI | at least 0.25 (stretch) | not measured (stretch) |
| `cdr_lock` | `model.cdr_lock_us` | 0.854 | 1.13 | 13 | us | at most 4 (stretch) | missed on the schematic (stretch) |
| `logic_failures` | `logic.failures` | 0 |  |  |  | at most 0 | met |
| `logic_cases` | `logic.cases` | 7 |  |  | cases | at least 4 | met |
| `reset_unknowns` | `reset.unknown_outputs` | 0 |  |  | bits | at most 0 | met |
| `flow_route_violations` | `flow.route_violations` | 0 |  |  |  | at most 0 | met |
| `flow_setup_slack_ss` | `flow.setup_slack_ss_ns` | 0.1176 |  |  | ns | at least 0 | met |
| `flow_hold_slack_ss` | `flow.hold_slack_ss_ns` | 0.0483 |  |  | ns | at least 0 | met |
| `flow_setup_slack_ff` | `flow.setup_slack_ff_ns` | 0.1789 |  |  | ns | at least 0 | met |
| `flow_hold_slack_ff` | `flow.hold_slack_ff_ns` | 0.0192 |  |  | ns | at least 0 | met |
| `flow_derate` | `flow.derate_pct` | 5 |  |  | % | at least 5 | met |
| `flow_word_clock` | `flow.word_clock_period_ns` | 2 |  |  | ns | at most 2 | met |
| `flow_stream_clock` | `flow.stream_clock_period_ns` | 0.5 |  |  | ns | at most 0.5 | met |

Figures that the benches print beside the rows (the same run; `lane` is die 1, *schematic* block runs and the transistor lane, `model` the link model on matched devices):

| figure | tt | ss | ff |
|---|---|---|---|
| `lane.die` | 1 | 1 | 1 |
| `lane.code_boost` | 2 | 1 | 1 |
| `lane.code_tde` | 29 | 29 | 29 |
| `lane.code_tdo` | 30 | 30 | 29 |
| `lane.code_tee` | 21 | 21 | 22 |
| `lane.code_teo` | 42 | 41 | 42 |
| `lane.code_tfe` | 47 | 45 | 45 |
| `lane.code_pi` | 50 | 13 | 58 |
| `lane.slicer_raw_de_mv` | 3.9754 | 4.2247 | 3.8998 |
| `lane.slicer_raw_do_mv` | 2.311 | 2.4868 | 2.9611 |
| `lane.slicer_raw_ee_mv` | 14.182 | 15.112 | 13.44 |
| `lane.slicer_raw_eo_mv` | -13.558 | -13.097 | -14.344 |
| `lane.frontend_raw_mv` | 33.339 | 32.434 | 49.378 |
| `lane.frontend_trimmed_mv` | -1.8295 | -0.50242 | -2.7631 |
| `lane.model_eye_height_mv` | 247.37 | 189.98 | 187.07 |
| `lane.train_cdr_retried` | 0 | 0 | 0 |
| `lane.lane_op_zero_trims` | 0 | 0 | 0 |
| `lane.lane_cpu_s_per_ui` | 2.1193 | 2.0721 | 1.7696 |
| `model.boost_code` | 1 | 1 | 2 |
| `model.eye_net_mv` | 256.3 | 223.69 | 210.63 |
| `model.noise_mv_rms` | 11.966 | 10.178 | 12.366 |
| `model.noise_frontend_mv_rms` | 11.835 | 9.9691 | 12.245 |
| `model.noise_slicer_mv_rms` | 1.7643 | 2.0537 | 1.7274 |
| `model.bathtub_opening_1e12_ui` | 0.81651 | 0.78451 | 0.84451 |
| `model.cdr_lock_us_p300` | 0.854 | 0.926 | 1.19 |
| `model.cdr_lock_us_m300` | 0.74 | 1.13 | 13 |
| `model.budget_frontend_offset_mv` | 4.4459 | 4.085 | 6.109 |

Each bench's CPU minutes a corner (`bench_cpu_s`, printed by kascaderx/benchcpu.py after the bench: user and system time of the bench and every process it ran):

| bench | tt | ss | ff | runs | CPU minutes in all |
|---|---|---|---|---|---|
| `lane` | 26.7 | 26.4 | 25.0 | 3 | 78.1 |
| `pi` | 11.4 | 11.6 | 11.4 | 3 | 34.4 |
| `flow` | 21.2 |  |  | 1 | 21.2 |
| `slicer` | 6.7 | 4.8 | 4.2 | 3 | 15.6 |
| `ctle` | 1.7 | 1.7 | 2.0 | 3 | 5.4 |
| `model` | 1.6 | 1.9 | 1.8 | 3 | 5.4 |
| `logic` | 0.5 |  |  | 1 | 0.5 |
| `channel` | 0.3 |  |  | 1 | 0.3 |
| `reset` | 0.1 |  |  | 1 | 0.1 |
| all benches of the spec check |  |  |  |  | 161.0 |

| planted fault | CPU minutes of its bench runs |
|---|---|
| `ctle_boost_switch_gate` | 1.4 |
| `ctle_zero_cap` | 10.6 |
| `flow_stream_period` | 19.8 |
| `frontend_trim_polarity` | 10.6 |
| `logic_bbpd_sign` | 0.3 |
