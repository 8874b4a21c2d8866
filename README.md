# kascaderx

kascaderx is the receive half of a 16 Gb/s NRZ serial port, from the differential pad to a 32-bit
word at 500 MHz: termination, a two-stage continuous-time equaliser with a 6-bit offset trim on
its first stage, four half-rate slicers with 6-bit offset trims, two phase interpolators and a
divider chain, four 1:4 demultiplexers into eight 2 Gb/s data streams and eight edge streams, and
synthesised logic that makes the word and trains the lane (each slicer's offset calibration, then
the front end's, a second-order bang-bang CDR, the edge clock's skew trim, a sequencer with
time-outs, PRBS7 generator and checker, a register block). The sign-off lane is one die: every transistor carries its own
threshold draw (die 1 of the project's draw table), and the lane trains itself around that die. It is a pre-layout design on the ASAP7
predictive FinFET models at 0.7 V +-5 %, 0 to 100 C: hand-written SPICE circuits in ngspice 45,
synthesisable SystemVerilog taken through the kit's stock OpenROAD flow to a routed layout, and a
link model in Python (peak-distortion eye, voltage and timing budgets, CDR lock).

The lane has a second mode, built and not yet signed off: a half-rate, one-tap loop-unrolled
(speculative) decision-feedback equaliser behind the same front end, with a -h slicer beside each
half's data slicer, a 6-bit threshold DAC in every slicer, the selection in CMOS after the SR
latches (`dfe_sel`), an error slicer on the even half, and sign-sign LMS with a hopping error
threshold in the logic (`dfe_lms`). It is shown on a long bench channel of 26.04 dB at 8 GHz
(`benches/fixtures/channel_long.sp`); the section "The DFE mode" below says what is met and what
is not.

## Block diagram

```
            ck0 ck90 ck180 ck270 (bench, 8 GHz)          iref (bench, 20 uA)
                      |                                     |
             +--------+--------+                        bias_gen --> every block's bias
             |                 |
        pi_slice (data)   pi_slice (edge, inputs turned 90 deg)   <-- pi_ip_0 .. pi_qm_e (shared word:
                                                                       the code decoded, 20 enables)
             |                 |
        clk_trim x2       clk_trim x2 <-- tsk_0..3 (cke_b's skew trim; the other three held at code 8)
          ckd  ckd_b        cke  cke_b ---------------------------+
                                                                 |
   pad_p --+ |                  |                                |
           rx_term -> lvl_shift -> ctle_stage -> ctle_stage --+-> slicer de (ckd)   -> demux_1to4      -> d_0 d_2 d_4 d_6
   pad_n --+     fe_trim^  (b1_*)        (b2_*)   [neg. C]   +-> slicer do (ckd_b) -> demux_1to4_do   -> d_1 d_3 d_5 d_7
              (tfe_0..5)
                                                             +-> slicer ee (cke)   -> demux_1to4_late -> e_0 e_2 e_4 e_6
                                                             +-> slicer eo (cke_b) -> demux_1to4_eo   -> e_1 e_3 e_5 e_7
   ckd -> div2 -> 4 GHz -> div2 -> ck2g (2 GHz) -> div2 -> 1 GHz -> div2 -> ck500m (500 MHz)

   d_*, e_*, ck2g, ck500m --> rx_logic (rtl/, synthesised, routed by the stock OpenROAD flow: flow/)
                                 rx_deser -> word[31:0], edge[31:0] at 500 MHz
                                 offset_cal -> cal, tde/tdo/tee/teo_0..5   (each slicer trimmed in turn)
                                 fe_cal -> tfe_0..5, tx_idle                (then the front end, by the slicers)
                                 cdr_bbpd -> cdr_filter -> pi_decode -> pi_ip_0 .. pi_qm_e  (Alexander,
                                                           proportional + integral; the code decoded and registered)
                                 skew_cal -> tsk_0..3                       (cke_b against cke: the edge
                                                           slicers' votes balanced, after the CDR locks)
                                 train_seq, prbs7_gen, prbs7_chk, rx_regs -> b1_*, b2_*, status
                                 dfe_lms -> dfe_en, h_0..5, lv_0..5        (the DFE mode: h and the data
                                                           level by sign-sign LMS, after the skew step)

   The DFE mode adds, on the slicer input net: slicer ne (ckd, threshold -h) beside de (+h), slicer
   no (ckd_b, -h) beside do (+h), dfe_sel on each half between the two slicers' outputs and the
   half's demultiplexer (the other half's selected decision picks), and the error slicer xe (ckd,
   threshold at the level code lv) -> demux_1to4 -> x_0..x_3; dfe_bias copies the slicers' bias
   for the three. With dfe_en low dfe_sel passes de and do, h and lv are 0: the first mode.
```

## Results

Every sign-off figure is in the generated tables below (and in `docs/results.md`), written by
`build/venv/bin/python -m kascaderx.results` from one sign-off run's own files: signoff's
`spec/values.csv` and `spec/table.md`, each bench run's printed figures, and `.ci/run`'s record of
itself. The tables name that run (commit, date, cores, wall and CPU time), so a figure there is
that run's and no other's; the prose of this README and of the datasheet cites them by row or by
`bench.figure` instead of repeating their numbers. **Schematic** figures come from ngspice on the
hand-written transistor netlists with their stated wire loads (nothing on this kit is an
extracted layout); **model** figures from the link model (`kascaderx/model.py`) on that corner's
block simulations (estimates); **RTL** from Icarus; **layout** from the OpenROAD timer on the
routed, extracted logic. The lane is die 1: every one of its transistors carries its threshold
draw (`kascaderx/mismatch.py`), and its codes come from training around the model of that die
(`lane.code_*`). Its transistor runs compare about 300 PRBS7 bits each (`lane.bits_checked`),
with jitter-free clocks and noiseless devices: they prove no low error rate. The model's rates
are estimates at Q = 7.03 (an estimated 1e-12) with 0.3 ps rms random jitter and the device
noise of `lane.model_noise_mv_rms` (the sign-off die's, measured as the specification defines `model.noise_mv_rms`: the front end's `.noise` at the slicer input and the slicer's
input-referred estimate); supply noise and crosstalk are left out.

<!-- results: written by `python -m kascaderx.results` from the sign-off run; do not edit by hand -->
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
<!-- results: end -->

**Channels.** The whole chain runs on any passive channel file (below, `make lane CHANNEL=FILE`).
Design runs at tt (schematic, die 1, trained; not sign-off runs; docs/datasheet.md section 10):
the project's own stub channel (12.5 dB at 8 GHz, reflections and a notch near 11 GHz) 0 errors in
299, eye 359.4 mV, pd_eye_error 15.7 %; its 10 dB line 0 in 298, 425.5 mV, 13.3 % (both on commit
`8a49673`); the channel bench's own Touchstone file of the fixture, fitted by
`kascaderx.touchstone`, 0 in 300, 259.2 mV / 0.880 UI (commit `e2c9c0b`). The measured-like long
channel (`tests/cases/channel_long.s4p`: 7975 ps of flight, 127.6 UI, printed apart and taken out
of the runs; `GATE_NS=7.8`; commit `ba0b7f5`): 0 errors in 298 / 295 / 298 at tt / ss / ff,
eye 393.4 / 352.8 / 335.3 mV, model 480.9 / 410.6 / 407.4 mV, pd_eye_error 22.2 / 16.4 / 21.5 %
(above 20 % at tt and ff: listed in `signoff/pending`); the same cable as a subcircuit at tt 0 in
298, 356.4 mV, 7.2 % (docs/datasheet.md section 10).

**The logic's energy** is bench `flow`'s power report with a trained run's activity replayed on
the routed netlist (layout; `flow.*` in the tables). The receiver's energy per bit with the logic
is the lane's `lane.energy_pj_per_bit` (schematic, tt) plus the logic's pJ/b at the slow or fast
library (layout), both from the same sign-off run: the sum is not itself a measured figure.

**What is not met.** Row `slicer_trim_range` is out of reach after three recorded attempts
(`docs/notes/slicer-trim-range-attempt-1.md` to `-3.md`, the locked row's records): the step row
and the range row together need every trim step within 3 % at every corner, which no reference on
this kit's supplies and passives holds; a seventh trim bit would. The stretch rows that miss are
marked *missed* in the table. Among them is the sign-off die's data interpolator step as drawn
(`pi_step_die`), after three recorded attempts (docs/notes/timing-margin-noise-attempts.md): the
front end's noise more than halved, the interpolator's sources and restoring stage sized for
mismatch, and its bias mirrors. The die's margin with device noise (`timing_margin_noise`)
meets its 0.25 UI at tt and ss and misses it at ff, where the device noise, the interpolator's
code-change transient, INL and step and the CDR's dither take the rest. The sign-off die's model
CDR (stretch row `cdr_lock`) now locks at both offsets at every corner, on the die's interpolators
measured over all 64 codes on the four clock nets and with the edge clock's skew trimmed; the
other dies' locks are in the dies record below (docs/notes/die-cdr-lock-plus-300-ppm.md). All of
it is in `signoff/pending` (printed by CI) and docs/datasheet.md, section 8.

**What is calibrated.** Each slicer's offset (its own input short, then the rule), then the front
end's (the transmitter idle, decided by the calibrated data slicers): rows
`slicer_offset_trimmed` (the four first-mode slicers of each of 20 dies, each with its die's draws
of bias_gen) and `frontend_offset_trimmed` over 20 dies, against the raw `slicer_offset_raw` and
`frontend_offset_raw`; the project's row `slicer_cal_failures` counts the dies on which a slicer's
calibration times out. The trim's reach is measured on the four slicers together on the lane's
clocking (each on its own clock net from rx_clocks and its own bias line), where a slicer beside
static stand-ins had shown a reach the lane did not have (docs/notes/slicer-trim-shared-bias.md). Every calibration decision is a majority over 16
words, the front end's calibration fails plainly when the line is not idle, the CDR's lock
indicator asks for data that passes the PRBS7 check (a phase parked on the data's edge is not
lock), and the sequencer's retry is a register field (docs/datasheet.md, sections 3 and 5). Bench
`lane` trains under the corner's device noise (`lane.model_noise_mv_rms`, seeded). The edge clock's
skew is trimmed: after the CDR locks, the logic sets `cke_b`'s delay trim so that the two edge
slicers' votes about the data's transitions balance (rtl/skew_cal.sv, cells/clk_trim.sp;
docs/datasheet.md section 5). Not calibrated: the rest of the interpolators' mismatch (die 1's
drawn interpolators over all 64 codes on the four clock nets, which the CDR tracks through; rows
`pi_step_die` and `pi_inl_die` judge them) and each slicer trim's own step errors under mismatch
(docs/notes/slicer-trim-carry-mismatch.md).

**Dies.** `make dies` runs dies 1 to 8 at tt, ss and ff, each as bench `lane` runs die 1, into
the generated record `docs/dies.md` and `docs/plots/dies.png`, which also gives each point's
margin with device noise, its model CDR's lock at +300 and -300 ppm, the skew trim's trained code
and the edge clock's skew before and after it. Its run on commit `d3ebbf5` (the 24 points; 414 CPU
minutes, 77 minutes with six points side by side): no point stops in a check of the die's model,
and every point that ran trained and carried its bits without error; die 8 at ss stopped in its
front end's noise run (no operating point under that run's solver) and was run again alone on
commit `0acdf6b`, which gives that run a second start (`docs/dies-die8-ss.md`: it then met every
limit, 0 errors in 304 bits, its CDR locking in 0.80 / 0.92 us). The dies' model CDR misses the 4
us of row `cdr_lock` at +300 or -300 ppm on 12 of the 24 points (dies 2 and 4 at
every corner, dies 3 and 5 at two, dies 7 and 8 at one); die 1, the sign-off die, and die 6 lock
at every corner. Most of the misses lie where the edge slice sits furthest off its spacing from
the data slice, which the skew trim does not take out (docs/notes/die-cdr-lock-plus-300-ppm.md; `signoff/pending`,
`make.dies_lock`). Each point is schematic, about 300 PRBS7 bits: a short run proves no low error
rate.

The eye at the slicer input at tt (die 1, schematic) and the bench channel's loss are the sign-off
run's of the tables above (bench `lane` and bench `channel`, drawn by `make results` from the files
those benches leave in their run folders; each title names the run's commit); the routed logic
(metals M1 to M6 of the flow's GDS) is a picture drawn with commit `07285b0` by `make layout-plot`,
before the logic's later growth:

![eye at tt](docs/plots/eye_tt.png) ![channel loss](docs/plots/channel_loss.png)

![layout of rx_logic](docs/plots/layout.png)

## The technique: negative-capacitance neutralisation of the equaliser output

The equaliser output is the slicer input, the node most sensitive to parasitics: four slicers,
their calibration switches and their kickback sit on it at 0.7 V. Each equaliser stage carries a
cross-coupled NMOS pair with a capacitor between its sources (`cells/ctle_stage.sp`), which looks
into the node as a negative capacitance of about twice that capacitor and cancels part of the
node's own, so the stage keeps its 8 GHz peaking without more current. Its gain loop (gm x Rl
0.56 / 0.47 / 0.63 at tt / ss / ff: the pair's gm in the operating point of
`benches/design/frontend_op.sp` at boost code 3, commit `44a03b0`, times its load resistor) stays
below one and the capacitor blocks DC, so it cannot latch. What it does (`make negcap-plot`, `benches/negcap.py`, schematic, a design run recorded with
commit `049afa2`: the front end
at boost code 3 with the four real slicers as its load, with and without the pairs): 8 GHz
peaking over DC is 19.0 dB with the pairs and 15.9 dB without at tt, 18.4 dB and 14.7 dB at ss;
the bandwidth above the peak is 17.0 GHz against 16.3 GHz at tt. (With the level shifter's
low-frequency shelf the front end would meet the 12 dB row without the pairs too; on the loaded
net the pairs add 3.1 dB at 8 GHz at tt and 3.7 dB at ss, and 0.7 GHz of bandwidth at tt.)

![negative capacitance](docs/plots/negcap_effect.png)

With the DFE mode's three slicers and its wires on the same node (seven slicers, 2.6 fF of wire a
side) the pairs were not re-tuned: the front end's 8 GHz peaking at boost code 3 is 18.70 / 17.42
/ 17.33 dB at tt / ss / ff against 19.04 / 17.86 / 17.57 dB with four slicers
(`benches/design/dfe_frontend_peaking.py`, schematic, commit `995197e`), above the 12 dB row at
every corner.

## The DFE mode (specification, section 11)

**Architecture.** Half rate, one tap, loop-unrolled: each half's data decision is taken by two
slicers at +h and -h (de and ne on ckd, do and no on ckd_b), and `dfe_sel` (`cells/dfe_sel.sp`,
one inverting gate on the data path) picks one by the other half's selected decision, in CMOS
after the SR latches, so that d_0..d_7 carry the selected decisions and the demultiplexers are
the first mode's. The selection was chosen over digital speculation because its budget is one
gate in this kit and it adds two slicers and two 16-device selectors, where digital speculation
would add two 1:4 demultiplexers (176 devices each) and twice the data streams. h is a 6-bit
code on a current DAC in every slicer (`cells/slicer.sp`, ports `h_0..h_5 hs`; off at code 0);
the error slicer xe sits at a level code lv on the same DAC. The logic's `dfe_lms`
(`rtl/dfe_lms.sv`) adapts h and the data level dlev by sign-sign LMS with a hopping error
threshold: update blocks alternate the hop s = +1 / -1, xe's code is dlev + s h, only samples
whose bit is 1 and whose previous bit has the sign s count, and each 21-word block moves dlev by
the sign of its error votes and h by that sign times s. Training in this mode: the seven slicers'
calibration, the front end's, CDR lock, the skew trim, the DFE step (the CDR running, a 4,096-word
time-out, a saturation flag), PRBS. The CDR keeps its Alexander detector on the edge slicers.

**Timing budget** (`benches/design/dfe_sel_timing.py`, schematic, the data clocks' spacing error
of the dies included, docs/notes/dfe-selection-timing.md): the demultiplexer's first capture
falls 97.1 / 109.4 / 89.7 ps after its clock at tt / ss / ff, and the selected decision is there
with 30.0 / 19.7 / 35.8 ps of set-up slack and 37.7 / 48.8 / 21.6 ps of hold slack; at ss the
select path (the other half's decision through both selectors, plus set-up) takes 149.1 of the
171.9 ps it has.

**What the model shows** (bench lane, model on die 1's schematic block runs on the long channel,
every corner: the tables of "Results" hold the sign-off run's figures): the model picks boost
code 3 with the DFE on and off alike; there the front end has already taken most of the first
post-cursor (p1 / 2 5.09 / 9.11 / 8.83 mV at tt / ss / ff in the sign-off run of `f43b1e8`), so
the DFE eye (73.93 / 62.31 / 54.85 mV) stands 8.4 and 13.1 mV above the DFE-off eye at ss and ff
and 3.4 mV below it at tt, where the two measures differ (the off eye is the link model's edge
form at the CDR's instant, the DFE eye section 11's peak-distortion form at its best instant;
not examined further); the DFE eye holds the 60 mV row at tt and ss and misses it at ff, where the tail
beyond the third post-cursor (28 mV) and a smaller main cursor are what a tap cannot reach
(docs/notes/dfe-architecture-model.md). Device noise at an estimated 1e-12 closes the DFE eye's
net budget at every corner (`lane.dfe_model_eye_net_noise_mv`, negative).

**The DFE lane** (bench `dfe`, `benches/dfe.py`: die 1 trained in the DFE mode around its model on
the long channel, then the transistor lane, 2289 transistors) is built and runs by `make dfe`; it
is not yet in CI (docs/notes/dfe-lane-ci-budget.md). Its one run at ss (schematic, a merge of
commits 3fd3f15 and e7a449c): 0 errors in 296 bits compared, DFE eye 80.17 mV and 0.800 UI about
the trained +h and -h, latency 14.27 UI, 0.175 pJ/bit; it misses dfe.h1_error_pct (178.9 %: the
speculative slicers' and the error slicer's threshold tables differ, and the DAC's first step is
larger than the h this channel needs) and dfe.pd_eye_error_pct (22.26 %). These rows stand in
`signoff/pending` with those figures.

## Set-up and use

Two commands do everything on a machine with the tools listed below:

    make lane CORNER=tt     # the main job: the lane at one corner (tt, ss or ff), trained
    make test               # the tests of the measurement code, the model, the flow's read-back and the logic

**Benchmark (not a timed test).** The generated tables above give each bench's CPU minutes a
corner (`bench_cpu_s`, which `kascaderx.benchcpu` prints after every bench of the sign-off run:
user and system time of the bench and all it ran), the planted faults' and the whole `.ci/run`'s
wall and CPU time, on the cores that run had. Where each bench's time goes and what was cut is in
docs/notes/ci-two-cores.md.

`make lane` builds the Python environment (`build/venv`: numpy, scipy, scikit-rf, matplotlib,
pytest and cocotb from PyPI) on first use, then does what bench `lane` does: it measures the blocks
at the corner and runs the link model (boost code, worst-case eye, budgets, CDR lock), trains the
real logic around the model in Icarus (trim and interpolator codes), runs PRBS7 through the bench
transmitter, channel and pads into the transistor lane on those codes, and prints the codes, bit
errors, bits compared, eye height and width, latency, energy and the model's eye against the
transistors'; it writes `build/lane/eye_CORNER.png` and `build/lane/bathtub_die1_CORNER.png` (a design run's
plots, each naming its commit; `docs/plots` holds the sign-off run's, drawn by `make results`). Other targets:

    make lane CHANNEL=my.s4p        # the whole chain on a user's channel (below)
    make model CORNER=ss            # bench model alone; build/model/ss/plots/ (bathtub, training run)
    make sim BENCH=pi CORNER=ss     # one signoff bench at one corner (signoff sim)
    make flow                       # bench flow: rx_logic through the stock OpenROAD flow into build/flow
    make layout-plot                # docs/plots/layout.png from build/flow's GDS
    make channel-plot               # build/channel_loss.png from a channel run; it also writes
                                    # the channel's 4-port, build/channel/channel.s4p (Touchstone:
                                    # ports 1 in_p, 2 in_n, 3 out_p, 4 out_n, 50 Ohm each), which
                                    # skrf.Network and other S-parameter tools read
    make negcap-plot                # the technique with and without: docs/plots/negcap_effect.png
    make wire-sweep                 # the lane at wsens = 1 and 2 at every corner: docs/wire_sweep.md
    make dies                       # the lane as dies 1 to 8 at every corner: docs/dies.md and
                                    # docs/plots/dies.png (414 CPU minutes, 77 minutes with six
                                    # points side by side: its recorded run)
    make signoff                    # signoff run on every configuration in signoff/
    make results                    # after a sign-off run: docs/results.md, the tables here, the
                                    # datasheet's key figures and docs/plots' sign-off plots

**A user's own channel.** `make lane CHANNEL=FILE [CORNER=tt] [GATE_NS=T]` runs the whole chain
(block runs, link model, training in Icarus, the transistor lane) on the channel in FILE instead
of the bench fixture, into `build/lane/user/STEM_SUFFIX_HASH/CORNER`, a folder of its own to each
file (`kascaderx.lane.user_folder`, HASH from the file's full path; the run prints it, and the eye
plot stays there); FILE may hold spaces (quote it). Run folders and the project's own folder may hold spaces too (the decks name them in quotes); a path holding `$`, a backquote, `{`, `}`, a quote, a tab or a line break is refused in one line, since ngspice cannot name it even in quotes (docs/notes/deck-paths-quoting.md). FILE is either a SPICE subcircuit
`.subckt channel in_p in_n out_p out_n` (in_p/in_n at the transmitter, out_p/out_n at the pads)
or a 4-port Touchstone file (`.s4p`, ports 1 in_p, 2 in_n, 3 out_p, 4 out_n, 50 Ohm each, as the
channel bench writes them, a measured file of a network analyser alike), which
`kascaderx.touchstone` fits first into a passive subcircuit with scikit-rf's `VectorFitting`.

- **Any delay.** The channel's delay (`channel_delay_ps`: the peak of the pulse its S21dd predicts
  for the bench's one-bit source) comes first, before any fit or run, and a file is never refused
  for it. The lane's runs are built for 2 to 10 UI; a channel outside that runs with its bulk
  delay out (`channel_fit_delay_out_ps`), its own delay printed apart: the flight time is not the
  receiver's latency. A Touchstone file gets shorter lossless lines at its transmitter end (a pure
  delay of what is received, with the matched source the lane has); a SPICE subcircuit outside
  the range runs as the fit of its own ac run (`STEM_ac.s4p` in the run folder).
- **The fit.** The delay to the impulse response's front is taken out and put back as two lossless
  50 Ohm lines; error bounds relative to the response (0.5 % over the through, 2 % over the
  receiver end, 5 % over all 16 responses), so that a measured file's noise counts against the
  response; pole pairs 10 to 60 in turn; passivity tested and enforced, and said which; the fit's
  loss at 8 GHz (within 0.1 dB) and its pulse in ngspice (within 1 % of the peak, into 50 Ohm and
  into 75 Ohm loads) checked against the file's own. Its figures print as `channel_fit_*`. When no
  fit passes, the refusal lists each try and the best one.
- **Far-end reflections.** A long channel's echoes between its ends arrive two flights later, a
  delay no rational fit holds; `GATE_NS=T` asks the fit to cut every response from T ns after the
  front (on the file's own frequency grid), and the refusal of an ungated fit says when they are
  what stopped it and which gate would cut them. The gate is never applied unasked.
- **Refused in one line** naming the file: missing, empty, truncated, garbled, not 4-port (by its
  name too: `.s2p` and the like), short of 10 MHz to 20 GHz, a step too coarse for its own delay,
  not passive (a singular value of S above 1.001), or fitted worse than those bounds. The fit
  replaces its output only when every check passed.

The fit alone: `build/venv/bin/python -m kascaderx.touchstone FILE.s4p --out DIR [--gate-ns T]`.
The project's measured-like test file is `tests/cases/channel_long.s4p` (written by
`tests/cases/write_channel_long_s4p.py` from `tests/cases/channel_long.sp`: a 7.5 ns cable
between two board routes with a via stub, 8.0 ns of flight, 12.5 dB at 8 GHz, 10 MHz to 40 GHz in
20 MHz steps, seeded measurement noise on every point).

**The layout.** `make flow` leaves the routed logic in
`build/flow/results/asap7/rx_logic/base/` (`6_final.gds`, `6_final.odb`, `6_final.spef`), the
flow's reports in `build/flow/reports/` and its logs in `build/flow/logs/`. Open the GDS in KLayout
with the platform's layer colours:

    klayout -l $FLOW_HOME/platforms/asap7/KLayout/asap7.lyp build/flow/results/asap7/rx_logic/base/6_final.gds

or script it from Python with the klayout module, as `flow/layout_png.py` does
(`$PYTHON_EXE flow/layout_png.py GDS PNG`). The database opens in OpenROAD's own viewer with
`openroad -gui`, then `read_db build/flow/results/asap7/rx_logic/base/6_final.odb`.

## Sign-off

CI is `.ci/run`: it installs Icarus Verilog from Debian where the machine lacks it, checks the
other tools and the kit, builds the environment, runs `make test`, runs `signoff run` whole on
each configuration in `signoff/`, prints `signoff/pending`, prints each step's wall time and the
CPU time of all it ran, and leaves its record of itself in `build/ci-run.txt` and
`build/ci-times.txt`. After a run, `make results` (`build/venv/bin/python -m kascaderx.results --readme
README.md --datasheet docs/datasheet.md`) writes the results tables (here and in `docs/results.md`),
the datasheet's first-page key figures and the plots of the sign-off figures (`docs/plots/eye_tt.png`,
`bathtub_die1_CORNER.png`, `bathtub_ss.png`, `training_ss.png`, `channel_loss.png`) from that run's own
files; the tables and each plot's title name the run's commit.

CI must fit a machine of two cores within its 120-minute limit: `.ci/run` is kept within 110
minutes on two cores (`taskset -c 0,1 bash .ci/run` on a clean clone), with no row, corner, die,
seed count, bit count or fault dropped (specification, section 10). **Not met at present:** with
the DFE mode's devices in place (the lane at 2289 transistors, seven slicers on the front end's and
interpolators' decks) the two-core run of `a456386` (`taskset -c 0,1` on a clean clone, empty HOME,
`env -i`) took 124.0 minutes of wall time and 241.2 CPU minutes, exit 0, SIGNOFF OPEN: over
section 10's 110 minutes and over CI's 120-minute limit on a machine of two cores
(docs/notes/ci-two-cores.md, its last section). Since then bench `slicer` runs the four
first-mode slicers together and the mismatch run of all four (22 to 25 CPU minutes a corner
against 7): the eight-core run the tables come from (commit `98053e3`, clean clone, empty HOME,
`env -i`) took 54.5 minutes and 322.7 CPU minutes, so on two cores it would take about 160
minutes (not measured). Bench `dfe` (33 CPU
minutes at ss) is kept out of CI for that reason (docs/notes/dfe-lane-ci-budget.md). Before the DFE mode the tables came from a two-core run
(commit `7e22013`, the machine's other six cores idle, exit 0, SIGNOFF OPEN, five faults caught); the same clean clone's `.ci/run` on eight cores, unpinned, took 19.2 minutes
and 91.1 CPU minutes on commit `1a50e71` with the same figures, within the specification's aim of
30. Three cuts brought it there, each measured against the bench it changes and together against
commit `0866504` on the same host in the same hour (the spec check's benches 81.4 against 111.5
CPU minutes, -27.1 %; docs/notes/ci-two-cores.md, last sections): the flow's synthesis keeps
AO221x1 and AO221x2 out, whose pins left the detailed router markers that only its slow
stubborn-tiles iteration cleared (bench flow prints the router's iterations and markers;
docs/notes/flow-route-cost.md); the pulse decks load the front end with `slicer_load`, each
slicer's input side as drawn (241 devices a deck against 441, the waveform within 0.06 mV, bench
lane checking it against whole slicers at every corner; docs/notes/pulse-deck-slicer-load.md);
and the interpolator code arrives decoded from the logic (`rtl/pi_decode.sv`, 20 registered
enables), so the slices' static decoders, 204 of the lane's transistors, are gone
(docs/notes/lane-decoded-pi-code.md). The host's speed moves a bench's CPU by up to 1.6 times
between runs of the same work, so runs are compared by their time points, devices and router
iterations, and CPU minutes are quoted with the run that made them.

Nothing is signed off: only **SIGNOFF PASS** is. SIGNOFF OPEN means that all that failed is on
the open list, `signoff/pending`, which CI prints.

### Tools the project needs

- **signoff**, the machine's sign-off command. It is the project's sign-off: `signoff run
  signoff/kascaderx.toml` judges every row of the specification's limits
  (`signoff/kascaderx.limits.toml`, a copy of the locked file, which signoff's `lock` check
  compares with the lock) at every corner, and plants each `[[fault]]`. Its last line is the
  verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is on
  the open list, `signoff/pending`.
- ngspice 45 with the OSDI BSIM-CMG model, and the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk`).
- Icarus Verilog 12 or 13 (`iverilog`, `vvp`) for the logic benches.
- The OpenROAD flow scripts (ORFS) with their asap7 platform under `$FLOW_HOME` (`/opt/orfs/flow`),
  OpenROAD and Yosys (with its built-in slang front end) on the PATH, KLayout for the flow's GDS,
  and a Python with the klayout module (`$PYTHON_EXE`) for the layout plot.
- Python 3.11 with venv; GNU make.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | the leaf blocks, one hand-written SPICE subcircuit a file, with topology and sizing in its comments |
| `levels/` | the levels above: `rx_frontend`, `rx_clocks`, `demux_1to4`, `rx_lane`, with the wires between blocks |
| `rtl/` | the logic, synthesisable SystemVerilog, one module a file (`rx_logic` on top) |
| `benches/` | signoff command benches (`channel`, `lane`, `model`, `ctle`, `slicer`, `pi`, `logic`, `reset`; `dfe`, run by `make dfe`), bench fixtures (`fixtures/`: transmitter, the channel and the long channel), the logic bench's cocotb tests (`logic_tb/`) and design decks (`design/`) |
| `kascaderx/` | Python: measurement code (`measure.py`, `channel_check.py`, `frontend_meas.py`, `slicer_meas.py`, `pi_meas.py`), the link model (`model.py` the link and its lock runs, `model_eq.py` its equations, `model_meas.py` its block runs, `model_plots.py` its plots, `model_logic.py` the logic bench's model of the rules, `cal_rules.py` one Python form of each rule the logic holds, `pulse.py`, `behav_lane.py`), the DFE mode's model and bench (`dfe_eq.py` its equations, `dfe_model.py` its runs on the long channel, `dfe_bench.py` bench dfe), training (`train.py`), the lane (`lane.py`), the draw table of the dies' mismatch (`mismatch.py`), the wire-load sweep (`wire_sweep.py`), the dies (`dies.py`), PRBS7 and transmitter (`prbs.py`), the run set-up (`runenv.py`) |
| `flow/` | the logic's layout: `flow.py` (bench `flow`), the ORFS configuration `config.mk`, the constraints `rx_logic.sdc`, the timer read-back `readback.tcl`, bench `sdc` (`sdc.py` and its read-back `sdc_readback.tcl`: the constraints' clocks on the synthesised netlist), the layout plot `layout_png.py` |
| `tests/` | pytest tests; `cases/` the inputs the project writes, `faults/` the planted faults |
| `docs/` | datasheet, design conventions, design notes (one a failure: cause and fix), plots |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
