# Link model: what it computes, from what, and what it assumes

The link model (`kascaderx/model.py`, bench `model`: `benches/model.py`) is the specification's
peak-distortion analysis with a voltage and a timing budget (section 1, the model's paragraph;
section 4, rows `model.*` and `lane.pd_eye_error_pct`). Every figure it prints is a **model**
figure. Its inputs are **schematic** figures that the bench measures itself at the same corner.

## Inputs (all measured at the corner by the bench, ngspice)

| input | from | what |
|---|---|---|
| pulse, rising and falling step, settled zero level, at boost codes 0 to 3 | `kascaderx/pulse.py` | bench transmitter (600 mVppd, 50 Ohm a side, 25 ps edges), channel with coupling and pads, front end with bias_gen, four clocked slicers and the slicer net's wire as load |
| the channel's own pulse response, 512 UI | `kascaderx/pulse.py` channel_pulse | the channel alone (coupling and pads) between 50 Ohm a side, a full-swing bit from 0 V: the tail past the front end's 32 UI span and the run of zeros' settling |
| trim step, residual offset (one step), sensitivity, aperture | `kascaderx/slicer_meas.py` light | |
| front end's raw output offset, worst of 20 seeds | `kascaderx/frontend_meas.py` offset_mismatch | not calibrated: the slicers' input short cannot see it |
| ckd and cke phase at 64 codes, step, INL | `kascaderx/pi_meas.py` light | phases after the bench's 0-degree clock, modulo 125 ps |
| CDR loop parameters | `rtl/cdr_defaults.svh` | read with a regular expression; the model fails if the file is missing or garbled |

Assumed: 0.3 ps rms random jitter on every sampling instant (the specification's section 2);
a Gaussian tail, Q = 7.03 at 1e-12.

## The pulse runs

One ngspice run a code (the codes side by side): 80 zeros with the slicers' clocks held low
(the run of zeros settles), the clocks from 9 periods before a single one, 32 zeros, 32 ones,
32 zeros. The reference is the clocked run of zeros' own 125 ps periodic profile just before the
pulse arrives (docs/notes/model-pulse-reference.md says why). The slicers are clocked from the
bench's clock sources through 100 Ohm and one clk_buf each, at the bench's fixed phase (ck0 for
de, ck180 for do, ck90 for ee, ck270 for eo); the interpolators are not in the run. The run stops
one UI after the last bit (`END_UI`): the fall window ends with the last bit, and the 8 UI that the
run went on past it (294 of its 7455 time points at tt, boost code 0) were read by nothing. The
four codes then took 588 CPU s at tt against 617, with every response the same to 0.0000 mV and
the same eyes (build/h_cost/pulse_tt_after2 against build/h_cost/pulse_tt_before).

What the pulse runs cost, and what was tried (schematic, ngspice, tt, four codes,
`KASCADERX_JOBS=2`, `build/h_cost/exp/pulse_run.py` into build/h_cost/pulse_tt_before and
build/h_cost/pulse_tt_after, compared by `build/h_cost/exp/pulse_cmp.py`, the eye by
`frontend_meas.pd_eye` on each code's pulse): 617 CPU s for the four codes before, of which the
operating-point checks took 1 to 3 s a code (they stay); a run is 2264 time points of the unclocked run of
zeros (4.5 ns at the 2 ps largest step) and 5191 clocked ones (7.7 ns). The slicers' clocks as
behavioural sources of time (the same wave without a PULSE source's breakpoints, which cut
ngspice's step to a tenth after each corner) took the four codes to 498 CPU s, but moved the
pulse by up to 2.5 mV and the eye by +0.13, +0.26, -0.85 and -1.45 mV at codes 0 to 3, beyond the
0.5 mV allowed: not taken (the interpolator bench saw the same kind of shift in its phases,
docs/notes/pi-bench-cost.md).

## Equations, one function each

Sources: the thesis "Multi-Gbps Equalizer Technology for Serial Link System" (National Chiao Tung
University, 2008), section 1.1 (a received wave is the sum of the spread responses of its
pulses) and section 2.2.2, equation (2.10) (a sample is its bit's main term plus the ISI, the
sum over every past and future bit); B. Casper et al., "An accurate and efficient analysis
method for multi-Gb/s chip-to-chip signaling schemes", Symposium on VLSI Circuits, 2002 (peak
distortion: the worst-case eye from the pulse response, every other cursor at the sign that
closes the eye); J. D. H. Alexander, "Clock recovery from random binary signals", Electronics
Letters, 1975 (the bang-bang detector). The rest is derived in the functions' docstrings.

- `pd_eye`: p(t0) - sum over k != 0 of |p(t0 + k UI)|, the specification's formula (Casper).
- `Responses`: the steps as the model uses them: the rise less the single one's tail, the fall
  against the rise carried on, all three taken against the run of zeros as it goes on settling
  (`LinearTail.zero_run_bias`), and the tail past the 32 UI span from the front end's
  small-signal transfer at the code (`pulse.frontend_ac`, ngspice .ac) applied by FFT to the
  channel's own 512 UI run (`LinearTail`, `fe_convolve`), with no fitted gain; a step's
  large-signal memory at the span's end is carried as the front end's own slow mode, and each
  step goes to the settled swing (twice the zero level, by the circuit's mirror symmetry). The
  transient and the linear response are checked on the span's last 16 UI
  (docs/notes/model-any-channel.md).
- `worst_levels`: the edge form of superposition, v = v_L + sum of r(t - n UI) at rising edges
  - F(t - n UI) at falling edges, searched over every bit pattern by dynamic programming on the
  last bit. With r = F = the sum of a pulse this is Casper's worst case of that pulse.
- `edge_eye_vs_phase`: the model's eye: the worst case with the rising step for every edge and
  with the falling step for every edge, the lower kept. Each step is measured at the
  transmitter's full swing, so its cursors add up to the settled swing: the front end's
  compression at full swing (the isolated bit's pulse adds up to less: `compression_pct`) is in
  the eye, and the difference between rising and falling edges moves it by the worse of the
  two (docs/notes/model-edge-worst-case.md says why the two are not mixed in one search).
- `open_span`: eye width, the longest span of instants with the eye above 0.
- `voltage_budget`: residual slicer offset + raw front-end offset + sensitivity, on each side
  of the threshold: the eye less twice their sum is `eye_net_mv`.
- `pick_code`: the boost code with the largest net eye at the CDR's instant.
- `sampling_instant_ps`: the phase chain: (7.5 ps + ckd phase at the code + aperture) mod UI
  from the launch of a bit, 7.5 ps being the bench source's vdd/2 crossing.
- `bbpd_vote`, `cdr_update`, `run_cdr`: the specification's section 6 loop on the behavioural
  lane (`kascaderx/behav_lane.py`), the code from word n in force from word n + latency on.
- `lock_time_us`: from enable to the last time the data clock's instant was more than 0.125 UI
  from the eye's centre, with at least 2 us of run after it.
- `bathtub_opening`: the open span less 7.03 x 0.3 ps on each side; `timing_margin_ui`: that
  less twice the CDR's peak dither, twice the interpolator's INL and one step.

## What the model says it carries and what it leaves

- Compression at full swing and rising against falling edges: in the eye, as above; both are
  printed (`compression_pct`, `rise_fall_diff_mv`).
- Patterns that 295 bits of PRBS7 do not hold: PRBS7 holds every 7-bit pattern but all zeros,
  so within a 7-bit window round the main cursor its eye reaches the worst case but for that one
  pattern; the cursors outside the window (runs of more than 6 zeros or 7 ones, and the
  channel's long tail, which the worst case takes all at the closing sign) are printed as
  `beyond_prbs7_mv`, the sum of their magnitudes. This is why the model's eye lies below the
  transistor lane's PRBS7 eye by more than its own errors.
- The slicers' kickback ripple on the slicer net (spikes at each slicer's own rising clock
  edge): stated as `kickback_ripple_mv`, not in the eye or the budget.
- The pulse runs clock the slicers at the bench's fixed phase, not at the interpolator's:
  the kickback's place against the data is that of code 0 of a clock buffer on the bench clock.
- The tail past the front end's measured span: the front end's linear response to the
  channel's own run (printed: the overlap's misfits `tail_pulse_misfit_mv`,
  `tail_step_misfit_mv` and each code's `tail_misfit_code<c>_mv`, the rise's memory
  `tail_step_memory_mv`, the front end's small-signal DC gain about the run of zeros
  `tail_fe_dc_gain`, its input against the channel run's termination
  `tail_input_vs_termination_pct`, the cursors past the span `tail_beyond_span_mv`, what the
  run of zeros still had to settle `swing_settling_mv`, and the run of zeros' drift the linear
  response predicts, `ref_drift_model_mv_per_ns`, against pulse.py's reading); nothing past the
  channel's 512 UI run. The coupling capacitors' slow return (about 10 us) is left out of the
  worst case, as a baseline wander that the data's running disparity sets: stated as
  `coupling_mv_per_ui`.
- Random jitter and frequency offset are in the CDR runs; no supply noise, no crosstalk.

## Figures (model), 2026-12-19

Inputs: the pulse runs of `kascaderx/pulse.py` at each corner (schematic, ngspice, the cells
as they stood when each corner's run started: tt 07:37, ss 07:43, ff 07:58),
`slicer_meas.light` and `frontend_meas.offset_mismatch` (20 seeds) at the corner (schematic).
The interpolator table at tt is `pi_meas.light`'s from the bench `model`'s own run under signoff
(tt, 08:16; step 3.27 ps, INL 2.97 ps); at ss and ff it is **a stand-in**: linear, ckd at 14 ps
at code 0 and 125/64 ps a code, cke 31.25 ps after ckd, step and INL from the datasheet's
design-deck row (2.68 / 1.84 ps ss, 2.84 / 1.89 ff). The table moves only the CDR's code and,
through the edge slice's spacing, its instant; the eyes against the instant do not depend on
it. These figures come from the model's functions run on those inputs (the bench's first whole
run at tt gave the same eyes, and stopped on the CDR's lock, whose reference was then the
worst-case eye's centre; it is now the data's centre, `data_centre_ps`).

| figure | tt | ss | ff |
|---|---|---|---|
| boost code picked | 2 | 2 | 2 |
| `eye_height_mv` (worst case at the CDR's instant) | 183.9 | 166.1 | 132.7 |
| `eye_height_best_mv` (worst case, best instant) | 197.8 | 174.7 | 133.7 |
| `eye_width_ui` | 0.728 | 0.716 | 0.664 |
| `timing_margin_ui` (estimate, 1e-12, 0.3 ps rms RJ) | 0.45 | 0.47 | 0.46 |
| bathtub opening at 1e-12 (UI) | 0.66 | 0.65 | 0.60 |
| `cdr_lock_us` (worse of +-300 ppm, four start codes) | 1.17 | 0.93 | 0.79 |
| CDR peak dither (ps) | 2.0 | 2.4 | 1.0 |
| residual slicer offset / sensitivity (mV) | 1.28 / 0.025 | 1.34 / 0.026 | 1.41 / 0.021 |
| front-end raw offset, worst of 20 seeds (mV) | 176.7 | 127.3 | 193.1 |
| eye net of the voltage budget (mV) | -173 | -91 | -256 |
| worst-case eye at codes 0, 1, 2, 3, CDR's instant (mV) | 72, 134, 184, 120 | 86, 148, 166, 113 | 1, 53, 133, 116 |
| pulse alone (the specification's formula), picked code (mV) | 179.2 | 152.4 | 152.6 |
| settled swing (mV) / compression of the single bit (%) | 379 / 10.8 | 315 / 10.2 | 398 / 12.9 |
| rise/fall difference, one-period mean (mV) | 2.4 | 1.7 | 2.5 |
| cursors beyond PRBS7's reach (mV) | 46 | 38 | 52 |
| kickback ripple, half peak-to-peak (mV) | 21 | 16 | 26 |

Against the transistor lane (schematic, `kascaderx/lane.py --codes`, tt, boost 2, trims 32,
interpolator 11, 295 bits, cells as above): eye 236.3 mV, 0.816 UI, no errors. The model's
worst case is 22.2 % below it at the CDR's instant and 16.3 % below at its best instant; the
same responses over the lane's 295 PRBS7 bits give 244.5 mV (edge form, +3.5 %) and 228.3 mV
(the pulse alone, -3.4 %), so what separates the worst case from the lane is mostly the
patterns PRBS7 does not hold (46 mV of cursors beyond its reach at tt). The model's eye peaks
about 5 ps later in the UI than the lane's (40.5 against 34.75 ps after a bit's launch, PRBS7
eyes), which the pulse runs' fixed slicer-clock phase may explain; not resolved.

These figures predate the measured tail (the channel's own run) and the level shifter's
low-frequency shelf; the eyes since, against the transistor lane at every corner, are in
docs/notes/model-pd-eye-agreement.md (tt: boost code 1, 272.1 mV at the CDR's instant against
259.1 mV on transistors).

The front end's raw offset (a sigma of 87 mV at tt over the 20 seeds) is larger than the
eye: with it the voltage budget leaves no eye at any corner. It comes from the front end's
mismatch run as measured; the slicers' calibration cannot remove it (their input short sits
after the front end).

CPU (measured, CPU seconds a corner): pulse runs 547 (ss) to 609 (ff) s for four codes, about
2.5 CPU minutes a code, plus 1 to 3 s a code for the operating-point check (about 5 % less since
the runs stop one UI after the last bit: above); slicer light 47 to
63 s; front-end mismatch run 7 to 9 s; the channel's own run (512 UI) 10 to 13 s; the model
itself 22 to 41 s alone (65 s with three
corners side by side); the interpolator's light run 184 s. The bench's whole run at tt under signoff: pulse 507,
slicer 59, front end 7, interpolator 184, model 84 CPU s, about 14 CPU minutes, above the 10
it was meant to take, the pulse runs being most of it.
