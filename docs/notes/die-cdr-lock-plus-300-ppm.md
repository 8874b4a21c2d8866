# The sign-off die's model CDR does not lock at +300 ppm

**Symptom.** With the lock's move of row `cdr_lock` onto the sign-off die (bench lane prints
`lane.model_cdr_lock_us` from die 1's own model: its block runs, its interpolators as drawn), the
die's model CDR does not lock at +300 ppm within the 15 us of its longest lock runs, at tt and ff
(13 us, the bound that a run which never locks prints; 3 and 4 of the 8 lock runs unlocked), and
locks at -300 ppm in 0.74 us at tt and 0.94 us at ff. `make dies` at tt and ff on commit 6078849
(docs/dies-tt-ff.md's run; the figures are in its build/dies/results.json, model):

| die | +300 ppm tt / ff, us | -300 ppm tt / ff, us | unlocked runs of 8, tt / ff |
|---|---|---|---|
| 1 | 13 / 13 | 0.74 / 0.94 | 3 / 4 |
| 2 | 13 / 13 | 13 / 13 | 5 / 6 |
| 3 | 2.19 / 13 | 0.86 / 13 | 0 / 6 |
| 4 | 13 / 13 | 0.94 / 13 | 4 / 5 |
| 5 | 0.94 / 13 | 0.75 / 1.02 | 0 / 4 |
| 6 | 13 / 13 | 0.74 / 5.62 | 1 / 4 |
| 7 | 13 / 13 | 11.16 / 13 | 4 / 5 |
| 8 | 13 / 13 | 0.85 / 0.95 | 1 / 4 |

At ss (bench lane in the two-core sign-off run of 7994da6, docs/results.md) every one of die 1's
lock runs locks, but at +300 ppm only after 12.47 us (against 1.38 us at -300 ppm): the same
asymmetry. The matched model (bench model, the same loop and gains) locks at both offsets in
under 1 us.
Every one of these points carried data without error in its transistor run, which is trained at
0 ppm (docs/dies-tt-ff.md: 16 of 16 met every limit).

**What is known.** The lock time counts from the time after which the data clock stays within
+-0.125 UI (7.8 ps) of the data's centre. At +-300 ppm the loop turns the interpolator code
through all 64 codes every 0.41 us, and a bang-bang loop centres the edge clock on the data's
transitions: wherever a die's edge slice sits off its 31.25 ps spacing from the data slice, the
data clock is off the data's centre by that error (die 1's edge slice: -10.2 to +13.0 ps at ss,
docs/notes/lane-margin-noise.md). That alone would fail both offsets alike; that -300 ppm locks on
most dies while +300 ppm does not points at something that depends on the direction the code
turns as well, such as the steps backwards at the drawn tables' quadrant seams (row
`pi_step_die`, `lane.pi_back_step_ps`), which the loop crosses the other way at the other offset.
That is not established: no run here separates the two.

**Not done.** No design change was tried, so no attempt is recorded. What would settle it: the
die's lock runs replayed with the drawn data table and a matched edge table, and the other way
round (model, seconds each once the die's tables are kept). What would mend it: an offset
calibration of the edge slice against the data slice (the same that would take out `pi_step_die`),
or interpolators whose seams do not step backwards. Row `cdr_lock` is a stretch row and gates
nothing; it stays in signoff/pending as `stretch.cdr_lock`.
