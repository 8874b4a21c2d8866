# Slicer: the trim's step at the major carry under mismatch

- What was seen (not a failed row): in bench `slicer` on the draw table (sample k = die k's data
  slicer `xsde`, kascaderx/mismatch.py), the largest trimmed offset of the 20 samples is die 1's,
  -4.59 mV at tt, -3.78 mV at ss and -5.34 mV at ff (limit 10 mV, met), although its raw offset
  is only +3.97 mV at tt: the calibration rule stops one code down, at 31, and the offset there is
  8.6 mV below the offset at 32 (schematic; `benches/slicer.py C build/h_draws/slicer2_C` on a
  copy of commit 61180c2).
- Cause: code 32 to 31 is the trim's major carry (bit 5 off, bits 0 to 4 on), so that step is the
  difference of two independent groups of trim sources, each with its own draws; with no mismatch
  every step is 1.40 mV at tt. Die 1's trim sources of `xsde` are drawn up to 3 sigma
  (`Ntr_3n` -2.95 sigma, `Ntr_5p` +2.05 sigma, `Ntr_0n` and `Ntr_4p` -1.5 sigma; table from
  `python -m kascaderx.mismatch --die 1 --under xsde.ntr_`). Die 1's offsets with cal low at codes
  28 to 33 (schematic, tt, a design run of the slicer bench circuit on the same copy, folder
  build/h_draws/check/die1_tt):

  | slicer | 28 | 29 | 30 | 31 | 32 | 33 | step 31 to 32 |
  |---|---|---|---|---|---|---|---|
  | de | -7.91 | -6.91 | -5.59 | -4.59 | +3.97 | +4.91 | 8.56 |
  | do | -4.16 | -2.78 | -1.47 | -0.03 | +2.28 | +3.72 | 2.31 |
  | ee | +6.72 | +8.03 | +9.47 | +10.78 | +14.16 | +15.47 | 3.38 |
  | eo | -21.84 | -20.16 | -18.91 | -17.22 | -13.53 | -11.84 | 3.69 |

  The other steps in that window stay between 0.94 and 1.69 mV.
- Why it matters beyond the row: a calibration that lands next to the carry can leave up to about
  one carry step of offset; and a behavioural lane that models the trim as equal 1.4 mV steps from
  the raw offset finds other codes than the transistors' rule (die 1's `de`: code 29 from +3.97 mV
  on equal steps, where the transistors' offset is -6.91 mV; the transistors' rule finds 31).
- Not changed: the row is met at every corner with margin (worst 5.34 mV against 10 mV), and the
  trim's sources are sized for the range and step rows (docs/notes/slicer-trim-range-attempt-1.md to -3.md).
