# The sign-off die's model CDR does not lock at +300 ppm

**Symptom.** With the lock's move of row `cdr_lock` onto the sign-off die (bench lane prints
`lane.model_cdr_lock_us` from die 1's own model: its block runs, its interpolators as drawn), the
die's model CDR does not lock at +300 ppm within the 15 us of its longest lock runs, at tt and ff
(13 us, the bound that a run which never locks prints; 3 and 4 of the 8 lock runs unlocked), and
locks at -300 ppm in 0.74 us at tt and 0.94 us at ff. `make dies` at tt and ff on commit 6078849
(that run's record, docs/dies-tt-ff.md, is in the repository's history; the figures are from its build/dies/results.json, model):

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
0 ppm (that record: 16 of 16 met every limit).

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

## Cause and fix (the four nets measured, the edge clock's skew trimmed)

**Cause, part one: the fold.** The die's model took its interpolators from the light run, codes 0
to 15 on the four clock nets folded into 64-code tables of ckd and cke by the quadrants' symmetry.
That moved `cke_b`'s own skew (die 1: 2.3 to 3.2 ps early against cke + 62.5 ps) into the data
clock's codes 48 to 63, as a backward step at 47 to 48 and an INL of 4.1 to 4.5 ps that the die
does not have, and it put every odd sample on the even net's + 62.5 ps. Fix: the die's model
measures all 64 codes on the four nets, none folded (`pi_meas.die_tables`,
docs/notes/die-pi-four-nets.md), and the behavioural lane samples the odd slicers on their own
nets.

**Cause, part two: `cke_b`'s skew against `cke`.** With both edge slicers' votes summed, the
bang-bang loop locks with ee and eo split about the data's transitions. Fix: a 4-bit delay trim
on `cke_b` (cells/clk_trim.sp, docs/notes/pi-skew-trim.md) that the logic sets after the CDR
locks, by balancing eo's votes against ee's (rtl/skew_cal.sv, docs/notes/logic-skew-cal.md); the
model's lock runs are made on the lane at the trained code (`model.lock_at_skew`).

**Die 1, the sign-off die** (bench lane, schematic block runs, model lock; `make dies` on commit
d3ebbf5, points die 1 at tt / ss / ff): trained skew code 11 / 11 / 12, lock 0.922 / 1.018 /
1.132 us at +300 ppm and 0.95 / 0.718 / 1.064 us at -300 ppm, every lock run locked: row
`cdr_lock` met at every corner (13 us at +300 ppm at ff before).

**What is left: mostly the edge slice's spacing from the data slice.** On the other dies of
that run the misses follow the edge clock's spacing error against the data clock
(`pi_edge_skew_cke_ps`, cke against ckd + 31.25 ps, the worst over the 64 codes) more than
`cke_b`'s own skew: of the 24 points (docs/dies.md gives each, and docs/dies-die8-ss.md die 8 at ss,
run again), the 12 that lock at both offsets have spacing errors of 1.6 to 5.2 ps (die 1 and die 6 at every corner, 1.6 to 2.9 ps), and
the 12 that miss 2.3 to 6.3 ps, dies 2 and 4 (4.3 to 6.3 ps) at every corner; die 8 at ff misses
at -300 ppm with 2.3 ps, so the spacing is not the whole of it. The trim balances `cke_b` against
`cke`, so after it both edge clocks carry `cke`'s error, and the data clock sits that far from the
transitions' midpoint. A replay of die 2 at tt (spacing -5.40 ps; its model,
`model.measure_and_model(die=2)` on d3ebbf5, by a scratch script, lock runs at the reset code 8):
the sampling phase's mean over the second half of the worst run is +0.044 UI at +300 ppm and
+0.056 UI at -300 ppm after the data's centre, reaching +0.10 and +0.13 UI at the codes where the
spacing error is largest, against the row's +-0.125 UI; at the trained code 5 (`cke_b` 3.1 ps
late before it) neither offset locks within 13 us. The other points were not replayed. Every one
of these points still carries data without error in its transistor run (trained at 0 ppm).

**What would mend it** (not built): a spacing trim of the data clock against the edge clock. The
same clk_trim cell is already on ckd and ckd_b, held at code 8; a shared code on the two and a
training step to set it would take out the pair's common error. A criterion the lane has: with
the CDR held at its locked code c, the data slice at code c + 16 runs where the edge slice ran at
c (the edge slice is the data slice with its clocks turned by 90 degrees), so the data slicers'
votes there, with the edge slicers' decisions as the data, say whether the data clock is early or
late against the edge clock; their mismatch at that code is what the trim would remove, the rest
of the two slices' INL difference stays.
