# Noise: a faulted front end's density that never falls stopped bench `model`

**Symptom.** Run R5 (`.ci/run` on a clean clone of `495d4ba`): the planted fault ctle_zero_cap
(the equaliser's degeneration capacitor typed 3 fF instead of 30 fF) was not caught. Bench
`model` on the faulted copy exited 1 at every corner with "the noise density has not fallen by
the sweep's end (1e+12 Hz): its last decade adds 1 % or more to the rms", after its eye figures
were made (at tt code 2's eye 17.0 mV at the CDR's instant), so `model_eye_height` had no value
and signoff saw no row go from pass to fail.

**Cause.** noise_meas integrated the front end's output density over a plain band, from the AC
coupling's corner to where the integral stops moving, and refused a density still flat at the
sweep's end. With the zero at about 20 GHz the front end's noise no longer rolls off below 1 THz,
so the plain band has no top. The slicer, though, does not see a plain band: it averages its
input over its integration window, whose sinc^2 falls as 1/f^2 and bounds any flat density.

**Fix** (commit `78215d8`). frontend_figures marks such a density (`band_settled` false) instead
of raising; measure() then takes the window-weighted rms (window_rms_mv, already computed as a
check at every code) as that code's figure, and bench `model` prints `noise_band_settled`. A
density that settles keeps its plain-band figure, so the design's own noise figures are
unchanged (R5: 11.97 / 10.18 / 12.37 mV). A zero density still fails. Tested with a flat density
(S / (2 T) over a window T) and a one-pole one. Bench `model` standalone at tt on the faulted copy
of `78215d8`: eye 58.89 mV, below the 60 mV of `model_eye_height` (caught); front-end noise
7.42 mV rms at boost code 0. The whole `.ci/run` did not run again on the fix.
