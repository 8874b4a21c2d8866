# CI on two cores: where the time goes, what was cut

**Symptom.** `.ci/run` (make test, then `signoff run signoff/kascaderx.toml` whole: every bench at
tt, ss and ff, then the five planted faults) took 101 minutes and 585.5 CPU minutes on eight cores
in run R5 (commit `495d4ba`), and 104 minutes and 453 CPU minutes in a later clean-clone run of
`48b7657`. A later machine may have two cores, and CI has 120 minutes there: the specification's
section 10 asks for 110 minutes on two cores, about 200 CPU minutes, with no row, corner, die,
seed count, bit count or fault dropped.

**Where it went** (CPU minutes a corner, that run of `48b7657`): `pi` 37 to 40 (its chains 34 to
37), `lane` about 40 (the transistor run 17.3 to 18.5, the link model's block runs about 14, die
1's block runs and training the rest), `model` 13 to 14 (the pulse runs 8), `flow` about 35 (run
twice: the bench and its planted fault), `slicer` 12, `ctle` 2.5; `model` ran three more times and
`ctle` four more in the faults.

## What was changed, block by block

Each figure is CPU minutes a corner, schematic, measured standalone on this 8-core machine under
the load of the other changes' runs (load average 7 to 10), so each carries 10 to 20 % of load.

| bench | before | after | what changed | record |
|---|---|---|---|---|
| fault `ctle_zero_cap` | 3 runs of bench model | 1 (ss) | aims at the slow corner's copy of the eye row, `model_eye_height_ss` | signoff/kascaderx.toml |
| `pi` | 37 to 40 | 17 to 18.5 | chains on the next stages' load (four slicers, the demultiplexers' clock-pin gates, the div2 chain: 922 transistors against 1708); each code held until the deck's own script sees its last three crossings agree (3 to 12 periods, 5 to 6 on average) instead of fixed 6 to 8 periods; the light run left to bench model; a check at four codes against the whole lane's load (`load_shift_max_ps`, 0.001 ps or less) | docs/notes/pi-bench-cost.md, pi-stop-resume-ff.md |
| die 1's drawn interpolators in `lane` | about 10 at ss (14 of 16 codes retried) | 2.5 to 3.5, no retry | the same settled windows | docs/notes/pi-bench-cost.md |
| the lane's transistor run | 2.34 CPU s a UI at tt (side by side) | 2.05 at tt, 2.03 ss, 2.20 ff | three lean demultiplexer cells: the load register on a local quarter-rate clock, no load multiplexers or fast enable chain (693 devices against 881), latency 2 UI lower | docs/notes/demux-quarter-rate-load.md, lane-cost.md |
| `slicer` | 12 | 5.7 to 6.6 | offset searches placed by the regeneration waveform (the same decisions, resolution and definition; every die's code unchanged) | docs/notes/slicer-bench-cost.md |
| pulse runs (`model`, and again in `lane`) | 7161 time points a code | 6325 | 56 settling zeros instead of 80, the slicers' clocks 4 periods ahead of the window instead of 8 | docs/notes/model-pulse-cost.md |
| `flow` | about 35 (3 to 4 threads) | about 20 (2 threads) | two threads by default; the router's own cost examined (no congestion, four iterations, pin access twice) | docs/notes/flow-route-cost.md |

Tried and not taken (each in its note): the pulse as the step's difference over one UI (the front
end does not superpose at full swing: the code-0 eye moved 32.7 mV); behavioural clocks at a 3 ps
step in the pulse runs (6.4 mV off a 1 ps reference); a top routing layer of M5, clocks from M2,
the power grid's rail cuts, cell padding (none cheaper within the figures); four slicer benches in
one deck (10 %); an earlier decision read in the slicer bench (29 of 121 trials not at the rails at
ss); dropping the front end's offset and noise runs from bench lane (row `timing_margin_noise`
needs them).

## The whole run

The sign-off run the README's results tables come from names its cores, wall and CPU time there
(the tables' first line) and each bench's CPU minutes a corner (`bench_cpu_s`). What it measured
against the budget is below.

**First recorded attempt: missed.** `taskset -c 0,1 bash .ci/run` on a clean clone of `d5c8c43`
(an empty HOME, `../shared` beside it, 2026-12-21, nothing else running on those two cores):
131.8 minutes of wall time (set-up 37 s, `make test` 606 passed in 83 s, the spec check OPEN in
6400 s with 31 of 32 items passed, the one open item `slicer_trim_range`, the faults 5 of 5
caught in 1390 s), 255.7 CPU minutes; SIGNOFF OPEN, exit 0. Against 110 minutes and about 200
CPU minutes. By bench (docs/results.md, `bench_cpu_s`): the lanes 75.3 CPU minutes, the
interpolator bench 58.3, the model 29.7, the slicer 19.9, the flow 18.5, the equaliser 6.1, the
rest 0.9; the faults 44.4 (the flow's 20.3, the front-end trim's 11.1, the model's 10.3). On two
cores the lanes' transistor runs went at 1.62 to 2.22 CPU s a UI, below the loaded machine's 2.03
to 2.20. The eight-core run that the same `.ci/run` should also be timed on was not made: the
two-core run took the session's last two hours.

What is left to cut, largest first, with estimates from these figures (not measured): the lane
bench's repeat of the matched block runs that bench model also makes at each corner (about 8
CPU minutes a corner: the pulse runs, the channel, the front end's ac, offset and noise runs, the
slicer's light run); the interpolator chains' slicers as their clock-pin gates, as the
demultiplexers already are (about 30 % of the chains, 15 CPU minutes, with `load_shift_max_ps` to
show what it moves); the flow's detailed router (815 of its 1210 CPU s, run twice); one lane-load
check chain instead of two in bench pi (3 CPU minutes).

## Second recorded attempt: met

**What changed since the first attempt** (each measured on its own before the whole run):
1. **The run's block store** (kascaderx/blockstore.py, commit 114b00d). Bench `lane` and bench
   `model` both ran, at each corner, the same matched block runs for the link model: the
   channel's pulse, the four boost codes' pulse runs, the front end's transfer, its 20-die offset
   run and its noise, the slicer's light run (8 to 9 CPU minutes a corner). Now, under signoff,
   the first bench to need one measures it under a lock on its key and the other reads the
   result; the key is the SHA-256 of everything the result depends on (signoff's header and the
   kit files it includes, the cells' netlist without its comment lines, the start-up file and
   its OSDI model, the corner, the channel, every file of kascaderx/, cells/, levels/ and
   benches/fixtures/, ngspice's version) with the block's name and arguments. It lives in the
   run's own folder (build/signoff/kascaderx/blocks; a planted fault's run has its own, so a
   patched cell is measured afresh), which signoff empties at the start of each run. Measured:
   bench model at tt twice on one store, standalone (`KASCADERX_BLOCK_STORE`), every printed
   figure identical, 605.1 against 36.0 CPU s. In the sign-off run bench `model` took 1.6 to 1.9
   CPU minutes a corner against 8.8 to 11.6. (Removed since: the specification's section 5
   asks that benches share no results, and bench lane now runs its die's own block runs in
   place of the matched ones; docs/notes/lane-die-model.md.)
2. **Bench pi** (commits d539a55, cd9486f): the chains' slicers as their clock-pin devices
   (generated from cells/slicer.sp: 666 transistors a chain deck against 922) and the bench
   clocks as breakpoint-free linear ramps with a stop source (docs/notes/pi-bench-cost.md,
   pi-stops-without-breakpoints.md). 11.4 / 11.6 / 11.4 CPU minutes a corner against 18.5 /
   22.0 / 17.8; against the lane's whole load the phases move by about 0.001 ps; against a
   0.5 ps reference the ramps' error varies 0.04 ps from code to code, the PULSE decks' 0.19 ps.
3. **The light run** (commit 5bd7baf) on the same ramps (-19 % at tt), and its chains fixed at two
   whatever KASCADERX_JOBS (the split had moved its figures between one and two jobs).
4. **The faults listed longest first** (commit 0e62582), so that the flow's rerun starts first
   on two cores instead of fourth.

Measured, not taken: the pulse runs' clocks as B sources (10 % fewer time points, but only at a
1.8 ps largest step, which dodges a PWL trap, and with the other codes' eyes moved by up to 3 mV;
about 1.5 CPU minutes a run once the block store makes them once a corner;
docs/notes/model-pulse-cost.md); the load check in one chain (127 against 113 CPU s).

**The run.** `taskset -c 0,1 bash .ci/run` on a clean clone of `48be115`, an empty HOME,
`../shared` beside it, nothing else running on the machine, 2026-12-21:
**106.9 minutes** of wall time (set-up 38 s, `make test` 624 passed in 78 s, the spec check OPEN
in 4967 s with 31 of 32 items passed, the one open item `slicer_trim_range`, out of reach with
its three records; the faults 5 of 5 caught in 1331 s) and **206.2 CPU minutes**; SIGNOFF OPEN.
By bench, from each bench's own `bench_cpu_s` (docs/results.md): lanes 78.1 (26.7 / 26.4 / 25.0),
pi 34.4, flow 21.2, slicer 15.6, ctle 5.4, model 5.4, the rest 0.9; the faults 42.7 (the flow's
19.8, the model's 10.6, the front-end trim's 10.6). Every row met in the first attempt's run is
met; the figures that moved, with their causes: die 1's trained interpolator code (50 / 13 / 58)
and so its eye at ss (220.1 mV against 225.8), both from the light run's new clocks; the
interpolator rows from bench pi's new clocks and load (`pi_step_ss` 2.67 against 2.73 ps).

The lane's transistor run went at 2.12 / 2.07 / 1.77 CPU s a UI on these two cores, against
1.66 / 1.62 / 2.22 in the first attempt's run on the same deck: the machine's own speed moves
the lanes' cost by 15 to 25 % from one run to the next, so the 3 minutes of margin here are not
a guarantee. The largest items left: the three lanes (78 CPU minutes: the transistor run 13 to
14 a corner, die 1's blocks and training, and the matched blocks the lane measures for both
benches), the flow and its planted fault (21 + 20), the front-end trim fault (11: each die's
calibration walks to the rail), the model's fault (11: a patched cell, every block afresh).

**Eight cores, unpinned.** The same `.ci/run` on a clean clone of `9e6140c` (the commit before
the faults' reordering and the README's line; the same benches), eight cores, an empty HOME:
44.0 minutes of wall time (spec check 1772 s, faults 744 s), SIGNOFF OPEN, five faults caught,
against the specification's aim of 30 minutes (`ci.aim_eight_cores` in signoff/pending). On
eight cores the spec check waits on its longest bench, the lane at one corner (25 to 29 minutes
of wall time, its parts in sequence), and signoff starts the faults after it; the flow's rerun
(12 minutes) is the longest of those.

## Missed again after the calibration under noise (commit 8762589)
`.ci/run` under `taskset -c 0,1` on a clean clone of 8762589 (empty HOME, `../shared` beside
it, 2026-12-21): 112.8 minutes of wall time and 217.9 CPU minutes, SIGNOFF OPEN, five faults
caught in 1318 s, exit 0 (docs/results.md). Against the 106.9 minutes of 48be115: the logic's
calibration under noise (a majority over 16 words, the front end's idle check, the lock
indicator on the PRBS7 check) grew rx_logic from 4,210 to 4,612 cells (4,910 before a shared
majority counter, docs/notes/logic-cells-budget.md), and bench flow, which CI runs twice (the
bench and the fault flow_stream_period), from about 1,400 to 1,775 CPU s in design runs; the spec
check took 5356 s against 4967. The lanes cost 76.9 CPU minutes against 78.1. Other work (four
die runs and three model runs) shared the machine's other six cores during the run. What is left
to cut: the idle check's two 32-bit popcounts (about 480 of fe_cal's cells), the flow's detailed
route, the trim fault's and the model fault's reruns. Kept open as `ci.budget_two_cores`.

## Met again (commit 7994da6)
`.ci/run` under `taskset -c 0,1` on a clean clone of 7994da6 (empty HOME, `../shared` beside
it, 2026-12-21): 94.4 minutes of wall time and 182.1 CPU minutes, SIGNOFF OPEN, five faults
caught in 500 s, exit 0 (docs/results.md). The machine's other six cores were idle during it
(the run of 8762589 had four die runs and three model runs beside it, so the two are not a clean
comparison of the benches alone). What changed, each from that run's own `bench_cpu_s`:

| item | 8762589 | 7994da6 | what changed |
|---|---|---|---|
| fault `flow_stream_period` | 22.1 | 0.5 | aims at row `sdc_stream_clock` of the new bench `sdc` (flow/sdc.py: the stock flow's synthesis alone, then the timer reads flow/rx_logic.sdc on the synthesised netlist), not at the routed flow's own read-back |
| fault `frontend_trim_polarity` | 9.8 | 3.3 | aims at row `frontend_offset_trimmed_ss`: one corner of bench ctle, not three |
| bench `model` | 6.3 (three corners) | 2.1 (ss) | its one row is now `model_eye_height_ss`; the model's rows at every corner are the sign-off die's, printed by bench lane |
| bench `lane` | 76.9 | 73.2 | at tt and ff it now measures the matched blocks alone (bench model no longer runs there); the host's load moves the transistor run's cost by more than that |
| bench `sdc` | none | 0.4 | new |
| the spec check's wall time | 5356 s | 5031 s | |
| the faults' wall time | 1318 s | 500 s | |

On two cores the spec check ended on bench `flow` alone (its detailed route, about 13 minutes of
wall time on two threads, started after the three interpolator runs), and the faults ran after
it. The run's block store was still in for that run (bench lane and bench model shared the matched
blocks at ss); it has since been removed, and bench lane's model made its die's
(docs/notes/lane-die-model.md).

## Missed after the store's removal (commit 30dc58d)
`.ci/run` under `taskset -c 0,1` on a clean clone of 30dc58d (empty HOME, `../shared` beside it,
2026-12-22, the machine's other six cores idle): 111.9 minutes of wall time and 216.3 CPU minutes
(set-up 54 s, make test 880 passed in 177 s, the spec check OPEN in 5975 s, the faults 5 of 5 in
506 s), SIGNOFF OPEN, exit 0; against the specification's 110 minutes and this work's aim of 85.
By bench, CPU minutes in all, against the run of 7994da6 (docs/results.md holds this run's own
table):

| bench | 7994da6 | 30dc58d | what changed |
|---|---|---|---|
| `lane` | 73.2 | 77.4 | the block store gone and the model made die 1's own (its pulse, ac, noise, slicer and trim runs with the die's draws; docs/notes/lane-die-model.md): the model's runs about 900 CPU s a corner, of which the four codes' pulse runs 448 s and the die's slicers 132 s at tt; the transistor run 362 UI in place of 390 (docs/notes/lane-settle-tail.md), 1.80 / 1.82 / 2.19 CPU s a UI at tt / ss / ff |
| `flow` | 25.5 | 42.6 | the logic grew with the idle check's reference count (a third popcount and a signed accumulator: 4,695 cells synthesised against 4,563, 3 %); why the route's cost grew by far more is not established; its detailed route ran last and alone on its two threads (the bench 25.4 minutes of wall time) |
| `pi` | 37.6 | 41.0 | bias_gen's interpolator mirrors on a diode of their own; the machine's share between the two jobs moves these figures too |
| `model` (ss) | 2.1 | 9.7 | measures every block itself (it read most of them from the store before) |
| `slicer` | 18.4 | 17.3 | transients end after the read, only the read vectors kept (docs/notes/slicer-bench-cost.md) |
| `ctle` | 4.8 | 4.6 | the bias node's pole added, run cheaper elsewhere |

Where the next cuts lie, from these figures (not measured yet): the decoded interpolator code
(branch work in docs/notes/lane-decoded-pi-code.md: 11.5 to 17.6 % of the transistor run a UI at
tt, and 204 of the 747 transistors of bench pi's chains); the lane's die pulse runs (448 CPU s a
corner); the flow's growth from the idle check (a cheaper reference count, or the route's own
cost); and the order in which signoff starts the benches (the locked rows' order) leaves the flow
to end the spec check alone. Kept open as `ci.budget_two_cores`.

## Cut by the three levers (commits 1a50e71 and 7e22013)
Three changes, each measured on its own against the bench it changes (the notes named below
hold the runs, side by side on this machine), then the whole spec check against 0866504 on the
same host in the same hour:

1. **The flow's route** (docs/notes/flow-route-cost.md): AO221x1 and AO221x2 kept out of synthesis
   (`DONT_USE_CELLS`, flow/config.mk), whose adjacent input pins left the M2 end-of-line markers
   that only the router's slow stubborn-tiles iteration cleared. The detailed route's iterations
   cleared 878 / 134 / 81 / 6 / 6 markers before (its stubborn iteration 8.5 CPU minutes), 827 /
   99 / 50 / 4 / 4 / 0 after (106 s) and, on the logic grown by the decoded interpolator word,
   925 / 91 / 42 / 2 / 2 / 0 (201 s); bench flow now prints them (`flow.droute_iterations`,
   `flow.droute_markers_N`, `flow.droute_stubborn_iterations`). Every flow row met at equal slack.
2. **The pulse decks' slicer load** (docs/notes/pulse-deck-slicer-load.md): each deck's four
   slicers are `slicer_load` instances, the slicer's input side as drawn (241 devices a deck
   against 441, the same 6325 time points): die 1's four pulse runs 136.0 against 229.5 CPU s at
   tt side by side, bench model at ss 235.3 against 298.1 s, the waveform within 0.06 mV; bench
   lane checks one deck with whole slicers at each corner (`lane.pulse_load_error_mv`, bound 0.5
   mV; 21 to 22 CPU s a corner).
3. **The interpolator code decoded in the logic** (docs/notes/lane-decoded-pi-code.md,
   docs/notes/logic-pi-decode.md): the slices' decoders gone (the lane 1590 to 1386 devices, bench
   pi's chain deck 749 to 545), the same time points; bench pi 25 to 28 % less CPU side by side,
   the lane's transistor run 9 to 16 % less a UI side by side.

**The spec check, same host, same hour** (`.ci/run` on clean clones, eight cores unpinned, an
empty HOME, `../shared` beside each, one after the other on 2026-12-22: 1a50e71 from 13:47, then
0866504 from 14:07; each bench's `bench_cpu_s` summed over its corners, CPU minutes):

| bench | 0866504 | 1a50e71 | change |
|---|---|---|---|
| `lane` (three corners) | 44.6 | 32.3 | -27.6 % |
| `flow` | 25.4 | 17.2 | -32.1 % |
| `pi` (three corners) | 21.9 | 14.6 | -33.5 % |
| `slicer` (three corners) | 9.8 | 9.7 | -0.4 % |
| `model` (ss) | 5.7 | 3.5 | -37.9 % |
| `ctle` (three corners) | 2.5 | 2.4 | -3.2 % |
| `logic`, `sdc`, `channel`, `reset` | 1.6 | 1.5 | |
| all benches of the spec check | 111.5 | 81.4 | **-27.1 %** |

The lane's transistor run: `lane.lane_cpu_s_per_ui` 1.231 / 1.261 / 1.327 against 0.905 / 0.841 /
0.960 at tt / ss / ff (0866504 against 1a50e71; the same 362 UI). Whole `.ci/run`: 25.4 against
19.2 minutes of wall time, 122.7 against 91.1 CPU minutes; the faults 171 s against 130 s (5 of 5
caught in both; `ctle_zero_cap`'s rerun of bench model 4.9 against 3.5 CPU minutes). The
specification's aim of 30 minutes on eight cores is met (19.2 minutes). Every row met on 0866504
is met on 1a50e71; SIGNOFF OPEN on both; of the stretch rows, `timing_margin_noise` is now met at
ss (0.287 UI: die 1's code-change transient fell with the decoded word) and `cdr_lock` at ss.

## Met on two cores (commit 7e22013)
`.ci/run` under `taskset -c 0,1` on a clean clone of 7e22013 (the commits after 1a50e71 change a
comment of the logic, the open list, docs, the plots' drawing code and pi_meas's error class;
`env -i` with the machine's tool paths, an empty HOME, `../shared` beside it, the machine's other
six cores idle, 2026-12-22 from 14:35): **51.0 minutes of wall time and 97.4 CPU minutes**
(set-up 19 s, make test 80 s, `signoff run` 2960 s of which the faults 244 s, 5 of 5 caught),
SIGNOFF OPEN, exit 0, every figure equal to the eight-core run of 1a50e71's; docs/results.md
holds its tables. Against the specification's 110 minutes and this work's aim of 85, on the
host of this run: were a host 1.6 times slower (the spread seen between runs of the same work
here), the same run would take about 82 minutes. The spec check's benches took 87.5 CPU minutes
(81.4 in the eight-core run an hour before; the lane's transistor run 1.03 to 1.06 CPU s a UI
against 0.84 to 0.96 there, the two cores shared by two or three ngspice runs). Against the
two-core run of 30dc58d (111.9 minutes, 216.3 CPU minutes, a slower day: its lane ran 1.80 to 2.19
CPU s a UI on the same 362 UI) the ratio of CPU minutes, 0.45, mixes the levers with the host's
speed; the same-hour comparison above (-27.1 %) is the levers' own. The row `ci.budget_two_cores`
is removed from the open list; the eight-core aim's row too (19.2 minutes on 1a50e71).

Where the time goes now (this run, CPU minutes): the lane 35.8 (11.6 to 12.5 a corner: its block
runs for the die's model and the training about 5.5 minutes, the 362-UI transistor run 6.2 to
6.4), the flow 18.6 (most of it the detailed route), bench pi 15.1, bench slicer 10.1, bench model
3.7, bench ctle 2.8. Room for the DFE mode, which needs about 35 to 45 CPU minutes of its own (its
transistor lane at ss and the long channel's pulse runs of die 1 at every corner): on this host
about 20 more minutes of wall time on two cores.

A last `.ci/run` on eight cores, unpinned, on a clean clone of bb5526e (the results of the
two-core run written in; docs, plots and the open list since 7e22013): 22.2 minutes of wall time
and 106.6 CPU minutes (the spec check's benches 95.5), exit 0, SIGNOFF OPEN, five faults caught in
152 s, every row's figure equal to the two-core run's.

## The die's 64-code interpolators and the edge clock's skew trim (commit d3ebbf5)

`taskset -c 0,1 bash .ci/run` on a clean clone of d3ebbf5 (empty HOME, `../shared` beside it,
`env -i` with the tool paths; the other six cores ran `make dies` meanwhile): **67.5 minutes of
wall time and 129.3 CPU minutes**, exit 0, SIGNOFF OPEN, five faults caught in 312 s. Against the
two-core run of 7e22013 (51.0 minutes, 97.4 CPU minutes) the benches' CPU grew by about 29 CPU
minutes, where the work grew:
- bench lane 52.6 CPU minutes (35.8): a corner's block runs now measure the die's interpolators
  over all 64 codes on the four nets (156 to 178 CPU s against the folded run's 16 codes) and
  `cke_b`'s trim table (123 to 128 CPU s, its 16 codes in two chains at a 0.5 ps time step); the
  training runs the skew step; the transistor run 1.16 to 1.23 CPU s a UI (1.03 to 1.06 before,
  the two cores shared with the other six busy);
- bench pi 24.1 CPU minutes (15.1): the trim's range and step at every corner, and the four
  clk_trim cells in every chain deck;
- the flow 18.4 (18.6), bench slicer 11.5 (10.1), bench model 4.5 (3.7), bench ctle 2.9 (2.8),
  bench logic 1.6 (its four skew cases and the step in the others).
Within section 10's 110 minutes on two cores; were the host 1.6 times slower, about 108 minutes,
which leaves the DFE mode (about 35 to 45 CPU minutes of its own) no room on such a host: the next
cut is the skew table's time step or a shorter chain (the 0.5 ps step was taken because 2 ps
beat against the steps at ff, docs/notes/pi-skew-trim.md).

`.ci/run` on eight cores, unpinned, on a clean clone of f2a122d (d3ebbf5 with its results
written in, the skew chains' script shared with pi_meas's, the front end's noise deck's second
start): 25.7 minutes of wall time, the spec check's benches 122.8 CPU minutes, exit 0, SIGNOFF
OPEN, five faults caught in 146 s; every row's figure equal to the two-core run's of d3ebbf5.

## The DFE mode's devices in place (commit a456386)

`taskset -c 0,1` with `.ci/run` on a clean clone of a456386 (empty HOME, nothing beside the clone,
`env -i` with the tool paths; the other six cores ran a few short design runs in its first 15
minutes and were idle after): **124.0 minutes of wall time and 241.2 CPU minutes**, exit 0, SIGNOFF
OPEN (spec 37 of 46 items, the nine that fail all on the open list), six faults caught in 782 s,
`make test` 150 s. The eight-core estimate of f43b1e8 (about 125 minutes at d3ebbf5's 0.52 minutes
a CPU minute) holds: 0.51 minutes a CPU minute here. Where the 213.8 CPU minutes of the spec check's
benches go (docs/results.md): lane 105.3 (34.2 / 32.6 / 38.5 at tt / ss / ff), pi 29.5, flow 27.6,
slicer 21.6, ctle 18.3 (12.2 of it at ff), model 6.8, logic 3.7, the rest 1.0; the faults 24.0.
Against d3ebbf5's 67.5 minutes this is the seven slicers on every deck that carries the front end
or the interpolators (the lane 2289 transistors against 1434). Over the 110 minutes by 14 and over
CI's own 120-minute limit on a two-core machine by 4, before bench dfe's 33 CPU minutes at ss; not
cut yet.
