# Front end: the trim's step on one die twice its design value (bias mirror mismatch)

- Symptom: the first cut of the offset trim (cells/fe_trim.sp with unit sources of l=1000n, 2
  fins, 0.46 uA) met the 10 mV row at tt and ss but left 11.27 mV at ff on die 14 of the
  20-sample run (bench ctle's mismatch run, build/h_fe/mm_ff.out; schematic, ngspice). That die's
  trim steps were 13 to 16 mV a code against 5.1 to 6.9 mV with no mismatch (its table from
  `frontend_meas.die_frontend`, build/h_fe/die.py ff 14).
- Cause: the die's draws on bias_gen's front-end branch alone (Npfe drawn -32 mV, 2.4 sigma of
  the 13.4 mV that a 5-fin l=20n device has) gave the same 13.8 mV steps (build/h_fe/die2.py,
  draws on xbias. only): a threshold difference between the PMOS diode Npfe and its mirrors
  moves ib_ls, ib_eq1 and ib_eq2 together (28 % more current in the equaliser tails here, the
  output common mode 110 mV lower at the level shifter). The trim's unit current mirrors ib_ls
  by design, so its step, and the stages' gain after it, grew with it. The rule leaves at most
  one step of the die it trims, so the step of the worst die, not the design's, meets the row.
- Fix: bias_gen's front-end branch (Npfe, Npls, Npeq1, Npeq2) at l=80n with 20 fins (3.4 mV of
  sigma a device), Rref 17.5 -> 18.2 kOhm to keep 20.4 uA at tt; and the trim's unit at
  l=1200n (0.39 uA in the front end at tt) for margin. The ports of bias_gen did not change.
- Result (bench ctle, final cells, build/h_fe/final2_*): trimmed offset 4.4 / 4.1 / 6.1 mV at tt /
  ss / ff, no time-out (docs/notes/frontend-offset.md). The 20 samples' output common mode at code
  32 (their operating points in the same run's logs) spans 0.471 to 0.535 V at tt (0.45 to 0.57 V
  with the first cut's bias mirrors, build/h_fe/mm_tt.out), 0.453 to 0.501 V at ss and 0.484 to
  0.559 V at ff.
