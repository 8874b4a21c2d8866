# The DFE loop's settling rule: a level beyond the error slicer's range looked like a stuck error

**Symptom** (found in design, before a run). dfe_lms's first settling rule took a hop as
settled when its signs balanced over a window, or when its error slicer's code lv stood at the
end of the range (63 pushing up, 0 pushing down) at every one of its blocks. On the bench
channel the level of a one at the slicer input is about 165 mV (half of the 330 mV main cursor
of tests/cases/pulse_tt.csv, schematic, tt), far above the error slicer's range (about 91 mV at
code 63 with the logic bench's stated 1.45 mV a code). Both hops then push up: dlev runs to 63,
and h dithers between 0 and 1 (the hop +1 raises it, the hop -1 lowers it), so the hop -1's code
dlev - h reads 62 at its blocks, not 63: by that rule the loop never settles and training would
fail at its DFE step on the bench channel, although its data are fine with h = 0. The same
rule passed an error decision stuck at 1 whenever the dither put h at 0 during the hop -1.
Telling the two apart by lv's value at each block was fragile either way.

**Cause.** With one error slicer and its code lv = dlev +- h, the data level and the level of a
one after a one share xe's range: the loop can place lv only where H(lv) = (p0 +- p1) / 2 lies
within it. A level above the range is a property of the channel (a short channel's full swing),
and an error decision stuck at 1 produces the same signs at the same codes: from the samples
that the loop counts (data bit 1) alone the two cannot be told apart.

**Fix** (rtl/dfe_lms.sv).
1. Pinned up is read from the codes as they are: sigma +1 with lv or dlev at 63 (with dlev at
   63 the hop -1's push moves only h, as a clamp does). Pinned down (sigma -1 at 0) never
   settles: the samples counted are ones by the data slicers' own decision, above a threshold
   near 0, so an error slicer that puts them all below H(0) >= 0 is wrong, not the channel.
2. The error slicer's check on the zeros: a sample whose data bit is 0 lies below 0 and so below
   xe's threshold H(lv) >= 0 at any code (in an open eye, noise aside). A word with one or more
   of them read above counts against its block; a block with more than half its words so spoils
   its window. A stuck-at-1 error decision reads every zero above and never settles; a level
   beyond the range leaves the zeros below.

**Runs** (RTL in Icarus; model):
- tests/test_logic_dfe.py (dfe_lms alone around a model error slicer, 4 mV rms of noise,
  1.45 mV a code): a one at 165 mV and a post-cursor of 0.5 mV (the bench channel's case) gives
  done, saturated, dlev 63, h 0 or 1; stuck at 1 and stuck at 0 never settle in 4,000 words.
- the logic bench (`build/venv/bin/python benches/logic.py --dir build/logic_d2`, on the tree of
  commit 9c29230 with the bench's DFE cases added; behavioural lane, model): dfe_bench done with
  h 0, dlev 63 and the saturation flag, its DFE step 1,346 words, and 1,024 words after training
  compared with no wrong bit.
