# The timing margin with noise left the voltage budget out of its bathtub

**Symptom.** `model.timing_margin_noise_ui` (and bench lane's `lane.timing_margin_noise_ui`,
row `timing_margin_noise`) opened the bathtub where the worst-case eye less 2 x 7.03 x the device
noise was above 0, while `eye_net_noise_mv` at the CDR's instant also takes off the voltage
budget (the slicer's residual offset, the front end's trimmed offset and the sensitivity, twice
each): the two figures disagreed about what the decision needs, and the margin was optimistic by
the budget's width in time.

**Cause.** `noise_opening_ps` was written before the budget was carried beside the noise; it
took the eye and the noise only.

**Fix.** `noise_opening_ps(taus, eye, noise_mv_rms, budget_mv, ...)` and
`timing_margin_noise_ui(..., noise_mv_rms, budget_mv, ...)` take the budget's total
(`budget_total_mv`, the same figure `eye_net_mv` subtracts) as a required argument: the bathtub
opens where eye - budget - 2 q sigma > 0, so that at the CDR's instant its voltage is
`eye_net_noise_mv`. A missing, non-finite or negative budget fails. Known-answer tests
(tests/test_model.py: a triangle eye of 100 mV falling 5 mV a ps, a 40 mV budget with 2 mV rms
opens 12.75 ps against 28.75 ps without it; 28.12 mV of budget weighs as 2 mV rms of noise), and
bench lane's print of it (tests/test_lane_prints.py). The plots draw the same curve.

**Figures** (schematic, model figures):
- bench model at ss (matched blocks, budget 9.29 mV; `make sim BENCH=model CORNER=ss` on
  a65b5d3 against 44a03b0): timing_margin_noise_ui 0.403749 -> 0.383749 UI, its opening
  0.672512 -> 0.652512 UI.
- bench lane (die 1, its own budget, commit 02a175d, `make sim BENCH=lane CORNER=ss` and
  `CORNER=ff`): at ss 0.25542 UI with an 11.12 mV budget (0.29967 before, on matched blocks
  without the budget), met; at ff 0.177093 UI with an 18.12 mV budget (0.260976 before), below
  the stretch row's 0.25: to be listed as pending with that figure. docs/notes/lane-die-model.md
  has the budget's terms (a65b5d3's 0.24742 at ss came from a training that set the data slicer
  across its carry, since fixed).
