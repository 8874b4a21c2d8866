# The link model refuses channels with less loss than the bench channel

**Symptom.** Bench `model` at tt on the two test channels (schematic, 2026-12-20, run folders
build/chan/model_stub and build/chan/model_10db on commit fc8ee2e):

    build/venv/bin/python benches/model.py --corner tt --dir build/chan/model_stub \
        --channel tests/cases/channel_stub.sp

stopped after its block runs: "tail fit: gain -0.37, below -0.1: the pulse's tail and the
channel's do not agree in sign" (channel_stub.sp, 12.5 dB at 8 GHz), and "gain -0.339" on
channel_10db.sp (10.0 dB). By boost code 0 to 3 the fitted gains are -0.37, -0.378, -0.331,
-0.214 (stub) and -0.34, -0.345, -0.299, -0.192 (10 dB), read again from the runs' waveforms.
The pulse runs themselves completed and their reference windows followed the channels' delays
(window end 4 UI after the launch for both, 6 for the bench fixture).

**Cause.** Not the notch or the reflections: the plain 10 dB line fails the same way. The level
shifter's low-frequency shelf (cells/lvl_shift.sp) is sized to take the bench fixture's slow
skin-effect and dielectric tail off. A channel with less loss has a smaller slow tail for the
same pulse area (the channel's pulse summed over its first 64 UI, at the 1.2 V swing: 569 mV UI
for the fixture, 582 and 585 for the 10 dB and stub channels), so the shelf's undershoot outweighs
it and the tail at the slicer input takes the opposite sign: for the stub channel at code 1,
-1.67 mV from 16 to 18 UI after the launch falling to -0.34 mV at 30 to 32 UI, where the
channel's own pulse (the shape the fit uses) is +4.6 mV falling to +1.1 mV. Calculated from the
element values, the 10 dB channel carries 0.64 to 0.75 of the fixture's tail from 6 to 24 UI
after the peak and the stub channel 0.39 to 0.66; with the fixture's fitted gain near zero, what
is left at the slicer is about a third of these channels' tails with the other sign, which the
model's check (gains below -0.1 refused as a pulse and a channel that do not belong together)
does not allow.

**What the front end does with them.** The measured pulses are clean: the peak-distortion eye
over the measured 32-UI span alone (no tail beyond it; kascaderx/frontend_meas.py pd_eye, cursors
-4 to +22) is 367.1 mV for the stub channel at boost code 1 and 436.7 mV for the 10 dB channel at
code 0, against 199.5 mV for the fixture at code 2 (the logic bench's pulse case as made on commit
f97cf9a; the case remade at code 1 on commit f620813 gives 285.3 mV), all schematic, tt.
The transistor lane on them (design runs on given codes, since training needs the model: die 1,
tt, the sign-off lane's trims, commit 86a2e49, build/chan/lane_stub and build/chan/lane_10db):
0 bit errors in 300 and 298, eyes 332.2 mV / 0.864 UI and 394.9 mV / 0.904 UI.

**Fix.** None here: the check was not eased. A scalar gain on the channel's own tail holds only
where the front end is flat over the tail's band; these channels are the cases for the model's
tail handling to be replaced by the front end's own linear transfer applied to the channel's
pulse, after which bench `model` and the lane's training should be run on them again.

**Later.** The fitted gain is gone: past the measured span the model now carries the front end's
own small-signal transfer applied to the channel's run, and both channels run through the model,
training and the transistor lane (docs/notes/model-any-channel.md).
