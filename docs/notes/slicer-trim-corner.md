# Slicer: trim step over corners

- Symptom (not fixed): the trim step at the centre of the code range is 1.46 mV at tt, 2.37 mV at ss
  and 1.01 mV at ff (slicer_offset, no mismatch, 0.5 V common mode). The range from code 32 is
  45.97 / 47.44 mV at tt, 76.7 / 79.3 mV at ss, 31.5 / 32.5 mV at ff.
- Cause: the unit current is a fixed fraction of ib, which is fixed over corners, while the
  charge the input pair moves per millivolt is not (lower overdrive and mobility at ss, 100 C,
  0.665 V). In a design run a stronger di equaliser (4 fins) cut the step by about 20 % at every
  corner but left the ss/ff ratio at 2.3, so the precharge drop of the trim current is a small part.
- Why it matters: the specification's step row (at most 1.5 mV) and range row (at least 45 mV over
  the 31 codes from 32 to 63) together leave a step of about 1.452 to 1.5 mV, at every corner.
- What is left: make the unit current track the input pair's gain (for example a bias for the
  trim sources from a replica of the input pair, or a current-source tail mirrored from ib so the
  pair's current is fixed), then trim the remaining spread. The only absolute reference on the chip
  is vdd (+-5 %) and iref; resistors spread +-15 %, so a spread below about 3 % may be out of reach.
