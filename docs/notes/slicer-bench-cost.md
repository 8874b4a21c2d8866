# Slicer bench: where its CPU goes, and what was cut

Bench `slicer` (benches/slicer.py, kascaderx/slicer_meas.py) cost 12.3 / 11.9 / 11.9 CPU minutes
at tt / ss / ff in sign-off run R5. All figures below are from the schematic (ngspice on the
hand-written netlists), one ngspice at a time (KASCADERX_JOBS=1), on this 8-core machine shared
with four other workers: the CPU time of a transient moves with the machine's load (from 0.33 to
0.72 CPU s a transient between the die sessions of one run), so the transient counts are given
beside the CPU seconds. The scripts named `build/...` below are design scripts kept in this
worktree's build folder, not committed.

## Where it went (commit f3e6a2a, tt, `build/prof.py tt build/slicer/base_tt`, a wrapper that
times each job of `benches/slicer.py`'s measure in turn)

| part | transients | CPU s |
|---|---|---|
| trim sweep, 64 codes to 0.01 mV (two sessions) | 406 | 224 |
| 20 dies: raw offset, calibration rule, trimmed offset | 606 | 306 |
| of these, the calibration rule's walk from code 32 | 201 | (about 100) |
| sensitivity, aperture, calibration short (3-cycle transients) | 40 | 36 |
| common mode, operating point | - | 1 |
| all | 1052 | 572 (9.5 min; the machine was less loaded than in R5) |

One transient (2 clock cycles, 310 ps, about 200 time points) costs 0.33 to 0.72 CPU s, of which
93 % is device evaluation (`rusage all`: 0.385 of 0.415 s load time, 3.1 Newton iterations a time
point). Every offset search was a bisection: 6 decisions a code in the sweep (a 0.6 mV window to
0.01 mV), 9 for a raw offset inside +-16 mV and 20 beyond it, 6 to 17 for a trimmed offset.

## What was changed

**The offset searches are placed by the regeneration's waveform** (`search_hinted`,
`estimate_offset`, `pair_root`, `SlicerSim.trial`). Every trial is the same transient and the same
decision as before (`SlicerSim.decide`, unchanged); it also reads so_n - so_p of the read cycle
(`wrdata`, 5 to 60 ps after the read cycle's rising source edge, 0.5 ps grid). Near the offset
that difference grows as (v - offset) x exp(t / tau) until it leaves its linear range, so two
trials (or one and the gain dx/dv) point at the flip. The next input is placed 0.45 x the
resolution either side of that estimate, so that two decisions often close the interval. The
answer is still the middle of an interval at most the resolution wide whose lower end decided
low and upper end high (the definition and resolution of the specification's section 4 and of
the old bisection); the estimate only decides where to try. Safeguards: an estimate behind a
decided bound is moved just inside it by steps that grow x4; three placed trials of one decision
within a resolution of each other hand over to plain bisection, as do 8 placed trials without
closing; without waveforms (the tests' fake slicers) the search takes the old steps.

- The gain table dx/dv comes from two trials at -1 / +1 mV, code 32, no mismatch, before the jobs
  start (`Bench.make_gain`), so that every session's trials are the same whatever order the jobs
  run in. Each search hands its final pair's gain to the next search of its session.
- Trim sweep: the waveforms are read at the end of their linear part (X_LIN, |x| up to 7 % of the
  swing). About 3 transients a code instead of 6.
- Dies: with mismatch the early part of the waveform shows the input pair's part of the offset,
  and the latch's own part (cross-coupled pair) only later: on die 5 at tt a trial 0.025 mV above
  the offset (decision high) first swings the wrong way, to -18 mV at 23 to 29 ps, and turns at
  35 ps. So two trials either side of the flip are read later (X_PAIR, |x| up to 30 % of the
  swing: die 5's pair -14.28 / -14.18 mV gives -14.18 there against -14.11 at 7 %, the offset
  being -14.205), and a search with decisions on one side only aims past its estimate by half the
  distance (`overshoot`). The raw offset takes 4 to 9 transients instead of 9 to 20.
- The calibration rule is unchanged (every code from 32 to the flip is decided, cal high, no
  input difference: the walk is the rule). Its last trial's waveform gives the trimmed search its
  first estimate.
- Sensitivity, aperture and the short's residual are unchanged, and so is the bisection that
  finds their code-32 offset (to 0.1 mV): the sensitivity, a few tens of uV beyond that offset,
  moves with the path of its search (0.0242 against 0.0197 mV when that search was placed too).

**Tried and not taken**
- Several bench circuits side by side in one deck (4 copies, each with its own clock buffer,
  bias and loads): 2.05 CPU s a transient against 0.57 s for one, 10 % less a decision, and the
  rule's walk cannot share a deck's transients across dies that stop at different codes.
- Reading the decision 75 ps after the read cycle's edge instead of 105 ps and stopping the
  transient there (15 % of each transient): at ss 29 of 121 trials were not yet at their rails
  then (the searches now try inputs close to the offset, where the latch is slow), each costing a
  second transient; no trial differed where both reads were at their rails.
- The two clocks as B sources of time with the PULSE waveform (kascaderx/lane.py's clock_wave,
  no simulator breakpoints, as the lane does): at tt more time points, not fewer (3287 against
  2985 for the same 15 searches) and the offsets moved (code 0: -42.17 against -43.39 mV), so
  not taken and not looked into further.
- One clock cycle a decision for the calibration rule's walk (cal high, no input difference, the
  input nodes already at their initial values, so the first cycle might do): the walk's cycle-1
  decisions read in the same 2-cycle transients differ from cycle 2's in 8 of 201 at tt and 15 of
  203 at ss (`build/walk_cycles.py C`, all 20 dies; ff not finished), every one of them at the
  code where the rule stops, so one cycle would move those dies' codes. Not settled: not taken.
  Fewer cycles for the offset searches were not tried (the first cycle also settles the input
  through its 2 kOhm source).
- The calibration rule by bisection over the codes instead of its walk would take about 5 trials
  a die instead of 10 on average, and give the same code only where the die's trim is monotonic
  in calibration mode; it is not the rule, so not done.

## Figures against R5 and the old bench

Runs: "old" is commit f3e6a2a's bench (tt: `build/prof.py tt build/slicer/base_tt`, which calls
its `measure`; ss, ff: `build/old/benches/slicer.py C build/slicer/old_C`, a copy of f3e6a2a's
slicer_meas.py beside this worktree's other modules); "new" is commit be0703e's bench,
`/usr/bin/time -v build/venv/bin/python benches/slicer.py C build/slicer/final_C` with
KASCADERX_JOBS=1 (the bench's own `cpu_s`; `/usr/bin/time` agrees within 1 %). Schematic, all
20 dies, all 64 codes, the same resolutions (0.1 mV for the dies, 0.01 mV for the sweep).

| corner | R5 CPU min | old: transients, CPU s | new: transients, CPU s | new CPU min |
|---|---|---|---|---|
| tt | 12.3 | 1052, 572 | 649, 388 | 6.5 |
| ss | 11.9 | 1055, 528 | 648, 398 | 6.6 |
| ff | 11.9 | 1063, 620 | 651, 342 | 5.7 |

(The transient counts include the two gain trials of the new bench. The machine's load was not
the same: 0.54 / 0.50 / 0.58 CPU s a transient in the old runs at tt / ss / ff against 0.60 /
0.61 / 0.53 in the new ones. At one rate the new bench takes 62 / 61 / 61 % of the old one's
transients: 7.6 / 7.3 / 7.3 CPU minutes at R5's rate (its 12.3 / 11.9 / 11.9), 5.9 / 5.4 / 6.3 at
the old runs' rates.)

New transients by part (tt / ss / ff): sweep 183 / 182 / 195 (406 / 406 / 406 before), dies 424 /
424 / 414 (606 / 609 / 617), of which the calibration rule's walk 201 / 203 / 188 (the same
before: the rule decides every code it passes), misc 40 (40). The aim of 4 CPU minutes a corner
is not reached: the walk alone is 31 % of what is left, and a sweep needs two decisions a code at
the least (128 transients).

| figure (row) | corner | R5 | old run | new | new - old |
|---|---|---|---|---|---|
| offset_trimmed_mv (<= 10) | tt | 4.59 | 4.594 | 4.610 | +0.017 |
| | ss | 3.78 | 3.781 | 3.786 | +0.005 |
| | ff | 5.34 | 5.344 | 5.331 | -0.013 |
| offset_raw_mv (printed) | tt | 26.7 | 26.656 | 26.642 | -0.014 |
| | ss | 27.2 | 27.219 | 27.230 | +0.011 |
| | ff | 25.8 | 25.844 | 25.836 | -0.008 |
| trim_step_mv (<= 1.5) | tt | 1.401 | 1.4008 | 1.3984 | -0.0024 |
| | ss | 1.465 | 1.4648 | 1.4667 | +0.0019 |
| | ff | 1.485 | 1.4852 | 1.4808 | -0.0044 |
| trim_range_mv (>= 45, pending) | tt | 41.96 | 41.963 | 41.946 | -0.017 |
| | ss | 43.73 | 43.726 | 43.723 | -0.003 |
| | ff | 44.37 | 44.368 | 44.368 | +0.000 |

Every die's calibration code is the same as before at all three corners; each die's raw offset
moved by at most 0.064 / 0.069 / 0.060 mV (tt / ss / ff) and its trimmed offset by at most 0.050 /
0.023 / 0.024 mV, each sweep offset by at most 0.011 / 0.006 / 0.006 mV and each step by at most
0.011 / 0.009 / 0.009 mV, the raw sigma by 0.004 / 0.001 / 0.005 mV. The dies' figures are the middles
of intervals 0.1 mV wide, so two searches that try different inputs may end up to 0.1 mV apart;
the sweep's are 0.01 mV wide, and the simulator's own noise at that scale (below) adds about as
much. cal_residual_pct, sensitivity_mv and aperture_ps are unchanged to the last digit (their
part of the bench is unchanged). The rows stay as they were: trimmed met at every corner, step
met, range pending (out of reach), raw printed.

## Numerical noise of a decision at the 0.01 mV scale

On the same deck at tt, code 32, no mismatch: 0.0078 mV decides high, 0.009 and 0.0105 and 0.012
low, 0.015 high (`build/exp5.py`). Within about 0.01 mV of the offset the decisions are not
monotonic in the input: the time steps the simulator takes change with the input. Any two
searches of the same offset that try different inputs may then end about one resolution apart,
the old bisection and itself on another path alike; the trim sweep's offsets moved by up to
0.011 mV, and the step and range figures, differences of two such offsets, by up to 0.011 and
0.02 mV.

## A slip on the way (cause and fix)

- Symptom: a session opened on a deck in a relative folder (`build/slicer/...`) failed at once
  with "there aren't any circuits loaded".
- Cause: `Session` started `ngspice -p DECK` with the deck's own folder as its working folder and
  the deck's path as given, so a relative path pointed one folder too deep. The bench itself
  always passes absolute folders (runenv.standalone resolves them), so only scripts met it.
- Fix: `Session` resolves the deck's path, and the waveform file's.

## The light run and the die slicers (the same module, benches model and lane)

`build/light_check.py ROOT tt FOLDER` runs `light(run)` and `die_slicers(run, 4)` at tt, ROOT the
old code (commit f3e6a2a's slicer_meas.py) or this worktree (schematic, KASCADERX_JOBS=1):
- `light` keeps the bisection (`sweep_job(..., placed=False)`, commit 9e50ec4): the link
  model reads its step, residual, sensitivity and aperture, and a placed search moved its
  sensitivity from 0.0242 to 0.0189 mV and its step from 1.406 to 1.382 mV (codes 30 to 34 at
  0.1 mV). With the bisection its figures are those of the old code to the last digit (step
  1.40625 mV, sensitivity 0.024222 mV, aperture 2.8835 ps); 43.7 CPU s against 50.5 s (the same
  transients; the load differed).
- `die_slicers` (die 4, four slicers, raw offset and the rule's code) uses the placed search:
  66 transients against 105, 41.2 CPU s against 53.4 s; the four codes are the same (21, 30, 27,
  50) and the raw offsets moved by at most 0.04 mV (de 18.512 against 18.531 mV, do -1.054 /
  -1.094, ee 2.017 / 2.031, eo -24.643 / -24.656), inside the search's 0.1 mV.

## Not run

The whole CI and `signoff run` (not allowed); `make sim BENCH=slicer` under signoff (the bench
script was run directly on runenv.standalone's set-up from cells/, the same command and netlists);
benches model and lane themselves (only the module's light and die-slicer functions above, at tt
only); the walk's cycle check at ff; wsens = 2.
