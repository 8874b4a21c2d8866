# Interpolator bench: where its CPU goes, and what was cut

## Fourth round (2026-12-22): nothing cut; where the rest goes, and what was tried

Bench `pi` at tt, commit 44a03b0, `make sim BENCH=pi CORNER=tt` with `KASCADERX_JOBS=1` (the two
chains one after the other), on this 8-core machine with a load average of 10 to 17 (six workers),
so CPU seconds are inflated against a quiet machine and compare only side by side: `bench_cpu_s`
859.2 (chains 734.2, load check 124.4), every figure the same as the last clean run of this
commit, on eight busy cores (step 2.846 ps, INL 1.964 ps, spacing 30.504 to 30.755 ps, peak 7.475 ps, settle
0.500 ns, spread 0.096 ps, window mean 5.86 periods, load shift 0.0008 ps, no code retried).
Scratch runs: `build/exp/pi_x.py tt build/exp/pi_tt LOAD VARIANT CODES` (one chain with the
bench's settled windows, CPU of its ngspice), `build/exp/win_an.py` and `build/exp/stop2.py` (the
bench run's own logs and waveforms), all schematic, in this worktree's build/ (not committed).

**Where it goes.** The next-stage deck holds 747 transistors: the two slices 406 (of which their
static decoders 204, whose inputs move only at a code change), clk_buf and div2 chain 68,
bias_gen and stand-in diodes 16, the slicers' clock-pin stand-ins 84, the demultiplexers' clock
pins 173 (of which 11 TSPC flip-flops, 121). The 64 codes take 375 periods of window (46.9 ns)
and the two 800 ps lead-ins 1.6 ns, at 543 time points a simulated ns: 500 are the 2 ps largest
step, the rest the two breakpoints a period (the script's stop at the period boundary and the
stop source's corner half a period later), each followed by steps of 0.2, 0.4, 0.8 and 1.6 ps
(68 points a period against the 62.5 of the 2 ps step alone). The load check is 2 decks of 2.3 ns on the
lane's 1708 transistors; their operating points cost 4.5 CPU s each (0.9 s on the next-stage
deck): not worth cutting.

**What was tried** (none taken; each row a scratch chain at tt against the same chain as the bench
runs it):

| change | saving | what it moves | why not taken |
|---|---|---|---|
| the demultiplexers' load-clock flip-flops (ga, gl, gl2) as the gate capacitance of their clock pins, outputs tied low (codes 8 to 11 from 7) | 71.6 against 78.2 CPU s (8 %), the same 2123 time points | ckd +0.056 to +0.073 ps, cke_b +0.022 to +0.033, ckd_b and cke +0.012 to +0.017 ps | 70 to 90 times the load check's 0.0008 ps: a switching flip-flop's clock pin does not load like a static gate |
| the script's settled test on ckd and cke only, the nets the bench's test reads (the bench run's own waveforms, each window ended where those two alone pass) | 20 of 375 periods (5.3 %) | step +0.022 ps; phases by up to 0.062 (ckd), 0.144 (ckd_b), 0.033 (cke), 0.061 ps (cke_b); 4 windows of ckd_b and 9 of cke_b above 0.1 ps | the complementary nets' phases, the load check's compare and the settling figures would rest on unsettled windows |
| lead-in 400 ps, not 800 (codes 0, 1 from 63) | none: 2.275 against 2.300 ns | code 0 needs 9 periods, not 6; its peak 2.37 against 1.33 ps, ckd +0.044 ps | the settling from the operating point takes about 1.5 ns either way; code 0's window absorbs what the lead-in saves |
| the operating point with the four clocks at vdd/2 (their mean), the waveform from t > 0; lead-in 800 / 400 ps | 2.175 / 2.025 against 2.300 ns (2.7 % of the bench at most, most of it in the load check) | code 0: ckd -0.026 / +0.037 ps; code 1 (400 ps): ckd_b -0.045 ps | a few per cent for code 0's and 32's phases moved by 0.04 ps, where the 63 -> 0 step is read |
| `.option bypass=1` (codes 8, 9 from 7) | none: 46.8 against 45.9 CPU s, the same 1307 time points | nothing (every phase to the fourth decimal) | the device models are evaluated at every iteration whatever their inputs do |
| the stop source's corner on the stop itself (one breakpoint a period, not two) | would be about 2.7 points a period (4 %) | - | ngspice-45 does not stop at it (docs/notes/pi-stops-without-breakpoints.md) |

Not tried: a larger step (the second and first rounds: 0.3 ps of phase at 3 ps), fewer codes or
corners in the load check (the specification's section 10). The windows are the settling itself:
after a change the first crossing still has the old phase, the second is 0.03 to 0.6 ps off, the
third about 0.1 ps, and ckd carries the divider's 0.04 ps pattern, so the three crossings within
0.09 ps come at the fifth or sixth period (the net that ended a window last, chain 0 at tt: ckd
12, cke_b 7, cke 4 of 23). What would take a quarter to a third of the chains is the slices'
static decoders, 204 of the 747 transistors evaluated at every time point: with the code
arriving decoded from the logic (the blocks page allows it) they leave the deck. That is the
cells' change, not this bench's.

## Third round (2026-12-21): the slicers as their clock pins, clocks without breakpoints

Bench `pi` cost 18.5 / 22.0 / 17.8 CPU minutes at tt / ss / ff in the two-core sign-off run of
d5c8c43 (`bench_cpu_s`; chains `cpu_s` 995 / 1149 / 911 s, load check 113 / 170 / 157 s). Two
changes, each measured first on one short chain at tt, then the bench whole at every corner.
All figures are schematic (ngspice on kascaderx/pi_meas.py's decks), on this 8-core machine
shared with other workers, so a CPU figure moves by 10 % or more with the load; time points do
not.

**What was measured.** `build/venv/bin/python build/exp/cmp.py tt build/exp/tt NAMES` (this
worktree's build/, scratch): one chain of codes 8, 9, 10, 11 from the operating point at 7,
fixed windows (`dwell`: 875 / 750 ps, 3.93 ns in all), load "next", three decks at a time, each
ngspice timed by `/usr/bin/time`; phases as the bench reads them (mean of a window's last three
crossings), compared code by code and net by net (`build/exp/diff.py`).

| deck | CPU s | time points a ns | phases less the 0.5 ps reference: smallest to largest (spread) |
|---|---|---|---|
| slicers whole, PULSE clocks, 2 ps (the bench before) | 73.6 | 681 | +0.049 to +0.234 ps (0.185) |
| slicers as their clock pins, PULSE, 2 ps | 48.9 | 681 | within 0.0008 ps of the row above |
| slicers whole, ramp clocks (B sources, same waveform), 2 ps | 64.5 | 508 | +0.168 to +0.207 ps (0.039) |
| slicers whole, raised-cosine edges (0-100 % in 15 ps), 2 ps | 54.6 | 508 | another waveform: +0.125 to +0.169 ps against its own 1 ps run (0.044) |
| PULSE, 1 ps | 131.0 | 1191 | +0.011 to +0.046 ps (0.035) |
| ramp, 1 ps | 141.5 | 1008 | +0.034 to +0.044 ps (0.010) |
| PULSE, 0.5 ps (the reference) | 245.6 | 2184 | - |
| ramp, 0.5 ps | 234.7 | 2008 | -0.002 to +0.003 ps (0.005) |
| slicers as their clock pins, ramp clocks, 2 ps (the bench now) | 54.3 | 508 | within 0.0008 ps of the ramp row |

1. *The slicers* cost a third of the chains: the four cells are 340 of the deck's 922
   transistors. Their internal edges do not set the step (the same 681 points a ns with them as
   without), their devices' evaluation does. Replaced in load "next" by their clock-pin stand-in
   (`slicer_clock_pins`, 21 devices a slicer, generated from cells/slicer.sp's own lines: the
   seven devices on ck, the StrongARM core whose nodes they precharge, the output inverters as
   gate capacitance, the trim DAC's 64 units a side merged as off devices on di_p and di_n, the
   bias diode on ib_slc), the phases moved by 0.0008 ps at most: the deck is now 666
   transistors. A die's draws land on the 15 devices a slicer that the stand-in keeps as the cell
   writes them (`deck_draws`, `deck_devices`); a draw on a device it leaves out or merges raises.
2. *The breakpoints.* The PULSE clocks' eight corners a period cost 173 of 681 time points a ns.
   The B sources of the same linear waveform (`clock_source` "ramp", the lane's clock_wave shape)
   set none: 508 points a ns. Against the 0.5 ps reference (the PULSE and the ramp agree there to
   0.003 ps, so it is converged) the PULSE deck at 2 ps was 0.05 to 0.23 ps late, varying by
   0.19 ps from code to code (the corners put the time points in a different place for each
   code's crossings); the ramp deck at 2 ps is 0.17 to 0.21 ps late, 0.04 ps from code to code,
   so the steps and INL (which do not read a shift common to the codes) come nearer the converged
   answer, not further. The raised cosine is not taken: section 2 of the specification asks for
   linear edges, and its 10-90 % time (8.85 ps against 12) moves the phases by +0.04 to +0.08 ps
   against the linear edge (both at 2 ps), by 0.04 ps from code to code. A larger reference run over all 64 codes was not made.
3. *Stops.* With no breakpoint in the deck the script's stops were lost, and the transient ran
   through the whole chain at the first code: docs/notes/pi-stops-without-breakpoints.md (the
   stop source, one corner a period half way between the stops, and PI_OVERRAN).
4. *The load check in one chain* (`build/exp/lcheck.py tt build/exp/lc_tt`: codes 0, 1, 31, 32,
   33 from 63 in one lane-load deck, 31 a lead code so that 32 comes from 31 as in the 64-code
   chains, against the two chains [0, 1] and [32, 33]): 127 CPU s against 113 (the operating
   point and the 800 ps lead-in saved are spent again on 31's seven periods), and 32 and 33 read
   up to 0.026 ps off the two-chain phases (the jump 1 -> 31's leftover). Not taken: the check
   stays in two chains.

### The bench after the change, at every corner

`/usr/bin/time -v build/venv/bin/python -m kascaderx.benchcpu benches/pi.py --corner C --dir
build/pi_C` (commit cd9486f's measurement code, `KASCADERX_JOBS=2`, three corners one after the
other, a third ngspice of scratch runs beside them), against the two-core sign-off run of d5c8c43
(that run's `build/signoff/kascaderx/spec/pi/<corner>/command.log` in its clean clone):

| figure | tt now | tt before | ss now | ss before | ff now | ff before |
|---|---|---|---|---|---|---|
| `bench_cpu_s` (CPU minutes) | 638.6 (10.6) | 1108.3 (18.5) | 611.8 (10.2) | 1319.3 (22.0) | 574.3 (9.6) | 1067.6 (17.8) |
| `cpu_s` (chains) | 501.3 | 994.9 | 456.2 | 1149.1 | 479.8 | 910.6 |
| `load_check_cpu_s` | 136.2 | 112.9 | 154.5 | 169.8 | 93.4 | 156.5 |
| `step_ps` | 3.406 | 3.402 | 2.671 | 2.728 | 4.399 | 4.302 |
| `inl_ps` | 3.006 | 2.993 | 2.444 | 2.437 | 4.532 | 4.516 |
| `edge_spacing_min_ps` / `_max_ps` | 30.552 / 30.746 | 30.493 / 30.781 | 30.372 / 30.533 | 30.371 / 30.521 | 30.538 / 30.828 | 30.554 / 30.801 |
| `code_change_peak_ps` | 8.531 | 8.419 | 7.031 | 7.040 | 10.770 | 10.631 |
| `code_change_settle_ns` | 0.436 | 0.405 | 0.582 | 0.582 | 0.388 | 0.388 |
| `settled_spread_max_ps` | 0.091 | 0.086 | 0.095 | 0.094 | 0.089 | 0.083 |
| `phase_code0_ps` | 51.534 | 51.520 | 74.123 | 74.094 | 36.546 | 36.509 |
| `ckd_rise_ps` / `ckd_fall_ps` | 8.328 / 8.189 | 8.273 / 8.165 | 11.376 / 10.878 | 11.361 / 10.839 | 6.887 / 6.859 | 6.842 / 6.817 |
| `clk_buf_delay_ps` | 13.097 | 13.086 | 17.131 | 17.122 | 10.716 | 10.718 |
| `ck2g_period_ps` | 501.496 | 501.495 | 501.279 | 501.304 | 501.618 | 501.619 |
| `window_periods_mean` / `_max` | 5.328 / 7 | 5.328 / 7 | 6.188 / 8 | 6.078 / 8 | 4.953 / 6 | 4.938 / 6 |
| `codes_retried`, `load_check_codes_retried` | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| `load_shift_max_ps` | 0.00079 | 0.000045 | 0.00119 | 0.00014 | 0.00064 | 0.00023 |
| `load_shift_ckd/ckd_b/cke/cke_b_ps` (x 1e-3) | +0.79 / +0.66 / +0.20 / +0.57 | -0.04 / +0.01 / +0.01 / -0.02 | +1.19 / +1.12 / +1.00 / +1.18 | +0.05 / -0.01 / -0.02 / +0.14 | -0.29 / -0.59 / -0.64 / -0.58 | +0.02 / +0.10 / +0.15 / +0.23 |
| `load_check_peak_diff_ps` | 0.0011 | 0.0003 | 0.0012 | 0.0015 | 0.0010 | 0.0008 |

The chains cost half what they did (the stand-in a third less, the clocks a quarter of the time
points less); the load check, on the lane's whole load, only the clocks' share, and its CPU moved
most with the machine's load. The load shift, what the stand-in moves, grew from 1e-4 to about
1e-3 ps at every corner, 40 times inside the 0.05 ps that would matter. The phases against the
run before (`build/exp/vs_old.py`, per code): ckd moved by -0.08 to +0.17 ps at tt (code 35),
-0.03 to +0.09 ps at ss, -0.07 to +0.15 ps at ff, mean +0.03 ps at each: the PULSE decks'
code-dependent error leaving, as on the short chain. Checked where it moved most
(`build/exp/cmp.py tt build/exp/tt35 base,pins_r,refr05 34,35,36`: codes 34, 35, 36 from 33,
fixed windows, against the ramp at 0.5 ps): the PULSE deck at 2 ps read +0.12 to +0.14, +0.03 and
+0.16 to +0.19 ps at 34, 35 and 36 (a hole at 35: its steps on ckd off by -0.10 and +0.17 ps), the
bench's deck now +0.19 to +0.20, +0.18 to +0.20 and +0.17 to +0.18 ps (steps off by -0.02 and
-0.003 ps); CPU 49.0 s against 27.5 s, 682 against 509 time points a ns. Rows pi_step_ss (at most 3 ps: 2.671) and
pi_inl_ss (at most 6 ps: 2.444) stay met, with more margin on the step than before; the stretch
pi_step stays missed at tt and ff (3.406, 4.399) and pi_inl met (4.532 at ff, the largest).

Not run: the light run (pi_meas.light, unchanged, PULSE clocks; bench `model` and bench `lane`
run it) in the bench; the 0.5 ps reference over more than the codes named here; a sign-off run.

## Second round: the next-stage load, windows ended by settling, no light run

After the first round (below) bench `pi` still cost 37 to 40 CPU minutes a corner (chains 34 to
37, light run 2.6 to 2.9), against an aim of about 10. Three changes, each chosen by the runs
below (schematic, ngspice on kascaderx/pi_meas.py's decks, `KASCADERX_JOBS=2`, this 8-core
machine shared with four other workers, so CPU seconds move by about 10 % with the load):

**1. The load.** The specification's section 2 asks for each block loaded with its next stage:
the slice's is its clk_buf, the clk_buf's every gate on its clock net in the lane. Those are one
slicer's clock input, ckd's first div2, and, which the demultiplexers' whole cells had carried,
their clock pins: the ckb inverter on ck (14 fins), the cksb inverter and the ga flip-flop on cks
(7 + 6 fins), the first ck2g buffer inverter (3 fins); on ckd that is 40 of its 70 fins of gate
load. The demultiplexers' flip-flop chains load only the slicers' outputs. A scratch chain at tt
(codes 63 -> 8 -> 9, fixed windows, `build/exp/loadcmp.py`), phases against the lane's whole load:

| load | transistors | CPU s (2.4 ns) | ckd | ckd_b | cke | cke_b |
|---|---|---|---|---|---|---|
| lane (slicers, four demultiplexers) | 1708 | 122.5 | - | - | - | - |
| slicers and the demultiplexers' clock-pin gates | 922 | 49.6 | +0.0009 | +0.0002 | +0.0002 | +0.0008 ps |
| slicers alone | 830 | 41.7 | -0.71 | -0.28 | -0.28 | -0.72 ps |
| light (neither) | 491 | 20.9 | -1.30 | -0.88 | -0.88 | -1.32 ps |

(The next-stage row is the first form of the demultiplexers' pins, below; the present form's
shifts are the bench's own load check in the table further down.) So the chains now run on load
"next": the four real slicers and the demultiplexers' clock-pin
gates (`DEMUX_PINS_SUBCKT`), each of whose inverters drives the gate fins of the flip-flop clock
pins it drives in the demultiplexer. In the first form those fins were inverters with a 0.15 fF
output; at ff they stopped both chains (docs/notes/pi-stop-resume-ff.md), and they are now gate
capacitance alone (each device's source and drain on its rail). The bench checks the load at
every corner: codes 0, 1 and 32, 33, each pair in a chain from the operating point at the code
before, as the 64-code chains start, run again with the lane's whole load (`load_shift_*`).

**2. The windows.** Each code used to hold six periods (seven for the multiples of 8, and at ss
seven for the multiples of 4 and eight for those of 8). Now the deck's own .control script ends
each window (`until_control`): the transient stops at each period boundary (`stop when time`,
`resume`, which cost no more CPU a simulated ns than the same deck run straight through: 25.2 s
for 2.30 ns against 26.6 s for 2.425 ns, side by side, light load, tt), reads each net's last
rising crossing (`meas ... rise=last`), and changes the code (ramped sources whose levels it
alters, the same 20 ps edge as the PWL) once the last three crossings of all four nets agree
within 0.09 ps: the bench's own settled test (0.1 ps, on ckd and cke) with 0.01 ps to spare for
the difference between ngspice's `meas` and the bench's reading of the same crossings (at the
bare 0.1 ps, commit 80a2da4, code 60 at tt passed the script and read 0.104 ps in the bench, and
was retried), and on ckd_b and cke_b too so that their settling figure is read on a settled
window. At least 3 periods, at most 12; the retry (alone, from the
code before, up to 24 periods) stays, and a code still not settled fails the bench.

What the crossings show (tt, build/runs/pi_tt: a scratch form of this change with the first
form of the demultiplexers' pins and the stop at 0.05 ps): the first crossing
after a change still sits at the old phase (0.4 to 3.4 ps off), the second 0.03 to 0.6 ps off,
the third within about 0.1 ps; after that ckd repeats a pattern of about 0.04 ps over the
divider's four periods (the div2 chain's state on ckd). A stop at 0.05 ps therefore runs into
that floor: 5.84 periods a code on average at tt, 736 CPU s of chains. Read on the same
crossings (`build/exp/sim_rule.py`), the 0.1 ps test ends the windows at 5.17 periods on average
at tt (5.75 at ss) and leaves each code's phase within 0.048 ps (ss: 0.027 ps) of where the
longer window put it. The synthetic test in tests/test_pi_meas.py runs the script on a clock
whose phase follows the code through one RC and checks the windows against the decay.

**3. The light run** (pi_meas.light, 16 codes, no slicers or demultiplexers) prints
`light_step_ps` and `light_inl_ps`, which no row reads; bench `model` runs it for the model's
interpolator table and bench `lane` with die 1's draws. Bench `pi` leaves it out (`--light`
runs it).

### The bench after the change, at every corner

`/usr/bin/time -v build/venv/bin/python benches/pi.py --corner C --dir build/runs/pi_CN`
(schematic, `KASCADERX_JOBS=2`; ss and ff at commit 80a2da4, whose stop was the bare 0.1 ps,
folders pi_ss3 and pi_ff3; tt at a59bf68, the stop at 0.09 ps, folder pi_tt4), against
sign-off run R5 (the lane's whole load, the fixed windows, the light run in the bench; its step
and INL from the README, the other figures from the datasheet):

| figure | tt now | tt R5 | ss now | ss R5 | ff now | ff R5 |
|---|---|---|---|---|---|---|
| CPU minutes, whole bench (`time -v` user) | 18.4 | 37 to 40 | 17.8 | 37 to 40 | 17.2 | 37 to 40 |
| chains / load check (CPU s) | 944 / 160 | 2615 (Sparse) / - | 882 / 187 | 2224 / - | 853 / 178 | - |
| window, periods (mean / largest) | 5.25 / 6 | 6 to 7 | 5.77 / 8 | 6 to 8 | 4.88 / 6 | 6 to 7 |
| codes retried | 0 | 0 | 0 | 0 | 0 | - |
| `step_ps` | 3.313 | 3.26 | 2.666 | 2.67 | 4.291 | 4.29 |
| `inl_ps` | 2.990 | 2.99 | 2.416 | 2.41 | 4.506 | 4.50 |
| edge spacing, ps | 30.58 to 30.81 | 30.69 to 30.76 | 30.50 to 30.64 | 30.53 to 30.64 | 30.64 to 30.91 | 30.76 to 30.82 |
| code-change peak / settling | 8.44 ps / 0.40 ns | 8.41 ps / 0.40 ns | 7.03 ps / 0.58 ns | 7.13 ps / 0.58 ns | 10.67 ps / 0.39 ns | 10.65 ps / 0.39 ns |
| settled spread, largest | 0.085 ps | - | 0.086 ps | - | 0.085 ps | - |
| `load_shift_max_ps` (lane less next, codes 0, 1, 32, 33) | 0.0009 | - | 0.0010 | - | 0.0002 | - |

The R5 column's CPU minutes are R5's as recorded (chains 34 to 37, light run 2.6 to 2.9 CPU minutes
a corner); its chain figures at tt and ss are the first round's own runs below (tt before KLU).
Rows pi_step_ss (at most 3 ps) and pi_inl_ss (at most 6 ps) stay met; the stretch pi_step stays
missed at tt and ff, as in R5, and pi_inl met. At tt the step, 4 -> 5 (both codes settled, spreads
0.005 and 0.04 ps), reads 0.05 ps above R5's (the scratch run with the stop at 0.05 ps read 3.338
ps): what of it is the shorter windows and what the divider's 0.04 ps pattern falling differently
on the three crossings was not separated. The edge spacing's ends moved by up to 0.12 ps at tt and
ff (not at ss) against the datasheet's figures; at ff the narrowest, code 53 (30.644 ps, its
neighbours 30.73 and more), has ckd's and cke's crossings flat to 0.02 ps from the third on
(build/runs/pi_ff3), so it is no window cut short, and the load check moves no phase by more than
0.001 ps. Not explained: R5's own per-code phases were not read here.

Where the CPU goes now: about 16 to 21 CPU s a simulated ns on the 922 transistors of the next-
stage deck (ff's faster edges take more time points), 40 to 48 ns of chains, and the load check's 4
codes on the lane's 1708 transistors, 180 to 190 s. The aim of about 10 CPU minutes is not reached:
the floor is the 64 codes of five to six periods each (the first crossing after a change does not
yet carry the new code in any of these runs, and the divider's 0.04 ps pattern takes half of the
0.1 ps test). What would take the rest, none tried: the load check in one chain of codes 0 to 3
from 63 (one operating point and one lead-in less, about 60 CPU s, but one quadrant of the codes
only); a shorter lead-in than 800 ps; the slicers cut down to their clock-pin devices as the
demultiplexers are (about 280 transistors less, about 30 % of the chains, but then the slicers'
clock-pin load would rest on a stand-in of the StrongARM's nodes, where a real slicer needs no
argument).

### The light run with die 1's draws (bench lane's block run)

`build/venv/bin/python build/die_light.py C die1_C 1` (this worktree's build/ folder: pi_meas.light
with `deck_draws(mismatch.draws(1), "light")`, as model.measure_and_model calls it for bench
lane; schematic, `KASCADERX_JOBS=2`; ss at commit 80a2da4, whose stop was the bare 0.1 ps, tt and
ff at a59bf68). Die 1's interpolators as drawn needed 14 of
16 codes retried at ss in bench lane with the fixed windows (the drawn bias settles more slowly);
with the windows ended by the settled test they take 6 to 8 periods at ss and none is retried:

| corner | CPU s | windows, periods | codes retried | step / INL as drawn |
|---|---|---|---|---|
| tt | 203 | 5 to 7 | 0 | 8.09 / 9.19 ps |
| ss | 206 | 6 to 8 | 0 | 10.34 / 8.94 ps |
| ff | 150 | 4 to 6 | 0 | 5.66 / 8.84 ps |

The figures as drawn are the die's (the stretch rows pi_step_die and pi_inl_die read bench
lane's, not these runs); the retry path stays for a die whose codes do not settle in 12
periods.

## First round (before this change)

Bench `pi` (benches/pi.py, kascaderx/pi_meas.py) took 40 to 60 CPU minutes a corner against an
aim of 15. All figures here are from ngspice on the schematic decks of kascaderx/pi_meas.py
(the lane's load: rx_clocks with bias_gen, four slicers, four demultiplexers), run standalone
with `KASCADERX_JOBS=2` on this machine while other benches shared it.

### Where it went (tt, before)

`/usr/bin/time -v build/venv/bin/python benches/pi.py --corner tt --dir build/h_cost/pi_tt`
(commit 21c46bb's measurement code, PULSE clock sources, Sparse 1.3): 2772 CPU s in all, 29.6
minutes of wall time.

| part | CPU s | what it is |
|---|---|---|
| the two 32-code chains (lane load) | 2615 | 25.3 ns of simulated time each; no code was retried |
| the light run (16 codes, no slicers or demultiplexers) | 156 | two 8-code chains, 6.9 ns each |

Inside one lane-load chain (scratch deck `build/h_cost/exp/acct.sp`, the first 0.5 ns of chain 0,
`rusage all`): the deck has 4353 equations and 1708 transistors (487 of them rx_clocks and
bias_gen, the rest the slicers and demultiplexers that load the clocks). The DC operating point
(dynamic gmin stepping) costs about 18 s a deck; the transient then takes about 47 CPU s a
simulated ns: 685 time points a ns (1.46 ps on average under the 2 ps largest step), 3.7 Newton
iterations a point, and 86 % of the time in evaluating the devices (matrix load), 8 % in
factoring. No step was rejected: the local truncation error never limits the step; the 2 ps
largest step and the breakpoints do.

### What was tried, on the first 1.2 ns of chain 0 (tt), against the deck as it stood

| change | CPU s | time points | phase change, worst of 9 crossings a net | taken |
|---|---|---|---|---|
| none (Sparse 1.3) | 75.8 | 820 | - | |
| `.option klu` | 71.1 | 820 | 0.0000 ps | yes |
| largest step 3 ps | 69.2 | 626 | 0.32 ps | no |
| largest step 5 ps | 58.9 | 474 | 1.22 ps | no |
| deck_head's tolerances (abstol 1e-10, vntol 1e-5), KLU | 63.8 | 820 | 0.0003 ps | no (no fewer iterations; the tight ones hold the ss operating point) |
| reltol 2e-3, KLU | 63.7 | 820 | 0.0002 ps | no (the same iterations) |
| the four clocks as behavioural sources (no breakpoints), KLU | 48.6 | 614 | 0.048 ps | yes |

The CPU of one deck moves by about 10 % with what else runs on the machine (the KLU deck took
71 s beside the first two and 64 s in a later pair), so each row compares time points and
iterations too. The largest step is not a free choice: the phases move by 0.3 ps already at 3 ps.

**The breakpoints.** A PULSE source sets a breakpoint at each corner of its wave, and ngspice
cuts the step after each breakpoint to a tenth of the last one (and drops to first order), so the
four clocks' eight distinct corners a period cost about 21 of the 85 time points a period. As
behavioural sources (`B... V = expression of time`, the same wave: 0 to vdd, 15 ps linear edges,
125 ps, the same delays, ideal, each through its 100 Ohm) they set no breakpoints, and the step
control still resolved the edges (no step rejected): 0.048 ps at worst on the 1.2 ns deck. Over
the whole bench at tt, though, the phases moved by up to 0.17 ps (next section), more than the
0.05 ps allowed for a change of the time step, so the interpolator decks keep their PULSE
sources. (The pulse runs of the link model, where what counts is the front end's output in mV,
take the behavioural clocks: docs/notes/model-link.md.)

**A window per code from the measured settling.** From the tt run's own crossings
(`build/h_cost/exp/settle_an.py` and `plan.py` on build/h_cost/pi_tt): after a code change the
first crossing is off by 0.4 to 8.4 ps, the second by up to 0.65 ps, the third by up to 0.1 ps;
the settled test (last three crossings within 0.1 ps) needs the third, fourth and fifth
crossings. Five periods (625 ps) for the codes that do not move the weight-4 or weight-8 cell
would leave a worst spread of 0.106 ps at tt already (unsettled, a retry of 1 ns alone), four
periods 0.5 to 0.6 ps; the windows (six periods, seven for the multiples of 8) stay as they
were. At ss, where the restoring stage's time constant is 1.3 times tt's, they have no margin
to give.

**The light run** (156 CPU s at tt) prints `light_step_ps` and `light_inl_ps`, the link model's
table; it measures the same rx_clocks without the slicers and demultiplexers, at 16 codes, and
its figures are not the lane-load run's (it is the model's input), so it stays.

### The whole bench at tt with behavioural clocks and KLU (not taken)

`build/venv/bin/python benches/pi.py --corner tt --dir build/h_cost/pi_tt_new`, against the run
above (schematic): chains 2040 CPU s (2615 before, -22 %), light 175 s (156; the machine was
busier); step 3.303 ps (3.261), INL 2.964 ps (2.989), spacing 30.707 to 30.762 ps (30.692 to
30.756), code-change peak 8.52 ps (8.41), settling 0.405 ns (0.405), worst settled spread
0.086 ps (0.058), no code retried; ckd's phase moved by 0.17 ps at worst (code 3), 0.035 ps on
average, cke's by 0.17 ps, the light table's by 0.19 ps. Step and INL stayed within 0.1 ps, the
phases did not stay within 0.05 ps, and the settled spread grew towards its 0.1 ps limit: not
taken.

### Taken

KLU alone (`PI_OPTIONS`): the same solution (0.0000 ps on every crossing of the 1.2 ns deck),
about 6 % less CPU. The bench's cost is therefore set by what it measures: 64 codes of six or
seven periods each on a deck of 1708 transistors at 685 time points a ns, about 44 CPU minutes
at tt (2615 s of chains and 156 s of light run, the run above). Reaching 15 would take fewer
devices (the slicers' and demultiplexers' 1221 transistors are the lane's clock load, which
the specification's section 2 asks for), a larger step (0.3 ps of phase at 3 ps) or fewer codes
measured (the quadrant symmetry: the light run's method, which reads 48 of the 64 codes from the
other nets and leaves out their load differences); none is taken.

### ss: the retries

`/usr/bin/time -v build/venv/bin/python benches/pi.py --corner ss --dir build/h_cost/pi_ss_klu`
(KLU, the windows as before): 2732 CPU s in all (2600 s of chains and retries, 132 s of light
run), 23.4 minutes of wall time. Codes 8, 12, 56 and 60 (changes that move the weight-8 or the
weight-4 cell) were not settled in their 875 / 750 ps windows and ran again alone: four decks of
about 90 CPU s each (an operating point and 1.8 ns). Their last crossings in the chain, from the
settled phase (settle_an.py on that run): code 8 -0.97, -0.24, -0.06, -0.01, +0.06 ps; code 12
-0.22, -0.05, -0.01, +0.06; code 56 +1.10, +0.30, +0.07, -0.02, -0.05; code 60 +0.30, +0.07,
-0.02, -0.05: one period more puts the last three within about 0.07 ps. Figures against the
release run's (README, run R): step 2.718 ps (2.72), INL 2.422 ps (2.42); spacing 30.53 to
30.64 ps, peak 7.13 ps, settling 0.582 ns, worst settled spread 0.099 ps.

So at a corner whose rfac x cfac is above 1.1 (ss: 1.32, the restoring stage's time constant
with it) the multiples of 4 now hold 875 ps and the multiples of 8 1000 ps (`dwell_for`,
`dwell_slow`): 2 ns more a run, about 90 CPU s, against the four retries' 360.

The changed bench at ss, `/usr/bin/time -v build/venv/bin/python benches/pi.py --corner ss --dir
build/h_cost/pi_ss_new` (schematic, KLU, the longer windows): 2353 CPU s in all (2224 s of
chains, no code retried, 129 s of light run), 19.8 minutes of wall time, against 2732 s and 23.4
minutes. Figures against the run before: step 2.671 ps (2.718), INL 2.412 ps (2.422), spacing
30.54 to 30.64 ps (30.53 to 30.64), peak 7.04 ps (7.13), settling 0.582 ns (0.582), worst settled
spread 0.079 ps (0.099); ckd's phase moved by 0.053 ps at worst (code 52, whose window grew),
0.001 ps on average; the light run's step 2.677 ps (2.678) and INL 2.456 ps (2.457), its phases
within 0.041 ps. Rows pi_step_ss (at most 3 ps) and pi_inl_ss (at most 6 ps) stay met.

Not run after the change: tt as a whole (its decks changed only by KLU, which gave the same
crossings to 0.0000 ps on the 1.2 ns deck; its windows did not change) and ff (KLU and its
operating points there untried).

## 2026-12-21, later: the light run on the ramp clocks, and its chains fixed at two

The link model's light run (pi_meas.light: codes 0 to 15 on load "light", bench `model` matched
and bench `lane` with die 1's draws) kept PULSE clocks when the chains moved to the ramps. It now
uses the same ramps and stop source (one clock form in every interpolator deck, as in the lane's
transistor run); measured at tt, matched, one job, in a scratch run: 71.2 CPU s against 57.4
(-19 %), the phases moved by -0.10 to +0.20 ps, step 3.350 to 3.399 ps, INL 2.972 to 3.001 ps.

The split of a measurement's codes into chains followed KASCADERX_JOBS: a chain's first code
starts from the operating point, the others from the code before, so one job and two gave
different figures (pi_transient_ps 4.065 against 3.879 ps at tt on the light run, and through it
the model's timing margin 0.4802 against 0.4861 UI). pi_meas.CHAINS now fixes the split at two,
the split every sign-off run has used (KASCADERX_JOBS defaults to 2), so the sign-off figures
are those of before and no figure follows the number of cores; a test checks that one, two and
five jobs write the same chains.

Die 1's light run on the ramps (`pi_meas.light` with `deck_draws(mismatch.draws(1), "light")`,
standalone runs of commit 5bd7baf's code, schematic, the three corners side by side with a
matched tt run): no code retried at any corner; step 8.07 / 10.31 / 5.70 ps, INL 9.18 / 8.91 /
8.84 ps, code-change transient 5.21 / 4.55 / 5.78 ps at tt / ss / ff, 123.5 / 129.1 / 123.0 CPU s
(the chains' own); matched at tt: step 3.399 ps, INL 3.001 ps, 78.2 CPU s.
