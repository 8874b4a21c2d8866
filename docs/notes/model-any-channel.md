# The link model's tail on any passive channel

## The failure

**Symptom.** On a channel with reflections and a notch above 8 GHz the link model stopped at every
boost code: "tail fit: gain -0.37, below -0.1: the pulse's tail and the channel's do not agree in
sign" (codes 0 to 3: -0.370, -0.378, -0.331, -0.214; the stub channel `tests/cases/channel_stub.sp`
at tt, the model of commit `60c3b8c` run on the pulse runs of commit `51dad18`, design runs in
`build/hm/dev/`), although a transistor lane on such a channel trains and runs.

**Cause.** The model measured the front end's pulse and steps over 32 UI (kascaderx/pulse.py) and
carried them past that span as the channel's own pulse at the pads times one gain, fitted to the
pulse's tail over 16 to 32 UI (`ChannelTail`, `fit_tail_gain`). That holds only where the front end
is flat over the tail's band: then its output's tail is a scaled copy of its input's. The front end
is not flat there. Its level shifter's low-frequency shelf (a pole near 0.5 ns, from its own ac
transfer) takes the slow part of a tail off and its equaliser lifts the fast part: on the bench
channel the fitted gain had already come out near zero or below it (-0.0096 at tt,
docs/notes/model-tail-fit-sign.md). On a channel with less loss than the bench channel the
slow tail at the pads is smaller for the same pulse, the shelf's undershoot outweighs it, and the
front end's tail over the fit window runs against the pads' tail: the fitted gain comes out
clearly negative at every code and the model refuses it, on the plain 10 dB line (-0.34 to
-0.19) as on the stub channel, so the notch and the reflections are not the cause
(docs/notes/model-tail-lower-loss-channels.md).

## The method (model, from schematic runs)

`kascaderx/model.py` `LinearTail` and `fe_convolve`, `kascaderx/pulse.py` `frontend_ac`:

- The front end's own small-signal transfer from the pads' differential voltage to the slicer
  input, at each boost code: ngspice `.ac`, the front end biased and loaded as in the lane (the
  four slicers, precharged, and the lane's wires: `frontend_meas.load_lines`), its pads driven by
  two ideal sources from a floating node, at the pads' level in a settled run of zeros
  (-0.6 V x the channel run's DC gain: -284.9 mV on the bench channel), 1 Hz to 10 MHz by decade
  and 10 MHz to 100 GHz every 10 MHz. 21 to 33 CPU s for the four codes.
- Applied by FFT to the channel's measured 512 UI pulse (`pulse.channel_pulse`): a linear
  convolution (the input padded to twice its length), which gives the front end's linear pulse for
  the whole run; its step is that pulse's sum one UI apart. No gain is fitted.
- The transient's measured span stays as it was (it carries the compression at full swing, the
  difference of the edges, the slicers' kickback). Past it the pulse is the linear pulse, and each
  step is the swing less the linear step still to come, less the step's memory (below).
- The check, on the span's last 16 UI, one clock period's mean at a time: the pulse against the
  linear pulse, and each step against the linear form with its memory (below), each at most 1 mV
  (`TAIL_MISFIT_MV`; the swings run from 171 to 450 mV). More fails, naming the code. Printed:
  `tail_pulse_misfit_mv`, `tail_step_misfit_mv`, `tail_misfit_mv` and each code's
  `tail_misfit_code<c>_mv`.
- The steps' memory. A full-swing edge takes the front end through its large-signal range and
  leaves its slow state (the level shifter's shelf) where a small signal would not: on the bench
  channel at tt, code 1, the measured rise lies 8.2 mV beyond the linear form 16 UI into the span
  and 1.77 mV at its end, the difference falling by a factor 0.8 a clock period; at ss 9.6 and
  3.5 mV, 0.87 a period. That is a large-signal effect, so the transient, not the ac run, says
  it: its size at the span's end and its decay over the window's first and last clock periods
  (`step_memory`), carried past the span so that the carried step joins the measured one and
  goes to the swing. A difference that does not decay, or changes sign, fails. Printed:
  `tail_step_memory_mv`, `tail_step_memory_tau_ps`. (A first form carried the memory at the
  front end's own small-signal slow pole, 0.5 ns at tt: at ss the memory decays slower, about
  0.9 ns, and taken back over the window that form missed the transient by 3.46 mV at code 1,
  `build/hm/model_ss`, commit `8a49673`; that is why it was replaced.)
- The swing gets what the run of zeros still had to settle after its reference window
  (`swing_settling_mv`, 0.24 mV at tt), from the same linear response.
- Removed: the fitted gain (`ChannelTail`, `fit_tail_gain`) and the power-law fallback
  (`fit_alpha`, `extend_tail`); `link` now fails without the channel run and the transfers
  (`span_only` is the tests' way to a pulse that ends within its span).

What it still assumes (the docstrings of `LinearTail` and `Responses` say the same): the front end
is linear and time-invariant in the tail, about the settled state of a run of zeros (or of ones,
its mirror image), where its small-signal gain is the compressed one (0.444 at code 0 and 0.274
at code 3 at tt, against the ctle bench's -0.3 dB and -9.2 dB at the balanced point); a tail that
arrives while the slicer input is near its threshold would pass at a higher gain. The slicers'
load in the ac run is their precharge state; their kickback is left to the span. The channel run
is terminated by a stand-in for the front end's input (50 Ohm and the pad wire a side): the front
end's own input differs from it by at most 0.24 % up to 8 GHz (`tail_input_vs_termination_pct`).
The coupling's slow return (100 nF, about 10 us) is left out as baseline wander
(`coupling_mv_per_ui`, -0.0016 mV a UI at the slicers). Nothing past the channel's 512 UI run.

## Figures

Bench `model` standalone (model figures; their inputs schematic runs), the bench channel. tt: run
folder `build/hm/model_tt3` (commit `2882895`, KASCADERX_JOBS 1); ss: `build/hm/model_ss2` (commit
`2882895`, KASCADERX_JOBS 1); ff: `build/hm/model_ff` (commit `2882895`, KASCADERX_JOBS 1). R4 is
the sign-off run with the fitted tail.

| figure | tt | ss | ff | R4 tt / ss / ff | limit |
|---|---|---|---|---|---|
| `eye_height_mv` | 268.07 | 234.72 | fails | 270.6 / 235.4 / 229.0 | at least 60 (`model_eye_height`) |
| `eye_width_ui` | 0.884 | 0.852 | fails | 0.888 / 0.852 / 0.916 | at least 0.40 (`model_eye_width`) |
| `boost_code` | 1 | 1 |  | 1 / 1 / 2 | |
| `tail_pulse_misfit_mv` | 0.460 | 0.118 | 0.759 (code 0) | | at most 1 |
| `tail_step_misfit_mv` | 0.093 | 0.221 | fails (code 0) | | at most 1 |
| `tail_step_memory_mv` / `tail_step_memory_tau_ps` | -1.77 / 571 | -3.52 / 875 |  | | |
| `tail_beyond_span_mv` | 2.61 | 0.649 |  | | |
| `tail_fe_dc_gain` | 0.452 | 0.395 |  | | |
| `tail_input_vs_termination_pct` | 0.24 | 13.0 |  | | |

Each code's `tail_misfit_code<c>_mv` (the larger of pulse and steps), codes 0 to 3: tt 0.461, 0.460, 0.391, 0.250;
ss 0.186, 0.221, 0.245, 0.224; ff none (the run stops at code 0).

At ss the front end's input differs from the channel run's 50 Ohm a side by 13 %: rx_term's
resistors scale with the corner's rfac and the stand-in does not. The tail past the span is
0.65 mV there, so its effect is a few hundredths of a mV; the channel run is pulse.py's and is
left as it is.

### The two test channels (tt)

`tests/cases/channel_stub.sp` (12.5 dB at 8 GHz, a via stub's notch near 11 GHz and
reflections) and `tests/cases/channel_10db.sp` (10 dB), merged
at `51dad18`.

Transistor lane (schematic, die 1, trained; `python -m kascaderx.lane --corner tt --channel
tests/cases/NAME.sp`, KASCADERX_JOBS 1, commit `8a49673`, which carried the steps' memory at the
small-signal pole; run folders `build/hm/lane-channel_stub`, `build/hm/lane-channel_10db`):

| | stub | 10 dB |
|---|---|---|
| bits compared, errors | 299, 0 | 298, 0 |
| transistor eye (mV) / width (UI) | 359.43 / 0.880 | 425.48 / 0.928 |
| the lane's model (die 1): eye (mV) / width (UI) / boost | 303.05 / 0.904 / 1 | 368.96 / 0.944 / 0 |
| `pd_eye_error_pct` (limit 20) | 15.69 | 13.28 |
| transistor run, CPU s | 1159 | 1128 |

The link model of commit `2882895` (the memory read from the transient) on the same schematic
runs (each lane folder's matched pulse, channel and ac runs, with the matched block figures of
`build/hm/model_tt2`; no new simulation; `build/hm/relink.py`): the bench model's figures on each
channel.

| | stub | 10 dB |
|---|---|---|
| eye (mV) / width (UI) / boost | 368.55 / 0.924 / 0 | 418.16 / 0.944 / 0 |
| eye at codes 0 / 1 / 2 / 3 (mV) | 368.55 / 352.86 / 260.39 / 142.90 | 418.16 / 364.17 / 270.54 / 155.78 |
| tail misfit, pulse / steps, picked code (mV) | 0.618 / 0.103 | 0.544 / 0.074 |
| each code's misfit (mV) | 0.618 / 0.633 / 0.555 / 0.359 | 0.544 / 0.554 / 0.481 / 0.307 |
| memory (mV) / its decay (ps) | -1.48 / 597 | -1.36 / 586 |

On the bench channel the same relink of `build/hm/model_tt2` gives 268.07 mV against 266.96 mV
with the first form of the memory, so the lanes' model eyes under commit `2882895` would be about
1 mV higher (pd_eye_error about 15.4 and 13.0 %); the lanes were not run again.

The model's eye lies below the transistor eye on both channels, as on the bench channel (the
worst case holds patterns that the lane's 300 PRBS7 bits do not, docs/notes/model-link.md), and
within the 20 % of `pd_eye_error`.

### ff: the steps' check failed, and how the memory is now read (fixed)

**Symptom.** Bench `model` at ff (`build/hm/model_ff`, commit `2882895`) stopped at boost code 0:
"tail check: a step's difference from the front end's linear step does not decay over the span's
last 16 UI (3.826 mV at its start, -1.362 mV at its end)"; codes 1 to 3 alike, read again from the
same run folder. The rise less its linear form, one clock period's mean at a time from 10 UI to
the span's end (code 0, mV): 7.68, 5.91, 3.83, 2.06, 0.68, -0.36, -1.09, -1.37, -1.41, -1.36; the
fall: 7.17, 5.02, 2.76, 0.87, -0.60, -1.73, -2.52, -2.85, -2.95, -2.93. The pulse agreed with the
linear pulse within 0.76 mV at every code.

**Cause.** At ff a full-swing step's memory is a fast mode (about 270 ps) passing through zero to
a level that stays over the last 6 UI: the settled steps sit 1.4 (rise) and 2.9 mV (fall) from the
linear form, whose end is the swing, twice the zeros' level. The run of ones ends 4 mV short of the
zeros' mirror image there (232.4 against 236.5 mV at code 0; at tt 224.8 against 224.6), so the
front end is not quite mirror-symmetric at full swing at ff. One decaying mode cannot describe it.

**Fix** (commit `6de953d`, `model.step_memory`). Where the difference crosses zero inside the
window, it is read as a level plus one decaying mode, level + a exp(-(t - t_end) / tau), least
squares over tau on a geometric grid from half a clock period to 16 (level and a linear for each
tau), and the level is carried past the span as the step's own offset from the swing (it adds
nothing to the sum's differences; the mode decays on it). A level beyond `STEP_LEVEL_MAX_MV`
(5 mV), a mode within the floor, or a decay at the grid's end still fails. Where the difference
decays without a crossing (tt, ss, the two test channels) nothing changes: the same saved runs
give the same figures. Tested with known cases of either sign and one beyond the bound.

**Figures** (bench `model` standalone at ff, commit `6de953d`, folder
`build/lead/model_ff` of a worktree, KASCADERX_JOBS 3, the interpolator cell before its 7.5 fF
coupling): `eye_height_mv` 226.01 mV (R4 229.0), `eye_width_ui` 0.912 (0.916), boost code 2, eye
at codes 0 to 3 188.0 / 200.1 / 226.0 / 148.6 mV, `tail_misfit_mv` 0.653 (pulse; steps 0.167),
memory 0.72 mV decaying in 273 ps, `tail_beyond_span_mv` 5.70, `tail_fe_dc_gain` 0.413. Each code's
misfit from the same run folder, read again: 0.759 / 0.771 / 0.653 / 0.396 mV (pulse), 0.223 /
0.212 / 0.167 / 0.110 mV (steps). On that commit the model's CDR did not lock at -300 ppm within
its run (13 us, a lower bound) and locked in 2.23 us at +300 ppm: the lock at ff was the
interpolator's INL's (docs/notes/cdr-lock-ff.md), which the 7.5 fF coupling then reduced.

### The fault case (tests/faults/ctle_zero_cap.patch, tt)

Bench `model` at tt on commit `2882895` with the patch applied to a copy of the tree
(`build/hm/fault_tree`, run folder `build/hm/fault_tt`, KASCADERX_JOBS 1): `eye_height_mv`
58.90 mV (boost code 0, width 0.66 UI), below the 60 mV of `model_eye_height`; run R4 gave
60.25 mV at tt. The change moves the fault's eye down by 1.35 mV, so the fault is now caught at tt
as well as at ss. Its tail check passes at every code (pulse 0.47 / 0.48 / 0.42 / 0.29 mV, steps
0.10 / 0.11 / 0.10 / 0.07 mV).

**Later.** The channel run's stand-in now follows the corner (50 Ohm x rfac a side); with the
fixed 50 Ohm a channel with echoes failed the check at ff (docs/notes/model-tail-termination.md).
