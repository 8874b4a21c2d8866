# Front-end design decks: three ngspice pitfalls met

- **PMOS line named with P.** `Pdio pg pg vdd vdd pmos_lvt ...` fails with "model type mismatch"
  and "Unable to find definition of model": in ngspice a P line is a coupled transmission line (CPL), not a device model call.
  Fix: every ASAP7 device line starts with N, PMOS too (`Npdio ...`).
- **`meas ... when v=vmax` at the exact maximum fails** ("out of interval") on some runs, and the
  print after it then reads nothing. Fix: find the crossing of 0.9999 (ac) or 0.999 (tran) of the
  maximum instead.
- **Several files on one command line share one include folder.** With a corner file, a circuit
  file and a deck from different folders, `.include ../../cells/...` was not found. Fix: keep the
  corner, circuit and deck files in benches/design together; a file that is not there (the copy
  without the negative capacitance) is found in the folder the run starts from.
