# Calibration decisions under device noise, and the front end's idle check

**Symptom.** offset_cal and fe_cal decided each step of the calibration rule on one 500 MHz
word (16 decisions of a slicer, 32 data decisions for the front end), and the logic bench trained
with no noise. The device noise at the slicer input is 10.2 to 12.4 mV rms in the link model
(`model.noise_mv_rms`, docs/results.md), and the rule stops at its first toggle, so one wrong
reading near the trip point stops it early. A Monte Carlo of the rule (model:
`build/venv/bin/python benches/logic.py --mc 10000`, benches/logic.py `rule_noise_mc`, seed 1,
commit 2334826; two data slicers a die with raw offsets uniform in +-40 mV at a 1.5 mV step, a
front end uniform in +-150 mV with a linear table, 12.5 mV rms at every decision) gives with one
word a decision: slicers left up to 13.5 to 16.1 mV from zero, the front end up to 16.2 / 16.9 /
19.2 mV at a trim step of 5.4 / 6.1 / 6.9 mV, and 2.6 / 3.6 / 5.6 % of the dies' front ends above
the specification's 10 mV. On live data the front end's rule toggled at once (every reading is a
near tie of the data's ones and zeros) and reported success with a wrong code.

**Fix 1: a majority over 16 words.** Each reading is now the majority of all the decisions of
VOTE_WORDS = 16 words in a row (rtl/offset_cal.sv, rtl/fe_cal.sv; a tie reads low as before),
after the same wait words. The same Monte Carlo, 10,000 dies each (largest magnitude; 99.9th
percentile in brackets; mV):

| decision | slicers | front end, step 5.4 | step 6.1 | step 6.9 | front ends above 10 mV |
|---|---|---|---|---|---|
| 1 word | 13.5 to 16.1 | 16.2 | 16.9 | 19.2 | 2.6 / 3.6 / 5.6 % |
| 8 words | 5.1 to 5.7 | 9.1 | 10.2 | 10.8 | 0 / 0.01 / 0.11 % |
| 16 words | 4.1 to 4.5 (3.5) | 8.9 (7.8) | 10.4 (8.4) | 9.8 (9.2) | 0 / 0.01 / 0 % |
| 16 words, the slicers' own calibration at 2.1 mV | 2.0 (1.8) | 8.0 (7.4) | 8.8 (8.1) | 9.7 (8.7) | 0 / 0 / 0 % |

The last row is the physical case: with `cal` high the slicers' inputs are shorted after the
front end, so only the slicer's own noise reaches them (`model.noise_slicer_mv_rms` at most
2.05 mV, ss, rounded up to 2.1); the front end's calibration sees the whole 12.5 mV. Margins
against the rows' 10 mV: the slicers 5.5 mV in the harsher case (8 mV in the physical one); the
front end 2.0 / 1.2 / 0.35 mV at steps 5.4 / 6.1 / 6.9 mV in the physical case, and one die in
10,000 above 10 mV (10.35 mV, step 6.1) when the slicers too calibrate in 12.5 mV. The front
end's margin is its trim step's: the noise-free rule leaves up to one step, and the noise adds
the band in which a 16-word reading can go either way (about 3 mV) and the mean of the two data
slicers' residuals, which is the point the noisy majority reads as zero. A smaller margin needs a
smaller front-end step (cells/fe_trim.sp) or more words (fe_cal has room up to 26 within its
time-out); not done here. Bench ctle's row `frontend_offset_trimmed` judges the rule with
noise-free decisions, for which a majority over 16 equal words gives the same code: unchanged.

Words: a step is WAIT_WORDS + VOTE_WORDS = 20 words, at most 33 readings a slicer (the rule is
monotonic up to its first toggle): 4 x 33 x 20 = 2,640 words against CAL_TIMEOUT = 8,192; the
front end 16 + 33 x 20 = 676 against FE_TIMEOUT = 1,024. The time-outs are unchanged.

**Fix 2: the idle check** (rtl/fe_cal.sv). Each reading also counts t2 (a data slicer's
neighbouring decisions d[k], d[k+2] that differ) and g (neighbouring data decisions that agree
while the edge decision between them does not). A reading with t2 > 3/8 of its pairs and g < 1/8
of its pairs is live data: the step stops, failed at step 2 with rx_regs' TRAIN[2] set and
STATUS[15] (the time-out) clear. On the behavioural lane (tt pulse, ideal tables, every second
code of the 64; `build/h_logic/stats.py`, a scratch script, not committed): live data gives
neighbouring data decisions differing in 0.43 to 0.50 of the pairs and g at most 0.035 of them at
every code, with and without 12.5 mV of noise; an idle line with independent noise and a
probability p of a one gives t2 = 2p(1-p) and g = p(1-p), so with t2 above 3/8 its g is above
3/16.

**Failures met.**
1. Transitions alone cannot tell the line's state (analysis, before the RTL): an idle line within
   the noise of its trip point has as many transitions as live PRBS data (half the pairs at a
   probability of one of 0.5), and a die whose front end starts near zero reads every one of its
   readings there. Fix: the edge decisions' agreement (g) as well; the noise makes the edge
   decisions as random as the data's, the data's own edges do not.
2. With no noise, an idle line whose offset lies between the two data slicers' thresholds gives
   alternating data decisions: every neighbouring pair differs and g is 0, so a rule on t1 would
   read it as live. Fix: the "many transitions" half of the test counts t2, a slicer against
   itself, which is 0 on any noise-free idle line.
3. The bench's first check of case `fe_live` wanted the stop at code 32 (the first reading). With
   the first form of the test (t2 > 3/8 and 4 g < t1, commit 2334826) it stopped at code 34: at
   code 0 the ideal tables put the data clock on the data's edge, the decisions are the
   crossings', and +30 mV at the slicers biases them to ones, so t2 stayed under 3/8 until two
   steps had brought the offset to +18 mV. The check asks for the not-idle stop and prints the
   code. With the present form (g < 1/8 in place of 4 g < t1: one count and accumulator fewer,
   for the layout's size) it stops at code 32.
4. The first idle-noise test of tests/test_logic_fecal.py read live: its always_comb copied the
   data word into the edge word after the random draw. The copy is now made only in the
   noise-free modes.

**Runs** (RTL in Icarus around the behavioural lane, model; tt pulse, schematic): bench `logic`
(`signoff sim signoff/kascaderx.toml logic --corner tt` on commit 2334826, and
`build/venv/bin/python benches/logic.py` on the idle check's present form): 0 failures over 9
cases, 12.5 mV rms at every decision, the same trims and codes in both. Every trained case's slicers within 2.3 mV and front end
within 3 mV of zero (front-end step 6 mV). `train.train` on a behavioural lane (tt pulse, ideal
tables, die 1's raw slicer offsets at tt, a linear front end of +33.3 mV at code 32 and 6 mV a
code; `build/h_logic/train_time.py`, a scratch script): 2,783 words before (commit a92e10c),
3,339 after (the calibration steps' 16-word readings), the same codes; CPU 7.8 s before and
9.2 s after with no noise (11.1 s with 12.5 mV rms), each run alone, and 5.7 against 6.1 s in a
second pair run back to back (the machine is shared: runs move by some 30 %). Bench `logic`: 42.6
CPU s for commit a92e10c's 7 noise-free cases against 65.2 s for the 9 cases here (commit
1d36f0a), run one after the other; bench `reset` 8.4 against 9.8 CPU s, 0 unknown outputs.

**Layout** (bench `flow`, `signoff sim signoff/kascaderx.toml flow --corner tt` on commit
1d36f0a, stock ORFS asap7 flow, two threads; layout, OpenROAD timer with 5 % derate): 0 route
violations; setup / hold slack 0.1126 / 0.0469 ns at the slow library and 0.1794 / 0.0184 ns at
the fast one (docs/results.md's sign-off run of 48be115: 0.1176 / 0.0483 and 0.1789 / 0.0192 ns);
610 registers and 4,910 cells against 546 and 4,210 in logic-tie-cells.md's run, 616 um2 of
design area against 531; power with the trained run's activity 1.38 / 2.29 mW at ss / ff. The
bench took 1,836 CPU s (30.6 minutes; route step 798 s of wall time) against 1,403 CPU s
(23.4 minutes; route 604 s) for commit a92e10c's logic run right after it on the same machine
(its figures as in the sign-off run: 0.1176 / 0.0483, 0.1789 / 0.0192 ns, 4,210 cells), and
21.2 CPU minutes in the sign-off run: 7.2 CPU minutes (31 %) more, from the counters and
popcounts of the 16-word readings, the idle check and the lock indicator's word count. This is
the change's largest cost to CI; not reduced here (sharing one reading counter between
offset_cal and fe_cal, which never run together, is the first thing to try). A first run of the flow on
commit 2334826 (the idle check with one more count, 641 um2 after the clock tree) was stopped by
signoff's 45-minute limit: its sources had been edited while it ran, so the flow's last step
started again from synthesis; its first pass had spent 942 CPU s in global route (404 s of it in
the hold repair, for one buffer) and 1,388 s in detailed route.
