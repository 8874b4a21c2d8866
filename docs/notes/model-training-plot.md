# Model bench: the training plot stopped the bench with --plots

**Symptom.** `benches/model.py --corner ff --plots DIR` (commit 60c3b8c) wrote its figures and
its JSON, then stopped with `model: x and y must have same first dimension, but have shapes
(43,) and (10,)` and exit 1; no training plot was written.

**Cause.** `model.plots` drew the slicers' calibration trace against `cal["words"]` words, and
`calibrate` counts the front end's steps in that figure too (10 slicer words and 33 front-end
words at ff), since the front end's calibration was added after the plot.

**Fix.** The slicers' trace is drawn over its own words; the CDR's time axis still starts after
all the calibration words. The plot at ff draws again from the same run's JSON.
