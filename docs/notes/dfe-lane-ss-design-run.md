# The transistor lane in the DFE mode at ss: a design run on hand-picked codes

Run: `python benches/design/dfe_lane_run.py ss --codes boost=3,tde=32,tdo=32,tee=32,teo=32,tfe=32,pi=63,tsk=8,dfe_en=1,h=7,lv=39,tne=32,tno=32,txe=32 --h-mv 10.5`
on commit 9923822 (schematic, the matched lane: no mismatch draws, every trim at its zero code;
the long bench channel, benches/fixtures/channel_long.sp; PRBS7, 362 UI from the matched
operating point). The measurement of the first post-cursor at the DFE eye's phase was added
after the run and read from the same waveform on commit 995197e (kascaderx/lane.py
measure_lane, no new simulation).

**Codes.** Boost 3: the pulse runs of the long channel at ss (kascaderx/pulse.py responses,
codes 2 and 3, the seven-slicer load, a scratch read of the result) gave at code 3 a main
cursor of 115.7 mV and a first post-cursor of 20.2 mV of the full-swing pulse at the phase of
the largest DFE eye (67.6 mV there, off eye 47.4 mV), against 39.3 mV of post-cursor and a 53.1
mV DFE eye at code 2. h: half the post-cursor, 10.1 mV, on a straight 1.5 mV table: code 7,
10.5 mV. pi: the bench channel's pulse at ss, code 1, peaks 7 ps later than the long channel's
at code 3 (553.3 against 546.3 ps), so four codes (7.8 ps) before the code the sign-off die
trained at ss on the bench channel (3): 63. lv 39 (58.5 mV on the same table, about half the
main cursor; the error slicer's decisions are not compared here).

**Figures** (the transistor lane, schematic):

| figure | value |
|---|---|
| bit errors / bits compared (the selected decisions on d_0..d_7) | 0 / 304 |
| DFE eye (dfe.eye_height_mv's measurement, about +-10.5 mV) | 84.69 mV (after a 1: 85.45, after a 0: 84.69) |
| DFE eye width (dfe.eye_width_ui's) | 0.800 UI |
| the plain eye at the same net (lane.eye_height_mv's measurement) | 71.65 mV, 0.784 UI |
| first post-cursor from the waveform, at the DFE eye's phase | 20.13 mV (h's target 10.07 mV: h 4.3 % above it) |
| the same at the plain eye's best phase (36.0 ps, against 26.5 / 27.5 ps for the subsets) | 5.50 mV |
| latency | 14.06 UI |
| energy | 0.1792 pJ/bit |
| where the eye's centre asks the interpolator code to be | 6 (the run's 63) |
| CPU of the transient | 672.0 s (694.2 s with the operating point); 11323 time points; 2289 transistors |

The DFE eye lies 13.0 mV above the plain eye of the same waveform. Each is read at its own best
phase (the fold's grid, whatever the interpolator code): the subsets' at 26.5 and 27.5 ps, the
plain eye's at 36.0 ps, where the post-cursor it suffers is 5.5 mV rather than 20.1, so the two
differ by less than the post-cursor at the DFE's phase. The pulse runs' 67.6 and 47.4 mV compare
both at the DFE's phase; the model against the transistors at the same codes and phase is bench
dfe's dfe.pd_eye_error_pct, not made here. The sampling phase of the run (code 63) sits 7 codes
(13.7 ps) from the plain eye's centre; the bits were all right there.
Not run: the DFE mode with a die's draws and trained codes (bench dfe's), tt and ff.
