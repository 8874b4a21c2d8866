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
- Fix: Rda 3.6 kOhm a side, Rdb 4.75 kOhm, Cdb 158 fF: Rdb Cdb kept at 0.75 ns and Rda + Rdb / 2
  at 5.975 kOhm, so that the low-frequency half sees what it saw (DC gain 0.330), and Rda a little
  lower than that alone asks for, to take back the high-frequency loss. A first try at Rda 3.8
  kOhm, Rdb 4.35 kOhm, Cdb 172 fF held the DC gain but left the eye at 257.4 / 242.0 mV and the
  main cursor 3.5 % low at code 1. Pulse at tt with the values taken (build/h_fe/pulse_after3):
  eye 272.6 mV at code 1, 250.2 mV at code 2 (+1.2 % against the cells before the trim at both),
  main cursor 323.7 / 285.5 mV against 323.4 / 281.3 mV, settled swing 391.2 against 397.7 mV
  at code 1.
