# Link model against the transistor lane: the eye agreement (lane.pd_eye_error_pct)

The row: abs(model eye - transistor eye) / transistor eye x 100, at most 20 % at every corner
(the specification's section 4). The model eye is the peak-distortion worst case at the boost
code the model picks and the instant its CDR would sample (`kascaderx/model.py`); the
transistor eye is the lane's eye over its PRBS7 bits (`kascaderx/lane.py`, largest over phase).

## First recorded figure

Schematic lane on the trained codes (boost 2 at every corner), 300 PRBS7 bits, circuits of
commit `f97cf9a` (docs/datasheet.md, section 3):

| | tt | ss | ff |
|---|---|---|---|
| transistor eye (mV) | 252.4 | 217.2 | 208.1 |
| model eye at the CDR's instant / best instant (mV) | 183.9 / 197.8 | 166.3 / 174.7 | 132.6 / 133.7 |
| `pd_eye_error_pct` | 27.1 | 23.5 | 36.3 |

Cause, as the datasheet states it: the model's worst case holds patterns that 300 bits of PRBS7
do not (the cursors beyond PRBS7's seven-bit reach, 46 / 38 / 52 mV), and its sampling instant
sits 3 to 9 ps late. Over the lane's own bits the same responses give 244.5 mV at tt (edge form)
against 236.3 mV on transistors: superposition holds; the gap is what the worst case sums.

## Second attempt: the measured tail instead of the extrapolated one

**Change (model).** The pulse runs measure the front end's pulse over 32 UI from the launch,
23 UI past its peak; the model carried the pulse and steps on to 4096 UI by a power law fitted
over 16 to 32 UI (exponent 2.44 / 2.59 / 2.31 at tt / ss / ff, code 2). The bench channel's
tail is not a power law: below its lowest skin-effect corner (0.25 GHz) it decays about as an
exponential (e-fold about 13 UI: 0.92 mV at 32 UI after the peak and 0.09 mV at 64, for a 1.2 V
open-circuit bit at the pads; channel run below), and by 128 UI only the 100 nF coupling's level
is left, a nearly constant -3.4 uV a UI that returns over about 10 us. Now the bench also runs
the channel alone (`pulse.channel_pulse`, ngspice, 512 UI, 10 to 13 CPU s) and the model
(`ChannelTail`):

- fits the front end's gain on that tail to the measured pulse over 16 to 32 UI (0.378 / 0.322 /
  0.397, rms misfit 0.03 to 0.05 mV) and carries the pulse past its span as that gain times the
  channel's own settling, and each step's remaining distance to its swing as the channel's step
  approaches its settled level (zero past the channel's 512 UI);
- takes the measured responses against the run of zeros as it goes on settling, not against
  the frozen profile of its reference window: the run starts with the transmitter's move from
  its mid level, whose channel tail is still settling when the single one comes. The channel run
  predicts the drift that pulse.py reads from that window: -0.105 / -0.090 / -0.110 mV/ns against
  -0.105 / -0.068 / -0.121 mV/ns measured (code 2), so the measured tail had been up to about
  0.2 mV a cursor low;
- leaves the coupling's slow return out of the worst case, and says so: it is a baseline
  wander that the data's running disparity sets (-0.0013 mV a UI at the front end over a run;
  over PRBS7's runs of at most 7 bits, about 0.01 mV), not interference from a bit's neighbours.
  Summed over the old 4096 UI horizon it would take about 5 mV more off the pulse-form eye, and
  over the coupling's whole 10 us it would close any AC-coupled eye.

**Figures** (model, from the pulse runs of the bench `model` on the circuits of the first
figure, schematic inputs: `benches/model.py --corner C --dir build/pdeye/base_C`, then the
model's functions on those runs with the channel run; transistor eye unchanged, no circuit
changed):

| | tt | ss | ff |
|---|---|---|---|
| model eye at the CDR's instant / best instant (mV) | 184.9 / 198.8 | 167.0 / 174.8 | 134.0 / 135.1 |
| transistor eye used (mV) | 252.4 | 217.2 | 208.1 |
| `pd_eye_error_pct` | 26.7 | 23.1 | 35.6 |
| pulse's cursors past the span, power law / measured (mV) | 14.0 / 8.9 | 10.0 / 7.6 | 17.3 / 9.3 |
| cursors beyond PRBS7's reach (mV) | 42.5 | 36.2 | 44.6 |

**Why it missed.** The extrapolation overstated the pulse's tail past the span by 5 to 8 mV,
but the model's eye is the edge-form worst case, and there a step that approaches its swing
monotonically sums, past the span, to its measured remaining distance (swing less the step at
the span's end) whatever the tail's shape: the eye moved by 0.6 to 1.4 mV. What the worst case
sums and PRBS7 does not set is measured interference, the slowly decaying residue 6 to 23 UI
after the main cursor (4.5 mV a cursor falling to 0.6 mV at tt, code 2) that the equaliser
leaves.

## Third attempt: a low-frequency shelf in the level shifter

**Change (circuit, with the model of the second attempt).** The residue that the worst case
sums is the channel's skin-effect tail that the two 2 GHz equaliser zeros leave. The level
shifter's 8.1 kOhm source degeneration became 4.05 kOhm + (5 kOhm with 150 fF across it) +
4.05 kOhm (`cells/lvl_shift.sp`): the same gain above about 1 GHz, 3.9 dB less at low frequency
(calculated), a shelf from 0.21 to 0.33 GHz (tt) that takes the slow part of the tail off. The
values came from pulse runs of the front end at boost code 2 (model worst case against its own
PRBS7 eye: 25 % apart without the shelf, 9 % with it at tt; the sweep is in the cell's
comments). The front end's gain at DC falls 2.6 to 2.9 dB, so the 8 GHz peaking over DC rises as
much:
code 3 at ss 18.4 dB (15.7 before); the boost-switch fault of tests/faults gives 11.3 dB there,
still below the 12 dB of ctle_peaking_ss (kascaderx/frontend_meas.py peaking, schematic).

**Figures** (schematic lane, `python -m kascaderx.lane --corner C --dir build/pdeye/lane_C`,
KASCADERX_JOBS=1: the block runs, the model, the logic's training in Icarus, then the transistor
lane on the trained codes; model figures from that run's own block runs):

| | tt | ss | ff |
|---|---|---|---|
| boost code (model's pick) / interpolator code (trained) | 1 / 54 | 1 / 15 | 2 / 57 |
| model eye at the CDR's instant / best instant (mV) | 272.1 / 273.7 | 245.2 / 247.8 | 227.3 / 235.4 |
| transistor eye (mV), 300 / 299 / 300 bits, 0 errors | 259.1 | 241.7 | 244.4 |
| `pd_eye_error_pct` | 5.0 | 1.5 | 7.0 |
| transistor eye width (UI) / model eye width (UI) | 0.872 / 0.920 | 0.880 / 0.876 | 0.920 / 0.892 |
| latency (UI) / energy (pJ/bit) | 15.63 / 0.091 | 16.30 / 0.075 | 15.17 / 0.117 |
| model's sampling phase / transistors' eye centre (ps in the UI) | 46.0 / 42.5 | 51.4 / 49.5 | 38.3 / 33.3 |

The bench alone at tt (`benches/model.py --corner tt --dir build/pdeye/final_tt`) gave the same
model figures: 272.1 / 273.7 mV, width 0.92 UI, timing margin 0.52 UI, lock 0.84 us, boost 1.

**Met** at every corner. What this does not show: at tt and ss the model's worst case now lies
*above* the transistor eye (by 13.0 and 3.5 mV). The worst case is still below the model's own
PRBS7 eye over the lane's bits (284.9 / 259.9 / 252.1 mV at tt / ss / ff), but that
superposition is 10 / 7.5 / 3.2 % above the transistors, where it was 3.5 % above at tt before
the shelf (code 2, a design run): the agreement is partly two errors of opposite sign, the
patterns PRBS7 lacks (now 9 / 15 / 8 mV of cursors beyond its reach) against superposition's
optimism, larger at code 1's larger swing (399 mV settled at tt, against 302 mV at code 2), and
the 2 to 5 ps by which the model samples later in the UI than the transistors' eye centre. The
model picked code 1 at tt and ss; the transistor lane was not run at code 2 there.

With the shelf the front end's tail is no longer the channel's at one gain: at the picked codes
the tail fit's misfit is 0.16 / 0.23 / 0.18 mV rms against tails of a few tenths of a mV, and the
run of zeros' drift that the channel run predicts does not match the measured one (-0.019 /
-0.041 / -0.014 against -0.064 / +0.020 / -0.101 mV/ns). A two-gain fit (tail and drift apart)
was tried on the same runs and is ill-conditioned (the two shapes are too alike over 16 to 32
UI). The pulse's cursors past the span are 1.6 / 3.4 / 1.2 mV at the picked codes, so the eye
cannot depend on that part of the model by more than that.

**Faults.** tests/faults/ctle_zero_cap.patch's change (Cs 3 fF) on a copy of the netlist with the
shelf, pulse runs at codes 0 to 3 and the whole model (CDR included; the slicer, front-end offset
and interpolator figures of the same corner's run before the shelf, those circuits being
unchanged): model eye 39.1 mV at ss (code 3) and 59.1 mV at ff (code 0), both below the 60 mV of
model_eye_height, against -13 to -53 mV without the shelf: the fault is still caught, with less
margin (tt not run). ctle_boost_switch_gate: 11.3 dB at ss against 12 dB (above).
