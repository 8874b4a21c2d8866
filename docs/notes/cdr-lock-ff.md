# CDR lock at ff: the interpolator's INL carried into the sampling phase

**Symptom.** The stretch row cdr_lock (at most 4 us at +-300 ppm; locked = within 0.125 UI of
the data's centre, held 2 us) is missed at ff: 5.08 us at -300 ppm, 2.23 us at +300 ppm (model,
sign-off run R4; 0.85 us at tt, 1.13 us at ss). The training plot at +300 ppm shows a periodic
phase error of about 0.08 UI as the code turns.

Reference run: bench `model` standalone at ff on commit 60c3b8c (folder build/cdr/ff, 2 ngspice
runs side by side): cdr_lock_us_p300 = 2.232, cdr_lock_us_m300 = 5.076, the same as R4. The
figures below are model figures on that run's blocks (its light interpolator run: step 4.24 ps,
INL 4.54 ps), replayed by `benches/design/cdr_lock.py` (the same lane, data centre, loop and
lock rule as model.link, without running ngspice again).

## Cause

**The phase error follows the code.** In the worst run at each sign (-300 ppm from code 48,
7500 words; +300 ppm from code 32, 3000 words), the sampling phase's error from 2 us on, averaged
at each code modulo 16 (the four quadrants repeat one profile), runs from -0.073 to +0.087 UI
(-300 ppm) and from -0.076 to +0.083 UI (+300 ppm), correlated 0.94 with the data clock's INL at
the same codes (-0.065 to +0.073 UI, -4.05 to +4.54 ps). What is left about that profile (the
loop's dither and the 0.3 ps rms jitter) is 0.015 UI rms and 0.061 UI at its peak. Together they
reach 0.134 UI; the last excursions past 0.125 UI at -300 ppm (words 1909, 1913, 2537: 5.076 us)
fall at codes 9 and 10 of a quadrant, where the INL is largest, and at +300 ppm (words 1111, 1115)
at codes 4 and 5, where it is most negative.

**The table.** The light run's steps over one quadrant at ff (ps, codes 0 to 15):
0.90 1.26 1.63 1.63 2.44 3.06 4.07 4.24 3.92 2.49 1.66 1.39 0.79 0.65 0.64 0.40. The phase
crowds at the quadrant's ends and runs fast in its middle: the shape of a weighted sum of two
clock waveforms whose edges are too square to add linearly.

**Why the loop cannot follow it.** At +-300 ppm the code must turn at 0.31 codes a word (0.61 an
update) on average, which the integral path holds; the proportional path adds at most KP =
48/256 = 0.19 codes an update. Over the quadrant's last and first codes (0.4 to 0.9 ps a code)
the phase needs two to five times the mean code rate, over its middle (4.24 ps) about half of it:
far beyond 0.19 codes an update, so the code keeps turning at about the mean rate and the phase
error is the table's INL. Varying the loop on the same run (lock time +300 / -300 ppm, us):

| variant (ff run, seed 1 unless stated) | +300 ppm | -300 ppm | largest error from 2 us (UI) |
|---|---|---|---|
| as run (KP 48, KI 2, latency 4 words) | 2.232 | 5.076 | 0.127 / 0.134 |
| jitter seeds 2, 3, 4 | 1.294, 1.294, 1.294 | 13.0 (not locked in 15 us), 7.36, 3.83 | up to 0.134 |
| ideal tables (same mean phase, same edge spacing) | 0.730 | 0.794 | 0.046 / 0.043 |
| INL scaled x0.5 / x0.66 / x0.8 | 0.918 / 1.092 / 1.284 | 0.942 / 0.990 / 1.232 | up to 0.120 |
| KP 32 | 3.566 | 2.266 | 0.126 / 0.136 |
| KP 64 / 96 / 128 | not locked in 15 us | not locked in 15 us | 0.145 to 0.194 |
| KI 1 / 3 / 4 | 2.128 / 8.380 / 2.752 | 3.820 / 13.0 / 13.0 | up to 0.174 |
| KP 96 with KI 3 | not locked | not locked | 0.174 / 0.178 |
| latency 1 word instead of 4 | 1.190 | 1.118 | 0.107 / 0.102 |
| no random jitter | 1.098 | 2.786 | 0.119 / 0.139 |

(A run that has not locked in 15 us stands as 13 us, its length less the 2 us hold, as in the
model.) So it is not the lock test (the loop's mean offset from the data's centre at 0 ppm is
0.24 ps, its dither 1.12 ps peak), not the jitter, and not the loop's gains: a larger KP grows
the limit cycle faster than it tracks the INL, and no KP or KI tried locks robustly at ff. A
shorter latency would help, but its four words are the logic's pipeline (rx_deser, the vote
register, the update, the interpolator's code register), not a setting. With ideal tables the
dither, jitter and offset take 0.046 UI of the 0.125 UI window; the INL's share must stay near
0.08 UI or below, about 3.3 to 3.6 ps at ff (x0.8 = 3.6 ps locks in 1.28 us with 0.120 UI at
its peak). The lock at ff is therefore a matter of the seed: its figure is where the last
excursion past 0.125 UI happened to fall.

**Why the table is worst at ff.** Light runs of rx_clocks at ff (codes 0 to 15, schematic) with
cells/pi_slice.sp changed in the run's netlist only (largest step / INL, ps):

| change | step | INL |
|---|---|---|
| as drawn (integrating 30 fF, coupling 5 fF into 20 kOhm) | 4.24 | 4.54 |
| integrating capacitor 45 fF | 4.00 | 4.17 |
| coupling capacitor 7.5 fF | 3.97 | 3.69 |
| coupling capacitor 10 fF | 3.57 | 3.21 |
| feedback resistor 40 kOhm | 3.74 | 3.27 |
| coupling capacitor 20 fF | 3.39 | 2.48 |
| coupling 10 fF and feedback 40 kOhm | 3.26 | 2.27 |

The INL follows the restoring stage's coupling time constant (Cc x Rf: 0.1 ns at tt, x 0.72 at
ff and x 1.32 at ss with rfac and cfac), not the integrating node's: the light runs' INL is
4.54 / 2.97 / 2.46 ps at ff / tt / ss, in the ratio of those time constants. Most likely the
coupling high-passes each clock's triangle on the integrating node, and the faster it is, the
squarer the two waveforms that the stage sums, hence the crowding at the quadrant's ends (the
integrating node itself matters little: 45 fF there moved the INL by 0.37 ps). The same time
constant sets how fast the stage's bias follows a code change
(docs/notes/pi-code-change-settling.md), which is why it was made 0.1 ns.

## Attempts

Each attempt changes the coupling of cells/pi_slice.sp's restoring stage, the one element the
table above shows the INL to follow. The clock inputs' load (the pairs' gates) and the clk_buf
load (the output inverters) do not change with it, so the lane's clock load is unchanged. Lock
figures are the model's on the saved runs of bench `model` at commit 60c3b8c / effd9d4 (folders
build/cdr/ff, build/cdr/tt, build/cdr/ss: 2.232 / 5.076, 0.854 / 0.740 and 0.926 / 1.130 us at
+300 / -300 ppm as run), with the light run of the changed cell in place of the run's own
(`benches/design/cdr_lock.py ... pi=FILE`: the pulse, slicer and front-end runs do not hold the
interpolator, so this is what the bench gives on the changed cell).

**First attempt: coupling capacitor 10 fF (reverted).** Why: twice the coupling time constant
(0.2 ns at tt), the ff table's INL from 4.54 to 3.21 ps (step 4.24 to 3.57 ps). Model at ff:
0.764 / 0.930 us at seed 1, at most 0.972 us over seeds 1 to 4, the error at most 0.115 UI from
2 us on. But the light run at ss fails: 13 of its 16 codes were not settled in their windows
(750 to 1000 ps) and code 8 was still not settled after the 1 ns retry (its last three ckd
crossings 94.91, 95.01, 95.03 ps: 0.117 ps apart, against 0.1), so bench `model` and bench `pi`
would stop at ss (the 5 fF cell settles all 16 in their windows there). The same with 10 fF and
40 kOhm (0.4 ns; INL 2.27 ps at ff). Not committed.

**Second attempt: coupling 7.5 fF and integrating capacitors 45 fF (reverted).** Why: a larger
integrating capacitor takes a smaller voltage step for the same charge that a newly enabled cell
draws at a code change, so it might have bought back the settling. Light runs: ff INL 3.35 ps,
step 3.66 ps; model at ff 0.93 to 1.08 us over seeds 1 to 4 (error at most 0.107 UI). At ss 13
of 16 codes needed the retry (9 with 7.5 fF alone) and code 8 was still not settled after it, so
the light run stops there: the settling is worse, not better. Not committed.

**Third attempt: coupling capacitor 7.5 fF (kept at first, commit 610354d; reverted, below).** 0.15 ns at tt. Light runs,
schematic, one chain (two for ff before; largest step / INL, ps; before -> after):

| corner | step | INL | codes retried | code-change settling (ns) |
|---|---|---|---|---|
| tt | 3.27 -> 3.07 | 2.97 -> 2.63 | 0 -> 0 | 0.40 -> 0.44 |
| ss | 2.68 -> 2.52 | 2.46 -> 2.07 | 0 -> 9 (all settled in the 1 ns retry) | 0.58 -> 0.58 |
| ff | 4.24 -> 3.97 | 4.54 -> 3.69 | 0 -> 0 | 0.39 -> 0.39 |

Model lock (us, +300 / -300 ppm, seed 1; the row's figure is the worse of the two):

| corner | before (as run) | after |
|---|---|---|
| tt | 0.854 / 0.740 (0.854) | 0.758 / 0.836 (0.836) |
| ss | 0.926 / 1.130 (1.130) | 0.942 / 0.974 (0.974) |
| ff | 2.232 / 5.076 (5.076) | 1.288 / 1.028 (1.288) |

At ff over seeds 2 to 4: 1.288 us at +300 ppm each, 1.132, 3.204 and 1.128 us at -300 ppm, the
error from 2 us on at most 0.126 UI (seed 3). The phase error still follows the INL (its
code-following part -0.073 to +0.075 UI at ff, correlated 0.92), so the margin at ff is thin:
the row is met at the four seeds, not by much at seed 3. Per sign, tt at -300 ppm (0.740 to
0.836 us) and ss at +300 ppm (0.926 to 0.942 us) came out later; the row's figure (the worse
sign) is earlier at every corner.

Bench `pi` at ss (schematic, the lane's clock load, standalone on commit 610354d, folder
build/cdr/pi_ss, 2 ngspice runs side by side): step 2.558 ps (limit 3; R4 2.67), INL 2.048 ps
(limit 6; R4 2.41), edge spacing 30.50 to 30.65 ps, code-change peak 7.17 ps and settling
0.584 ns (R4 7.12 ps, 0.58 ns), 7 codes retried (33, 34, 35, 37, 38, 39, 41), every code settled,
the worst last-three spread 0.0992 ps against the 0.1 ps rule (close to it), 3204 CPU s of
chains and retries and 339 s of light run (light: 2.52 / 2.07 ps). pi_step_ss and pi_inl_ss
stay met. Bench `pi` was not run at tt or ff (43 CPU minutes a corner): their figures above are
the light run's, which agreed with the bench within 0.05 ps on the 5 fF cell.

Model at ff with the whole link on the new table (model.link on the saved run's blocks): eye
232.2 mV at the CDR's instant (229.0 before), width 0.916 UI, timing margin 0.478 UI (0.453),
cdr_lock_us 1.288 (p300 1.288, m300 1.028), dither at 0 ppm 1.88 ps peak (1.12 before).

Bench `model` itself at ff on the kept cell (standalone, commit 5318e0d, folder build/cdr/ff_new,
2 ngspice runs side by side): cdr_lock_us_p300 = 1.288, cdr_lock_us_m300 = 1.028 (cdr_lock_us
1.288 against 4: met), pi_step_ps 3.971, pi_inl_ps 3.683, eye_height_mv 232.2, timing_margin_ui
0.480. tt and ss were not run again on the kept cell; their figures above are the replay.

What it costs: at ss more codes need the 1 ns retry (light run 9 of 16, 489 CPU s against 185),
so bench `pi` costs more at ss; the stage's phase lead is smaller, so every code moves later
(ckd at code 0 in the light runs: 50.2 -> 53.7 ps at tt, 72.4 -> 75.1 ps at ss, 35.4 -> 38.1 ps
at ff), which the CDR absorbs. The stretch row pi_step is still missed at tt and ff in the light
runs (3.07 and 3.97 ps against 3).

**Why the third attempt was reverted.** The sign-off lane is die 1, whose interpolators run as
drawn. Die 1's light run (the lane bench's block run: `pi_meas.light` with die 1's draws) on the
7.5 fF cell, standalone on commit `d9028eb` (folders build/die1pi/tt, ff, ss of a worktree,
KASCADERX_JOBS 2): tt step 8.10 ps, INL 8.25 ps (9.2 on the 5 fF cell), 4 codes retried, all
settled; ff 5.75 / 8.06 ps (8.8 before), none retried; **ss: "codes not settled within 0.1 ps
after a retry of 1000 ps: [4, 8]"**, so bench `lane` would stop at ss before its transistor run
(the 5 fF cell settles die 1 at ss, 14 of 16 codes in the retry window). The cell went back to
5 fF; stretch row cdr_lock stays missed at ff. What would allow a slower coupling: a smaller
disturbance at a code change (the slices' bias step when a cell is enabled), so that the stage's
bias need not follow so fast; not tried here.
