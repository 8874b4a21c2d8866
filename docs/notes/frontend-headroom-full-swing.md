# Front end: saturation at the transmitter's full swing

- What was asked: the least saturation margin (vds - vdsat) of every tail and pair of the front
  end at ss, over a dc differential up to the transmitter's full swing, at the lane's boost code.
  Bench ctle now runs it (kascaderx/frontend_meas.py headroom: a dc sweep of the transmitter's
  open-circuit differential, -600 to +600 mV, through 50 Ohm a side, one floating source so the
  termination sets the pads' common mode; every boost code; 4 s of CPU a corner for the four
  sweeps).
- Found (bench ctle, commit 0788373, schematic; the same to 0.1 mV on commit 3c00939; code 1, the lane's code at ss; margin at rest /
  least over the sweep, mV):

  | device | tt | ss | ff |
  |---|---|---|---|
  | level shifter's tails | +124 / +0 | +75 / -50 | +162 / +46 |
  | level shifter's pair | +115 / -56 | +95 / -78 | +111 / -50 |
  | stage 1: tails / pair / negative-capacitance tails | +112 / +97, +137 / +29, +84 / +21 | +69 / +57, +112 / +7, +42 / -14 | +140 / +123, +144 / +42, +111 / +48 |
  | stage 2: tails / pair / negative-capacitance tails | +107 / +81, +142 / -8, +85 / -4 | +65 / +42, +117 / -10, +42 / -28 | +135 / +107, +149 / -6, +111 / +17 |
  | trim's unit sources | +224 / +203 | +150 / +129 | +271 / +248 |

  The pads reach +-300 / +-321 / +-276 mV (the termination's 50 Ohm times rfac against the
  source's 50 Ohm). The trim's steering switches run in triode by design (their gate at vdd),
  -35 to -104 mV, reported and not held. Gain from the pads to the slicer input at full swing
  over small-signal (the sweep's span over its slope at zero), codes 0 / 1 / 2 / 3: tt 0.79 /
  0.84 / 0.90 / 0.93, ss 0.80 / 0.84 / 0.88 / 0.92, ff 0.80 / 0.85 / 0.90 / 0.93 (at code 1, ss:
  0.527 against 0.629 from the pads to the slicer input, -1.5 dB).
- Cause: with split tails each source follows its own gate. At +-160 mV a side the level
  shifter's low side pulls its source down into its tail (the tail leaves saturation), and its
  high side's drain falls while its source rises (the pair leaves saturation). Stage 2's pair
  and negative-capacitance tails at the output's largest swing likewise.
- Decision: kept, as a stated compression. The pads see the full swing only on long runs of one
  symbol (low frequency, where the channel's loss is small); the link model carries the front
  end's compression in its pulse runs at full swing (its eye rows and pd_eye_error hold on it).
  Raising the pads' common mode to keep the tails in saturation would take the pair's margin
  (its drain sits at the output common mode), and wider tails at a lower vdsat would raise
  their noise. The impedance scaling moved none of these margins (the same current densities).
  The figure is in the datasheet's equaliser section.
