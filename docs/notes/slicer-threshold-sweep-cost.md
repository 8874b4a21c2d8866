# Slicer: the threshold sweep's cost, and what was cut

Bench `slicer`'s threshold sweep (kascaderx/slicer_meas.py h_job: hs high, no mismatch, trim
code 32, codes 0 up to 63 in one session, each offset to 0.01 mV) and h_table (the same search on
LANE_H_CODES or any codes, with a die's draws) now take fewer transients for the same figures.
What is measured is unchanged: each of the codes asked is searched on its own until an interval
at most 0.01 mV wide, whose lower end decided low and upper end high, holds its flip; the
offset is that interval's middle; the shift is against code 0's offset; no code is
interpolated. The trim sweep, the dies, sensitivity, aperture and the calibration short keep
their searches as they were (their figures are unchanged to the last digit).

## Where the transients went

Commit e71eff0's sweep, `slicer_meas.h_table(None, FOLDER, "de", corner=C)` (the bench's set-up
and its threshold sweep alone, runenv.standalone, schematic), the trials read from the session's
log:

| corner | transients | CPU s |
|---|---|---|
| tt | 229 | 109.3 |
| ss | 389 | 180.6 |

Two causes:
- The first trial of each code was placed on the straight line through the two codes before it.
  The DAC's step into a code depends on which bits it turns on (design note "Slicer: the
  threshold DAC's steps at the carries"): at ss the steps alternate by about 0.2 to 2 mV between
  odd and even codes, so that line missed by 0.04 to 2.8 mV (median 0.39 mV); at tt by a median
  of 0.04 mV, up to 0.5 mV at the carries.
- A trial that far from the flip has a waveform whose linear part ends early, and the search's
  estimate from the pair of trials either side of the flip (pair_root at |x| up to 7 % of the
  swing) was pulled by it: at ss code 33 took 13 trials, creeping from +0.12 mV down.

## What was changed

- `h_guess`: each code's first trial is placed at the last code's offset plus the step of the
  same bits before it, carried on by its change (2 s(c - p) - s(c - 2p), p = 2^(t + 1) codes,
  t the code's trailing zeros; on a grid of stride d, p = d x 2^(t + 1) with t those of c / d);
  the step out of code 0 (the turn-on) is not used. On the e71eff0 offsets this guess misses by
  a median of 0.026 mV at tt and 0.034 mV at ss (0.041 and 0.39 for the straight line).
- `estimate_offset(..., nearest=True)` for the threshold sweep: the estimate is taken from one
  trial alone and the gain dx/dv (the previous code's last pair, as before), the trial of the two
  nearest the flip whose own estimate lies closer to it, so a far trial no longer pulls it.
- `search_hinted(..., nearest=True)`: a bound within 1.08 resolutions of the estimate is closed by
  one trial at 0.98 resolutions from it; if that trial decides the other way, it only moves the
  bound, so a wrong estimate costs no more trials than before.
- The answer still rests on decisions alone; the estimate and the guess only place the trials.

## Measured

The sweep alone, `slicer_meas.h_table(None, FOLDER, "de", corner=C)`, schematic, on commit
de8b6b7 against e71eff0 (the e71eff0 and de8b6b7 runs at each corner not side by side; two
sessions at a time on a machine shared with other runs):

| corner | transients | a code: 2 / 3 / 4 / 5 or more | CPU s | h_step_mv | h_range_mv |
|---|---|---|---|---|---|
| tt, e71eff0 | 229 | 4 / 43 / 0 / 17 | 109.3 | 2.70212 | 98.2604 |
| tt, de8b6b7 | 190 | 15 / 38 / 9 / 2 | 95.2 | 2.70240 | 98.2609 |
| ss, e71eff0 | 389 | 0 / 7 / 1 / 56 | 180.6 | 3.91749 | 114.0749 |
| ss, de8b6b7 | 198 | 11 / 40 / 10 / 3 | 90.0 | 3.91515 | 114.0752 |

Every one of the 64 offsets is within 0.0044 mV (tt) and 0.0057 mV (ss) of e71eff0's, every
step within 0.0058 / 0.0086 mV, the largest step at the same codes (62-63) at both corners: the
searches' own spread (two searches of one offset that try different inputs end up to about one
resolution apart, design note "Slicer bench: where its CPU goes, and what was cut").

The whole bench, `build/venv/bin/python benches/slicer.py C FOLDER` (runenv.standalone's
set-up, KASCADERX_JOBS=2, schematic), commit de8b6b7 side by side with commit e71eff0 in a
second worktree, the two started at the same time at each corner (its `cpu_s`; the machine's load
average 8 to 11):

| corner | transients e71eff0 / de8b6b7 | of them the threshold sweep | CPU s e71eff0 / de8b6b7 |
|---|---|---|---|
| tt | 878 / 839 | 229 / 190 | 459.6 / 433.7 (-5.6 %) |
| ss | 1035 / 844 | 389 / 198 | 515.8 / 427.7 (-17.1 %) |

Every figure but the two of the threshold DAC is the same to the last digit (the trim sweep's
64 offsets, every die's raw offset, code, trace and trimmed offset, the misc job's figures);
h_step_mv 2.70240 against 2.70212 mV at tt and 3.91515 against 3.91749 mV at ss, h_range_mv
98.2609 against 98.2604 mV and 114.0752 against 114.0749 mV (within 0.0024 mV; the table within
0.0044 / 0.0057 mV a code). One trial at code 33 (tt, de8b6b7's deck, input 0): 188 time
points, 604 Newton iterations, 498 equations (ngspice `rusage all`).

h_table on the lane's subset with a die's draws, `slicer_meas.h_table(None, FOLDER, "do",
die=1, codes=slicer_meas.LANE_H_CODES, corner="tt")` (schematic, the two runs one after the
other, not side by side): 175 transients and 82.4 CPU s on commit e71eff0, 89 and 49.0 CPU s on
commit de8b6b7; the 17 shifts within 0.0055 mV of each other (die 1's do: 42.393 / 42.395 mV at
code 28, 36.672 / 36.669 mV at code 32, 109.366 / 109.371 mV at code 63).

## Not done

- Reading a trial's decision early (before the usual 105 ps) and running on only where the
  outputs are not yet at their rails: the transient's last 30 ps are about 15 of its 197 time
  points (under 8 %), and it needs ngspice's stop and resume with the same time steps, not tried.
- Several codes in one deck: tried before for the dies (design note "Slicer bench: where its
  CPU goes, and what was cut": 10 % less a decision with four copies), not for this sweep.
- The first codes (1, 2: the DAC's turn-on step of 1.2 mV at tt, 3.8 mV at ss) still take 4 to 6
  trials; codes at powers of 2 have no step of their kind behind them and take the straight line.
