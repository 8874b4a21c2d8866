# The front end's idle check with the edge slicers' thresholds off the data slicers'

**Symptom.** fe_cal's idle check (rtl/fe_cal.sv) stopped the front end's calibration on an idle
line with not_idle when both edge slicers sat a few mV off the data slicers in the same
direction. Count on the RTL itself (fe_cal and cal_reader of commit 44a03b0 in Icarus,
`build/venv/bin/python benches/logic.py --idle-mc 1000 --fe-cal FILE` with FILE from
`git show 44a03b0:rtl/fe_cal.sv`; 1,000 calibrations a setting from fixed seeds; an idle line:
the front end's offset uniform in +-150 mV at code 32 and 6 mV a code, the data slicers'
thresholds uniform in +-0.7 mV, both edge slicers' 4 mV higher or lower, each with its own
+-0.7 mV, one Gaussian draw a decision):

| noise (mV rms) | edge slicers +4 mV | edge slicers -4 mV | edge slicers level |
|---|---|---|---|
| 4.42 (ss) | 133 (13.3 %) | 129 (12.9 %) | 2 (0.2 %) |
| 5.22 (tt) | 108 (10.8 %) | 106 (10.6 %) | 0 |
| 5.85 (ff) | 111 (11.1 %) | 105 (10.5 %) | 0 |

The noise figures are the link model's device noise at the slicer input for die 1
(lane.model_noise_mv_rms, schematic, the two-core sign-off run of commit 7994da6). Each false
not_idle fails training at step 2 with TRAIN[2] set on a line that was idle.

**Cause.** The check called a reading live when more than 3/8 of a data slicer's decision pairs
two apart differ (t2) and fewer than 1/8 of the triples have equal neighbouring data decisions
with the edge decision between them differing (g). For an idle line the bound on g was derived
with the edge decisions as likely to be ones as the data decisions (g = p(1-p), above 3/16 when
t2 = 2p(1-p) is above 3/8). With the edge slicers' threshold 4 mV above the data slicers', a
reading where the data slicers give ones with a probability near 0.3 (the front end about 2.5 mV
below their threshold at 4.42 mV rms) has the edge slicers near 0.07, and g = 0.3^2 x 0.93 +
0.7^2 x 0.07, about 0.12 of its triples: under 1/8, with t2 near 0.42 over 3/8. The calibration
rule's readings step 6 mV apart, so about one calibration in eight lands a reading there.
The slicers' calibration leaves each slicer its own residual (up to one trim step, plus what the
noise leaves), so equal probabilities cannot be assumed.

**Fix.** g is now compared with a reference count from the same reading, r: the same triples
with the data pair moved two bits on (d[k+2] = d[k+3] != e[k], indices modulo 32). On an idle
line every decision is its own slicer's independent draw, and d[k+2] comes from the slicer of
d[k], d[k+3] from that of d[k+1], so g and r have the same expectation whatever the four slicers'
probabilities. On live data g is small (the edge sample between equal bits agrees with them) and
r about a quarter of its triples. A reading is live when t2 > 3/8 of its pairs and 8 g < 3 r. The
check counts the reading's first VOTE_WORDS - 1 words (the words with rd_add), so that at the
reading's last word it is read from registers: one signed accumulator of 8 g - 3 r a word
(13 bits at 16 words) in place of g's 6-bit counter, and one more 32-bit popcount. The link
model's copy of the check (kascaderx/model.py, calibrate) takes the same criterion.

**After** (the same count on this RTL, `build/venv/bin/python benches/logic.py --idle-mc 1000`
on commit 3d56462, the same seeds): no false not_idle in any of the 9,000 calibrations (0 in each
setting of the table above), none timed out, no front end left above 10 mV; the longest
calibration 553 words, as before.

Live data (`build/venv/bin/python benches/logic.py --idle-stats` on commit 3d56462: the
behavioural lane, model, with the tt pulse, ideal tables, every interpolator code, front-end
offsets -8, -4, 0, +4 and +8 mV, four readings each, 1,280 readings a noise): every reading
found live by the new check, as by the one before. At 4.42 mV rms t2 was at least 0.451 of its
pairs, g at most 0.052 of its triples and g / r at most 0.152; at 5.85 mV 0.458, 0.054 and
0.157. The threshold 3/8 sits 2.4 times above the largest live ratio.

Bench `logic` has two cases with both edge slicers +4 mV off in operation (BehavLane's
uncal_offsets_mv: an offset the calibration with cal high does not see), edge_off_ss at
4.42 mV and edge_off_ff at 5.85 mV rms, their front end's offset chosen so that the rule's last
reading falls where the check before found the line live. `make sim BENCH=logic CORNER=tt` on
commit 3d56462: both train (tfe 37, residuals -2.6 and -3.4 mV, not idle clear, training done,
1,024 words compared with no wrong bit); 0 failures of 13 cases. With commit 44a03b0's fe_cal in
a copy of that tree (`benches/logic.py --only edge_off_ss` and `--only edge_off_ff`),
edge_off_ss stopped at code 37 with not_idle and failed training at step 2 (7 failed checks);
edge_off_ff trained (its readings' draws passed the old bound), as the count's 11 % leads one to
expect of a single case.

**Layout.** Bench `flow`'s script on commit 7b1c9d1 (`build/venv/bin/python -m
kascaderx.benchcpu flow/flow.py --work build/after/flow_direct`, the stock ORFS asap7 flow, two
threads; layout, OpenROAD timer with 5 % derate; the same RTL as commit 3d56462): 0 route
violations; setup / hold slack 0.0815 / 0.0478 ns at the slow library and 0.1773 / 0.0159 ns at
the fast one (the two-core sign-off run of commit 7994da6, whose RTL is commit 44a03b0's, in
docs/results.md: 0.0712 / 0.0487 and 0.178 / 0.0199 ns); 4,766 cells, 575 registers, 596 um2
of design area; power with the trained run's activity 1.36 / 2.26 mW at ss / ff. Synthesis
alone (bench `sdc`'s work folders): 567.7 um2 of cells against 545.7 for commit 44a03b0.
2,950 CPU s and 31 minutes of wall time on a machine with a load near 8 (`make sim BENCH=flow`
of the same tree ran at the same time as another flow and was stopped by the bench's 45-minute
limit in detailed routing; the sign-off run's figure for the flow is 25.5 CPU minutes).

**What it leaves.** The check and its counts take each decision's noise as independent of its
neighbours'. The front end's noise has much of its power above 8 GHz (its noise deck), and a
data and an edge sample 31 ps apart share part of it: that correlation makes an edge decision
agree with its data neighbours more often on an idle line, lowering g against r. 3/8 leaves
room for some of it; it is not measured here.

**Tests.** tests/test_logic_cal.py: the threshold met and missed by one count (8 g = 3 r, and
t2 at its limit and one under), the reading's last word left out, idle lines with unequal data
and edge probabilities in both orders (0.3 / 0.07, 0.35 / 0.65, 0.7 / 0.93) on the RTL against
the same rule in Python, and live data found at the first reading.
