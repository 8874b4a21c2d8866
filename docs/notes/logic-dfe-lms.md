# The DFE mode's logic: sign-sign LMS with a hopping error threshold, its step and its bench

What was built (specification section 11; the blocks page, "Beyond the first release: the DFE
mode"), and what was measured on it. Every figure here is the model's (the RTL in Icarus, its
loops closed around the behavioural lane, kascaderx/behav_lane.py) unless it says otherwise.

## The loop (rtl/dfe_lms.sv, parameters in rtl/dfe_defaults.svh)

- Codes h (the speculative slicers' threshold code: de and do at +H(h), ne and no at -H(h)),
  dlev (the data level) and lv (the error slicer xe's code, xe on ckd at +H(lv)).
- Error samples: the error word x_w (rx_deser packs x_0..x_3 as it packs the data: x_w[j] is
  the sample of data bit 2j). Only samples whose data bit is 1 count, and of those the ones whose
  bit before has the sign of the block's hop s.
- Hopping threshold (the thesis's hopping scheme, chapter 4): blocks alternate s = +1 and -1,
  lv = clamp(dlev + s h); at a block's end, sigma = sign of the block's sum of e (+1 above xe's
  threshold), dlev += sigma and h += sigma x s, one code a step. u = dlev + h then moves only in
  the +1 blocks and w = dlev - h only in the -1 blocks, each by two codes, to where H(u) and
  H(w) are the medians of a one after a one and of a one after a zero: H(h) is half the first
  post-cursor (with the DAC's steps equal) and H(dlev) the main cursor's level.
- Decimation: a block is 4 words of wait (the code reaching xe, the deserialiser's two to five
  ck2g cycles, the vote register), 16 words counted (about 4 counted samples a word on PRBS7,
  some 64 a block) and the word of the decision: 21 words an update. The word's vote is one
  popcount32 of {counted and above, not (counted and below)} less 16.
- Settling: windows of 32 blocks (16 of each hop); a hop settles when its sigmas sum within +-8,
  or when it stood pinned up at every one of its blocks (sigma +1 with dlev at 63: its level
  above xe's range). The error slicer's check on the zeros spoils a window in which a
  block has more than 8 words with a data-0 sample above xe's threshold (docs/notes/
  logic-dfe-settle-rule.md). done at the end of the first window with both hops settled and the
  check held; then the codes freeze (DFE_CTRL[1], track, keeps the loop running after done).
  The freezing decision puts h at the rounded mean of the 32 codes the window's blocks ran with
  (see the failure below), lv at clamp(dlev -+ that h) for the next hop.
- saturated: h at 63, or dlev at 63 or 0 (TRAIN[6]).

## Training in the DFE mode (rtl/train_seq.sv, rtl/offset_cal.sv, rtl/rx_logic.sv)

- DFE_CTRL[0] (0x18) sets the mode. Step 1 then trims seven slicers: de, do, ee, eo, then ne, no
  and xe. ne and no reach the data streams only through the selection, so while ne is trimmed
  dfe_en is high and do and no stand at trim code 63 (their thresholds some 45 mV up, so the odd
  half's selected decisions are 0 and every even data bit is ne's); while no is trimmed de and ne
  stand at 63. xe is read on the error word. h and lv are 0 throughout (the loop has not started).
  The bound on step 1 grows from 2,640 to 4,620 words (7 x 33 readings of 20 words).
- Steps 2 (front end), 3 (CDR) and 7 (skew) run as in the first mode, dfe_en low and h = 0: the
  CDR locks on the eye with the DFE off. This needs that eye open enough for the lock indicator
  (the data passing the PRBS7 self-check in all but 8 words of 128): on the long channel's
  stand-in below it is (its worst-case eye with the DFE off some 40 mV, full swing), on a
  channel whose eye with the DFE off is shut it would not be, and the CDR step would time out.
  Not handled here: the long channel's own pulse, from its bench, decides it.
- Step 8 (DFE, STATUS {[15], [2:0]} = 8): dfe_en high from its entry on, dfe_lms from h = 0,
  dlev = 32, the CDR running. Passes on done (with or without the saturation flag: the PRBS
  step then judges the data); fails on DFE_TIMEOUT = 4,096 words (failed step 5, TRAIN[5]).
  The retry (a kick of the CDR step) aborts the loop (h and lv back to 0, dfe_en low) and runs
  steps 3, 7 and 8 again. OVR[6] puts OVR_H and OVR_DLEV at the pins (h and lv) and passes the
  step over.
- The first mode (DFE_CTRL[0] low): the sequence, its words and its codes are as before. Its
  logic bench cases (17) print line for line what they printed on commit 6b77ec8 (commit
  9c29230: `build/venv/bin/python benches/logic.py --dir build/logic_m1`, against the same
  command on a copy of 6b77ec8 run side by side).
- Register map changes: STATUS[15], once the front end's time-out flag, is the step's bit 3; the
  flag is TRAIN[4]. TRAIN[5] the DFE step's time-out, [6] saturated, [7] the failed slicer's bit
  2 (4 ne, 5 no, 6 xe), [10:8] the calibration failures of ne, no, xe. New: 0x18 DFE_CTRL,
  0x19 OVR_H, 0x1A OVR_DLEV, 0x1B H (with lv in [13:8]), 0x1C DLEV, 0x1D OVR_TRIM_N, 0x1E TRIM_X,
  0x1F TRIM_N (rtl/rx_regs.sv's header).

## What the one error slicer limits

The loop finds h only while H(u) = (p0 + p1) / 2, the level of a one after a one at the slicer,
lies within xe's range (at least 90 mV by the interface): h can then be at most about
(range - p0 / 2), not the DAC's whole range, and a channel whose level is above the range pins
dlev at 63 (the bench channel at full swing, 165 mV: h stays near 0 there, which is right for
its 0.5 mV post-cursor). The specification's h1 range rule (the largest h1 on the long channel
with 25 % to spare) therefore bears on xe's range as much as on the speculative slicers' DAC.

## A failure met: the frozen code kept the dither's step

**Symptom.** On the long bench channel's own pulse (schematic, tt, boost code 2, case dfe_chan:
p1 / 2 = 13.8 mV at the trained phase, 9.5 codes), the frozen h was 7 to 10 over seven seeds (the
bench's seed 36 and 51 to 56 of a scratch script driving the bench's functions, not kept; two
of them at +300 and -300 ppm), and seed 54 left h at 7: 10.2 mV, 25.9 % from p1 / 2, beyond the
bench's 20 %. **Cause.** A bang-bang loop dithers: u and w each step two codes about their
points, so h steps one code a block about its own, and the freeze took whatever step the last
block had made; at 9.5 codes one code is 10 %. **Fix.** The freezing decision sets h to the
rounded mean of the window's 32 codes (one adder into an 11-bit sum, and the sum shifted, some
tens of cells): the same seven runs then froze at 10, 10, 10, 10, 10, 9 (5.1 to 6.7 %), and
dfe_long's stand-in (seeds 31 and 41 to 44) at 17 in every run (0.7 to 0.9 %, 16 to 18 before).

## Runs

- The logic bench (`build/venv/bin/python benches/logic.py --dir build/logic_avg`, the tree of
  commit 4c56b82, the DFE mode's other parts merged in; RTL in Icarus around the behavioural lane, model; noise
  5.85 mV rms at every decision, 0.3 ps rms jitter, the threshold DAC's stated tables of 1.44 to
  1.47 mV a code): 0 failures over 23 cases (the first mode's 17 and the DFE's 6).
  dfe_long (the long channel's stand-in, tests/cases/pulse_dfe_long.csv): h code 17, 24.6 mV
  against p1 / 2 = 24.4 mV at the trained phase (dfe_h1_error_pct_long = 0.9 %), within 20 %
  from update 16 on (the bound stated: 64), dlev 36 (52 mV, half of the 107 mV main cursor:
  53.5 mV), the DFE step 1,346 words (two windows: the fewest it can take), the trims of ne, no,
  xe within a code of their ideal. dfe_chan (the long bench channel's own pulse, schematic, tt,
  code 2): h 10, 14.5 mV against 13.8 mV (5.3 %), within 20 % from update 49 (the freeze's mean
  brings it in; the case holds the frozen h to 20 % and prints the update, with no bound on it:
  at 9.5 codes the loop's dither of a code is 10 %), dlev 50. dfe_bench: h 1, dlev 63 with the saturation flag (the level of a one
  above xe's range). dfe_beyond: h 16, dlev 63, saturated, step 2,690 words, training done and
  its data clean. dfe_stuck: failed at dfe after 4,096 words, the time-out flag set. dfe_off:
  dfe_en never high, h, lv 0 and the three trims 32 throughout. 186.5 CPU s on a loaded machine
  (a scratch run of seven seeds beside it). The same command on commit 0c1859a's tree and on a
  copy of commit 6b77ec8, started together side by side: 167.1 CPU s for 23 cases against 96.0
  CPU s for 17, the first mode's 17 cases line for line alike: the six DFE cases cost some
  71 CPU s a run (the bench runs in CI, and its two planted faults, logic_bbpd_sign and
  logic_dfe_lms_sign, rerun it).
- On commit 1082de5 (before the mean and dfe_chan), the same command and a copy of commit
  6b77ec8 run side by side: 157.1 CPU s for 22 cases against 106.8 CPU s for 17: the DFE cases
  add some 50 CPU s, dfe_chan some 12 more; the first mode's 17 cases printed line for line what
  the copy printed.
- tests/test_logic_dfe.py (dfe_lms alone, a model error slicer, 4 mV rms): H(h) within two codes
  of B and H(dlev) of A at (A, B) = (60, 25), (40, 30), (55, 10) mV, done at word 671 to 1,343;
  stuck at 1 or 0 never done in 4,000 words; a level beyond the range done and saturated.
- The planted fault tests/faults/logic_dfe_lms_sign.patch on a copy of commit 4c56b82's tree:
  the logic bench gives 14 failed checks (dfe_long, dfe_chan and dfe_beyond fail at step dfe by
  its time-out); on commit 1e087d7's, 9 (dfe_long and dfe_beyond).
- bench reset (`build/venv/bin/python benches/reset.py --dir build/reset_m3`, commit 4c56b82's
  RTL): 0 unknown outputs of 139 output bits (90 before: dfe_en, h, lv and the three trims added),
  29,999 edges, 8.2 CPU s. Its random register writes reach DFE_CTRL and the overrides.
- bench sdc (`make sim BENCH=sdc CORNER=tt`): both clocks read back (2 and 0.5 ns), 27.7 CPU s.
- bench flow: docs/notes/logic-dfe-flow.md.
