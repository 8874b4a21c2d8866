# Slicer: the threshold DAC's steps at the carries (open)

- What is seen (not a failed row; every step is positive at tt, ss and ff): bench slicer's
  threshold sweep (hs high, no mismatch, trim code 32, 0.01 mV; commit 595dbac, schematic) has
  its steps at the carries 15-16, 31-32 and 47-48 away from their neighbours', as if each set bit
  added a fixed amount beyond its weight: about +0.1 mV a set bit at ss (1.01 / 1.02 / 0.81 mV at
  those carries against about 1.4 / 1.8 / 2.4 around them, and the odd codes' steps larger than
  the even codes'), about -0.14 mV at ff (1.28 / 1.97 / 2.33 against about 1.1 / 1.4 / 1.9) and
  at tt (31-32 1.88 mV against 1.37 / 1.47). The sign turns with the corner; ss runs at 100 C.
- Tried: the parks of the sources' nodes scaled with the bit (Nh_bk m = 2^k instead of 1 fin),
  so that every bit's node has the same time constant and its leakage path the same share:
  at ss the carry 31-32 became a step back (39.082 to 38.914 mV), and 15-16 0.79 mV, 47-48 1.25
  mV (`benches/design/slicer_sweep.py ss FOLDER --knob h --codes 0,1,2,3,14,15,16,17,30,31,32,33,
  34,46,47,48,49,62,63` with `--sub` edits of the five parks, on commit bcc5945's cells, against
  the same run unedited: 43.422 to 44.440 mV at 31-32). Not kept.
- Also tried, the same runs: the six parks on nmos_rvt (31-32 0.97 mV, 15-16 1.01, 47-48 0.80),
  and the six magnitude switches on nmos_rvt (1.02 / 1.00 / 0.81): no change, so leakage through
  those devices at 100 C is not what adds the per-bit amount.
- Cause: not established. What the per-bit amount does not follow is the bit's weight, so it
  lies in what each bit has once whatever its size (its park's gate and junctions, the wire on its
  source node). Next to try: a run at ss devices and 25 C to part temperature from process, and
  the wire of each source node scaled with the bit.
- Why it matters: the DFE's training moves h by one code a step; a carry step of 0.8 mV where
  its neighbours are 2.4 mV is a coarser point in the table, not a reversal. The model reads the
  measured table (slicer_meas.h_table).
