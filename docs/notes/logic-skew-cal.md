# Logic: the edge clock's skew trim, trained after the CDR's lock

**Why.** The lane's edge slicers ee (on cke) and eo (on cke_b) both sample the data's
transitions, and the bang-bang CDR locks the sum of their Alexander votes to zero. On a die whose
cke_b is skewed against cke + 62.5 ps (die 1: 2.3 to 3.2 ps early), the loop sets the two clocks
either side of the crossing, ee voting one way and eo the other, and the die's CDR misses its
lock at +300 ppm. The lane gains a 4-bit delay trim on cke_b (code tsk, reset code 8, a higher
code later); this step of the training sets it.

**What the logic does.** rtl/skew_cal.sv, a new step of train_seq between the CDR step and the
PRBS step (state 7, SKEW: the other steps keep their numbers), run with the CDR tracking and the
training pattern at the pads. A reading sums, over SKEW_VOTE_WORDS = 128 words, eo's Alexander
votes (the edge word's odd bits, the pair across the word boundary included) less ee's (its even
bits), +1 clock early as cdr_bbpd and the link model define the vote; above zero (eo votes early
more than ee: cke_b early) the code steps up, else down (a tie reads low). The rule is
offset_cal's: from code 8, the first code whose decision differs from the previous code's is
the result; SKEW_WAIT_WORDS = 8 words after each code change. If the code would leave 0..15 the
step times out: the code stays at the range's end, rx_regs' TRAIN[3] is set, and training goes
on to the PRBS step (the trim only improves the CDR's lock; the PRBS step judges the data as for
every die). The rule is monotonic up to its first toggle, so the step ends within 9 readings,
9 x 137 = 1,233 words, whatever the votes (tests/test_logic_skew.py times it with the votes
stuck either way); train_seq has no time-out for it. rx_regs: OVR[5] selects OVR_TSK (0x16,
reset 8) for the pins, and the sequencer then passes over the step; TSK (0x17) reads the trained
code. STATUS has no free bit (its 16 are taken), so the time-out flag went to TRAIN with the
front end's not-idle stop. rx_logic's outputs tsk_0 .. tsk_3 (tsk_0 the LSB), asynchronously
reset to 8 like the other codes at the pins.

**The votes' statistics** (model: the behavioural lane with the logic bench's tt pulse, ideal
interpolator tables, 0.3 ps rms jitter, 5.85 mV rms noise; `build/venv/bin/python
benches/logic.py --skew-stats` on commit c7f7800, 16 CPU s), eo's votes less ee's a word at the
two interpolator codes either side of the CDR's lock point, 2,000 words each:

| cke_b against cke + 62.5 ps | mean a word | sd a word |
|---|---|---|
| -1.0 ps (early) | +3.37 / +4.64 | 3.57 / 3.35 |
| -0.5 ps | +2.08 / +1.90 | 3.76 / 3.11 |
| 0 | +0.08 / +0.00 | 3.98 / 2.91 |
| +0.5 ps (late) | -2.62 / -1.15 | 4.18 / 2.71 |
| +1.0 ps | -5.51 / -1.71 | 4.26 / 2.66 |

Over 128 words the weakest reading at half a ps (-1.15 a word, sd 2.71) lies 4.8 sd from its
tie; over 64 words it would lie 3.4 sd from it. 128 words leaves room for a die whose crossings
spread wider than the model's.

**Bench logic** (`make sim BENCH=logic CORNER=tt` on commit c7f7800, RTL in Icarus, loops
closed around the behavioural lane, model): 17 cases, 0 failures, 11,264 words checked after
training. Four new cases on a stated trim table of unequal steps (0.43 to 0.60 ps, entry 8
zero; SKEW_TRIM_PS in benches/logic.py):

| case | cke_b | tsk | residual skew | skew step | outcome |
|---|---|---|---|---|---|
| skew_early | 2.5 ps early | 13 | +0.10 ps | 824 words (6 readings) | done |
| skew_late | 2.5 ps late | 3 | -0.06 ps | 824 words | done |
| skew_beyond | 5.0 ps early | 15 | -1.33 ps | 1,098 words (8 readings) | time-out flag, done |
| skew_ovr | 2.5 ps early, override at code 3 | 3 at every word | -5.06 ps | passed over | done |

The step adds 550 words (1.1 us) to ppm_0's training (4 readings: with no skew and a trim that
moves nothing there, each reading is a toss) and 276 to 687 words to the other cases that
train; the longest step of any case is 1,098 words. Every printed figure of the bench before is
unchanged (cdr_lock_us 1.026 / 1.538 / 1.794 at 0 / +300 / -300 ppm; phase settle and dither
the same to 0.001 UI). CPU: the bench took 114.0 CPU s against 67.1 for the unchanged bench
(commit 952bea4, 13 cases) run side by side at the same time: +46.9 s, of which the simulator
loops of the four new cases are 29.7 s and the skew step in the 13 cases before 14.5 s (their
words from 31,831 to 34,735). The planted fault logic_bbpd_sign (the detector's sign swapped) is
still caught: 60 failed checks, every trained case failing at the CDR step (the patch applied to
a copy of commit 59ae8b5, benches/logic.py run there).

**Reset bench** (`make sim BENCH=reset CORNER=tt` on commit 74eae4c): output_bits 108 (104
before, tsk_0 .. tsk_3 added), reset code bits 60 (56), tsk 8 in reset before the clocks run,
no output bit unknown. The flow's activity replay compares the 108 bits (flow/activity.py).

**Flow** (`make sim BENCH=flow CORNER=tt`, the stock ORFS flow, asap7, every flow row met in
each run): before (commit 952bea4, in a separate work tree), with the step (commit c7f7800),
and with the step's transitions gated by busy (commit 201f9eb, below):

| figure | 952bea4 | c7f7800 | 201f9eb |
|---|---|---|---|
| cells (fill and tap left out) | 4,862 | 5,338 | 5,432 |
| registers | 595 | 639 | 639 |
| design area, um2 | 608 | 673 | 675 |
| setup slack at ss, ns | 0.1057 | 0.0577 | 0.0403 |
| hold slack at ss, ns | 0.0470 | 0.0465 | 0.0474 |
| setup slack at ff, ns | 0.1783 | 0.1815 | 0.1788 |
| hold slack at ff, ns | 0.0161 | 0.0170 | 0.0168 |
| detailed router's markers by iteration | 925 / 91 / 42 / 2 / 2 / 0 | 941 / 102 / 52 / 0 | 801 / 87 / 33 / 0 |
| stubborn-tiles iterations | 1 | 0 | 0 |
| route violations | 0 | 0 | 0 |
| power at ss / ff, default activity, mW | 3.50 / 5.95 | 4.87 / 8.29 | 3.68 / 6.24 |
| power at ss / ff, the trained run's activity, mW | 1.34 / 2.23 | 1.46 / 2.43 | 1.43 / 2.38 |

The worst setup endpoint at ss is the interpolator code's decode register in all three
(u_pidec.en[8], en[6], en[7]: the CDR's update into pi_decode), not the new step's logic; its
slack falls with the larger placement. (The runs' CPU is not compared: they did not run side by
side.) The step costs 570 cells (+11.7 %) and 44 flip-flops (the RTL adds 47: skew_cal's 41,
rx_regs' 5 for OVR_TSK and OVR[5], train_seq's skew_start; the synthesised netlist keeps 44):
two popcount trees of 32 bits, the 14-bit accumulator, the step's 8-bit counter and the code.

**A cost met and mended: the trees toggled after the step.** With the step as first written
(commit c7f7800) the default-activity power at ss rose from 3.50 to 4.87 mW and the trained
run's from 1.34 to 1.46 mW. Cause: the two popcount trees and the vote register took every
word's transitions, in every word of the training and after it, though the step reads them in
one stretch of at most 1,233 words a training. Fix: the transitions are gated with busy
(rtl/skew_cal.sv), so the trees and the vote register hold still outside the step: 3.68 and
1.43 mW (commit 201f9eb), for 94 cells. The step's decisions are the same (bench logic on commit
201f9eb: the same 17 cases' lines and figures; tests/test_logic_skew.py unchanged).

**Bench sdc** (`make sim BENCH=sdc CORNER=tt` on commits c7f7800 and 201f9eb): the synthesised
netlist's clocks read back at 0.5 ns (ck2g) and 2 ns (ck500m), both rows met.
