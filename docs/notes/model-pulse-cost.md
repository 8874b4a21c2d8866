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

## 2026-12-21: the slicers' clocks as B sources of time, at a 1.8 ps largest step (measured, not taken)

**The candidate** (kascaderx/pulse.py write_deck, on a branch; not in the committed code): the four 8 GHz clock sources are B sources of
`time` with the PULSE waveform (lane.clock_wave: 0 to vdd, 15 ps linear edges, the same delays,
100 Ohm and 0.5 fF wire), as in the lane; the transmitter stays a PWL source; the largest step
is 1.8 ps instead of 2 ps. Each PULSE corner (eight a clock period) was a breakpoint after which
ngspice restarts at a tenth of the step.

**Design failure hit: "timestep too small" at 2 ps.** With B-source clocks and the 2 ps step both
runs tried stopped at 6.175 ns (tt code 2: node xseo.tl, timestep 3.2e-24; ss code 1: node cal,
2.9e-24). 6.175 ns is a corner of the transmitter's PWL, the start of the first edge of the run
of ones, and the same instant at two corners and codes: the trap of docs/notes/lane-timestep.md
(a PWL breakpoint that the step control, on its own step sequence, cannot get past), which the
clocks' breakpoints had kept out of the way by re-aligning the steps every 15.6 ps. Cause: the
step sequence against the transmitter's corners, not the circuit. Fix: another largest step
(1.8 ps; 1.5 ps, the retry's step, also ran through), or no breakpoints at all (the transmitter
as a B source too, which is less accurate: below). The retry path at T_STEP_RETRY = 1.5 ps
stays for a step sequence that still meets one.

**Measured at tt, boost code 2** (schematic, ngspice, the bench fixture channel; decks written by
pulse.write_deck at commit `6ebc2ba` and varied by an uncommitted driver in build/drv/ of the
worktree; the decks run in pairs side by side, so CPU is comparable only within a pair: (present,
B 2 ps), (reference, B 1.5 ps), (B 1.8 ps, B clocks and transmitter)). Reference: the present
deck at a 1 ps largest step. "Span eye": model.pd_eye from the pulse's own 32 UI (precursors
included), best phase, and at the model's CDR instant for this code (543.0 ps).

| deck | time points | Newton iterations | CPU s | max abs(dv) pulse / rise / fall against the reference (mV) | span eye best / at 543 ps (mV) |
|---|---|---|---|---|---|
| present: PULSE clocks, 2 ps | 6325 | 19843 | 78.7 | 3.80 / 3.54 / 3.95 | 248.99 / 232.55 |
| B clocks, 2 ps | stopped at 6.175 ns (3116 points) | | 30.9 to the stop | | |
| B clocks, 1.5 ps | 6877 | 20674 | 75.6 | 3.12 / 2.71 / 2.76 | 248.87 / 233.21 |
| **B clocks, 1.8 ps (the candidate)** | 5737 | 17777 | 89.8 | 3.26 / 3.96 / 3.24 | 248.25 / 232.52 |
| B clocks and B transmitter, 2 ps | 5133 | 16292 | 78.9 | 5.26 / 4.85 / 3.70 | 247.96 / 232.32 |
| reference: PULSE clocks, 1 ps | 11527 | 31987 | 104.8 | 0 | 250.13 / 233.90 |

extract's outputs (present / B 1.8 ps / reference): pulse peak 305.233 / 305.428 / 305.540 mV,
zero_level -147.655 / -147.663 / -147.657 mV, ones_level 147.760 / 146.878 / 147.410 mV,
settled 295.415 / 294.541 / 295.067 mV, ref_drift -0.233 / -0.221 / -0.233 mV/ns,
pulse_tail_end -0.206 / -0.219 / -0.213 mV. The B transmitter removes the last breakpoints
(-18 % iterations) but is 1.5 mV further off on the pulse and 1 mV on the span eye: not taken.

**ss, boost code 1** (present and B 1.8 ps side by side, then the reference): present 6325 points,
18956 iterations, 106.3 CPU s; B 1.8 ps 5737 points, 17179 iterations, 92.2 CPU s (-13 %);
max abs(dv) 2.45 / 2.23 / 2.15 against 2.33 / 2.05 / 1.84 mV; span eye best 239.18 against
239.22 mV (reference 239.79), at 552.8 ps 235.23 against 235.24 (reference 235.99); peak
282.631 / 282.813 / 283.075 mV, ones_level 167.309 / 167.970 / 167.626 mV, settled
332.685 / 333.346 / 333.004 mV, zero_level -165.376 / -165.376 / -165.378 mV, drift
0.244 / 0.237 / 0.230 mV/ns, pulse_tail_end 0.006 / 0.009 / 0.001 mV.
**The two largest moves of the bench** checked against 1 ps references (present: the two-core
sign-off run of `d5c8c43`; B 1.8 ps: the bench runs below): ss code 3, max abs(dv)
2.81 / 2.61 / 1.51 against 2.17 / 1.87 / 1.28 mV, span eye at 549.7 ps 119.98 against 120.12 mV
(reference 121.05); ff code 0, max abs(dv) 3.93 / 5.38 / 6.78 against 3.69 / 6.32 / 6.16 mV,
span eye at 547.8 ps 205.86 against 203.87 mV (reference 206.29), best 206.33 against 206.34
(reference 206.52). So the B deck is about as far from the reference as the present one: closer
in most of these, 0.9 mV further on ff code 0's rise and 2.0 mV on its eye at that instant.

**Bench model whole** (`KASCADERX_JOBS=2 build/venv/bin/python -m kascaderx.benchcpu
benches/model.py --corner C --dir build/model_C`, commit `321a130`, the three corners one after
the other on the shared 8-core machine) against the two-core sign-off run of `d5c8c43` (its
command.log; the code between differs only in pi_meas.py, whose deck text is the same to the
byte). Model figures, before / after:

| figure | tt | ss | ff |
|---|---|---|---|
| eye_height_mv (row >= 60) | 268.045 / 268.124 | 234.859 / 235.310 | 226.214 / 226.858 |
| eye_width_ui (row >= 0.40) | 0.884 / 0.872 | 0.852 / 0.868 | 0.912 / 0.920 |
| timing_margin_ui (row >= 0.25) | 0.4861 / 0.4743 | 0.4606 / 0.4759 | 0.4493 / 0.4566 |
| eye_net_noise_mv (row >= 0) | 88.057 / 88.136 | 80.590 / 81.041 | 37.155 / 37.799 |
| cdr_lock_us (row <= 4, stretch) | 0.854 / 0.854 | 1.130 / 1.130 | 10.796 / 13.000 |
| cdr_unlocked_runs | 0 / 0 | 0 / 0 | 0 / 1 |
| boost_code | 1 / 1 | 1 / 1 | 2 / 2 |
| tail_misfit_mv (the tail check, bound 1) | 0.446 / 0.458 | 0.235 / 0.240 | 0.704 / 0.715 |
| tail misfit, largest code | 0.446 / 0.458 | 0.256 / 0.257 | 0.844 / 0.851 |
| compression_pct | 4.70 / 4.72 | 3.68 / 4.04 | 4.37 / 4.51 |
| pulse_alone_eye_mv | 269.79 / 269.98 | 234.56 / 234.68 | 216.18 / 216.50 |
| kickback_ripple_mv | 22.29 / 22.63 | 16.97 / 17.22 | 19.21 / 18.60 |
| the other codes' eyes at the CDR instant, largest move (mV) | +0.54 (code 2) | -3.02 (code 3) | +0.47 (code 3) |
| the other codes' best eyes, largest move (mV) | -0.48 (code 3) | +0.70 (code 0) | -2.89 (code 0) |
| cpu_pulse_s | 391.6 / 253.1 | 253.0 / 276.2 | 311.9 / 257.8 |
| bench_cpu_s | 695.2 / 562.6 | 530.1 / 604.3 | 555.6 / 519.8 |

The ff CDR row was not met before and is not now: at -300 ppm from code 16 the model's CDR no
longer locks within its 15 us run, so cdr_lock_us is the run's lower bound, 13 us (a run on
commit `f3e6a2a` gave 13.000 too, docs above: the ff CDR sits on an edge that sub-mV moves of the
pulse cross). The CPU figures against the sign-off run compare two machines and loads (the other
parts of the bench moved by -28 to +41 s); the firm figures are the time points (5737, at ff
code 1 5742, against 6325 at every code and corner, -9 %; no run needed the retry), the iterations (-10 % at tt code 2 and ss code 1),
and CPU side by side: ss code 1 92.2 against 106.3 s (-13 %), and bench model at tt with
KASCADERX_JOBS=1, the old deck (a `git archive` copy of `6ebc2ba` in build/base) and the new one
run at the same time: cpu_pulse_s 303.7 against 272.6 (-10 %), bench_cpu_s 529.4 against
483.5. The model figures of that pair move as in the table (eye 268.045 / 268.124 mV, width
0.884 / 0.872 UI, margin 0.4802 / 0.4683 UI); the old deck at KASCADERX_JOBS=1 gives the
sign-off run's figures except those of the interpolator (pi_transient_ps 4.065 against 3.879,
pi_inl_ps 2.9718 against 2.9715, and through them timing_margin_ui 0.4802 against 0.4861):
pi_meas.light's figures depend on KASCADERX_JOBS, which this change does not touch.

An earlier try (docs/notes/model-link.md, "The pulse runs": behavioural clocks on the 80-zero
run) judged them against the PULSE deck with a 0.5 mV bound on each code's eye and did not take
them. Judged that way this change moves the picked code's eye by +0.08 / +0.45 / +0.64 mV (tt /
ss / ff) and the other codes' by up to 3.0 mV (ss code 3, at the CDR instant; its best eye
+0.68 mV); judged against the 1 ps reference, as here, it is about as close as the PULSE deck
(at ss code 3 closer: span eye at 549.7 ps 120.12 against 119.98 mV, reference 121.05), so
the move is the PULSE deck's own error at 2 ps traded for the B deck's.

Not run: bench lane (it runs the same four pulse runs at its corner, so the same share comes off
its set-up), and 1 ps references at the other corners and codes.

**Not taken.** With the block store of that time each corner's pulse runs were made once a
sign-off run, by whichever of bench lane and bench model got there first, so the change would
have saved about 30 CPU s a corner, some 1.5 CPU minutes a run (the store has since been
removed: bench lane runs its die's own pulse runs and bench model its matched ones). For that it needs a largest
step picked to dodge the transmitter's PWL trap (2 ps stops, 1.8 ps runs through), it moves the
other codes' eyes by up to 3 mV, and it sends the ff CDR's -300 ppm run past its length. The
committed kascaderx/pulse.py keeps the PULSE clocks at 2 ps; the branch's test of the B-source
clock deck is not in the project either.
