# The tail check failed at ff on a channel with echoes: the channel run's termination

**Symptom.** Bench `model` at ff on a channel with a via stub, a notch near 11 GHz and echoes
(tests/cases/channel_long.sp with both cables' td cut from 7.5 ns to 0.08 ns, a scratch copy, so
that the delay, 9.4 UI, is inside the benches' 2 to 10 UI) stopped at boost code 0: "tail check:
... differ by 1.106 mV in the pulse and 0.996 mV in the steps over the span's last 16 UI, more
than 1 mV". At tt the same channel ran through (misfit 0.681 mV, pulse). The run folders:
build/tail/model_ff, model_tt, model_ss, model_stub_ff (KASCADERX_JOBS 1, commit 8fb793a);
tests/cases/channel_stub.sp at ff failed alike (0.958 mV pulse, 1.529 mV steps, code 0).

**What the numbers said.** One clock period's mean at a time over the overlap (17 to 31 UI after
the launch, ff, code 0, mV), measured less linear:

| | 17 | 19 | 21 | 23 | 25 | 27 | 29 | 31 |
|---|---|---|---|---|---|---|---|---|
| pulse, 50 Ohm channel run | -1.11 | -0.84 | -0.63 | -0.29 | -0.22 | -0.37 | -0.14 | -0.10 |
| rise, 50 Ohm channel run | 6.52 | 4.54 | 2.98 | 1.97 | 1.53 | 0.68 | 0.29 | 0.10 |
| pulse, 42.5 Ohm run and its ac | -0.72 | -0.55 | -0.36 | -0.29 | -0.20 | -0.14 | -0.10 | -0.09 |
| rise, 42.5 Ohm run and its ac | 5.74 | 4.35 | 3.25 | 2.38 | 1.76 | 1.28 | 0.96 | 0.72 |

With the 50 Ohm run the pulse's difference has a bump at 27 UI and the rise's drops by about
0.5 mV there and stays down (a step holds the sum of a pulse's bump): an echo arriving inside
the span with a size the linear response does not have. The rise's difference is then no
exponential (the memory read from the window's first and last periods, 210 ps, misses the
middle by 1 mV). The front end's own input at ff is 85 Ohm differential (the ac's input
admittance at DC; tail_input_vs_termination_pct 17.8 %), where the channel run's stand-in was
100 Ohm at every corner.

**Cause.** pulse.channel_pulse terminated the pads with 50 Ohm a side at every corner, while
rx_term's resistors scale with the corner's rfac (42.5 Ohm at ff, 57.5 at ss). That does two
things the transient does not have: (1) the pads reflect another share of each wave (about -8 %
of it at ff), which the via's barrel and the cable's ends send back, so the channel run's echoes
are not the pulse run's; (2) the channel's level at the pads is 8 % high at ff (dc_gain 0.4865
against 0.4461), so the .ac's operating point (pads at the run of zeros' level,
pulse.zero_pad_level_v) was -291.9 mV against the -267.7 mV the transient sits at, where the
front end is more compressed and its small-signal gain lower. The fixture channel has no
echoes to speak of, so only (2) showed there, as the ss memory "slower than the pole" (0.88 ns).
Neither the span's length nor the zero run's bias was the cause: the reference drift the model
predicts and pulse.py reads differ by 0.04 to 0.2 mV/ns, and the 42.5 Ohm run alone (old ac)
already makes the rise a clean exponential (misfit 0.345 mV) and the pulse's bumps go.

**Fix.** The channel run terminates each pad with {50*rfac} (pulse.term_ohm, rx_term's
resistor at the corner), records it as term_ohm, and the model's tail_input_vs_termination_pct
compares the front end's input with that stand-in (1.3 % at ff, 1.5 % at ss, 1.4 % at tt; the
rest is the input's capacitance). A channel run without term_ohm, or with a garbled one, fails.
No bound changed; no model form added. No simulation is added: the same channel run and .ac.

**Figures** (bench model's link on the stored block runs of the folders above, the channel run
and the .ac made again with the fix, build/tail/relink.py; ss fixture also run whole after the
fix, build/tail/model_ss_fixture_after):

| | eye (mV) / width (UI) / code | tail misfit pulse / steps (mV) | step memory (mV) / decay (ps) |
|---|---|---|---|
| scratch ff, before | fails | 1.106 / 0.996 (code 0) | |
| scratch ff, after | 302.7 / 0.904 / 0 | 0.720 / 0.089 | -0.72 / 421 |
| scratch tt (rfac 1: unchanged) | 356.2 / 0.908 / 0 | 0.681 / 0.168 | -1.87 / 623 |
| scratch ss, before | 304.8 / 0.880 / 0 | 0.294 / 0.181 | |
| scratch ss, after | 305.8 / 0.880 / 0 | 0.528 / 0.080 | -3.33 / 749 |
| channel_stub.sp ff, before | fails | 0.958 / 1.529 (code 0) | |
| channel_stub.sp ff, after | 341.8 / 0.900 / 0 | 0.595 / 0.038 | -0.59 / 416 |
| fixture ss, before | 239.19 / 0.884 / 1 | 0.057 / 0.266 | -3.79 / 878 |
| fixture ss, after (whole bench run) | 239.41 / 0.884 / 1 | 0.301 / 0.062 | -3.44 / 723 |

Each code's misfit at ff after: 0.720 / 0.728 / 0.618 / 0.372 mV. Fixture ss, whole run: timing margin
0.5482 before, 0.5477 UI after; channel run 18.5 and 20.0 CPU s, ac 23.5 and 22.9 CPU s (no change
in cost).

**Left alone.** With the termination right the pulse shows a memory of its own at every corner
(ff -0.72, tt -0.68, ss -0.30 mV at 17 UI, decaying in about 0.4 to 0.55 ns), which the model
neither carries past the span nor takes out of the check. It was not carried: in the tail a
memory of the edges has the same form as an error of the linear tail (a channel run with a
stronger or weaker slow tail gives the pulse and the steps differences of opposite sign whose
ratio is the edge pair's, e^(UI/tau) - 1), so a pulse memory read from the overlap would take
away the check's only hold on a wrong channel run. It uses 73 % of the bound at ff code 1 on the scratch channel. The swing's settling term at ss on the scratch channel is
-0.44 mV before and -0.43 mV after (0.03 on the fixture); not looked into.
