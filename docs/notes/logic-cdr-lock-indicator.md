# CDR lock indicator: a balanced window during a cycle slip

**Symptom.** In a sweep of training runs around the behavioural lane (the RTL in Icarus with the
logic bench's harness, kascaderx/train.py; tt pulse response, schematic; six cases at +-300 ppm
with random slicer offsets and apertures from -20 to 110 ps), one case (-300 ppm, aperture
-20 ps) passed the CDR step after 257 words, the least the sequencer allows (two lock windows of
64 updates), while its data sampling phase only came within 0.125 UI of where it settled after
398 words. Training still ended done with no wrong bit, but the PRBS step had started before the
loop had locked.

**Cause.** The first lock indicator of cdr_filter judged a window by the sum of its 64 pd
values alone (|sum| <= 16). At the start of an acquisition at 300 ppm the integral path is
empty, so the data's phase slips past the clock by about 0.6 codes an update, more than a whole
bit (32 codes) a window. While the phase slips through a bit, pd is +1 for half of it and -1 for
the other half, so the window's sum can come out near zero although the loop is not tracking.
The pd of each update, read from the same runs: runs of equal pd of 15 to 50 updates before the
phase settles, at most 8 after it (the limit cycle of a tracked bang-bang loop).

**Fix.** A window now also needs its longest run of equal non-zero pd to be at most 12 updates
(LOCK_RUN in rtl/cdr_filter.sv; a run is counted across window boundaries). With the same six
cases, the same seeds and lane, the indicator passed after 641 to 897 words, each after the
phase had settled (328 to 474 words); the case above went from 257 to 769 words (settled at 398).
The logic bench's three ppm cases are unchanged in outcome (done, no wrong bit).
(Later: the indicator also asks for the data to pass the PRBS7 self-check, a window balanced on
the data's edge is parked and takes the retry, and the retry is a register field, TRAIN (0x15):
docs/notes/logic-cdr-edge-lock.md.)
(Later still: the limit of 12 refused the windows of a loop tracking +-300 ppm on the
interpolators' measured tables, whose runs reach 16 or 17, and is now 24:
docs/notes/logic-cdr-lock-run.md.)
