# Slicer: a threshold DAC with a standing current (tried, not kept)

- Tried: to cancel the bend of a one-sided DAC (design note "Slicer: the threshold DAC's first
  cut"), a DAC that moves current between the two integrating nodes as the trim does: bit k with
  a source on each side (nmos_lvt l=110n, m = 2^k), on di_n when the bit is set and on di_p when
  not (with hs high; hs low mirrors it through a pass-gate XNOR of each bit with hs), a fixed cell
  of 63 units on the side the sign names, so that the difference is 2 x code units; and, so that
  code 0 draws nothing, the sources' gate line hg joined to ib through a 1-fin pass switch only
  while a NOR of the six bits says the code is not 0 (and pulled to vss while it is). 108 devices.
- Symptom: +4.709 mV at code 1 with hs high, -1.708 mV with hs low; +102.5 mV at code 31 and
  +91.2 mV at code 32 (a step back), +157.8 mV at code 63; hs low -53.2 / -66.5 / -134.6 mV
  (schematic, tt, no mismatch, trim code 32, a scratch script running the bench's threshold sweep (as `benches/design/slicer_sweep.py tt FOLDER --knob h --codes ...` now does) on the working tree of
  commit 6b77ec8 with the cell changed).
- Cause: (1) the standing current of 126 units (37 uA at tt) at every code but 0 pulls both
  integrating nodes down while ck is low (operating point: di_p / di_n 0.669 V at code 0, 0.621 /
  0.620 V at code 1), which more than doubles the slicer's threshold per unit of difference
  current, and a fixed offset appears where the DAC turns on; (2) the 252 source gates on a gate
  line behind a 1-fin switch: the integrating nodes' swing kicks that line through the sources'
  gate-drain capacitance and the switch does not hold it, so the units' currents follow which
  cells are on and which parked (a step back at the major carry).
- What was kept instead: the one-sided DAC with its gates on ib and its source nodes parked alike
  on both sides (cells/slicer.sp), whose code 0 draws nothing.
