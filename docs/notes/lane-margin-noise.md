# The sign-off die's timing margin with device noise: missed at every corner

Rows `pi_step_die`, `pi_inl_die` and `timing_margin_noise` (stretch; specification, section 9)
are judged on die 1 in bench `lane`. The figures come from the die's own link model result
(`model.measure_and_model(die=1)`, which bench `lane` already ran for training); printing them
added no simulation (`lane.die_margin_figures`, about 3 ms of CPU a corner).

## What the figures are

- `pi_step_ps`, `pi_inl_ps`: `pi_meas.step_inl` on die 1's data-slice table from its light run
  (the deck with die 1's draws on rx_clocks and bias_gen; codes 0 to 15 measured on ckd, ckd_b,
  cke and cke_b, the other codes by the slices' quadrant symmetry, the slicers and
  demultiplexers off the clock nets), the wrap from 63 to 0 included.
- `pi_back_step_ps`, `pi_back_step_code`: the largest step against the direction of the whole
  span, at its magnitude, and the code it steps from (0 and -1 when there is none).
- `timing_margin_noise_ui`: `model.timing_margin_noise_ui`. The worst-case eye of the picked
  boost code less 2 x 7.03 x `noise_mv_rms` at every instant, its open span less 7.03 x 0.3 ps
  on each side, less twice the CDR's peak dither plus the interpolator's code-change transient,
  twice the INL and one step (the same deductions as `model.timing_margin_ui`).
- `eye_net_noise_mv`: the die's voltage budget's net eye less 2 x 7.03 x `noise_mv_rms`.

## Figures (model, from die 1's schematic block runs)

tt: bench `lane` under `signoff sim signoff/kascaderx.toml lane --corner tt`, commit `363d312`,
KASCADERX_JOBS=2, 2026-12-21. ss and ff: `model.measure_and_model(run, folder, die=1)` run
standalone (the call bench `lane` makes, commit `a92e10c`'s measurement code), with the new
figures computed from the pickled result by the functions of `363d312`; at tt the same
procedure gave the lane's figures to the sixth digit.

| figure | tt | ss | ff |
|---|---|---|---|
| boost code picked | 2 | 1 | 1 |
| `pi_step_ps` (limit at most 3) | 8.07 | 10.31 | 5.70 |
| `pi_inl_ps` (limit at most 6) | 9.18 | 8.91 | 8.84 |
| `pi_back_step_ps` / `pi_back_step_code` | 4.64 / 15 | 5.25 / 15 | 3.24 / 15 |
| the largest step, at | the wrap 63 to 0 | the wrap | the wrap |
| largest step within the measured codes 0 to 15 (ps) | 5.35 | 3.91 | 5.36 |
| `noise_mv_rms` / 2 x 7.03 sigma (mV) | 12.14 / 170.7 | 10.18 / 143.1 | 12.20 / 171.5 |
| best worst-case eye (mV) | 263.4 | 235.0 | 201.4 |
| bathtub opening at 1e-12 without / with noise (UI) | 0.829 / 0.333 | 0.785 / 0.453 | 0.737 / 0.169 |
| deductions: 2 x (dither + transient) + 2 x INL + step (ps) | 39.4 | 37.6 | 36.9 |
| CDR peak dither / code-change transient (ps) | 1.26 / 5.21 | 0.19 / 4.55 | 0.98 / 5.78 |
| `timing_margin_ui` of the die, without noise (UI) | 0.199 | 0.183 | 0.146 |
| `timing_margin_noise_ui` (limit at least 0.25) | **-0.297** | **-0.149** | **-0.422** |
| `eye_net_noise_mv` | 64.9 | 35.7 | 0.33 |

Plots: docs/plots/bathtub_die1_<corner>.png (`model.plot_bathtub_noise`, the drawing that bench
lane's `--plot-bathtub` makes), drawn from the same results.

## Why it misses

Two terms, each larger than the 0.25 UI the row asks:

1. **The noise narrows the opening by 0.33 to 0.57 UI.** The worst-case eye falls about 5 mV a
   ps from its peak, and 143 to 172 mV of it is gone at Q = 7.03: at ff only 14.75 ps of the
   eye stays open (the noiseless 50.25 ps).
2. **The deductions take 0.59 to 0.63 UI** (37 to 39 ps), nearly all of it the die's
   interpolator's: twice its INL (17.7 to 18.4 ps), one step (5.7 to 10.3 ps) and twice its
   code-change transient (9.1 to 11.6 ps); twice the CDR's dither is 0.4 to 2.5 ps. The largest steps are at
   the seams of the table's quadrants (15 to 16 goes back by 3 to 5 ps, 63 to 0 forward by 6 to
   10 ps): there the table passes from one net's measured codes to another's. With matched
   devices the nets are the same slice turned by 90 degrees; with a die's draws codes 16 to 31
   and 48 to 63 come from the edge slice's devices, so part of each seam is the difference
   between the two slices, not a step of the data slice itself. A light run of the data slice
   over all 64 codes with the draws would settle how much (about four times the light run's
   196 CPU s at tt); not run.

Neither is moved by the measurement. No design change was tried in this work, so there are no
attempts to record; the rows stand missed with the figures above.

## Seen on the way (model, the same runs)

- **The die's CDR does not lock under frequency offset.** In all three corners all eight of
  die 1's lock runs (+300 and -300 ppm, start codes 0, 16, 32, 48) stayed unlocked for their
  15 us (`cdr_lock_us` = 13, the bound; `cdr_unlocked_runs` = 8); the matched model locks in
  0.74 to 1.19 us but at ff, -300 ppm (docs/results.md). Bench `lane` trains at 0 ppm and does
  not print the die's lock. The loop does track (the worse run's second half visits all 64 codes
  at every corner), but its data clock leaves the +-0.125 UI window at 14 to 46 of the codes it
  passes (the +300 ppm run: up to -0.26 / +0.23 UI at ss): die 1's edge slice sits -10.2 to
  +13.0 ps off its 31.25 ps spacing from the data slice (its extremes at code 5, 23 at ss, and
  53; codes 5 and 23 are measured codes of the light run's two slices), and a bang-bang loop centres the edge clock on the data's transitions, so the
  data clock is off the data's centre by that error (read from the results' traces and tables;
  no new run).
- **Where the CDR sits in the noisy opening.** At 0 ppm the die's loop samples about 5.5 ps
  (tt, early end), 12.0 ps (ss, late end) and 3.4 ps (ff, early end) inside the nearer end of
  the eye that stays open with noise, before the 2.1 ps that the random jitter takes off each
  end: the margin is the opening's width less its deductions and does not count the loop's
  place in it.

## Afterwards
The front end was made quieter and the interpolators were sized for mismatch; with both, die 1's margin with noise meets 0.25 UI at every corner in design runs (docs/notes/timing-margin-noise-attempts.md).
