# Front end: output offset over the mismatch run, reduced by design and calibrated

**Symptom.** The front end's own output offset (termination to the slicer input net, the four
slicers as load, delvtrand on every transistor of lvl_shift, both ctle_stage instances and
bias_gen's front-end branch, 20 samples, boost code 0; bench ctle, schematic) was far larger than
what the slicers' calibration can see: calibration shorts each slicer's input and trims that
slicer alone.

| corner | largest (mV) | sigma (mV) |
|---|---|---|
| tt | 178.7 | 89.9 |
| ss | 128.5 | 63.5 |
| ff | 196.1 | 106.3 |

(first release's cells; the draws then came from one random stream a seed over mismatched copies
of the subcircuits, not from the draw table.)

**Cause.** Split tails. Every stage (level shifter and both equaliser stages) has one tail
transistor a side so that its degeneration resistor carries no DC; a threshold difference
between the two tails is a current difference that flows in the load resistors. With mismatch on
one group of devices at a time (tt, code 0, same 20 seeds): the three stages' signal tails 76.0
mV of the 87 mV sigma, input pairs 29.1 mV, negative-capacitance pairs with their tails 15.0 mV;
by block: level shifter 65.2 mV, stage 1 38.2 mV, stage 2 15.1 mV (the level shifter's offset
passes through both stages' low-frequency gain, 9.4 dB at code 0). A tail pair at l=80 nm on a
copy of the cells gave 49.6 mV of sigma.

**Fix, by design first.**
- The tails and their diodes of lvl_shift and ctle_stage at l=80n with twice the fins (lvl_shift:
  diode 8 fins, tails 34 fins; ctle_stage: diode 8, tails 32), about the same gm/Id, each tail's
  threshold sigma 2.6 to 2.7 mV instead of 6.7 / 7.5 mV. The negative-capacitance tails at l=40n,
  5 fins (docs/notes/frontend-negcap-tail-headroom.md). The level shifter's degeneration was
  rescaled for the tails' higher output resistance (docs/notes/frontend-shifter-tail-gain.md).
- bias_gen's front-end mirrors (Npfe, Npls, Npeq1, Npeq2) at l=80n, 20 fins, Rref 18.2 kOhm: their
  mismatch moved a whole die's front-end current and with it the trim's step
  (docs/notes/frontend-trim-step-spread.md).

**Fix, then calibration.** cells/fe_trim.sp: a 6-bit differential current DAC on the level
shifter's loads, offset binary, zero-trim code 32, a higher code lowering the output; its units
mirror the level shifter's own bias diode, so the step follows the tail current whose mismatch it
cancels. Calibrated with the far-end transmitter idle (the pads' differential zero in the
AC-coupled link), after the slicers, decided by the calibrated data slicer, by the slicers' rule.
Why no switch across the pads does it: cells/fe_trim.sp, "Input condition".

**Bench.** benches/ctle.py and kascaderx/frontend_meas.py now take the draws from the draw table
(kascaderx/mismatch.py): sample k is die k, k = 1 .. 20, the draws of die k's `xfe.*` devices and
of bias_gen's front-end branch, applied by `alter` to a deck whose instances are named like the
lane's (Xfe, Xbias), one ngspice session a sample, each code an `alter` and an `op`.

**Figures** (bench ctle standalone on the final cells, `KASCADERX_JOBS=1 build/venv/bin/python
benches/ctle.py --corner C --dir build/h_fe/final2_C`, schematic, 2026-12-20; boost code 0):

| corner | raw largest / sigma / mean (mV) | trimmed largest (mV) | time-outs | step / range, no mismatch (mV) | peaking code 3 (dB) | common mode (V) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 59.3 / 31.1 / 7.3 | 4.4 | 0 | 4.53 / 133.4 | 19.0 | 0.501 | 132 |
| ss | 43.0 / 23.5 / 6.0 | 4.1 | 0 | 3.38 / 100.2 | 18.1 | 0.476 | 132 |
| ff | 75.9 / 37.0 / 8.3 | 6.1 | 0 | 5.67 / 165.1 | 17.3 | 0.519 | 135 |

CPU: the bench's user time (`/usr/bin/time`) on a machine shared with other runs; of it, ngspice
for peaking 2.8 / 4.1 / 4.2 s, for the 20 samples 56 / 54 / 55 s and for the trim sweeps at the
four boost codes 74 / 73 / 76 s (three corners side by side, one ngspice each). Step and range at every boost code: levels/rx_frontend.sp and
cells/fe_trim.sp. The largest raw offset is a third (tt, ss) to two fifths (ff) of what it was; the trim's reach is 2.2 to 2.3
times the largest raw offset; no sample's calibration timed out.

**Fault.** tests/faults/frontend_trim_polarity.patch crosses the trim's outputs at its instance.
Bench ctle at tt on a worktree of commit 6984236 with the patch applied (build/h_fe/fault2_tt):
frontend_offset_trimmed_mv = 206.2, frontend_cal_timeouts = 20 (every sample walks to code 0 or
63), frontend_trim_range_mv = -137.0, against 10 mV for the row.
