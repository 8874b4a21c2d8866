# Slicer: the threshold DAC's major carry under mismatch

- Symptom: with the DAC's unit a 1-fin nmos_lvt l=60n source (commit f1be705), die 1's odd data
  slicer do at tt moved its threshold by 42.39 mV at code 28 and by 36.67 mV at code 32: a step
  back of 5.7 mV at the major carry, where the codes around it step by about 1.4 mV (schematic;
  `slicer_meas.h_table(None, FOLDER, "do", die=1, codes=slicer_meas.LANE_H_CODES, corner="tt")`
  on commit 128c3a5's cells); die 1's de at tt had no step back but uneven steps (17.89 mV at
  code 16 after 16.46 at 12).
- Cause: at the major carry bit 5's 32 sources take over from bits 0..4's 31, each group with its
  own draws (the specification's sigma: 30 mV x sqrt(20 nm / L) / sqrt(fins), 17 mV for one
  1-fin l=60n device); the sources run near their threshold (ib / 30 a fin-unit of the diode), so
  a few mV of threshold move their currents by several %, and 32 units of a few % are several
  steps (the trim's carry has the same cause: design note "Slicer: the trim's step at the major
  carry under mismatch").
- Tried (commit 5e800df): four times the area for about the same current, a 2-fin source of
  l=140n (l=120n and l=150n were run on LANE_H_CODES first: die 1's do then stepped back by
  only 0.8 and 0.3 mV at the carry, 56.34 to 55.53 and 46.86 to 46.56 mV from code 28 to 32).
  Bench slicer at ss then stopped: "threshold DAC not monotonic: code 47 to 48 steps -1.807 mV"
  with no mismatch (`make sim BENCH=slicer CORNER=ss` on commit 5e800df, schematic, 532.0 CPU
  s), where the 1-fin unit's step there is +0.81 mV: the per-set-bit amount at ss (design note
  "Slicer: the threshold DAC's steps at the carries") grew with the larger sources. Reverted to
  the 1-fin l=60n unit.
- Open: the 1-fin unit's step back under mismatch stays (5.7 mV on die 1's do at tt). A larger
  unit needs the per-set-bit amount at ss found and removed first.
