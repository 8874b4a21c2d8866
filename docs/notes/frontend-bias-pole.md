# Front end: the level shifter's bias node was a 12-UI memory

- Symptom: fe_trim.sp stated a pole near 0.3 GHz on the bias node ib_ls (the trim's unit
  sources alone, calculated). With the level shifter's tails on the node as well it is lower.
  Measured now by bench ctle (`bias_ls_pole_ghz`: a 1 A ac probe, dc 0, into ib_ls, the front end
  with its lane load at boost code 0, pads at rest; kascaderx/frontend_meas.py bias_pole),
  schematic, circuit of commit a5a0cf0:

  | corner | pole, GHz | dc resistance, Ohm | capacitance, fF | time constant, UI |
  |---|---|---|---|---|
  | tt | 0.203 | 3264 | 240 | 12.6 |
  | ss | 0.185 | 4489 | 192 | 13.8 |
  | ff | 0.208 | 2438 | 313 | 12.2 |

  A full-swing step disturbs the node through the tails' and the units' drain capacitance, and
  its recovery lasts as long: about 12 UI, most of the link model's 16-UI tail window.
- Cause: the level shifter was scaled by 8 in impedance for noise (every device m=8, its tails
  8 x 34 fins) but its bias diode Nbias kept its 8 fins on 20 uA, a 34:1 mirror. The node's
  capacitance grew with the tails while its conductance (the diode's gm, 0.31 mS) stayed.
- Fix: the diode scaled with its current, as the rest of the stage was: Nbias 8 x 8 fins
  (cells/lvl_shift.sp), fed 8 x 20.4 uA by bias_gen's Npls at 8 x 20 fins (cells/bias_gen.sp).
  Same current density, so every tail, trim unit and dc level is as before; the node's
  conductance is eight times. The interpolator bench's stand-in diode on ib_ls (pi_meas) follows.
  Cost: 143 uA more from vdd at tt (about 0.1 mW, 6 fJ/b at 16 Gb/s).
- After (bench ctle, `benches/ctle.py --corner C` standalone on the circuit of commit e186332, schematic):

  | corner | pole, GHz | dc resistance, Ohm | capacitance, fF | time constant, UI |
  |---|---|---|---|---|
  | tt | 1.49 | 408 | 262 | 1.7 |
  | ss | 1.35 | 561 | 211 | 1.9 |
  | ff | 1.55 | 305 | 337 | 1.6 |

  Bench ctle's rows, before / after: peaking at code 3 19.04 / 19.04 (tt), 17.86 / 17.86 (ss),
  17.57 / 17.57 dB (ff); trimmed offset 4.67 / 4.64, 3.21 / 3.48, 6.67 / 7.01 mV (limit 10; the
  diode's and Npls's draws shrink with their size, so the dice move a little); raw offset 27.0 /
  27.3, 21.1 / 21.1, 34.3 / 34.7 mV; trim step 4.53 / 4.53, 3.37 / 3.37, 5.66 / 5.66 mV; no
  time-out; output common mode unchanged to 1 uV; least headroom -56.5 / -56.5, -77.5 / -77.5,
  -58.6 / -58.6 mV.
