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

**Two failures met on the way, and their fixes.**

1. *Training set die 1's data slicer across its trim's carry.* Die 1's `de` has a trim step of
   7.97 mV across the major carry (codes 31 to 32, ss; docs/notes/slicer-trim-carry-mismatch.md
   has 8.56 mV at tt). The behavioural lane modelled every slicer's trim as equal steps from its
   raw offset (1.73 mV a code at ss), so training set `de` to code 29, where the transistors'
   offset is -6.22 mV (the transistors' own rule stops at 31, -3.77 mV). With the old matched
   budget (one trim step, 1.41 mV) this was not seen; with the die's own budget it took the
   timing margin with noise to 0.24742 UI at ss (commit a65b5d3, bench lane's model part; its
   transistor run was stopped once the cause was known). Fix: the behavioural lane carries each
   die slicer's trim table (slicer_meas.die_trim_tables: straight through its offsets at 32, at
   the rule's code and on each side of it, its own step beyond), so that training's rule stops
   where the transistors' does: `de` at 31, its offset there -3.77 mV, the margin 0.25542 UI at
   ss (commit fc77de2, model part).
2. *A die's pulse run that never ends at ff.* With die 1's draws at ff, boost code 0, the pulse
   run's gmin-stepping start (the first of its two) converged and its 4 ps start run then crawled
   on for 21 CPU minutes without reaching 4 ps (commit fc77de2, build/final-lane-ff; the run was
   stopped). The same deck without the slicers' draws of either pair, or with the plain start,
   ran in 1.3 to 4.6 s. Fix: a die's pulse decks try the plain start first (the matched decks
   keep their order); a start that fails is an error the other one follows.

**Figures** (`make sim BENCH=lane CORNER=ss` and `make sim BENCH=model CORNER=ss`, schematic,
KASCADERX_JOBS=1, each in its own copy of the commit under build/; before: commit 44a03b0 with the
store, run alone so that nothing was read from it; after: commit 02a175d for bench lane and
a65b5d3 for bench model, whose path the two later commits do not touch; the host carried other
runs, load 3 to 15, which moves CPU seconds by tens of per cent on the same work):

| bench lane at ss | before | after |
|---|---|---|
| lane.model_eye_height_mv | 241.504 | 232.51 |
| lane.model_eye_width_ui | 0.884 | 0.876 |
| lane.eye_net_noise_mv | 170.09 | 159.819 |
| lane.model_noise_mv_rms | 4.41866 | 4.37919 |
| lane.model_timing_margin_ui | 0.44367 | 0.43542 |
| lane.timing_margin_noise_ui | 0.29967 | 0.25542 |
| lane.model_bathtub_opening_noise_1e12_ui | 0.672512 | 0.628512 |
| lane.model_budget_total_mv | not printed | 11.1192 |
| lane.model_cdr_lock_us | 12.466 | 9.348 |
| lane.model_cdr_lock_us_p300 | 12.466 | 9.348 |
| lane.model_cdr_lock_us_m300 | 1.378 | 1.378 |
| lane.model_cdr_unlocked_runs | 0 | 0 |
| lane.code_boost | 1 | 1 |
| lane.code_tde | 28 | 31 |
| lane.code_tdo | 30 | 31 |
| lane.code_tee | 21 | 23 |
| lane.code_teo | 41 | 41 |
| lane.code_tfe | 39 | 39 |
| lane.code_pi | 14 | 13 |
| lane.frontend_trimmed_mv | -1.78379 | -1.78379 |
| lane.bit_errors | 0 | 0 |
| lane.bits_checked | 297 | 297 |
| lane.eye_height_mv | 235.42 | 234.339 |
| lane.eye_width_ui | 0.864 | 0.864 |
| lane.latency_ui | 14.3649 | 14.3486 |
| lane.energy_pj_per_bit | 0.150565 | 0.150558 |
| lane.pd_eye_error_pct | 2.58433 | 0.780783 |
| lane.pi_step_ps | 4.90763 | 4.90763 |
| lane.pi_inl_ps | 4.40679 | 4.40679 |
| lane.lane_cpu_s | 1058.67 | 767.883 |
| lane.lane_cpu_s_per_ui | 2.71453 | 1.96893 |
| lane.bench_cpu_s | 1926.0 | 1503.1 |
| lane.bench_wall_s | 2255.4 | 1505.2 |
| bench_cpu_s less lane_cpu_s (the block runs, the model, training) | 867.3 | 735.2 |

At ff (rows timing_margin_noise and the rest judged there too): before, a clean eight-core
sign-off run of commit 44a03b0 (bench lane at ff, which measured its matched blocks itself:
bench model runs at ss alone); after, commit 02a175d,
`make sim BENCH=lane CORNER=ff` here. Its transistor run's CPU time is within 2 % of the
before's, so the block runs' share compares:

| bench lane at ff | before | after |
|---|---|---|
| lane.model_eye_height_mv | 231.294 | 228.557 |
| lane.model_eye_width_ui | 0.92 | 0.92 |
| lane.eye_net_noise_mv | 132.779 | 128.993 |
| lane.model_noise_mv_rms | 5.84618 | 5.79241 |
| lane.model_timing_margin_ui | 0.444976 | 0.445093 |
| lane.timing_margin_noise_ui | 0.260976 | 0.177093 |
| lane.model_bathtub_opening_noise_1e12_ui | 0.668512 | 0.584512 |
| lane.model_budget_total_mv | not printed | 18.1221 |
| lane.model_cdr_lock_us | 13 | 13 |
| lane.model_cdr_lock_us_p300 | 13 | 13 |
| lane.model_cdr_lock_us_m300 | 0.944 | 0.946 |
| lane.model_cdr_unlocked_runs | 4 | 4 |
| lane.code_boost | 2 | 2 |
| lane.code_tde | 29 | 31 |
| lane.code_tdo | 30 | 30 |
| lane.code_tee | 23 | 23 |
| lane.code_teo | 43 | 42 |
| lane.code_tfe | 39 | 40 |
| lane.code_pi | 56 | 55 |
| lane.frontend_trimmed_mv | -0.819725 | -3.76516 |
| lane.bit_errors | 0 | 0 |
| lane.bits_checked | 298 | 298 |
| lane.eye_height_mv | 246.833 | 246.478 |
| lane.eye_width_ui | 0.936 | 0.92 |
| lane.latency_ui | 13.1802 | 13.1437 |
| lane.energy_pj_per_bit | 0.24277 | 0.243361 |
| lane.pd_eye_error_pct | 6.29544 | 7.27075 |
| lane.pi_step_ps | 3.9961 | 3.9961 |
| lane.pi_inl_ps | 4.55316 | 4.55316 |
| lane.lane_cpu_s | 887.781 | 874.451 |
| lane.lane_cpu_s_per_ui | 2.27636 | 2.24218 |
| lane.bench_cpu_s | 1872.3 | 1638.2 |
| lane.bench_wall_s | 1885.5 | 1640.1 |
| bench_cpu_s less lane_cpu_s (the block runs, the model, training) | 984.5 | 763.7 |

Every row met before is met after, at ss and at ff, but `timing_margin_noise` at ff (stretch):
0.177093 UI against 0.25. What takes it there: the die's own budget, 18.12 mV (data slicer `de`
keeps -5.29 mV at code 31 beside its 9.18 mV carry step, the front end -3.77 mV at the trained
trim 40) in the bathtub that now carries the budget (docs/notes/timing-margin-noise-budget.md),
against no budget before. `cdr_lock` was missed before at ss and ff and still is (9.348 and
13 us, the latter a bound with 4 unlocked runs, as before); `pi_step_die` as before.

The model's parts at ss (after, CPU s, model_cpu_PART_s): channel 11.7, die front-end trims 6.5,
pulse runs 346.2, front-end ac 19.0, interpolators as drawn 154.2, die slicers 96.9, link model
31.9, noise 16.7, die front-end table 14.2, die slicers at the trained codes 6.1; 703.4 in all.
Bench lane no longer runs the matched slicer light run and the 20-sample offset run (44.7 and
23.6 CPU s in bench model's run above); its die slicer run now also reads each slicer's trimmed
offset and two steps and the data slicers' sensitivity and aperture.

| bench model at ss | before | after |
|---|---|---|
| model.eye_height_mv (row model_eye_height_ss) | 239.413 | 239.413 |
| model.timing_margin_noise_ui (no row; the budget now in its bathtub) | 0.403749 | 0.383749 |
| model.bathtub_opening_noise_1e12_ui | 0.672512 | 0.652512 |
| every other printed figure | | the same to the digit |
| bench_cpu_s (the same runs; the difference is the host's load) | 729.1 | 905.0 |
