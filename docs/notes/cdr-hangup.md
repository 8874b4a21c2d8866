# CDR hang-up: a bang-bang loop parked on the data edge

**Symptom.** In make dies on commit 5f674b8 (the lane as mismatched dies), die 4 at ss failed
training at the PRBS step. Its saved training run (the RTL in Icarus around the die's behavioural
lane, kascaderx/train.py) shows the CDR step passing by its lock indicator after 257 words, the
least the sequencer allows, with the interpolator code never leaving the start: it sits at code 0,
whose data sampling instant is +0.4697 UI from the eye centre, and toggles to code 63 and back in
runs of eight words. The detector's pd at the updates repeats -1, -1, +1, +1, +1, +1, -1, -1, so
every lock window sums to about zero with runs of four: the indicator is set and the sequencer
moves on. The PRBS step then failed 15 words after it began, well inside the checker's 256-word
lock time-out, so it was a wrong bit after the checker had locked, not the time-out.

**Cause.** A bang-bang CDR has two equilibria a half UI apart: the stable one with the data
clock in the eye's centre, and an unstable one with the data clock on the data's edge (the edge
clock then sits in the open eye). On the edge the votes balance, and the loop leaves only because
a small offset grows. On die 4 at ss that growth is cut off: its interpolator's data-clock table
steps 6.5 ps backwards from code 63 to code 0, so code 63 (at -0.4267 UI, i.e. +0.5733) lies past
the edge while code 0 lies before it, and each side pushes the code back to the other. The data
decisions there are not random: the pulse's tails decide them, and they often equal the bit
before or after, so the self-synchronising PRBS7 checker locked on a few clean words and then
counted a wrong bit. Whether it happens depends only on where code 0 lands against the eye, so
any die or corner can show it; with a table that steps forward everywhere the logic bench's loop
left the edge by itself from 0.03 UI either side of it.

**Fix.** rtl/train_seq.sv now takes one retry: the first time the PRBS step would fail (the
checker not locked within its time-out, or a wrong bit after lock), the sequencer goes back to the
CDR step instead, with a one-clock kick in which the filter (rtl/cdr_filter.sv, cdr_en low) adds 16
codes, half a UI, to its code and clears its integral path, vote sum and lock indicator. The CDR
step and then the PRBS step run again in full; a second PRBS failure fails at step 4 as before.
Taking the retry on a wrong bit after lock as well as on the time-out is what die 4 needs; it hides
no error rate, since the second pass must still check its words with no wrong bit. Every bit of
rx_regs' STATUS is in use, so whether the retry was taken is not a register field; the training
harness reads it from the sequencer (trace "retried") and the lane bench prints it
(train_cdr_retried).
(Later: the retry is now a register field, TRAIN (0x15) in rx_regs, and a window parked on the
data's edge takes it from the CDR step: docs/notes/logic-cdr-edge-lock.md.)

**Checks.** The logic bench has a case `hangup`: its interpolator tables are the bench's ideal
ones delayed so that code 0 samples 0.02 UI before the data's edge, with code 63 moved to give the
same 6.5 ps backward step to code 0. On the sequencer without the retry (commit 5f674b8) it
fails as die 4 did: the CDR step passes after 257 words with the code toggling between 0 and 63,
and the PRBS step fails 19 words in. With the retry it trains to done (one kick from code 0 to
16, the CDR step entered twice, 1024 words after done with no wrong bit); the other six cases are
unchanged and take no retry. Die 4's saved run on the new RTL: the PRBS step failed 15 words in,
the code was kicked from 0 to 16, the second CDR step passed after 386 words, and training ended
done with code 19 and 1024 words checked with no wrong bit.
