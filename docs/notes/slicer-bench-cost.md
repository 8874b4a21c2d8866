# Slicer bench: where its CPU goes, and what was cut

Bench `slicer` (benches/slicer.py, kascaderx/slicer_meas.py) cost 12.3 / 11.9 / 11.9 CPU minutes
at tt / ss / ff in sign-off run R5. All figures below are from the schematic (ngspice on the
hand-written netlists), one ngspice at a time (KASCADERX_JOBS=1), on this 8-core machine shared
with four other workers: the CPU time of a transient moves with the machine's load (from 0.33 to
0.72 CPU s a transient between the die sessions of one run), so the transient counts are given
beside the CPU seconds. The scripts named `build/...` below are design scripts kept in this
worktree's build folder, not committed.

## Second round (2026-12-22): the transient's tail and its stored vectors

Commit 44a03b0's bench, `make sim BENCH=slicer CORNER=tt`, `KASCADERX_JOBS=1`, on this machine with
a load average of 10 to 17 (six workers): 648 transients, `bench_cpu_s` 506.1 (the last clean
run of the same commit, on eight busy cores: 427 CPU s; a transient costs 0.52 to 0.92 CPU s with the load).
Scratch runs: `build/exp/sl_op.py tt FOLDER VARIANT...` (the bench's deck and sessions, one
session a variant: searches of codes 32, 33, 34 at 0.01 mV from the straight-line guesses and
codes 0 and 63 from +-42 mV, then die 5's raw offset, calibration walk and trimmed offset: 47
transients as the bench runs them; ngspice's own CPU from /proc), `build/exp/sl_pts.py`
(time points of one trial), all schematic, in this worktree's build/ (not committed).

**Where it goes.** One trial is 2 clock cycles from the code-32 precharge state (`uic`), 310 ps,
197 time points (10 to 13 every 20 ps, the 2 ps largest step and the clock's corners; 25 in the
first 20 ps, the start), 3.1 Newton iterations a point, 92 % of the CPU in the devices' load
(`rusage all`: factor 2.4 %, truncation 2.2 %). The deck is 344 equations, the slicer cell's 85
transistors of about 120 (of them the trim bits' six inverters, 12).

**Taken** (commit 42f7cc2; every decision the same as before, so every figure is):
- The transient ends `READ_TAIL` = 5 ps after the decision's read (295 ps, not 310): the read
  lies 105 ps after the read cycle's source edge and the next breakpoint, the clock's corner at
  302.5 ps, lies beyond it, so the time steps up to the read are the longer run's. The second,
  late read of a trial still settling (15 ps later) runs to 310 ps and reads at 305 ps. misc_job
  keeps its 3-cycle runs as they were.
- The trial sessions store only the vectors the bench reads (`SAVED`, ngspice's `save` before the
  first transient: the outputs, the StrongARM's outputs, the clock pin, the inputs); the session
  that takes the operating point for the initial conditions prints every node as before.

On the scratch set, the two side by side in turn, three runs of each: 39.3 against 42.9 CPU s
(8 %), the same 47 transients, every offset, code and trimmed offset to the last digit.

| run (KASCADERX_JOBS=1, the two side by side at each corner) | tt | ss | ff |
|---|---|---|---|
| before: 44a03b0's `benches/slicer.py CORNER FOLDER` (runenv.standalone's set-up), side by side with the run below, its `cpu_s` | 605.0 | 545.3 | 514.1 |
| after: 42f7cc2, `make sim BENCH=slicer CORNER=...`, its `cpu_s` (`bench_cpu_s`) | 571.2 (572.7) | 512.8 (514.2) | 476.2 (477.5) |
| saving | 5.6 % | 6.0 % | 7.4 % |
| transients, before and after | 648 | 643 | 649 (650 on the standalone set-up) |

Every figure, every sweep offset, every die's raw offset, code, trace and trimmed offset and
the misc job's figures are those of the last clean run of 44a03b0 at the same corner
(`build/signoff/kascaderx/spec/slicer/<corner>/slicer/slicer_results.json`) to the last digit
(`build/exp/slcmp.py`): offset_trimmed 4.5717 / 3.7678 / 5.2931 mV, trim step 1.3880 / 1.4611 /
1.4702 mV, trim range 41.648 / 43.566 / 44.065 mV, raw 26.637 / 27.226 / 25.828 mV at tt / ss /
ff. (The bench script on runenv.standalone's set-up reads differently in the fifth digit: its
header lacks signoff's `reltol=1e-3` line.)

The link model's light run (`light`, benches model and lane; `build/exp/light_run.py ROOT tt
FOLDER`, 44a03b0's package and this one side by side): step 1.40625 mV, sensitivity 0.024222 mV,
aperture 2.8835 ps, residual 5.96986 %, the five offsets, all the same; 59.1 against 60.0 CPU s
(its 3-cycle misc runs, half its trials, are as they were).

**Tried and not taken** (the scratch set at tt against the bench as it runs):

| change | CPU a transient | what it moves | why not |
|---|---|---|---|
| an operating point at the trial's own code and input (`.nodeset` from the code-32 one), then 1 cycle, 185 ps | 0.527 against 0.524 s | code 0 -0.78, 63 +0.46, 33 +0.10, 34 -0.14 mV; die 5 raw -0.31, trimmed -0.15 mV | the operating point costs what the first cycle does, and the first evaluation's memory is part of the decision |
| the same operating point, then 2 cycles | 0.719 s | within 0.03 mV | dearer |
| 3 cycles, read on the third | 0.721 s | within 0.034 mV (code 0 +0.025, 63 -0.034) | dearer; shows the second cycle is near the clocked steady state |
| largest step 3 ps | (the load moved) | code 0 +1.77, 63 -1.71, 33 -0.05 mV; die 5 calibrates to 46, not 45, trimmed +0.90 mV | moves every figure |
| largest step 4 ps | - | "timestep too small" on ckin at 202.5 ps | fails |
| first step from tstep 2 ps, not 0.5 | 195 points, not 197 | - | 1 % |

What each transient costs is its length at the 2 ps step: 2 cycles of which the first carries the
memory of an evaluation at the same input into the read cycle. The searches are near their
floor (2.8 transients a sweep code, where 3 is the usual least: the guess, then one each side of
its estimate), and the calibration walk is the rule (31 % of the transients). The slicer cell's
trim inverters (12 of about 120 transistors) would leave the deck with a decoded trim word from
the logic (the blocks page allows it); that is the cell's change, not this bench's.

**Noticed, not changed: the offsets move with the time step.** With a 1 ps largest step (1.304
CPU s a transient) the scratch set reads code 0 +0.80 mV, 63 -0.78 mV, 33 -0.023 mV, 34 -0.045 mV
and die 5's raw offset +0.54 mV, trimmed +0.26 mV against the bench's 2 ps: the sweep's ends
(and so the trim range) carry about 0.8 mV, and a step about 0.02 mV, of time-step error, more
than the sweep's 0.01 mV resolution. A run at 0.5 ps would tell how far 1 ps is from converged;
not made.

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
