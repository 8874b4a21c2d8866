#!/usr/bin/env python3
"""Command bench `lane`: the whole lane at signoff's corner (kascaderx/lane.py).

Under signoff it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR. The lane is
die 1 of the mismatch table (kascaderx/mismatch.py), and so is its link model: it measures die
1's blocks, runs the link model of that die, trains the RTL around the model in Icarus, runs the
transistor lane with every transistor's draw on the codes found, and prints the die, the raw
offsets, the codes (code_*), the model's eye (model_eye_height_mv), bit_errors, bits_checked,
eye_height_mv, eye_width_ui, latency_ui, energy_pj_per_bit and pd_eye_error_pct. From the die's
model result (no new run) it prints the die's interpolators as drawn, each of the four clock
nets measured at all 64 codes (none taken from another code or net): pi_step_ps and pi_inl_ps
(as pi.step_ps and pi.inl_ps define them, the wrap from 63 to 0 included, the worst over the
two nets that sample data, ckd and ckd_b) with the largest step against the direction of the
others over both (pi_back_step_ps, its magnitude, 0 when there is none, and pi_back_step_code,
the code it steps from, -1 when there is none); each data net's step and INL (pi_step_ckd_ps,
pi_step_ckd_b_ps, pi_inl_ckd_ps, pi_inl_ckd_b_ps); pi_edge_skew_ps, each edge net against its
data net + 31.25 ps (cke against ckd, cke_b against ckd_b), the signed value of the largest
magnitude over the codes and both phases (negative: the edge net early), with its code
(pi_edge_skew_code) and each phase's (pi_edge_skew_cke_ps, pi_edge_skew_cke_b_ps); each odd net
against its even net + 62.5 ps, signed likewise (pi_odd_skew_ckd_b_ps: ckd_b against ckd;
pi_odd_skew_cke_b_ps: cke_b against cke); pi_edge_skew_trimmed_ps, the edge skew with cke_b
moved by the die's skew trim table at the trained skew code (no table: as measured); a comment
line names the net of each worst figure; timing_margin_noise_ui (the bathtub at an estimated 1e-12 where the eye less the voltage budget
and 2 x 7.03 x the device noise is open, 0.3 ps rms random jitter off each side, less twice the
CDR's peak dither and the interpolator's code-change transient, twice the die's INL and one
step); the voltage budget's net eye with noise (eye_net_noise_mv); and beside them, with model_
before the model's own names, the openings with and without the budget and noise, the margin
without noise, the noise, the budget and its terms, the dither and the transient, the die's
slicer step and aperture, the interpolators' run's time points and codes retried
(model_pi_time_points, model_pi_codes_retried), and each of the model's parts' CPU seconds
(model_cpu_PART_s); and the die's CDR lock at +-300 ppm on the model's lane at the edge clock's
skew trim code that training left (model_cdr_lock_us, the worse of the two as model.cdr_lock_us
defines it, each beside it, model_cdr_unlocked_runs, and model_cdr_lock_skew_code, that code). Outside signoff
--plot-bathtub PATH draws the die's bathtub with and without the budget and noise. Every run
leaves in its folder the data of its eye plot and of the die's bathtub (plot_eye.json,
plot_bathtub_die.json; kascaderx/run_plots.py), report artefacts from which kascaderx.results
draws the sign-off run's plots; no bench reads them.

The DFE mode's model for die 1 on the long bench channel (benches/fixtures/channel_long.sp;
specification, section 11; kascaderx/dfe_model.py), before the transistor lane: the long
channel's own run, the pulse and step runs of the long channel and die 1's front end at boost
codes 0 to 3 and the front end's ac at each code about that channel's run of zeros (die 1's
draws, the front end at its trims), in the folder dfe/; from them and die 1's model result
dfe_model_off_eye_height_mv (lane.model_eye_height_mv's eye there, the DFE off, at the code
the model picks: dfe_model_off_boost_code), the DFE eye with h = p1 / 2 exactly
(dfe_model_ideal_*), and, with the h table of die 1's +h slicer de, dfe_model_eye_height_mv and
dfe_model_eye_net_noise_mv with the boost code, h code, h, cursors (p1, h2, h3, pre1), phase,
the CDR's lock point on that eye, the error propagation and the CPU seconds of these runs
(dfe_model_cpu_*). Where the tree has no threshold DAC measurement (slicer_meas.h_table) a
comment line says so and the figures that need the table are not printed.

Which of its runs are die 1's (each with die 1's draws, by rx_lane instance path, in this
bench's own folder; kascaderx/model.py measure_and_model with a die):
- the front end's trim at each boost code (the calibration rule on its output) and, at the
  picked code, its output at all 64 trim codes (the table the logic trains on, and the budget's
  front-end offset at the trained trim);
- the pulse and step runs of channel and front end at boost codes 0 to 3 (bias_gen, the front
  end and the four slicers' input sides, cells/slicer_load.sp, with their draws, the front end at
  its trim), and at the boost code the model picks one more run of that deck with four whole
  slicers, to the pulse's end, against the load's (pulse_load_error_mv, the largest difference
  of the slicer-input waveform over the reference window and the pulse, and
  pulse_load_pulse_error_mv, of the pulse read from each, each beside pulse_load_bound_mv: the
  bench fails over it); the front end's ac at each code and its noise (.noise) at each code,
  likewise;
- its four slicers on the slicer bench: raw offsets, the rule's codes, trimmed offsets and trim
  steps there; the data slicers' sensitivity and aperture at their codes (the budget's
  sensitivity), and after training the data slicers' offsets at the trained codes (the budget's
  residual offset);
- its interpolators as drawn (the light load with the draws on rx_clocks and bias_gen, all 64
  codes on each of the four clock nets; every CDR run of its model takes the four tables);
- the transistor lane, every transistor with its draw.
Kept matched, and why: the channel's own run (no transistors: the channel, its coupling and the
pads are passive, so the die has nothing to draw there); the pulse runs' clock buffers
(stand-ins for the lane's clock tree, which that deck does not hold); the slicer's noise
estimate (its frozen-integration deck is taken about the matched slicer's balanced point, from
transients at +-0.5 mV about zero input, which a die's offset of several mV would leave on one
side); and the transistor lane's starting state, the matched lane's operating point
(kascaderx/lane.py matched_ic: with every draw the lane's own does not converge). Bench lane runs
no 20-sample offset run and no matched slicer light run: those are bench ctle's, bench slicer's
and bench model's. Nothing is read from another bench's or run's files. It exits non-zero when a
simulation fails or stops short of its end time, when training fails, or when a figure cannot
be made."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kascaderx import lane  # noqa: E402

if __name__ == "__main__":
    sys.exit(lane.entry())
