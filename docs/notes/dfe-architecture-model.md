# The DFE mode from the model: one tap, its range, its phase, and what closes the net eye

All figures here are **model** figures (kascaderx/dfe_model.py, kascaderx/dfe_eq.py) made from
**schematic** block runs of die 1 (its draws on every transistor of each block run, ngspice 45)
on the long bench channel (benches/fixtures/channel_long.sp, 26.04 dB at 8 GHz, measured by
bench channel on commit 0fb1a59). The runs:

- `build/venv/bin/python -m kascaderx.dfe_model --corner C --dir build/dfe/C --h-step-mv 1.5`
  for C = tt, ss, ff, on commit ce63b2d: die 1's link model and training as bench lane makes
  them (lane.trained_codes), then the long channel's runs and the DFE figures. The h table is a
  straight stand-in of 1.5 mV a code (the threshold DAC's target step), not a measured table:
  the figures that depend on the DAC's codes (h code, the table eye) will move with the
  measured table; the ideal-DAC figures (h = p1 / 2 exactly) will not.
- `make sim BENCH=lane CORNER=ss` (signoff sim) on the working tree of commit 1204b36 without
  its per-code noise lines: the bench's own path, no h table in the tree (the table's figures
  not printed). Its h-independent DFE figures equal the design run's to the last digit printed
  (ideal eye 66.7654 mV, off eye 53.41 mV), and its first mode's rows are those of the sign-off
  run in the results (eye 237.572 mV, pd_eye_error 1.36996 %, 296 bits, 0 errors).

The eyes are the specification's (section 11): p(t0) less the sum of abs(p(t0 + k UI)) over
every k other than 0 and 1, less abs(p(t0 + UI) - 2 h), p the full-swing pulse of channel and
front end carried to 4096 UI, at instants 0.25 ps apart over one UI about the pulse's peak; the
model picks the boost code, h code and instant that maximise it. The off eye is
lane.model_eye_height_mv's on the long channel (model.link on the same runs: the edge form at
the CDR's instant, at the code it picks there).

## The eyes at every corner (die 1, straight 1.5 mV table)

| figure | tt | ss | ff |
|---|---|---|---|
| DFE eye, dfe_model_eye_height_mv (mV) | 78.15 | 66.66 | **57.89** |
| with h = p1 / 2 exactly, dfe_model_ideal_eye_mv | 78.22 | 66.77 | 59.17 |
| DFE off, dfe_model_off_eye_height_mv (its pick: code 3) | 73.00 | 53.41 | 39.94 |
| boost code picked (DFE on, DFE off) | 3, 3 | 3, 3 | 3, 3 |
| h code, h (mV), p1 / 2 (mV) | 3, 4.5, 4.49 | 5, 7.5, 7.53 | 5, 7.5, 6.86 |
| instant from the pulse's peak (ps) | -5.75 | -5.5 | -5.25 |
| DFE eye's width (UI) | 0.860 | 0.836 | 0.860 |
| device noise at code 3 (mV rms) | 5.37 | 4.49 | 5.96 |
| voltage budget (die 1's, trained codes) (mV) | 16.19 | 12.99 | 22.22 |
| net eye with noise, dfe_model_eye_net_noise_mv (mV) | -13.56 | -9.44 | -48.16 |

The row dfe_model_eye_height (at least 60 mV at every corner) is met at tt and ss and missed at
ff by 2.1 mV (0.8 mV with an ideal DAC): see "The ff eye" below.

## h1 and the other cursors at each boost code

At each code's own best instant with h = p1 / 2 (mV; the DFE eye there, ideal DAC):

| corner | code | p1 | h = p1/2 | h2 | h3 | precursor | DFE eye |
|---|---|---|---|---|---|---|---|
| tt | 0 | 58.68 | 29.34 | 28.98 | 18.93 | 16.95 | 13.49 |
| tt | 1 | 52.70 | 26.35 | 24.50 | 17.29 | 14.59 | 24.21 |
| tt | 2 | 35.48 | 17.74 | 11.41 | 11.55 | 11.65 | 53.16 |
| tt | 3 | 6.09 | 3.04 | -7.58 | 3.72 | 11.08 | 78.22 |
| ss | 0 | 50.37 | 25.19 | 21.92 | 16.04 | 14.09 | 5.08 |
| ss | 1 | 41.83 | 20.91 | 16.03 | 13.34 | 15.97 | 20.62 |
| ss | 2 | 34.27 | 17.13 | 3.85 | 7.48 | 12.03 | 52.74 |
| ss | 3 | 14.21 | 7.10 | -13.54 | -0.98 | 13.05 | 66.77 |
| ff | 0 | 67.43 | 33.71 | 32.70 | 19.62 | 15.44 | -0.52 |
| ff | 1 | 59.69 | 29.84 | 29.21 | 18.31 | 14.19 | 3.39 |
| ff | 2 | 39.38 | 19.69 | 18.35 | 13.14 | 10.92 | 24.14 |
| ff | 3 | 13.72 | 6.86 | 2.24 | 5.85 | 5.93 | 59.17 |

At the picked code (3) with the table's h, the residual ISI (every cursor but the main and the
first post-cursor) is 47.0 / 48.5 / 43.0 mV at tt / ss / ff: precursors 9.8 / 12.7 / 6.9 mV,
h2 -8.1 / -13.6 / 2.2 mV, h3 3.6 / -1.0 / 5.9 mV, and beyond the third post-cursor 25.5 / 21.1 /
28.0 mV (the long channel's skin-effect tail, which the front end's low-frequency shelf leaves).

**Is one tap enough?** On this channel and front end the model picks the top boost code with the
DFE on and off alike: at code 3 the front end has already taken most of p1 (6 to 15 mV left, and
at tt and ss it over-equalises h2, which turns negative), so the tap adds 5.1 / 13.2 / 18.0 mV to
the off eye at tt / ss / ff. At the lower codes p1 is 34 to 67 mV and the tap cancels it, but h2
and h3 (4 to 33 mV) and the tail stay, and those codes' DFE eyes are smaller (at most 53.2 mV).
One tap holds the 60 mV row at tt and ss; at ff neither one tap nor a second would (h2 there is
2.2 mV: a second tap would bring 59.2 mV to at most 61.4 mV with an ideal DAC, 1.4 mV above the
row). What limits the eye at ff is the tail beyond the third post-cursor (28.0 mV) and the
smaller main cursor (102.2 mV against 125.2 at tt), which taps do not reach.

## The DAC's range

The largest h1 the model finds at its pick: 4.49 / 7.53 / 6.86 mV (tt / ss / ff); with 25 % to
spare, 9.4 mV. The largest at any boost code: 33.7 mV (ff, code 0), with 25 % to spare 42.1 mV.
Both are well inside the 90 mV that the DAC is to reach at every corner. That 90 mV is set by
the error slicer instead: its threshold H(dlev + h) converges to the level of the ones after a
one, (p0 + p1) / 2 above the mid level at the pick: 67.1 / 65.1 / 57.9 mV, with 25 % to spare
83.8 / 81.4 / 72.4 mV, inside 90 mV. At 1.5 mV a code the h code's quantisation costs at most
1.5 mV of eye (abs(p1 - 2 h) at most one step); the table pick's eye is 0.07 / 0.11 / 1.28 mV
below the ideal DAC's (ff: p1 / 2 = 6.86 mV falls between codes 4 and 5).

## Where the CDR's lock phase falls on the DFE's eye

The CDR keeps its Alexander detector on the edge slicers (code 0 of the DAC), so it locks where
the data's transitions cross the mid level, whatever the DFE does: the model's lock point is its
data centre (model.data_centre_ps of the picked code's responses), 1.03 ps before / 1.18 ps
before / 1.27 ps after the pulse's peak at tt / ss / ff. The DFE eye's best instant is 5.25 to
5.75 ps before the peak, so the lock point falls 4.72 / 4.32 / 6.52 ps (0.08 / 0.07 / 0.10 UI)
after it, inside the DFE eye's 0.84 to 0.86 UI opening, where the DFE eye is 75.84 / 64.49 /
54.10 mV (2.3 / 2.2 / 3.8 mV below its best; with the h code best at that instant, 1 / 3 / 2,
h 1.5 / 4.5 / 3.0 mV, which is where sign-sign LMS would leave h while the CDR holds the phase
there). The model's dfe_model_eye_height_mv is the eye at its picked instant, as the DFE lane's
eye (dfe.eye_height_mv) is each subset's largest opening over phase.

## Error propagation

A wrong decision on one half selects the wrong slicer on the other half's next bit: its
threshold then sits 2 h from the right one, towards the bits that differ from the true previous
bit. The next bit's worst-case eye then (dfe_eq.dfe_eye_mv with the sign of h swapped): 60.19 /
36.66 / 30.46 mV at tt / ss / ff, open at every corner: a single error does not force a second.
The estimate of a second error given the first (half the bits endangered; every cursor but the
main and the first post-cursor as random data, their distribution computed exactly for the
cursors of 0.05 mV and more and the rest as a Gaussian; the device noise Gaussian; half the
budget off the margin; dfe_eq.error_propagation): 4.5e-10 / 8.1e-7 / 2.7e-4, against 3.3e-14 /
2.2e-14 / 9.9e-8 for an error with the right slicer. Bursts stay short (a mean of 1.0003 bits
at ff). Left out: the first error's own adverse pattern, which makes the second likelier, and
correlation through the CDR.

## The eye with device noise

The net eye with noise is negative at every corner: the DFE eye (78.1 / 66.7 / 57.9 mV) less the
voltage budget (16.2 / 13.0 / 22.2 mV: twice die 1's data slicers' residual offset, its front
end's output at the trained trim and the sensitivity) less 2 x 7.03 x the device noise at code 3
(2 x 7.03 x 5.37 / 4.49 / 5.96 = 75.5 / 63.1 / 83.8 mV) gives -13.6 / -9.4 / -48.2 mV. What
closes it is the device noise: at an estimated 1e-12 it takes 63 to 84 mV, more than the budget
and as much as the whole DFE eye. The noise hardly depends on the code (from the same runs'
noise files, the front end's part read at each code and the slicer's from the total at code 3:
5.19 / 5.22 / 5.28 / 5.37 mV rms at tt, 4.40 / 4.41 / 4.44 / 4.49 at ss, 5.74 / 5.76 / 5.84 /
5.96 at ff for codes 0 to 3), so no other code does better; bench lane now prints each code's
noise and net eye with noise (dfe_model_noise_codeC_mv_rms, dfe_model_eye_net_noise_codeC_mv).
Left out, as for the first mode: supply noise and crosstalk. The first mode's net eye on the
bench channel (15 dB) is 117 to 190 mV; on the long channel the signal is about half as large
while the front end's noise at code 3 is the same.

## The ff eye (a row missed by the model)

**Symptom.** dfe_model_eye_height_mv at ff is 57.89 mV (ideal DAC 59.17 mV) against the row's
60 mV; tt 78.15 and ss 66.66 meet it.
**Cause.** At ff die 1's pulse on the long channel has a smaller main cursor (102.2 mV at code 3
against 125.2 at tt) and a longer tail beyond the third post-cursor (28.0 mV against 25.5); the
one tap takes only p1 (13.7 mV at code 3). The front end's boost is already at its top code.
**Fix.** Not made here; the choices, each a design decision: a channel nearer the 25 dB floor
(the fixture is 26.04 dB, the specification asks at least 25; a design run on a 25.25 dB
variant stopped in the model's tail check at boost code 0 and gave no figure: design note "A
lower-loss variant of the long channel stopped in the model's tail check"), more boost or a
lower-frequency zero in the front end (a first-mode change), or taps beyond the first, which on
this channel reach at most h2 + h3 = 8.1 mV at ff.
