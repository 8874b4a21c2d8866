# Slicer trim range, attempt 3 of 3: the replica at vdd less a share of the exact reference (kept)

Row `slicer_trim_range` (at least 45 mV, the smaller of the trim's two reaches from the zero-trim
code, bench `slicer`) with row `slicer_trim_step` (at most 1.5 mV) held. One of three recorded
attempts; the others are docs/notes/slicer-trim-range-attempt-1.md and docs/notes/slicer-trim-range-attempt-2.md.

## What was changed, and what it gave

- What moves the step. The first attempt's cell, one factor of a corner at a time (slicer_sweep.py
  --codes ends, mean step (reach to 0 + reach to 63) / 63, schematic), beside the replica current
  ib_slc (operating point into four slicer diodes), and their ratio, which is the step at a fixed
  unit current, the inverse of the pair's effective transconductance:

  | run | mean step | against tt | ib_slc against tt | step per unit current |
  |---|---|---|---|---|
  | tt | 1.239 mV | 1 | 1 | 1 |
  | tt devices, 0 C | 1.168 mV | 0.943 | 1.018 | 0.926 |
  | tt devices, 100 C | 1.459 mV | 1.178 | 0.976 | 1.207 |
  | tt devices, vdd 0.665 V | 1.106 mV | 0.892 | 0.867 | 1.029 |
  | tt devices, vdd 0.735 V | 1.292 mV | 1.043 | 1.136 | 0.918 |
  | ss devices, 25 C, 0.7 V, rfac 1 | 1.202 mV | 0.970 | 0.764 | 1.270 |
  | ff devices, 25 C, 0.7 V, rfac 1 | 1.291 mV | 1.041 | 1.312 | 0.794 |
  | ss corner | 1.326 mV | 1.070 | 0.654 | 1.637 |
  | ff corner | 1.341 mV | 1.083 | 1.522 | 0.711 |

  The replica follows process and supply but hardly temperature (its current is flat from 0 to
  100 C, while the pair's transconductance falls by 17 %), and it overshoots the supply (a gate at
  0.718 x vdd moves its current by 13 % for 5 % of vdd, the pair's by 3 to 8 %). The corner figures
  of 7 and 8 % are what is left when these cancel within a corner.
- Screening: since the step is the unit current over the pair's transconductance and the pair does
  not change, a new slicer branch's step at a condition is the first attempt's step there times the
  ratio of the two branches' ib_slc (operating points at the nine conditions of the table; the
  screening scripts were scratch and are not kept). Over the corners this ratio predicted the
  measured steps to within about 1 %. A single replica (slvt, lvt or rvt, l = 20 to 120 nm, gate
  at 0.6 to 1 x vdd, with or without a series device or a resistor at its source), or two of them
  side by side, moves ss and ff against each other, and where they meet tt is left 6.9 % or more
  below both; what bends tt up against both ends is taking away a current that moves less over
  the corners than the replica does.
- Measured forms (codes 0, 31, 32, 33, 63, schematic; the replica Nsrep's gate at vdd, the
  divider removed):

  | form | tt mean / range | ss mean / range | ff mean / range | ss and ff against tt |
  |---|---|---|---|---|
  | l=80n, less 2 fins on pf (the resistor-referenced current), mirror 8:3 as before | 1.377 / 42.63 mV | 1.429 / 44.22 mV | 1.436 / 44.46 mV | +3.8 / +4.3 % |
  | l=60n, less 1 fin on pg (a quarter of the bench's exact 20 uA), mirror 2:1 | 1.395 / 43.19 mV | 1.464 / 45.29 mV | 1.467 / 45.40 mV | +4.9 / +5.1 % |
  | l=63n, less 1 fin on pg, mirror 2:1 (kept) | 1.358 / 42.05 mV | 1.422 / 43.99 mV | 1.429 / 44.25 mV | +4.7 / +5.3 % |

  Cross-points (ss devices, supply and temperature with rfac 0.85; ff with rfac 1.15), mean step
  against its corner: the pf form 1.283 mV (-10.2 %) and 1.547 mV (+7.7 %, with a centre step of
  1.574 mV, past the step row); the kept form 1.469 mV (+3.3 %) and 1.406 mV (-1.6 %). The pf form
  did a little better at the three corners only because rfac moves with the devices there; the
  kept form has no resistor in ib_slc, and what rfac still moves (about 3 %) comes through the
  equaliser's common mode and the input network, as in the first attempt. The l=60n form is larger
  than the kept one by 2.7 %, which would put the largest steps at about 1.52 mV at ss and ff.
- Kept: the l=63n form (cells/bias_gen.sp, branch 3): Nsrep nmos_slvt l=63n nfin=1, gate at vdd;
  Npsub pmos_lvt 1 fin on pg sourcing into pr; Nsprd 3 fins mirrored 2:1 by Npslc (6 fins);
  the slicer unchanged (Nib 30 units). ib_slc 44.1 / 28.4 / 65.4 uA at tt / ss / ff (first
  attempt 40.7 / 26.6 / 61.9 uA); the branch draws 14 uA more at tt than before. Bench `slicer`
  (benches/slicer.py C build/trim/final_C, schematic, the sweep at 0.01 mV), below. It misses the
  range row at every corner, by less than before.

  | corner | largest step (codes) | smallest step (codes) | mean step | reach to 0 / to 63 | range |
  |---|---|---|---|---|---|
  | tt | 1.405 mV (0-1) | 1.321 mV (30-31) | 1.358 mV | 43.49 / 42.05 mV | 42.05 mV |
  | ss | 1.477 mV (0-1) | 1.384 mV (26-27) | 1.422 mV | 45.58 / 44.00 mV | 44.00 mV |
  | ff | 1.477 mV (7-8) | 1.395 mV (32-33) | 1.429 mV | 45.78 / 44.26 mV | 44.26 mV |

  Same runs: trimmed offset, largest over the 20 seeds, 3.41 / 2.47 / 4.59 mV (first attempt
  2.72 / 2.34 / 4.03), no calibration failure at any corner (the first attempt's tt seed 13, raw
  37.2 mV, now calibrates: the reach to 0 is 43.5 mV); raw offset largest 37.3 / 37.8 / 37.0 mV,
  sigma 16.9 / 17.5 / 16.5 mV; calibration residual 5.98 / 7.49 / 4.88 %; sensitivity 0.024 /
  0.026 / 0.021 mV; aperture 2.88 / 3.63 / 2.13 ps; 717 / 695 / 664 CPU s. Against the first
  attempt the worst-corner range rises from 38.4 to 42.05 mV and the largest step from 1.43 to
  1.48 mV; the steps' mean over the corners moves by 5.2 % (8.2 % before). The largest steps sit
  1.5 % below the row at ss and ff: the kept unit has no room left to grow, and at the ss cross-point
  with rfac 0.85 (+3.3 %) the largest step would be about 1.52 mV (estimated from the ss sweep, not
  measured; the first attempt's, with its smaller unit, about 1.40 mV). Any unit large enough to
  bring the range near 45 mV puts the largest step within 3 % of 1.5 mV, so off the corners it
  passes it. Bias settling with the kept branch (benches/design/slicer_settle.py C
  --dir=build/trim/settle_C): 2-cycle and 40-cycle transients agree to 0.094 mV or better at
  codes 0 and 63 at every corner, as before.

## Why it fell short, and whether any reference could do it

- The window. The step row (every step at most 1.5 mV) and the range row (31 steps from code 32
  to 63 adding to at least 45 mV) need the mean of those 31 steps within 1.452 to 1.5 mV at every
  corner: 3.3 %. Inside one sweep the largest step is 1.031 to 1.041 times that mean (the bow and
  the carry steps of the second attempt; 1.031 / 1.035 / 1.032 at tt / ss / ff in the first
  attempt's cell, 1.036 / 1.041 / 1.035 in the kept one, whose unit current is larger), so even a
  bias that held the step exactly constant over the corners would leave a range of at most
  46.5 / 1.031 = 45.1 mV, and 46.5 / 1.041 = 44.7 mV at ss in the kept cell. With this trim the
  row cannot be met at every corner whatever the reference; the window that is left for the
  reference is zero or below.
- What the reference must follow. The step is the unit current over the input pair's effective
  transconductance during the evaluation. At a fixed current it moves by +64 % (ss) and -29 %
  (ff) (the first cut's fixed current: 2.37 and 1.01 against 1.46 mV; the first attempt's step per
  unit current: 1.637 and 0.711). Factor by factor (table of the third attempt): +21 % from 25 to
  100 C and -7 % at 0 C, about what a transconductance over current set by n kT/q does in
  moderate inversion (+25 % from 298 to 373 K); +27 % with slow devices and -21 % with fast ones
  (threshold and mobility); +3 % and -8 % for vdd -5 % and +5 % (the common mode and the tail's
  drive). A reference must match each of those to about 1 %, and their sum at each corner.
- The references there are. (1) The bench's exact 20 uA: the step then moves as 1/gm itself,
  +64 / -29 %. (2) A current from an absolute resistor (V / R): R alone is +-15 % and does not
  follow the devices (the corners tie rfac to them, the silicon need not): the third attempt's
  pf form met the three corners to 4 % only through that tie and moved 10 % and 8 % at the
  cross-points. A ratio of resistors is exact but gives a voltage (a fraction of vdd, +-5 %), not
  a current. (3) vdd: +-5 % by itself, larger than the window. (4) A constant-gm bias (a device's
  gm set to 1/R) ties the step to an absolute resistor again: +-15 %. (5) A voltage reference
  without bipolar devices: a threshold or a difference of gate-source voltages in weak inversion
  moves by tens of mV with process and by about -1 mV/K (threshold) or +0.3 %/K (kT/q), and it
  would still have to be turned into a current through a resistor or a transconductance, that is
  through (2) or (4). (6) A replica of the pair's devices (the first and third attempts): it follows
  mobility and threshold, but its current at a fixed gate bias does not depend on temperature,
  supply and process as the pair's transconductance during the evaluation does (the replica is
  flat over temperature where the pair's gm falls 17 %; it moves 13 % for 5 % of vdd where the
  pair moves 3 to 8 %); what reaches the corners (8 %, then 4.7 / 5.3 %) is cancellation within a
  corner, and the single-factor points stay far apart (32 % from the lowest to the highest for the
  first attempt, about 26 % for the kept form, from the operating-point screening). Mixes of
  three currents can be fitted to the three corners exactly (for example a replica less a fixed
  current less a subthreshold current), but they need a gate bias that nothing here provides,
  subtract currents that are nearly equal, and leave 7 to 9 % at the single-factor points.
- Answer: no. No reference available here (vdd +-5 %, absolute resistors +-15 %, the exact 20 uA,
  MOS devices only) holds an input-referred step set by current over transconductance within 3 %
  over these corners, and with this trim DAC the range row would be out of reach even with one
  that did. The row stays pending as out of reach, with its best figure, the kept design's
  42.05 mV at tt (44.00 at ss, 44.26 at ff; bench `slicer`, schematic,
  build/trim/final_C).
- What would meet it without a better reference: more codes, not a better step: a seventh trim bit
  (64 steps each way) reaches 45 mV with a mean step of 0.71 mV, and the step row then holds with
  a factor of 2 to spare over the corners; that needs a seventh trim port, the logic's calibration
  counter and the link model to follow, outside the slicer and its bias.
