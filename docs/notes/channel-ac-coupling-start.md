# Channel: transmitter start-up against the AC coupling

Symptom: 400 UI of PRBS7 from `tx_prbs7` through `channel` into 50 Ohm per side (ngspice, tt)
sat at a differential baseline near -0.3 V, reaching -0.53 V at the end of the run, instead of
swinging about 0 V.

Cause: the transmitter's PWL began at the first bit's level, so the operating point charged each
100 nF coupling capacitor to that level (0.3 V per side from the common mode). With 50 + 50 Ohm
around each capacitor the time constant is 10 us, so the offset of a whole bit stayed for the
whole run.

Fix: `write_tx` holds both sides at the common mode from time 0 (zero differential, so the
operating point charges the capacitors to the common-mode difference alone) for `lead_ui` UI,
then moves to the first bit's level and holds it for `hold_ui` UI before bit 0. With a
common-mode start and three UI of the first bit's level, the same run swung -0.248 V to
+0.247 V with a mean of 0.07 mV after 2 ns; with the defaults (two UI at the common mode, two of
the first bit's level) it swung -0.248 V to +0.243 V with a mean of 0.04 mV.
