# Bench lane's link model on its die's own block runs, with no block store

**Symptom.** Bench `lane` read blocks that bench `model` had measured at the same corner from
the run's block store (kascaderx/blockstore.py), so a figure could come from another bench's run
and each bench's CPU time depended on which reached a block first; and the model that trained the
sign-off die was built on matched pulse runs, a matched slicer light run, the matched 20-sample
front-end offset run and matched noise, with only the die's interpolators, slicer raw offsets and
front-end table its own. The specification's section 5 asks that each bench measure what it
needs in its own folder and that the model rows at every corner judge the sign-off die's model.

**Cause.** The store was a saving between two benches that both ran the matched blocks; the
die's model had been built by adding die runs beside the matched ones.

**Fix.** The store, `KASCADERX_BLOCK_STORE` and their tests are gone: bench `model` measures its
matched blocks itself (its runs are the same as before), and bench `lane` runs its die's blocks
(model.measure_and_model with a die; benches/lane.py lists them): the front end's trim at each
boost code (frontend_meas.die_frontend_trims, the rule on its output), the pulse and step runs,
the front end's ac and noise at each code with die 1's draws of bias_gen, the front end and the
four slicers and the front end at that trim, its four slicers' raw offsets, rule codes, trimmed
offsets and steps (slicer_meas.die_slicers with light; the data slicers' sensitivity and aperture
at their codes), its interpolators as drawn, its front-end table at the picked code, and after
training its data slicers' offsets at the trained codes (slicer_meas.die_slicer_offsets_at). The
voltage budget is then the die's own (model.die_budget): the larger of the data slicers' offsets
at the trained codes, the front end's output at the trained trim, and the data slicers' larger
sensitivity. Bench lane no longer runs the matched 20-sample offset run or the matched slicer
light run. Kept matched: the channel's run (passive), the pulse deck's clock buffers (stand-ins
for the clock tree), the slicer's noise estimate (taken about the matched slicer's balanced
point), and the transistor lane's starting state.

**One thing found on the way.** Die 1's data slicer `de` has a trim step of 7.97 mV across the
major carry (codes 31 to 32, ss; docs/notes/slicer-trim-carry-mismatch.md has 8.56 mV at tt). The
behavioural lane models the trim as equal steps from the raw offset (1.73 mV a code at ss, the
largest of the four slicers' steps read away from their flips), so training sets `de` to code
29, where the transistors' offset is -6.22 mV; the transistors' own rule stops at 31
(-3.77 mV). With the old matched budget (one trim step, 1.41 mV) this residual was not seen;
with the die's own budget it is, and it takes the timing margin with noise below its stretch
limit at ss (figures below). Not changed here: the training's slicer model (each slicer's own
trim steps near its code, or its offsets along the rule's path, would let the behavioural lane
land where the transistors' rule does).

**Figures** (`make sim BENCH=lane CORNER=ss` and `make sim BENCH=model CORNER=ss`, schematic,
KASCADERX_JOBS=1, each in its own copy of the commit under build/; before: commit 44a03b0 with the
store, run alone so that nothing was read from it; after: commit a65b5d3; the host carried six
other helpers' runs, load 3 to 15, which moves CPU seconds by tens of per cent on the same work):

| bench lane at ss | before | after |
|---|---|---|
LANE_TABLE

| bench model at ss | before | after |
|---|---|---|
| model.eye_height_mv (row model_eye_height_ss) | 239.413 | 239.413 |
| model.timing_margin_noise_ui (no row; the budget now in its bathtub) | 0.403749 | 0.383749 |
| model.bathtub_opening_noise_1e12_ui | 0.672512 | 0.652512 |
| every other printed figure | | the same to the digit |
| bench_cpu_s (the same runs; the difference is the host's load) | 729.1 | 905.0 |
