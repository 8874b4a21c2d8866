# CDR lock indicator: the run limit against the interpolators as built

**Symptom.** At +300 and -300 ppm on the interpolators' measured phase tables (bench `logic`'s
pi_* cases: tests/cases/pi_tables_CORNER.csv, schematic, matched, bench pi's next-stage load,
all 64 codes on the four clock nets; the bench's tt pulse, 5.85 mV rms at every decision),
training failed at step cdr at -300 ppm on tt's tables and at both offsets on ff's: the lock
indicator was never set within the sequencer's 2,048 words, so the CDR step timed out. 12 failed
checks in 3 of the 6 cases (commit dbca4f1, RTL in Icarus around the behavioural lane, model);
ss's tables trained, and +300 ppm on tt's trained late (lock at 2.306 us). The logic bench's
other ppm cases, on ideal tables, trained.

**Cause.** The indicator's run limit, LOCK_RUN = 12 in rtl/cdr_filter.sv: a window of 64
updates counted as balanced only if no run of equal pd in it was longer than 12 updates. At
+-300 ppm the code turns through all 64 codes every 0.41 us; where the interpolator's step is
larger or smaller than 125/64 ps (2.90 / 2.49 / 3.75 ps largest at tt / ss / ff on these tables),
the phase that the integral path commands runs ahead of or behind the data until the integral
path has turned, and pd keeps its sign meanwhile. On the measured tables a tracked loop's
windows hold runs of 12 to 17 updates (the RTL runs of the failing cases), 5 to 8 on ideal ones. The limit dates from before
the indicator asked for clean data (docs/notes/logic-cdr-lock-indicator.md), and the logic
bench had only ever closed its loops on ideal tables.

**Fix.** LOCK_RUN = 24. The figures that set it (benches/design/cdr_lock_runs.py, model: the
link model's loop, model_eq.run_cdr with the pd and self-check recorded, the indicator as
cal_rules.lock_windows with the RTL's parameters; the logic bench's tt pulse and noise, 4 seeds x
4 apertures (5, -20, 40, 80 ps) a set, 3,000 words, start at code 0; `build/venv/bin/python
benches/design/cdr_lock_runs.py --jobs 7` on this commit):

| tables | INL (ps) | longest run, tracked windows (+300 / -300 / 0 ppm) | runs of acquisition windows balanced with clean data |
|---|---|---|---|
| ideal | 0 | 8 / 8 / 9 | 35 to 38 |
| tt measured | 2.04 | 16 / 16 / 7 | 35 to 40 |
| ss measured | 1.52 | 16 / 16 / 9 | 39, 40 |
| ff measured | 3.24 | 16 / 16 / 10 | 29 to 39 |
| tt, INL scaled by 2 | 4.09 | 16 / 16 / 9 | 26 to 63, and 14 to 16 |
| ff, INL scaled by 1.25 | 4.06 | 16 / 16 / 8 | 29 to 37 |
| ss, INL scaled by 3 | 4.57 | 17 / 16 / 9 | 26 to 63, and 13 to 15 |

Tracked windows are those that begin a window or more after the phase settled (within 0.125 UI
of its mean over the last 512 words from then on); their longest runs stay at 16 or 17 however
large the INL: the integral path's response (KI) sets them. The acquisition windows in the last
column are what only the run limit refuses (sum within 16, at most 8 failing words): 26 and
more, but for the runs of 13 to 16 on the two tables scaled to more than 4 ps of INL, where the
phase tracks with an error beyond 0.125 UI and never counts as settled. 24 lies between. With
two locked windows in a row, as train_seq asks, every run on the measured tables passes within
1,024 words at 16, 24 and 32 and none before the phase settled, but for one at 32 (ff, +300 ppm);
at 12 none of the +-300 ppm runs on tt's or ff's tables passes.

**Checks** (bench `logic`, RTL in Icarus, model, 30 cases, this commit): 0 failures and 0
pi_table_failures. The pi_* cases lock at 1.538 / 1.282 us (tt, +300 / -300 ppm), 1.538 / 1.282
(ss), 1.794 / 1.538 us (ff), each after its phase settled, and carry 1,024 words with no wrong
bit; the ppm cases on ideal tables lock as before (1.026 / 1.538 / 1.538 us at 0 / +300 / -300
ppm); edge_lock (never read lock on the edge), hangup (one retry, then done) and ppm_slip (-300
ppm, aperture -20 ps, the first indicator's cycle slip: lock at 1.282 us, settled at 0.440 us)
hold. tests/test_train.py runs cdr_filter in Icarus against cal_rules.lock_windows on a sequence
with runs of 24 and 25, sums of 16 and 17 and 8, 9, 63 and 64 failing words: the same locked and
parked in every window.

**Left open.** With the tables' INL scaled to 4.6 ps (ss x 3), 2 of the 16 runs at +300 ppm did
not lock within the 2,048 words at any limit from 16 up: the loop itself, not the indicator. No
measured table comes near (the largest INL is ff's 3.24 ps), and the dies' own tables were not
run here.
