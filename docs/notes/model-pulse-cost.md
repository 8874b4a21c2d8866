# Link model: what the pulse runs cost, and the cheaper runs that were tried

**Where bench model's time goes.** Design runs of `measure_and_model` (benches/model.py's work) on
commit `f3e6a2a`, one corner at a time with KASCADERX_JOBS=1 (build/drv/model_cached.py in the
worktree's build/, not committed), on the shared 8-core machine beside four other workers (its
load moved a single deck's CPU time by up to 50 % between runs, so only figures of one run are
compared with each other). CPU seconds (ngspice and Python):

| part | tt | ss | ff |
|---|---|---|---|
| pulse runs, four codes (pulse.responses) | 401 | 280 | 367 |
| interpolator light run (pi_meas.light) | 88 | 118 | 96 |
| slicer light run (slicer_meas.light) | 29 | 42 | 40 |
| front end's 20-sample offset run | 26 | 45 | 37 |
| the model itself (Python) | 36 | 35 | 40 |
| front end ac, noise, channel | 38 | 36 | 42 |

Model figures of those runs (the same as run R5): eye 268.07 / 234.71 / 226.05 mV, width 0.884 /
0.852 / 0.912 UI, boost 1 / 1 / 2, timing margin 0.481 / 0.460 / 0.450 UI, noise 11.97 / 10.18 /
12.37 mV rms, eye_net_noise 88.08 / 80.45 / 36.99 mV.

A pulse run (one code) is a 11.75 ns transient at a 2 ps largest step: 7161 time points. The
first 4.5 ns (the run of zeros settling, slicers unclocked) cost 22 CPU s of about 100 at tt;
the clocked rest about 2.5 times as much a ns.

**Tried and not taken** (all schematic, ngspice, the bench fixture channel):

1. *The pulse as the rise less itself one UI later* (one run of zeros, ones, zeros: 144 bits
   instead of 177, 72 CPU s against about 100 for code 0 at tt). The front end does not superpose
   at full swing: against the measured single one, the step's difference is 21 mV higher at the
   main cursor and 22 mV at the first post-cursor at code 0 (332.2 against 353.3 mV, 26.5 against
   49.0 mV), 1 and 15 mV at code 3. The model's worst-case eye already uses the steps, but the
   pulse places its phase grid, drives the behavioural lane and the CDR, and gives
   compression_pct and the tail check. Fed into the model at tt (the same block runs): eye
   +2.0 mV, width +0.024 UI, margin +0.031 UI, but eye_code0 -32.7 mV (the CDR's instant moved),
   compression_pct 4.87 to -1.78 % (the step's difference cannot show compression) and
   tail_pulse_misfit 0.46 to 0.85 mV against its 1 mV bound.
2. *Clocks and transmitter as B sources of time* (lane.clock_wave, prbs.write_tx breakpoints=False,
   as in the lane): 500 time points a ns instead of 670 in the clocked part, but the same CPU
   (72.4 against 70.9 s, code 0 at tt, the two decks one after the other): each point takes more
   Newton iterations. The pulse moves by at most 2 mV (the kickback spikes), its span's
   peak-distortion eye by 0.3 mV.
3. *B sources and a 3 ps largest step*: 3925 time points a code instead of 7161; 192 against
   401 CPU s for the four codes at tt, 180 against 280 at ss. But the run is less accurate: against
   a 1 ps run (ss, code 1) its pulse is 6.4 mV off at most and its span's peak-distortion eye
   4.8 mV low, where the 2 ps run is 2.6 mV and 1.15 mV off; the model's figures moved by
   eye +1.0 / -2.3 mV (tt / ss), compression_pct 4.10 to 7.31 % at ss, pulse_alone_eye -6.3 mV
   and eye_code3 -9.1 mV at ss. At ff every code stopped with "timestep too small" at 4.549 ns
   (the clocks' start, a node of the channel) and ran again at the retry's step, so ff cost
   557 CPU s against 367. A 4 ps step stopped the same way at tt (4.613 ns).

None of the three halves the runs' cost with the model's figures within a small, stated move at all
three corners. The clocked part of a run costs about 80 % of it at tt (7.25 of its 11.75 ns at
about 2.5 times the unclocked part's CPU a ns), and 6 ns of those are the three 32-UI windows
(pulse, rise, fall) that the model reads: at the same step and sources no shorter run can take off
more than the rest.

**Taken: a shorter run of zeros and a shorter clock lead** (the commit after `6f6bd7b`): 56 settling
zeros instead of 80 and the slicers' clocks 4 periods before the reference window instead of 8,
the step and sources unchanged. The run is 10.25 ns instead of 11.75 and its unclocked part
3.5 ns instead of 4.5: 6325 time points instead of 7161 (-12 %) at every code and corner. What
the run of zeros has still to fall after the window grows (the model's swing_settling_mv at tt
0.24 to 0.68 mV) and the model takes it off with the linear tail as before. Model figures,
80 zeros / 8 periods against 56 / 4 (the same block runs; schematic pulse runs):

| figure | tt | ss | ff |
|---|---|---|---|
| eye_height_mv (mV) | 268.07 / 268.07 | 234.71 / 234.86 | 226.05 / 226.28 |
| eye_width_ui | 0.884 / 0.884 | 0.852 / 0.852 | 0.912 / 0.912 |
| boost_code | 1 / 1 | 1 / 1 | 2 / 2 |
| timing_margin_ui | 0.4810 / 0.4810 | 0.4605 / 0.4605 | 0.4498 / 0.4495 |
| eye_net_noise_mv (mV) | 88.08 / 88.08 | 80.45 / 80.59 | 36.99 / 37.22 |
| tail_pulse_misfit_mv (bound 1) | 0.460 / 0.446 | 0.118 / 0.060 | 0.653 / 0.704 |
| tail_step_misfit_mv (bound 1) | 0.093 / 0.099 | 0.221 / 0.235 | 0.167 / 0.167 |
| tail_misfit_code1_mv | 0.460 / 0.446 | 0.221 / 0.235 | 0.771 / 0.844 |
| compression_pct | 4.87 / 4.70 | 4.10 / 3.64 | 4.06 / 4.37 |
| pulse_alone_eye_mv | 269.64 / 269.80 | 234.68 / 234.77 | 215.90 / 216.23 |
| swing_settling_mv | 0.24 / 0.68 | 0.10 / 0.01 | 0.26 / 0.94 |
| ref_drift_model_mv_per_ns | -0.053 / -0.296 | 0.016 / 0.059 | -0.077 / -0.480 |
| cdr_lock_us | 0.854 / 0.854 | 1.130 / 1.130 | 13.000 / 13.000 |
| the other codes' eyes, largest move (mV) | 0.04 | 1.09 | 0.23 |

CPU of the four pulse runs, one after the other on the shared machine (its load, 8 to 10 on 8
cores, moves these by more than the change; the time points are the firm figure): tt 401 s against
333 s, ss 280 s against 343 s, ff 367 s against 323 s (KASCADERX_JOBS=1, build/drv/pulse_only.py
and model_cached.py). The old and the new deck of ss, code 1, run side by side (the same load on
both): 78.4 against 71.5 CPU s (-9 %). A run with 48 zeros and 4 periods (tt only, the least check_timing allows
for the fixture's window but not for a 2 UI channel) moved the eye by -0.11 mV and cut 15 % of the
time points. The tail check's largest misfit grows at ff, code 1, from 0.77 to 0.84 mV against its
1 mV bound (tt and ss: at most 0.45 and 0.24 mV).

Bench lane runs the same four pulse runs at its corner (model.measure_and_model with the die), so
the same share comes off its set-up.

Design runs: build/runs/ in the worktree (base: `f3e6a2a`; the variants as uncommitted copies of
kascaderx/pulse.py, 2026-12-20).
