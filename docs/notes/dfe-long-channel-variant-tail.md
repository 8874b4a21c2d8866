# A lower-loss variant of the long channel stopped in the model's tail check

**Symptom.** `build/venv/bin/python -m kascaderx.dfe_model --corner ff --dir build/explore/ff
--h-step-mv 1.5 --long-fixture build/explore/channel_long_25p3.sp` on commit 7846c29 (die 1;
the variant a design file outside the tree, the long channel's construction sized by
benches/design/channel_long_sizing.py with R_dc 8.4 Ohm, R_s 186.1 Ohm, tan(delta) 0.0756, 25.25
dB at 8 GHz calculated) stopped after die 1's model and training, in the DFE part: "long
channel, boost code 0: tail check: a step's difference from the front end's linear step does
not settle over the span's last 16 UI (-3.027 mV at its start, -3.292 mV at its end; no mode on
a level decays within 2000 ps)". No DFE figure was made on the variant. The run was meant to
show how much of the 2.1 mV that the ff DFE eye misses on the 26.04 dB fixture a channel nearer
the specification's 25 dB floor gives back.

**Cause.** The model carries each step past its 32 UI span by the front end's linear step plus a
level and one decaying mode of the large-signal memory (model.Responses, step_memory). On the
variant at ff, boost code 0, die 1's rising step still moves away from the linear form over the
span's last 16 UI (from -3.03 to -3.29 mV), so no decaying mode fits and the check refuses it
rather than carry a wrong tail. On the fixture (26.04 dB) the same check passed at every code
and corner for die 1 (the runs of the design note "The DFE mode from the model").

**Fix.** None made: the fixture stays at 26.04 dB. The check guards every run on the long
channel, so a die of make dies whose step behaves so on the fixture would stop bench lane there
in the same line; the model's step form (a longer span, or a second mode) would be the place to
change, in the first mode's model, not in the DFE's.
