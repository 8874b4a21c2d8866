# Front end: level shifter's gain lower with the long tails

- Symptom: with lvl_shift's tails at l=80n (34 fins) on the first cut's degeneration (Rda 4.05
  kOhm a side, Rdb 5 kOhm, Cdb 150 fF), the front end's low-frequency gain from the pads fell
  0.7 dB at every boost code (bench ctle, tt: -0.93 dB at code 0 against -0.2 dB) and the
  full-swing pulse's peak-distortion eye at tt fell from 269.3 to 249.0 mV at code 1 and from
  247.3 to 235.2 mV at code 2 (kascaderx/pulse.py responses, cursors -2 .. +20, build/h_fe/pulse_*).
- Cause: the split tails' output resistance sits across each half of the degeneration. The
  longer tails raised it from about 28 kOhm to 43 kOhm (from the level shifter's DC gain at code
  3 in frontend_op.sp's transfer: 0.331 before, 0.309 after), so the pair saw more degeneration
  at low and at high frequency.
- Fix: Rda 3.8 kOhm a side, Rdb 4.35 kOhm, Cdb 172 fF (the same Rdb Cdb, 0.75 ns), sized so that
  both halves of the shelf see what they saw: DC gain 0.330. Pulse eye at tt after the fix:
  257.4 mV at code 1, 242.0 mV at code 2 (-4.4 % and -2.1 % against the cells before the trim).
