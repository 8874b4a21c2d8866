# Lane: how long the run must settle, and the tail it does not need

An attempt at the transistor lane's cost (docs/notes/lane-cost.md): fewer simulated UI, the
bits compared kept at about 300.

**Before.** 8 UI of mid level and 2 UI of the first bit's level, 340 PRBS7 bits, 40 UI after
the last one: 390 UI. The first 64 received bits were skipped (settling) and 297 or 298
compared. The base runs (`build/venv/bin/python -m kascaderx.lane --corner C --dir
build/lc/base/C --codes ...` with the last sign-off run's codes, die 1 as drawn, commit
`44a03b0`, schematic, KASCADERX_JOBS=1, the machine shared with the other workers, load 8 to
14):

| corner | bits | errors | eye (mV) | width (UI) | latency (UI) | energy (pJ/b) | lane_cpu_s | s a UI |
|---|---|---|---|---|---|---|---|---|
| tt | 298 | 0 | 272.301 | 0.872 | 13.6787 | 0.186132 | 847.5 | 2.173 |
| ss | 297 | 0 | 235.420 | 0.864 | 14.3649 | 0.150565 | 852.5 | 2.186 |
| ff | 298 | 0 | 246.833 | 0.936 | 13.1802 | 0.242770 | 1212.9 | 3.110 |

**Where the 92 UI that are not compared went** (build/lc/timing.py, a scratch script under the
worktree's build/, not committed, as are build/lc/perbit.py, offline.py and oldmeas.py below, on the
same runs): the first compared bit reached the pads at 60.7 UI (tt) and 61.7 UI (ss); the last
compared bit, the last one sent, reached them at 357.7 UI and was read at 377.3 UI (tt) and
378.7 UI (ss): a bit is read 13.7 to 20.7 UI (tt) and 14.0 to 21.0 UI (ss) after it reaches the
pads, the lane's latency and the wait for the 2 GHz read edge. The 11 to 13 UI after that read
held 14 received bits with no bit sent.

**How long the die settles from the matched operating point** (benches/design/lane_settle.py
on the same runs' waveforms, up to 358 UI, where the base transmitter had stopped and the
channel emptied). PRBS7 repeats every 127 bits and every clock of the lane every 2 UI, so a
settled slicer input repeats every 254 UI; what has not settled shows as the difference between
the waveform at t and at t + 254 UI. Largest difference in each 8 UI window, slicer input
differential / its common mode, and the supply current's window mean against 256 UI later
(whole periods of the 500 MHz divider; two bits of data apart, which sets its floor of about
10 to 30 uA):

| window (UI) | tt diff (mV) | tt cm (mV) | tt i(vdd) (uA) | ss diff (mV) | ss cm (mV) | ss i(vdd) (uA) |
|---|---|---|---|---|---|---|
| 24-32 | 6.13 | 0.62 | -129.9 | 7.86 | 0.47 | -124.8 |
| 32-40 | 4.61 | 0.54 | -76.7 | 4.61 | 0.29 | -70.5 |
| 40-48 | 2.77 | 0.50 | -40.1 | 3.15 | 0.28 | -40.7 |
| 48-56 | 1.55 | 0.49 | -27.1 | 1.94 | 0.26 | -29.6 |
| 56-64 | 1.02 | 0.50 | -1.1 | 1.17 | 0.24 | -2.7 |
| 64-72 | 0.65 | 0.49 | -22.7 | 0.79 | 0.26 | -18.6 |
| 72-96 | 0.54 to 0.56 | 0.48 to 0.52 | -6.6 to 8.1 | 0.46 to 0.56 | 0.25 to 0.38 | -7.7 to 6.1 |

(The data reach the slicer input at about 19 UI, so windows before 24 UI compare mid level
with data.) The data clock's phase is within 0.1 ps of its final value from 18.7 UI (tt) and
21.8 UI (ss). The difference decays by about half every 8 UI (a time constant of about 11 UI),
about that of the level shifter's bias net ib_ls (about 240 fF on 0.31 mS: 0.77 ns, 12 UI) and
of its degeneration (cells/lvl_shift.sp, Rdb x Cdb = 0.75 ns at tt, 12 UI; both calculated): the die's draws move the matched
operating point, and the first bits' history is mid level where the settled waveform has PRBS7.
Both decay together, so a shorter lead-in would not settle the first compared bits sooner.
At the sampling instant of each bit (the eye's best phase, +-0.2 UI, build/lc/perbit.py):
at most 2.6 mV from the bit that reaches the pads at 40.7 UI on, 1.9 mV (tt) and 2.5 mV (ss)
at 44.7 UI, 1 mV from about 50 UI, 0.3 to 0.5 mV once settled, against eye margins of 126 to
200 mV a bit.

**The change** (kascaderx/lane.py, commit `36f8c18`): the received bits that the streams
present before SETTLE_UI = 64 UI (read time) are skipped, by time and not by count, so that the
first compared bit reaches the pads at about 44 to 46 UI whatever the phase at which ck2g
starts (settle_bits; 48 bits at tt and ss); the transmitter sends to the run's end (RUN_UI =
362 UI, 352 bits), so the bits that fill the channel and the lane's pipeline at the end are
sent and not compared, and no tail is idle. The streams then present 296 or 304 bits after the
settling, all compared (tested for every phase of ck2g: tests/test_lane_settle.py).

Remeasured first on the base runs' own waveforms cut at 362 UI (build/lc/offline.py, the
measurement of commit `36f8c18`): tt 0 errors in 304 bits, eye 272.305 mV, 0.872 UI, latency
13.6787 UI, energy 0.186176 pJ/b; ss 0 in 296, 235.420 mV, 0.864 UI, 14.3649 UI, 0.150576 pJ/b:
the eye, width and latency as before to the digits printed, the energy within 0.03 %. With the
settling at 56 UI the figures were the same; at 48 UI the width at tt fell to 0.856 UI and the
eye by 0.44 mV (bits from 28.7 UI on, 3.6 to 6 mV from settled): 64 UI keeps 8 UI of margin.

**After** (the new runs, commit `36f8c18`, build/lc/cut/C, the same command and codes):

| corner | bits | errors | eye (mV) | width (UI) | latency (UI) | energy (pJ/b) | lane_cpu_s | s a UI |
|---|---|---|---|---|---|---|---|---|
| tt | 304 | 0 | 272.305 | 0.872 | 13.6787 | 0.186176 | 1038.1 | 2.868 |
| ss | 296 | 0 | 235.420 | 0.864 | 14.3649 | 0.150576 | 954.2 | 2.636 |
| ff | 304 | 0 | 246.559 | 0.936 | 13.1802 | 0.242807 | 981.7 | 2.712 |

At ff the eye is 0.274 mV lower: the slicer delay that the correlation finds moved by one
0.25 ps step (503.50 to 503.25 ps), which moves the fold; the base run's own window (64 bits
skipped, 390 UI) with the delay forced to 503.25 ps gives 246.559 mV too (build/lc/oldmeas.py),
so it is the measurement's grid and not the settling. The eye and the width at tt and ss, the
latency at the three corners and the bit errors are the same; the energy within 0.03 %.
pd_eye_error moves with the eye alone (the model's eye does not depend on the run's length):
with the sign-off run's model eyes (271.92 / 241.29 / 230.68 mV, docs/results.md) from 0.1399 /
2.4934 / 6.5441 % to 0.1414 / 2.4934 / 6.4402 % at tt / ss / ff, against 20 %.

**The whole bench on the cut** (commit `9ff5705`, the training and the die's model runs
included): `make sim BENCH=lane CORNER=tt` (signoff sim, KASCADERX_JOBS=1) trained the same
codes as above and gave 0 errors in 304 bits, eye 272.305 mV, 0.872 UI, latency 13.6787 UI,
model eye 271.924 mV, pd_eye_error 0.1399 % (the sign-off run of 7994da6: 0.1384 % on 272.30
mV), lane_cpu_s 772.5 (2.134 s a UI), 1531 CPU s for the whole command; at ss, benches/lane.py
--corner ss --dir build/lc/bench/ss outside signoff (the same job count): the same codes, 0 in
296, 235.420 mV, 0.864 UI, 14.3649 UI, model eye 241.504 mV, pd_eye_error 2.584 % (sign-off:
2.4955 % on a model eye of 241.29 mV, the difference the model's and not the lane's),
lane_cpu_s 770.0 (2.127 s a UI), 1526 CPU s in all. The whole bench at ff was not run on the
cut.

**Saving.** 362 UI in place of 390 (-7.2 %). The work follows: 11325 time points at tt and ss,
11326 at ff, against 12200 / 12200 / 12201 (-7.2 %), the same deck up to 362 UI. The CPU seconds
above moved with the machine's load far more than that (the cut runs ran at load 10 to 14
beside four other workers, the base runs earlier at 8 to 14: 2.17 to 3.11 s a UI over the six
runs for the same circuit), so the CPU saving to quote is the work's, -7.2 %, about 60 CPU s
a corner at the sign-off run's 1.9 to 2.0 s a UI. The aim of 1.3 CPU s a UI concerns the cost a
UI, which this change does not touch (docs/notes/lane-decoded-pi-code.md for that).

**Not done.** The lead-in (8 + 2 UI) was kept: the settling and the first bits' history decay
together, and the first compared bit already has 26 UI of data before it. A lane on a user's
channel whose pulse has a longer memory than the bench channel's was not run with the cut.
