# The die's own link model: three checks that stopped mismatched dies before their transistor runs

**Symptom.** `make dies` at ff on commit `b4defd3` (the record "Dies: the lane over mismatch, dies
1 to 8 at ff") stopped four of eight dies before the transistor lane, in checks of the link
model that bench lane builds from the die's own block runs (model.measure_and_model with the
die): dies 2, 3 and 4 in the tail check (a step's difference from the front end's linear step
"does not decay ... to a level within 5 mV", at boost codes 3, 0 and 1) and die 5 in its slicer
de's trim table ("trim not monotonic between codes 43 and 44 (-0.07 mV a code)"). A later
run of the dies at tt, ss and ff on commit `0866504` stopped more points in the same checks and
in the tail check's misfit bound (1 mV).

**The runs behind this note.** Each point below is one call of
`model.measure_and_model(run, folder, die=K)` at corner C, `run` from
`runenv.bench_run(C, folder)` (the die's block runs, schematic, and its link model, model), on
commit `0d98b8b`, two points side by side with `KASCADERX_JOBS=1` each, on the bench channel;
330 to 380 CPU s a point. Which checks refused the same runs before the change is read from
those runs' own waveform files by the link model of commit `952bea4` (no new run): the steps' and
the pulse's transient, the channel run and the front end's ac of each code, fed to that
model's `Responses`, and the slicer runs' figures to its trim checks.

## Causes

1. **A die's settled run of ones is not the run of zeros' mirror image.** The model took the
   swing as twice the zeros' settled level and carried a step's difference from the front
   end's linear step as one decay to nothing; where the difference crossed zero it read a level
   with one mode on it, but refused a level beyond `STEP_LEVEL_MAX_MV` (5 mV, set from the
   matched die at ff). A mismatched die's levels are its own: -8.6 mV at boost code 0 on die 3
   at ff, +5.3 mV at code 1 on die 4 at ff (model, the runs above), while the difference from
   the level decays in one mode (265 to 386 ps at ff, 545 to 806 ps at tt and ss) with a misfit
   of 0.007 to 0.102 mV. A linear front end with an output offset o already has a level of
   2 o; the rest is its large-signal asymmetry.
2. **The memory floor was applied at the window's end.** A mode with a level under it was
   refused as "does not decay" when its size at the window's last clock period was below
   `MEMORY_FLOOR_MV` (0.1 mV): on die 2 at ff (code 3) a level of -0.94 mV and a mode decaying
   in 306 ps, which has fallen below 0.1 mV by the window's end.
3. **A decay to nothing where a level fits.** Where a step's difference fell without crossing
   zero, the decay to nothing through the window's first and last clock periods was taken
   whatever it left: on the rises of dies 4 and 5 at ff (the codes where it applied) it read
   0.9 to 1.6 ns and left 0.46 to 1.09 mV (die 4, code 1: 1.093 mV, over the 1 mV bound), where
   a level of 1.4 to 5.3 mV with a mode of 289 to 324 ps leaves 0.029 to 0.102 mV; on die 3 at
   ss (code 2) and die 7 at ss (code 3) it read 212 and 225 ps and left 1.773 and 1.102 mV,
   where a level of -2.38 and -1.43 mV with a mode of 687 and 648 ps leaves 0.014 and 0.007
   mV. The fall is read against the rise as carried past the span, so a rise carried as a decay
   to nothing moves the fall's difference too: on die 5 at ff (code 1) the fall's level reads
   +0.62 mV with the rise so carried, +3.43 mV with the rise at its own level of +3.56 mV.
4. **A slicer's step against the code.** Die 5's de at ff steps from +0.517 to +0.451 mV
   between its rule's code 43 and code 44 (-0.066 mV a code; its bit 2 is weak). The rule's
   own code leaves +0.52 mV; what refused it was the check on the step beyond the code, which
   the trim table needs only to extend itself.
5. **Found on the way: the behavioural lane's rule stopped elsewhere than the transistors'.**
   The lane's trim table holds the offsets measured with cal low, while the rule reads each
   slicer with cal high (its inputs shorted by the calibration switch). On 13 of the 14 points
   below one slicer or more has a measured offset of the wrong sign for the decision the rule
   read there: die 2's eo at ff is +1.51 mV at code 48, where the rule read high (below zero),
   so the lane's rule stopped at 47 where the transistors' stopped at 49.

## Fix

- model.step_memory: the decay to nothing is kept where it leaves no more than the memory floor
  (the matched die at ss: 0.023 to 0.039 mV) or where a level with one mode fits no better;
  else the level with its mode is read, whatever its size. The floor is the mode's at the
  window's first clock period. Still refused, with "does not settle" in the message: a
  difference that grows toward the span's end or drifts, a mode slower than the window (16
  UI). Each step settles at the swing plus its level, in the carried steps, in the worst
  case's settled ones and past its horizon (Responses.r_settled_mv, F_settled_mv).
- The misfit bound refuses the pulse only (a pulse's tail that is not the front end's linear
  response to the channel run is a channel run that is not this pulse's channel, and the
  message says so); the steps' misfit above it is printed and carried
  (Responses.step_misfit_over_bound), the sign-off die's pd_eye_error and each die's transistor
  run judging the model. Every tail figure printed before is printed as before, with the
  steps' level beside them (tail_step_level_mv, its rise and fall, and each code's).
- Where the level goes for superposition (Responses' docstring): the model's edge form adds the
  steps to the zeros' settled level, so it takes the level whole. The behavioural lane
  superposes one pulse with symbols of +-1/2 about the zero differential, which is odd in the
  data and cannot hold it: half the level is a DC term that the data bring and an idle line
  does not, less the front end's own offset, which the lane carries from its table. That term is
  stated (lane_data_dc_mv: -2.71 to +3.28 mV on the points below, model); carrying it needs a
  data-only DC argument of the behavioural lane, which it does not have.
- slicer_meas: die_job and die_light carry a step against the code as measured; die_trim_table
  keeps every measured segment and extends beyond the measured codes on the slicer's own step
  where that is a step up, else on the measured codes' mean step; a table is refused only where
  the rule (rule_code, the first code whose decision differs, as rtl/offset_cal.sv) cannot trim
  it, from code 32 never reaching the other sign within 0..63.
- slicer_meas.die_lane_slicers: each lane table is shifted by the threshold the rule's own
  decisions with cal high place (cal_shift_mv: 0 where the measured offsets already have the
  decisions' signs, else the middle of the shifts they allow), and the shift taken back in
  operation (the lane's uncal_offsets_mv), so that the lane's rule stops at the transistors'
  code and its operating thresholds are the measured offsets. The model prints both codes.

## What each point gives now

Model figures of the runs above (commit `0d98b8b`); the second column from the model of
`952bea4` on the same runs. The level is the steps' settled level against twice the zeros'
level at the picked boost code; the misfit the largest of the four codes' steps'. Every point
goes through to its lane parameters; none stops.

| die | corner | what 952bea4's model refuses on these runs | picked code | steps' level at it, rise / fall mV | steps' misfit mV (largest code) | the rule's codes de do ee eo (lane = transistors) | cal-high shifts mV | steps against the code | data DC term mV | model eye mV | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | ff | code 3: decay | 2 | +0.000 / +0.000 | 0.095 (code 2) | 31 50 50 49 (=) | 0 0 -0.87 -2.17 | none | +0.77 | 229.14 | 380 |
| 3 | ff | code 0: decay | 1 | -2.904 / -3.044 | 0.070 (code 0) | 51 7 18 25 (=) | 0 +1.41 0 0 | none | -0.73 | 220.21 | 360 |
| 4 | ff | code 1: misfit 1.093 mV | 2 | -0.366 / -0.437 | 0.102 (code 0) | 22 30 27 49 (=) | 0 +1.05 0 -0.94 | none | +2.37 | 224.54 | 362 |
| 5 | ff | slicer de: lsb step -0.066 mV a code | 2 | +2.621 / +2.563 | 0.081 (code 0) | 43 40 37 26 (=) | 0 0 0 0 | de -0.066 | +2.02 | 211.73 | 354 |
| 6 | ff | none | 2 | +1.156 / +1.057 | 0.041 (code 0) | 38 40 31 31 (=) | 0 0 -4.93 0 | none | -0.55 | 231.10 | 362 |
| 1 | ff | none | 2 | -1.797 / -1.862 | 0.081 (code 0) | 31 30 24 43 (=) | 0 0 -1.53 -1.75 | none | +1.25 | 230.65 | 358 |
| 3 | tt | code 0: decay | 1 | -2.188 / -2.455 | 0.027 (code 0) | 52 5 16 24 (=) | 0 +2.02 0 0 | none | -0.87 | 280.18 | 353 |
| 4 | tt | none | 1 | +5.003 / +4.724 | 0.069 (code 2) | 21 30 27 50 (=) | 0 +2.29 0 0 | none | +3.28 | 282.70 | 363 |
| 7 | tt | none | 1 | -1.540 / -1.734 | 0.050 (code 3) | 31 39 41 27 (=) | 0 0 0 -0.92 | none | -2.71 | 261.28 | 378 |
| 1 | tt | none | 1 | +2.046 / +1.769 | 0.082 (code 2) | 31 30 23 42 (=) | 0 +0.75 0 0 | none | +1.12 | 268.93 | 336 |
| 3 | ss | code 2: misfit 1.773 mV | 1 | -1.252 / -1.286 | 0.032 (code 3) | 52 6 16 25 (=) | 0 +1.28 0 -1.35 | none | -0.52 | 235.46 | 347 |
| 4 | ss | none | 2 | +4.986 / +4.880 | 0.021 (code 0) | 20 33 27 49 (=) | 0 +1.43 +1.43 0 | none | +2.52 | 216.35 | 351 |
| 7 | ss | code 3: misfit 1.102 mV | 1 | -2.906 / -3.062 | 0.014 (code 1) | 31 39 41 26 (=) | 0 +1.05 0 0 | none | -2.56 | 236.21 | 367 |
| 1 | ss | none | 1 | +1.936 / +1.879 | 0.050 (code 3) | 31 30 23 42 (=) | 0 0 0 -1.16 | none | +1.08 | 234.83 | 330 |

Levels at the codes that stopped before (model, same runs): die 2 at ff, code 3: -0.938 /
-0.945 mV, mode 306 ps, misfit 0.024 mV; die 3 at ff, code 0: -8.636 / -8.848 mV, 334 ps, 0.070
mV; die 3 at tt, code 0: -6.344 / -6.563 mV, 595 ps, 0.027 mV; die 4 at ff, code 1: +5.272 /
+5.127 mV, 324 ps, 0.078 mV; die 3 at ss, code 2: -2.384 / -2.539 mV, 687 ps, 0.014 mV; die 7 at
ss, code 3: -1.430 / -1.525 mV, 648 ps, 0.007 mV. Die 5's de at ff: the rule's code 43 on its
table as on the transistors, +0.517 mV there.

Not reproduced on this design: the slicer points that the run of `0866504` stopped between codes
35 and 36 and between 39 and 40; on the points above the only step against the code is die 5's
de at ff. The steps' levels here are at most 8.8 mV in magnitude; the larger ones read on
commit `0866504` (13.7 and 14.4 mV at ff) are not reproduced on this design, whose pulse decks
have changed since (their slicer load, commit `8ca6e35`, among others); what moved them is not
traced here.

The sign-off die. Bench lane (die 1) on commit `9061059` (`make sim BENCH=lane CORNER=tt`,
`signoff sim signoff/kascaderx.toml lane --corner ss` and `--corner ff` with their own `--out`;
719, 694 and 720 CPU s) trains the same codes and its transistor figures are those of the
sign-off run of `7e22013`: 0 errors in 304, 296 and 304 bits, eyes 274.729, 237.834 and 249.02
mV, widths 0.864, 0.864 and 0.92 UI, latencies 13.6485, 14.3179 and 13.1624 UI at tt, ss and
ff; noise, the margin with noise and the CDR's lock as before. What moves is the model of the
die (model figures): its eye from 268.46 to 268.931 mV at tt, 232.97 to 234.827 mV at ss and
228.85 to 230.651 mV at ff, so pd_eye_error from 2.2811 to 2.11039 %, 2.046 to 1.26434 % and
8.0966 to 7.37631 %, eye_net_noise by the same millivolts (179.419, 159.892, 127.338 mV), the
model's eye width 0.876 to 0.88 UI at ss and 0.912 to 0.916 UI at ff, and timing_margin 0.46281
to 0.466809 UI at ss and 0.46752 to 0.471523 UI at ff. Why: at tt and ss the rise at the
picked code 1 settles +2.0 and +1.9 mV above the mirror image, carried now where the decay to
nothing was taken before (its level form leaves 0.025 and 0.015 mV); at ff the steps' level at
code 2 (-1.8 mV) was read before too, but the worst case started its patterns from a run of
ones at the mirror image, so a zero after a fall from it sat 1.8 mV high; it now starts from the
steps' own settled level. Bench model at ss (the matched die, `make sim BENCH=model CORNER=ss`
on `0d98b8b`, 236.8 CPU s) gives every model figure of the sign-off run of `7e22013` unchanged
(eye 240.18 mV, net 230.36 mV, bathtub 0.81651 UI, lock 0.934 / 0.97 us, noise 4.4187 mV rms):
its steps decay to nothing within the floor.
