# The DFE lane and CI's two-core budget: bench dfe kept out of CI, first attempt

**Symptom.** Bench `dfe` (benches/dfe.py, kascaderx/dfe_bench.py: die 1 in the DFE mode on the
long bench channel at the slow corner, its block runs there, its five threshold tables, training
in the DFE mode and the transistor lane) took 1982.4 CPU s (33.0 CPU minutes) and 1532 s of wall
time in its one whole run (`signoff sim signoff/kascaderx.toml dfe --corner ss`, schematic, on a
merge of bench dfe's commit 3fd3f15 with the DFE lane's commit e7a449c, KASCADERX_JOBS 2, the
eight-core machine shared with other runs). Where it went: die 1's model on the long channel
901.7 CPU s (pulse runs 175.6, the front end's ac 178.4, the interpolators as drawn 178.2, the
skew table 117.8, the slicers 93.0, the pulse load check 72.1), the five threshold tables 329.8,
the transistor lane 682.2 (its transient 651.6: 1.80 CPU s a UI, the lane at 2289 transistors),
the DFE slicers on the slicer bench 51.6, training 11.0.

**Why that does not fit yet.** The rest of CI grew with the DFE's devices in place at the same
time: the lane's 2289 transistors against 1434 (bench lane's transient about 1.5 times its
former CPU), the seven slicers on the front end's and interpolators' decks (bench ctle 165 to
171 CPU s a corner against 92, in a run on commit d7117ab under load), the threshold DAC's sweep
in bench slicer (about 430 CPU s a corner against 225), the grown logic in the flow (1650 CPU s of
ORFS steps against 1002) and the logic bench (167 against 96 CPU s, twice more in its two planted
faults). The last two-core run, of commit d3ebbf5 before the DFE mode, took 67.5 minutes of wall
time and 129.3 CPU minutes. Added up from these figures (an estimate, not a run): about 185 CPU
minutes without bench dfe and about 218 with it, against section 10's "about 200"; on two cores
that is about 96 and 113 minutes, and the second passes the 110.

**What was done (the first recorded attempt).** Bench dfe is not a bench of
signoff/kascaderx.toml for now; `make dfe` runs its script at ss, tt and ff, each corner's record
in build/dfe/CORNER.log. Its rows stand in signoff/pending with the figures of its one run. CI
keeps the model's DFE rows (bench lane, every corner), the DFE blocks' figures (bench slicer's
h_step_mv and h_range_mv, bench channel's long_*), the logic's DFE cases and the mode's planted
fault.

**What would bring it in** (estimates from the run above, not measured): the bench's model of die
1 on the long channel repeats the interpolator and skew runs that do not depend on the channel
(about 300 CPU s) and the pulse load check (72 CPU s), which bench lane already makes on its own
runs (benches share no results, so they would go by making them cheaper, not by reading
bench lane's); the threshold tables at a coarser search where only the trained code's figure
needs 0.05 mV; the lane's transient at a larger time step (a 3 ps largest step held the first mode's bits and
eye at tt and ss, and ngspice stopped at ff: docs/notes/ci-cut-dfe-room.md).
