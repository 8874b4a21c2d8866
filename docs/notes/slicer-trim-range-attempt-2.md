# Slicer trim range, attempt 2 of 3: the steps resolved to 0.01 mV and the unit re-centred

Row `slicer_trim_range` (at least 45 mV, the smaller of the trim's two reaches from the zero-trim
code, bench `slicer`) with row `slicer_trim_step` (at most 1.5 mV) held. One of three recorded
attempts; the others are docs/notes/slicer-trim-range-attempt-1.md and docs/notes/slicer-trim-range-attempt-3.md.

## What was changed, and what it gave

- Measurement: the no-mismatch sweep's offsets are now found to 0.01 mV (slicer_meas
  SWEEP_RESOLUTION_MV; the specification's 0.1 mV or finer), so a step carries at most 0.01 mV of
  search error instead of 0.1 mV. At the slow corner a trial that close to the offset can leave the
  latch still settling at the usual read (q_p 0.55 V of 0.665 V, 105 ps after the source edge); such
  a trial is run 15 ps longer and read 15 ps later, before the next evaluation reaches the outputs.
  The sweeps are benches/design/slicer_sweep.py (the bench's sweep sessions alone, any resolution,
  any code list, text substitutions on the netlist, and the corner's temperature, supply or rfac
  replaced).
- The first attempt's cell, 64-code sweep at 0.01 mV (slicer_sweep.py C build/trim/base_all_C,
  schematic):

  | corner | largest step (codes) | smallest step (codes) | mean step | reach to 0 / to 63 | range |
  |---|---|---|---|---|---|
  | tt | 1.276 mV (61-62) | 1.212 mV (28-29) | 1.239 mV | 39.69 / 38.37 mV | 38.37 mV |
  | ss | 1.370 mV (1-2) | 1.296 mV (33-34) | 1.326 mV | 42.50 / 41.02 mV | 41.02 mV |
  | ff | 1.382 mV (7-8) | 1.307 mV (36-37) | 1.341 mV | 42.97 / 41.54 mV | 41.54 mV |

- What the finer search shows: the spread inside a sweep is real and systematic, and has two parts.
  A bow: the steps of codes 0-4 and 59-63 are 3.8 % (tt), 4.2 % (ss) and 4.0 % (ff) larger than
  those of codes 28-36. At the offset the input pair's two currents differ by the trim's difference
  current, up to 64 units at the ends of the code range; the pair's differential transconductance
  falls as that difference grows, so each further unit needs a little more input, and the offset
  is an expansive function of the code. And a carry step: the steps across codes 7-8, 15-16, 31-32
  and 47-48 lie 0.02 to 0.05 mV above the mean of their neighbours (the upper bits weigh slightly
  more than the lower bits together plus one). Together, the largest step is 1.031 (tt), 1.035 (ss)
  and 1.032 (ff) times the mean of the 31 steps from code 32 to 63, the ones that make the range.
- Re-centre: the slicer's bias diode Nib (and its switch) from 30 to 28 units, so every unit current
  rises (the step by 8.5 to 8.9 %, a little more than the 7.1 % of 30/28).
  Codes 0, 31, 32, 33, 63 (slicer_sweep.py --codes ends, build/trim/a2_ends_C) and the whole sweep
  at ff (build/trim/a2_all_ff), schematic:

  | corner | steps 31-32 / 32-33 | mean step | reach to 0 / to 63 | range | largest step |
  |---|---|---|---|---|---|
  | tt | 1.348 / 1.324 mV | 1.345 mV | 43.08 / 41.66 mV | 41.66 mV | (about 1.38, scaled) |
  | ss | 1.449 / 1.410 mV | 1.444 mV | 46.31 / 44.67 mV | 44.67 mV | (about 1.49, scaled) |
  | ff | 1.481 / 1.418 mV | 1.456 mV | 46.63 / 45.07 mV | 45.07 mV | 1.509 mV (codes 1-2), whole sweep |

- Why it missed: the step row fails at ff (1.509 mV), while the range at tt is still 41.7 mV. With
  the first attempt's tracking no unit size does better: the largest step at 1.5 mV at ff leaves tt
  at most 46.5 x 1.238 / 1.382 = 41.6 mV. Restored to 30 units.

## Why it fell short

A unit large enough for 45 mV at ss and ff (45.07 mV at ff) puts the largest step at ff past the
step row (1.509 mV), and tt still reaches only 41.7 mV; the unit was restored to 30.
