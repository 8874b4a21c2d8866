# Slicer: trim DAC steering node

- Symptom: first DAC (one source per bit, a pair of switches above it steering its current to di_p
  or di_n): +25 mV offset at the zero-trim code 32 and uneven steps (2.6 mV a code below 32, 2.3 mV
  above), tt.
- Cause: the node between source and switches follows di down to about 0 V in every evaluation and
  does not recover by the end of the precharge; while it recharges it draws charge from whichever
  side its switch is on, in proportion to the bit's capacitance, which is not the bit's current.
- Fix: every cell has a source on di_p and one on di_n, always connected, each with a switch to vss
  below it (units m = weight, switches scaled with them). The capacitance on di_p and di_n no longer
  depends on the code.
