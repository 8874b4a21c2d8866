# Slicer: the threshold DAC's first cut (a shared sign node)

- Symptom: the first threshold DAC (bit k: a source on di_p and one on di_n, nmos_lvt l=72n,
  m = 2^(k+1); a sign switch under each, gate hsb or hs, onto one node hb_k per bit; one
  magnitude switch from hb_k to vss, gate h_k; parks of the two source nodes gated by hs / hsb
  and of hb_k by the inverted bit) moved the threshold by +1.327 mV at code 1 with hs high and
  -1.546 mV with hs low, +62.5 mV at code 31 and +314 mV at code 63 (a linear DAC of its code-1
  step would give 84 mV); the same cell with a unit a third as large (l=56n, m = 2^k) gave
  0.759 mV at code 1 and 76.0 mV at code 63, with the carry step 31 to 32 at 2.09 mV against
  1.08 mV for 32 to 33 (schematic, tt, no mismatch, trim code 32, the slicer bench's sweep
  session at 0.01 mV: a scratch script running the bench's threshold sweep (as `benches/design/slicer_sweep.py tt FOLDER --knob h --codes ...` now does) on the working tree of commit 6b77ec8 with the
  cell changed).
- Cause, two parts. (1) The off bits were not alike on the two sides: with hs high an off bit's
  di_n-side source node was joined through its closed sign switch to hb_k and the magnitude
  switch's drain, its di_p-side node stood alone, so each off bit loaded the two integrating
  nodes unequally, by a fixed amount a bit and not by its weight (the carry step 31 to 32
  turns five off bits into one and back). (2) What the slicer does with a current sunk from one
  integrating node alone: the precharge pmos carries it while ck is low, so that node starts the
  evaluation lower (operating point with ck low at tt: di_n 0.669 V at code 0, 0.617 V at code
  31, 0.555 V at code 63 of the first unit, di_p 0.657 / 0.643 V), and the evaluation's distance
  to the cross-coupled pair's turn-on shrinks; the threshold then grows faster than the current.
  The trim DAC keeps its total current fixed and only moves it between the two nodes, so its
  sweep shows only a 4 % bow.
- Fix (part 1): each side has its own switches, the magnitude switch (gate h_k) next to the
  source and the sign switch (hs or hsb) under it, and both sides' source nodes are parked alike
  (one park gated by the inverted bit, one by the other side's sign), so an off bit looks the
  same from di_p and from di_n at either sign. Part 2 stays: a current sunk from one node is what
  this DAC is; the unit was sized for the range at the slow end of the curve, and the steps grow
  from about 1 mV at code 1 to about 2 mV at code 63 (cells/slicer.sp gives the measured figures).
