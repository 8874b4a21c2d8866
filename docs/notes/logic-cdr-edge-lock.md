# CDR lock indicator: the votes alone read lock on the data's edge

**Symptom.** cdr_filter's lock indicator judged a window by the detector's pd alone (sum at most
16, runs of equal pd at most 12: docs/notes/logic-cdr-lock-indicator.md). A bang-bang loop's votes
also balance on its unstable equilibrium, the data clock on the data's edge, and there the data
decisions are the crossings' (docs/notes/cdr-hangup.md): the indicator read lock on a phase whose
data were wrong, and only the PRBS step's failure (and the retry that followed) caught it.

**Fix.** prbs7_chk now puts out self_bad, a word (of the clock before) failing the PRBS7
self-check (bit n = bit(n-7) xor bit(n-6), whatever the checker's en). cdr_filter counts such
words over each window of 64 updates (128 words): `locked` is the votes balanced (the old rule)
AND at most LOCK_BAD = 8 words failing; `parked` is the votes balanced AND at least PARK_BAD = 64
failing. On a parked window train_seq takes its one retry at once, from the CDR step (the kick of
16 codes, half a UI, then the acquisition from nothing), and sets retry_cdr; a parked window
after the retry counts as not locked, so such a training ends in the CDR step's time-out. The
path from a failed PRBS step stays for a phase that passes the indicator and still fails the
check. Whether the retry was taken, and from which step, is now in rx_regs: TRAIN (0x15), [0]
retried, [1] taken in the CDR step ([2] is the front end's not-idle stop). (The hang-up note's
"whether the retry was taken is not a register field" no longer holds.)

Why these counts: on the behavioural lane (tt pulse, ideal tables, 64 words a code at every
second code; `build/h_logic/stats.py`, a scratch script, not committed) no word failed the
self-check at any code within 0.38 UI of the eye's centre, with and without 12.5 mV rms of noise
(one at 0.43 UI); at the two codes 0.49 UI from it, on the edge, all 63 of 63 words failed. 8 of
128 leaves room for a rare noise error in the eye; 64 is far from both.

What it leaves: the indicator reads 1 only on the training pattern (PRBS7). After training, on
live traffic, STATUS[12] may read 0 with the loop tracking; the sequencer no longer looks at it
then.

**Failure foreseen, not run:** with the data in the indicator alone, the CDR step of the logic
bench's `hangup` case could no longer pass on the edge, so the retry after a failed PRBS step
would never come and training would fail at step 3 by the time-out. That is why the parked
window takes the retry itself. The RTL without that path was not simulated.

**Checks** (bench `logic`, commit 2334826, `signoff sim signoff/kascaderx.toml logic --corner
tt`; RTL in Icarus around the behavioural lane, model; 12.5 mV rms at every decision):
- `edge_lock`: the interpolator code held by OVR_PI at code 0, whose data sampling instant lies
  0.0007 UI from the data's edge. STATUS never showed the lock indicator set (0 of the step's
  words); the first window was parked (its votes balanced, which was the old indicator's whole
  condition: the old RTL would have read lock there), the retry was taken from the CDR step, the
  held code stayed parked, and training failed at step cdr after its 2,048-word time-out.
- `hangup` (code 0 at 0.02 UI before the edge, a 6.5 ps backward step from 63 to 0): the first
  window parked, retry from the CDR step at word 688 (code 0 to 16), then lock and done, 1,024
  words with no wrong bit. Before (commit a92e10c) the CDR step passed on the edge, the PRBS step
  failed, and the retry came from there (kick at word 435).
- The three ppm cases and `fe_reach` train at the first pass with no retry, their lock times as
  before (1.026 / 1.538 / 1.538 us at 0 / +300 / -300 ppm).
- tests/test_train.py: the filter's windows with 0, 8, 16, 56, 64 and 128 failing words, with
  balanced and one-sided votes; the sequencer's retry from a parked window, once.
- The planted fault tests/faults/logic_bbpd_sign.patch (the detector's sign swapped) still
  applies to commit 2334826 unchanged and bench `logic` on the patched copy gives 27 failures:
  the loop now parks on the edge, takes its retry there, and fails at step cdr by the time-out
  (it used to fail at the PRBS step, as the patch's own description says).
