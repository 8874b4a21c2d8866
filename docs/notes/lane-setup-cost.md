# Lane bench: its set-up before the transistor run

**Measured.** Bench `lane` as die 1 up to its codes and the matched operating point
(lane.trained_codes and lane.matched_ic; build/drv/lane_codes.py in the worktree's build/, not
committed), commit `6f6bd7b`, 2026-12-20/21, KASCADERX_JOBS=1, on the shared machine. The matched
design's runs (pulse responses, the channel's run, the front end's ac transfer, the slicer's light
run) are the same as bench model's at the corner and were taken from those runs; what the die
adds was run (schematic, ngspice). CPU seconds:

| part | ss | ff |
|---|---|---|
| die 1's interpolator light run (pi_meas.light with the draws) | 586 | 120 |
| die 1's slicer offsets | 36 | 26 |
| die 1's front end at each trim code | 16 | 18 |
| the model (Python) | 69 | 69 |
| the matched operating point (lane.matched_ic) | 29 | 19 |

At tt the whole bench ran (below): its matched operating point took 20 s.

**The operating point that fails.** Die 1's matched operating point converged on its own codes
at every corner, at the first try, so the fallback (docs/notes/lane-die-operating-point.md) was
not taken and cost nothing: tt codes 2 / 29 30 21 42 / 47 / 51 (boost / trims de do ee eo / front
end / interpolator) 20 CPU s, ss 1 / 29 30 21 41 / 45 / 13 29 s, ff 1 / 29 29 22 42 / 45 / 59 19 s
(`lane_op_zero_trims = 0` at each). Run R5's codes (ff interpolator 58) converged too, in 19 /
27 / 24 s (lane.write_deck op_only, build/drv/lane_op.py). The failed first try of 10 to 14 CPU
minutes was met by dies 3 (ff) and 4 (ss) in `make dies`, not by the sign-off lane; matched_ic is
unchanged. What does cost 10 minutes in the set-up is die 1's interpolator run at ss (586 CPU s
against 120 at ff: its drawn chains run again in the retry folder), in kascaderx/pi_meas.py, which
this change does not touch.

**Left out for one commit and put back.** Commit `6f6bd7b` left the front end's 20-sample offset
run (26 / 45 / 37 CPU s at tt / ss / ff in bench model) and the noise runs (13 / 12 / 16 s) out of
the lane's model (measure_and_model with for_lane): what the lane prints (the model's eye, width
and sampling phase, the picked code) and trains on (lane_params) does not depend on them, since
the offset run enters only the voltage budget, the same amount off every code's eye, and the
noise only the noise figures. But the locked limits hold the row timing_margin_noise
(`lane.timing_margin_noise_ui`: the sign-off die's timing margin with device noise in the
bathtub), which bench lane does not print yet and whose input those runs are; so the next commit
(`2ef5aaa`) runs them again, and the lane's set-up keeps its 40 to 60 CPU s. (The rows
pi_step_die and pi_inl_die, `lane.pi_step_ps` and `lane.pi_inl_ps`, have no printed figure in
bench lane either.)

**The whole lane at tt** (`benches/lane.py --corner tt`, outside signoff, KASCADERX_JOBS=1,
`/usr/bin/time -v`), commit `6f6bd7b` (the two runs above left out, about 40 CPU s at tt; the pulse runs still
with 80 settling zeros): 1709.6 CPU s in all (1705.4 user, 4.2 system; 28.5 CPU
minutes, against the review's 40), of which the transistor run 940.7 s (2.41 CPU s a UI); die 1's
codes 2 / 29 30 21 42 / 47 / 51, the same as run R5's; 0 bit errors in 300, eye 258.97 mV,
0.880 UI, latency 15.65 UI, energy 0.0824 pJ/bit, model eye 247.13 mV, pd_eye_error 4.57 %
(R5: 4.6 %). (Schematic; the machine shared with four other workers, load 8 to 10.)

Again on commit `5a991ef` (56 settling zeros; the front end's offset run and the noise runs still
left out, since the run started before `2ef5aaa`), KASCADERX_JOBS=2: 1891.0 CPU s in all (the
machine's load higher), the transistor run 937.5 s; die 1's codes 2 / 29 30 21 42 / 47 / 50 (the
interpolator code one lower: the model's CDR instant moved with the pulse); 0 bit errors in 300,
eye 258.18 mV, 0.880 UI, latency 15.59 UI, energy 0.0822 pJ/bit, model eye 246.14 mV,
pd_eye_error 4.66 % (limit 20). The lane at ss and ff was not run whole.
