# The noise-proof calibration and lock logic in fewer cells

**Symptom.** The majority over 16 words, the front end's idle check, the lock indicator on data
and edge statistics and the TRAIN register (docs/notes/logic-cal-noise.md,
docs/notes/logic-cdr-edge-lock.md) grew rx_logic's layout from 4,210 to 4,910 cells and bench
`flow` from 1,403 to 1,836 CPU s. CI runs the flow twice (the bench and the planted fault
flow_stream_period), so that was some 14 CPU minutes more on a CI that had 3 of its 110 minutes
left.

**Where the cells were.** ORFS's synthesis step alone (`make ... synth` with the design's
flow/config.mk, 25 s; `SYNTH_HIERARCHICAL=1` for the split by module; cells after mapping, before
placement) on commit a92e10c (before the noise work) and 8f15073 (after it):

| | a92e10c | 8f15073 |
|---|---|---|
| rx_logic, flat | 4,203 cells, 509 um2 | 4,851 cells, 587 um2 |
| fe_cal (hierarchical) | 310 | 813 |
| offset_cal | 438 | 425 |
| cdr_filter | 866 | 880 |
| prbs7_chk | 783 | 805 |
| train_seq | 239 | 282 |
| rx_regs | 649 | 669 |

fe_cal held almost all of it. A variant with the idle check's decision tied low (so that its
counts synthesise away; not committed) gave fe_cal 334 cells: the idle check was 480 of fe_cal's
813, the 16-word reading only some 25.

**Fixes** (each the same decisions at every word as before: the logic bench's nine cases give
the same trims, codes, step words, kicks and lock times, line for line):
1. No step counters (offset_cal, fe_cal): every step of the rule goes the way of its first
   decision, since a change of the decision stops it, so from code 32 the code leaves 0..63
   within 33 steps and the 64-step bound is never the one that stops it. One down-counter a
   step in place of the wait and read counters (loaded with the wait plus the reading, 5 bits in
   place of two of 6). The lock indicator's count of words failing the PRBS7 self-check
   saturates at PARK_BAD (64, 7 bits) in place of 255: both of its decisions (at most 8, at
   least 64) are as the full count gives them. Synthesis: 4,851 -> 4,643 cells (commit fa7fa7a).
2. Counts against their thresholds by the carry (fe_cal, offset_cal): each count of a reading
   starts at 2^bits less its limit (the majority's 257 or 129 ones, the idle check's 181 for t2
   and 62 for g), so it reaches the limit exactly when the add carries out, and a flag keeps that
   carry for the rest of the reading. No comparator, and narrower counters (9, 8, 8 and 6 bits).
   4,643 -> 4,589 cells (a8185a9).
3. One majority reading for both calibrations (rtl/cal_reader.sv): train_seq runs them one after
   the other, never together. One popcount tree of 32 and one 9-bit count, cleared to the
   slicers' limit or the front end's; rx_logic feeds it the data word for fe_cal and, while
   offset_cal runs, the word's bits of its selected slicer with the others zero, which replaces
   offset_cal's own selection of 16 decisions. 4,589 -> 4,563 cells, 556 -> 546 um2 (5f291a6).

**Failures met.**
1. A first form of fix 3 kept offset_cal's 16-decision selection and put a 2-to-1 select of 32
   bits in front of the shared popcount: 4,582 cells, 7 fewer than without the sharing; the
   select cost what the second popcount had. Selecting the slicer's bits from the words
   directly (an AND-OR a bit, the selection offset_cal had anyway) gave the 26 fewer.
2. The test harness of tests/test_logic_fecal.py declared the shared reading's wires after the
   instance that uses them; Icarus refused it. Declared before.
3. The first known answers written for cal_reader wanted 0 + 0 + 16 + 16 ones (a tie, which
   reads low) to read high; the reading was right, the answer wrong. The test's reverse-order
   reading is now 0 + 1 + 16 + 16.

**What is left, and not done.** The idle check's two popcounts of 30 and 31 pairs a word and
their counts, some 400 cells, are most of what remains above a92e10c. Sharing a popcount with
the PRBS checker's (idle during the front end's step) puts a 32-bit select in front of it, which
costs about what it saves (failure 1). Fewer pairs a word, or the two counts folded into one
statistic (t2 - 2 g is 0 on average on an idle line at any probability of a one, 0.36 or more of
the pairs on live data), would change the check's decisions and its error rates, which the
noise figures of docs/notes/logic-cal-noise.md were measured for; not done without those
measured again.

**Runs** (RTL in Icarus around the behavioural lane, model; tt pulse, schematic):
- bench `logic` (`build/venv/bin/python benches/logic.py --dir ...`) on each of fa7fa7a, a8185a9
  and 5f291a6: 0 failures over 9 cases, each case's line the same as on 1d36f0a's run; 54 to 64
  CPU s (65.2 s in the note before; the machine is shared).
- bench `reset` (`build/venv/bin/python benches/reset.py --dir ...`) on 5f291a6: 0 unknown
  outputs of 90 bits, 29,999 edges, 8.2 CPU s (9.8 s in the note before, another run).
- `benches/logic.py --mc 10000` (the model's rule, which the RTL's changes do not touch): every
  figure as in docs/notes/logic-cal-noise.md (slicers within 4.1 to 4.5 mV, 2.0 mV in the
  physical case; front end 8.0 / 8.8 / 9.7 mV at steps 5.4 / 6.1 / 6.9 mV).
- `train.train` on a behavioural lane (the noise note's scratch script, not committed): the
  same 3,339 words and codes, 10.3 CPU s with 12.5 mV rms (10.9 s before), 8.2 s with none.
- the planted fault tests/faults/logic_bbpd_sign.patch applies unchanged and bench `logic` on
  the patched copy gives 27 failures, as before.
- bench `flow` (`signoff sim signoff/kascaderx.toml flow --corner tt` on 5f291a6, stock ORFS
  asap7 flow, two threads; layout, OpenROAD timer with 5 % derate), against 1d36f0a's run in
  the noise note and a92e10c's (the sign-off run's logic) on the same machine:

  | | a92e10c | 1d36f0a | 5f291a6 |
  |---|---|---|---|
  | cells | 4,210 | 4,910 | 4,612 |
  | registers | 546 | 610 | 569 |
  | design area (um2) | 531 | 616 | 571 |
  | setup / hold slack, slow library (ns) | 0.1176 / 0.0483 | 0.1126 / 0.0469 | 0.0712 / 0.0487 |
  | setup / hold slack, fast library (ns) | 0.1789 / 0.0192 | 0.1794 / 0.0184 | 0.1780 / 0.0199 |
  | route violations | 0 | 0 | 0 |
  | power with the trained run's activity, ss / ff (mW) | 1.35 / 2.25 | 1.38 / 2.29 | 1.30 / 2.15 |
  | bench CPU (s), wall (s) | 1,403, 850 | 1,836, 1,083 | 1,775, 1,062 |

  Every flow row met (derate 5 %, the clock periods 2 and 0.5 ns). The cells came back 298 of
  the 700 (43 %), the area 45 of 85 um2, but the bench's CPU only 61 s of 433 (3 %, within what
  runs on this shared machine move by): the route step, most of the flow's time, did not follow
  the cell count here. The setup slack at the slow library fell from 0.113 to 0.071 ns (still
  met): its worst path now runs from offset_cal's slicer register through the shared reading's
  selection, popcount and carry and the code's step to trim_de (the flow's readback of the
  worst endpoint, u_cal.trim_de[5]). So the flow still costs about 370 CPU s (6 minutes) more than a92e10c's a run, 12
  minutes for CI's two runs; not recovered here.
