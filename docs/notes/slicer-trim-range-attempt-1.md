# Slicer trim range, attempt 1 of 3: a unit current that follows the input pair

Row `slicer_trim_range` (at least 45 mV, the smaller of the trim's two reaches from the zero-trim
code, bench `slicer`) with row `slicer_trim_step` (at most 1.5 mV) held. One of three recorded
attempts; the others are docs/notes/slicer-trim-range-attempt-2.md and docs/notes/slicer-trim-range-attempt-3.md.

## The problem

- Symptom: with a trim unit current fixed by ib (a fixed fraction of the bench's reference), the
  trim step at the centre of the code range was 1.46 mV at tt, 2.37 mV at ss and 1.01 mV at ff
  (first cut, slicer_offset, no mismatch, 0.5 V common mode, schematic; figures taken from the
  operating point, before the bias filter was settled, see "Slicer: trim bias settling").
- Cause: the offset step is the unit current over the input pair's transconductance during the
  evaluation, and that moves with process, supply and temperature (lower overdrive and mobility at
  ss, 100 C, 0.665 V) while a fixed current does not.
- Why it matters: the specification's step row (at most 1.5 mV) and range row (at least 45 mV over
  the 31 codes from 32 to 63) together leave a step of about 1.452 to 1.5 mV at every corner, a
  window of 3 %.

## What was changed, and what it gave

- Design: bias_gen's slicer branch (ib_slc) is no longer a mirror of the reference but the current
  of a replica of the input device, an nmos_slvt (l=80n, nfin=1) whose gate sits at 0.718 x vdd,
  the equaliser's output common mode at every corner to within 11 mV (a resistor ratio, so rfac
  does not move it), mirrored 8:3 into ib_slc. Each slicer ends its share in a diode of 30 units
  and the trim units mirror from it, so the unit current is a fixed fraction of the replica's.
  Replica current alone (operating point, drain at 0.4 V): 15.1 uA at tt, 0.642 x at ss, 1.504 x
  at ff; a fixed ib with the first cut's sizes would have needed 0.62 x and 1.45 x.
- Result, bench `slicer` (64-code sweep, no mismatch, schematic, final cell):

  | corner | step 31-32 / 32-33 | smallest / largest step | mean step | reach to 0 / to 63 |
  |---|---|---|---|---|
  | tt | 1.281 / 1.219 mV | 1.169 / 1.319 mV | 1.242 mV | 39.8 / 38.4 mV |
  | ss | 1.344 / 1.281 mV | 1.231 / 1.394 mV | 1.327 mV | 42.5 / 41.0 mV |
  | ff | 1.406 / 1.281 mV | 1.281 / 1.431 mV | 1.344 mV | 43.1 / 41.6 mV |

  (The offsets are found to 0.1 mV, so a single step carries up to 0.1 mV of that resolution.)
  The mean step moves by 8 % over the corners, against a factor of 2.35 with the fixed current.
  The step row is met at every corner; the range row is missed at every corner (38.4, 41.0,
  41.6 mV against 45), and it cannot be met together with the step row while the step moves by
  more than 3 %. The unit (the diode's 30 units) was chosen so that the largest step stays below
  1.5 mV at ff.
- Cross-points (benches/design/slicer_step.py, slicer_meas.light, step of codes 30 to
  34, schematic):

  | run | steps 30-31 / 31-32 / 32-33 / 33-34 | mean | equaliser common mode |
  |---|---|---|---|
  | ss corner (bench `slicer`) | 1.306 / 1.344 / 1.281 / 1.319 mV | 1.313 mV | 0.479 V |
  | ss devices, vdd, 100 C, rfac 0.85 | 1.294 / 1.406 / 1.344 / 1.306 mV | 1.338 mV | 0.497 V |
  | ff corner (bench `slicer`) | 1.294 / 1.406 / 1.281 / 1.319 mV | 1.325 mV | 0.517 V |
  | ff devices, vdd, 0 C, rfac 1.15 | 1.307 / 1.343 / 1.281 / 1.319 mV | 1.313 mV | 0.502 V |

  rfac moves the step by 2 % or less, so the tracking does not rest on rfac moving with the devices:
  the replica's gate is a resistor ratio of vdd, and no resistor sets the trim current. (The
  equaliser's common mode does move with rfac, by 18 and 15 mV here; the step follows it little.)
- Left open: what is left is tt sitting about 7 % below ss and ff. A single replica cannot bend
  both ends down at once: a gate ratio lower than 0.718 lowers ss and raises ff, a higher one the
  reverse. Next attempts: a replica with the clocked tail in series (the pair's source is not at
  vss during evaluation) and a mix with a small part of the resistor-referenced current; failing
  those, a seventh trim bit (a range of 64 steps each way), which would need a port and the logic.

## Why it fell short

The step row holds at every corner, the range misses at every corner (38.4 / 41.0 / 41.6 mV at
tt / ss / ff against 45): the mean step still moves by 8 % over the corners, and the two rows
together allow about 3 %.
