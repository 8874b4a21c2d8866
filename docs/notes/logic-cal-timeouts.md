# The calibration steps' time-outs that could not fire

**Symptom.** train_seq held a time-out for each calibration step: CAL_TIMEOUT = 8,192 words
for the slicers' step and FE_TIMEOUT = 1,024 for the front end's. No case reached either, and no
input can: the rule is bounded by itself.

**Cause.** The calibration rule is monotonic up to its first toggle: every step goes the way of
the first decision, since a change of the decision stops the rule. From code 32 it therefore
stops, or would leave 0..63 (its own time-out, a flagged slicer or fe_fail), within 33
readings, whatever the decisions: a slicer whose output is stuck walks to code 0 (stuck low, 33
readings) or 63 (stuck high, 32). offset_cal reads after WAIT_WORDS + VOTE_WORDS = 20 words a
step, so it is done within 4 x 33 x 20 = 2,640 words of its start; fe_cal's first reading comes
after SETTLE_WORDS + VOTE_WORDS = 32 words and each further one 20 words later, so it is done
within 32 + 32 x 20 = 672. The time-outs sat at 3.1 and 1.5 times those bounds, so a stuck slicer
(the case that would have been written for them) ends in the rule's own time-out first.

**Fix.** Both time-outs are taken out of train_seq (with cal_slicer, which only named the slicer
on CAL_TIMEOUT), and the bound is tested instead (tests/test_logic_cal.py, RTL in Icarus):
offset_cal with every slicer stuck low is done after 2,640 words (+1, the start's clock), every
code at 0 and all four flagged; stuck high after 2,560 words at code 63; fe_cal with its
decisions stuck low after 672 words at code 0 with fe_fail, stuck high after 652 at 63; and
train_seq waits on a slicers' step of 9,000 words and a front end's of 1,500 (longer than the
old time-outs) and goes on to the CDR step with no failure. A time-out in the sequencer could
only catch a fault in offset_cal's or fe_cal's own counter, which no bench here can make.
The CDR and PRBS steps keep theirs: those loops are not bounded by their own rules.

Bench `logic` adds two calibration failures beside cal_fail (ee beyond reach upward, at 63):
cal_fail_low (do +58 mV, beyond reach downward: its rule leaves the range at code 0) and
cal_fail_two (de -60 mV and eo +60 mV at once: both in the fail mask, de named).
`make sim BENCH=logic CORNER=tt` on commit 3d56462: cal_fail_low failed at step 1 naming do,
its code 0, the others within one code of ideal; cal_fail_two failed at step 1 naming de, mask
de and eo, codes 63 and 0; 0 failures of 13 cases.
