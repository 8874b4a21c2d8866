# Model: the training plot failed once the front end's calibration was in it

**Symptom.** `benches/model.py --corner tt --plots DIR` (build/noise/model_tt, commit 499de21)
printed every figure, wrote bathtub_tt.png, and then ended in "model: x and y must have same
first dimension, but have shapes (43,) and (10,)", exit 1, with no training_tt.png.

**Cause.** model.calibrate() returns `words` as the slicers' words and the front end's added
(10 + 33 at tt), while `trace` holds the slicers' codes alone, one row a word; model.plots drew the
trace against an axis of `words` points. The plot was last made before the front end's
calibration joined the behavioural run (docs/plots/training_tt.png is older), and bench `model`
under signoff runs without --plots, so nothing caught it.

**Fix.** The calibration panel's axis has one point a row of the trace; the CDR's panel still
starts after all the calibration words (the slicers' and the front end's). Redrawn from the run's
result (model.main --from) and in the next run (build/noise/model_tt2).
