# Slicer: trim DAC floating source node

- Symptom: with the sources on di and switches below (see "Slicer: trim DAC steering node"), the steps
  around the zero-trim code were unequal at tt: 1.46 mV from 31 to 32 and 1.0 mV from 32 to 33.
- Cause: the source node of a cell whose switch is off floats. Its wire capacitance (0.15 fF a net,
  the same for every bit) is charged and discharged through the source device as di swings, so each
  off cell adds an error that does not scale with its weight.
- Fix: a 1-fin park switch holds the source node of the off side at the ib voltage (gate and source
  then equal, so the device stays off both ways). Steps at the centre then 1.459 / 1.459 mV (tt).
