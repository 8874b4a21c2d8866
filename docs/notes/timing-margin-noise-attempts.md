# The sign-off die's margin with device noise (met at the third attempt) and its interpolator's step as drawn (missed after three)

Rows `timing_margin_noise` (`lane.timing_margin_noise_ui`, at least 0.25 UI) and `pi_step_die`
(`lane.pi_step_ps`, at most 3 ps), both stretch, judge die 1 as bench `lane` measures it: its
block runs, its interpolators as drawn (the light run with die 1's draws), the device noise of
`model.noise_mv_rms` in the bathtub's voltage axis at Q = 7.03 and 0.3 ps rms of random jitter
(kascaderx/model.py, `timing_margin_noise_ui`). Figures below are model figures on schematic
block runs; each names its run. The sign-off run's figures are in docs/results.md.

## Where it started (commit a92e10c's cells; die 1's model step run at each corner, 2026-12-21)
Die 1's step / INL as drawn 8.07 / 9.18, 10.31 / 8.91, 5.70 / 8.84 ps at tt / ss / ff; device
noise 11.97 / 10.18 / 12.37 mV rms; margin with noise -0.297 / -0.149 / -0.422 UI
(docs/notes/lane-margin-noise.md). Two things take it: the noise (2 x 7.03 sigma is 143 to 172 mV
off the eye, 0.33 to 0.57 UI off the opening) and die 1's interpolator (0.56 to 0.60 UI of
deductions: twice the INL and one step).

## Attempt 1: the front end's noise (docs/notes/frontend-noise.md)
The level shifter and its trim scaled by eight in impedance, both equaliser stages by four, with
capacitors that keep each node's time constant. Device noise 5.22 / 4.42 / 5.85 mV rms (bench
model standalone, commit 3c00939). Alone, it leaves die 1's interpolator deductions as they were.

## Attempt 2: the interpolator's sources and restoring stage (docs/notes/pi-mismatch-sizing.md)
The slice's current sources and bias diode at 80 nm, and the first restoring inverter's feedback
at 40 kOhm (which also mends die 104's stall at ss, docs/notes/pi-die-stall-second-inverter.md).
Die 1's step / INL 4.13 / 4.85, 5.74 / 4.88, 4.12 / 4.81 ps. With attempt 1, bench lane (design
runs on the merge of both, schematic blocks, model figures): margin with noise 0.321 UI at tt
(`benches/lane.py --corner tt`, training under noise) and 0.194 UI at ff (`--corner ff`, training
without noise; the training does not enter the margin).

## Attempt 3: the interpolators' bias mirrors (docs/notes/pi-mismatch-sizing.md, third attempt)
bias_gen's interpolator mirrors at 80 nm. Die 1's step / INL 3.55 / 4.20, 4.91 / 4.41, 4.00 /
4.55 ps (light runs, commit 9742768). INL now meets its 6 ps at every corner; the step still
misses 3 ps: what is left is the offset between each slice's two outputs (cke against cke_b 3.2 ps
at ss), which the light run's table, built from the four clock nets, shows as steps at the
quadrants' seams, and which the restoring stage sets.

## Result
On the merge of all three (commit 8762589; die 1's model step, `model.measure_and_model(die=1)`
as bench lane runs it, at each corner, plotted by `model.plot_bathtub_noise` into
docs/plots/bathtub_die1_CORNER.png): margin with noise 0.348 / 0.299 / 0.261 UI at tt / ss / ff,
against 0.25: met at every corner, at ff by 0.011 UI. Die 1's step as drawn 3.55 / 4.91 / 4.00 ps
still misses 3 ps. The sign-off run's own figures are in docs/results.md.

## What is left
The step and the margin at the corners where it misses are set by the seams between the clock
nets, not by the weights: an offset calibration of the edge slice against the data slice and of
each slice's two outputs (one code offset each, decided by the logic from the edge statistics)
would take them out; a sizing of the restoring stage for mismatch costs matched step (attempts in
docs/notes/pi-mismatch-sizing.md). A table of all 64 codes on the data clock, instead of the light
run's 16 codes and symmetry, would cost four light runs a corner in CI.
