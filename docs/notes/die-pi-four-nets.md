# The sign-off die's interpolators: the fold of codes 0 to 15 into 64 codes

**Symptom.** Bench lane's die model took its interpolators from the light run
(`pi_meas.light`): codes 0 to 15 measured on the four clock nets, the other 48 codes of ckd and
cke taken from the other nets by the quadrants' symmetry (`fold_quadrants`: ckd at n + 16 is cke
at n, at n + 32 ckd_b at n, at n + 48 cke_b at n). On die 1 the folded data table stepped
backwards at 47 -> 48 (-1.59 / -2.61 / -0.64 ps at tt / ss / ff), and rows `pi_step_die` and
`pi_inl_die` read 3.5079 / 4.796 / 3.9756 ps and 4.0741 / 4.2923 / 4.5283 ps (the two-core
sign-off run of commit 7e22013, docs/results.md). The die's model CDR missed row `cdr_lock` at
+300 ppm (`lane.model_cdr_lock_us_p300` 2.716 / 0.982 / 13 us, four of eight lock runs unlocked
at ff) and `lane.timing_margin_noise_ui` was 0.32676 / 0.28681 / 0.19152 UI (the same run).

**Cause.** The fold. A die's four nets do not sit where the symmetry puts them: die 1's cke_b
runs 2.80 ps early against cke + 62.5 ps and 3.44 ps early against ckd_b + 31.25 ps at tt
(schematic, below), ckd_b within 0.5 ps of ckd + 62.5 ps. Folded, cke_b's own skew becomes
the data clock's codes 48 to 63, so the table that the model's CDR, its margin and rows
`pi_step_die` / `pi_inl_die` read is not the data clock's. Measured over 64 codes on the same
deck and draws (`benches/design/pi_die.py --corner tt --die 1 --dir build/pi_die/tt --fold`,
standalone, commit 238ff6b, schematic): the folded ckd table lies within 0.01 ps of the measured
one at codes 0 to 15, up to 0.87 ps off at 16 to 47, and 2.23 to 3.48 ps early at 48 to 63; its
step and INL were 3.5079 / 4.0741 ps with the step back of 1.5918 ps at 47 -> 48, against
3.1665 / 2.4172 ps and no step back measured.

**Fix.** `pi_meas.die_tables` measures each of the 64 codes on each of the four nets, on the
light load as `light` states it, each code settled on all four nets (`measure`, CHAINS chains
as before), and gives the four tables and `four_net_figures`: step and INL on each data net
(ckd, ckd_b), the worst of the two named, the largest step back named by net and code, the edge
skew (cke against ckd + 31.25 ps, cke_b against ckd_b + 31.25 ps; the signed value of the
largest magnitude over codes and both phases) and each odd net against its even net + 62.5 ps.
`model.measure_and_model(die=...)` takes it for the die's interpolators; every CDR run of the
model (the settling, the dither, the lock runs) and `lane_params` carry the four tables (the
behavioural lane's `ckd_b_phase_ps` and `cke_b_phase_ps`) and cke_b's skew trim table
(`skew_trim_ps`, None until the die's run has one). The lock runs are `model.lock_runs` (the
same starts, lengths and seed as before); bench lane makes them again at the skew trim code that
training leaves (`model.lock_at_skew`; at the reset code 8 the figures are kept as the model's
runs made them). `light()` stays as it was for bench model's matched design, whose odd nets are
its even nets + 62.5 ps.

**Figures** (bench lane, die 1, `make sim BENCH=lane CORNER=C`, schematic; tt on commit
d11f00b, ss and ff on e7d73e8, which changes no code that bench lane runs;
lock, margin and eye of the die's link model, model):

| corner | `pi_step_ps` (net) | `pi_inl_ps` (net) | back step | `pi_edge_skew_ps` (code) | cke_b vs cke + 62.5 | ckd_b vs ckd + 62.5 | lock +300 / -300 us | `timing_margin_noise_ui` | bit errors / bits |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.239 (ckd_b) | 2.4172 (ckd) | none | -3.437 (39) | -2.801 | +0.499 | 0.99 / 0.674 | 0.37916 | 0 / 304 |
| ss | 2.8134 (ckd) | 1.7899 (ckd) | none | -4.2517 (39) | -3.406 | -0.491 | 1.178 / 0.738 | 0.39582 | 0 / 296 |
| ff | 4.1884 (ckd_b) | 3.4802 (ckd) | none | -2.9489 (39) | -2.896 | -0.864 | 0.87 / 3.948 | 0.20628 | 0 / 304 |

Every lock run locked at every corner (`model_cdr_unlocked_runs` 0; four of eight unlocked at
ff before), and row `cdr_lock` (at most 4 us) is met at tt, ss and ff, at ff by 0.05 us only
(-300 ppm). Row `pi_step_die` is met at ss only (at most 3 ps), `pi_inl_die` at every corner;
`timing_margin_noise` (at least 0.25 UI) is met at tt and ss and missed at ff (0.206 UI; 0.192
before), where the die's step (4.19 ps), twice its INL (2 x 3.48 ps) and twice its code-change
transient (2 x 4.35 ps over the 64 codes and four nets, `model_pi_transient_ps`) take 19.9 ps
(0.318 UI) off the opening. The edge skew is cke_b's at every corner (cke against ckd -0.89 /
-1.26 / +1.43 ps); cke_b's skew trim (tsk) acts on it: these lock and margin figures are at the
trim's reset code, with no trim table (`model_cdr_lock_skew_code` 8). Every transistor run carried its bits without error.

**Cost.** The die's interpolator run measures 64 codes instead of 16: at tt 143.5 CPU s, 25242
time points, no code retried, against the folded run's 44.5 CPU s on the same draws in the same
script (`benches/design/pi_die.py`, above); in bench lane `model_cpu_pi_s` 114.8 / 152.5 / 127.5 CPU s
at tt / ss / ff (29662 / 24834 time points at ss / ff, no code retried), and the
whole bench 826.1 / 1090.4 / 864.9 CPU s (`bench_cpu_s`; 11.7 / 11.6 / 12.5 CPU minutes in the
sign-off run of 7e22013, on a machine less loaded: the transistor run alone, `lane_cpu_s`,
took 418.4 / 379.4 / 431.4 CPU s here against 374 / 372 / 385 there). A cheaper deck was tried: the chains' largest time step at 4 ps instead of 2 ps
(`benches/design/pi_die.py --corner tt --die 1 --dir build/pi_die/tt_t4 --tstep-ps 4 --against
build/pi_die/tt/die_tables.json`, commit e7d73e8) took 94.9 CPU s and 14120 time points, but
moved the phases by up to 0.72 / 0.73 / 0.70 / 0.76 ps (ckd / ckd_b / cke / cke_b), against the
0.05 ps within which a cheaper deck would have to keep them: not taken.
