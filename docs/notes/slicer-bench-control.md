# Slicer: ngspice control-language slips in the offset search

- Symptom: the bisection deck returned offsets for a code of 3e8, and a one-element list failed.
- Cause: `c` is ngspice's speed-of-light constant, so a loop variable named `c` that failed to be
  set read as 2.998e8; `compose v values 32 -1` is read as the expression 32-1, a scalar.
- Fix: loop variable `cx`; the code list ends in a positive dummy (99) that the loop leaves out.
  Every measure is preset to -1 and checked, and the run's end time is checked, so that a failed
  measure or an aborted transient is counted, never read as a figure.
