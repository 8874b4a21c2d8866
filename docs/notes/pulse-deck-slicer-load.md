# Pulse decks: the slicers' input-side load

**What was slow.** Each pulse deck (kascaderx/pulse.py write_deck: transmitter, channel, front end,
four slicers clocked through their clk_buf) carried four whole slicers at the zero-trim code 32:
340 of its 441 transistors. The decks read only the slicer input (the equaliser's output net);
nothing reads the slicers' decisions. Bench lane runs four such decks at each corner for die 1,
bench model four for the matched design (and so the ctle_zero_cap fault's rerun of bench model
at ss).

**Taken: a load of the slicer's own transistors** (cells/slicer_load.sp, `slicer_load in_p in_n
ck cal ib vdd vss`): 35 transistors a slicer against 85, so 241 in a deck against 441.

| part of the cell | devices in the cell | in the load | why |
|---|---|---|---|
| StrongARM core (tail, input pair, cross-coupled pairs, precharge, equalisers) | 13 | 13, as drawn | the nodes the kickback onto the input comes from |
| output inverters | 4 | 4, as drawn (drains on sb_p/sb_n with their wires) | the gate load on so_p/so_n and its gate-drain charge |
| calibration switch and its inverter | 4 | 4, as drawn | the switch's load on in_p/in_n, off (cal low) |
| bias diode | 2 | 2, as drawn | ib_slc ends in four of them, as in the lane |
| trim DAC bit 5 (sources, switches, parks) | 6 | 6, as drawn, gates tied to code 32's levels | one cell a side: nothing to merge |
| trim DAC fixed cell and bits 0..4 | 36 | 6, merged by state | below |
| NOR latch | 8 | dropped | it only holds the decision; it loads sb_p/sb_n, two stages from the input |
| trim code inverters | 12 | dropped | static at code 32; the gates they drove are tied to the same rails |

The merge: at code 32 the fixed cell and bits 0..4 sink 1 + 31 = 32 units from di_p and are
parked on the di_n side. The six sources on di_p become one source of m = 32 (same l = 80 nm,
nfin = 1, diffusion a unit) with one switch of m = 32 at vdd and one park of 6 fins at vss; the
six on di_n one source of m = 32, parked through 6 fins at vdd, with its switch of m = 32 off. So
di_p and di_n keep their 64 units of drain junction and overlap, 32 units of current each, ib
keeps its 64 units of gate, and the sources and switches scale unit for unit, so the merged
source node sits where each cell's did. Its wire is the six nodes' 6 x 0.15 fF.

A die's draws (kascaderx/slicer_load.py load_draws, through pulse.deck_draws): a kept device
carries its own draw under its own name (xsde.nin_p lands on xsde.nin_p); a merged device the
unit-weighted mean of its parts' draws (it holds their summed current to first order); the
latch's and the trim inverters' 20 draws a slicer are dropped by name. slicer_load.check holds the
two files together: every transistor of the cell is kept, merged or dropped, exactly once; a kept
device's line is the cell's but for the tied trim gates; a merged device's multiplier is its
parts' sum. A device added to, removed from or resized in either file fails the pulse runs with
one line, and a draw of a name the cell lacks (or a cell device without its draw) is refused.

It is not a [[cell]] of signoff/kascaderx.toml: no level of the IP instantiates it, it is a bench's
load, as bench pi's clock-pin load of the slicers is. The pulse deck includes it by its path, as
the decks include the levels. The benches keep `slicer` in their cell lists: rx_lane, the slicer
bench and the whole-cell check below run it.

Left as they were: the front end's ac and noise decks (frontend_meas.load_lines, four whole
slicers, clock low). They are shared with bench ctle, whose loads stay unless measured equal, and
they are cheap (at ss on bench model, below: 11.5 CPU s for the four codes' ac, 10.4 for the
noise).

## Measured (schematic, ngspice)

**Die 1 at tt, the four boost codes** (bench lane's pulse runs: die 1's draws, the front end at
the trims its rule finds, 38 / 38 / 39 / 40), a driver of the same calls as bench lane
(frontend_meas.die_frontend_trims, pulse.responses, pulse.load_check; not committed), commit 8ca6e35 against
dae3399, the two side by side, KASCADERX_JOBS = 2 each, on the shared 8-core machine:

| | dae3399 (whole slicers) | 8ca6e35 (slicer_load) |
|---|---|---|
| transistors a deck | 441 | 241 |
| time points a deck (each code) | 6325 | 6325 |
| CPU s, the four codes' runs with their operating-point starts | 229.5 | 136.0 (0.59) |

The largest difference of the waveform between the two, by code 0 / 1 / 2 / 3 (mV): the
slicer-input waveform over the reference window and the pulse 0.050 / 0.052 / 0.051 / 0.059;
over the whole run 0.064 / 0.067 / 0.063 / 0.062; the extracted pulse 0.067 / 0.067 / 0.069 /
0.057, rise 0.059 / 0.059 / 0.059 / 0.054, fall 0.062 / 0.045 / 0.051 / 0.050 (pulse peaks
336.2 / 327.3 / 307.1 / 280.4 mV).

**Bench model at ss** (`make sim BENCH=model CORNER=ss`, commit 468ea62 against dae3399, side
by side):

| | dae3399 | 468ea62 |
|---|---|---|
| bench_cpu_s | 298.1 | 235.3 (0.79) |
| bench_wall_s | 212.8 | 177.3 |
| cpu_pulse_s | 159.6 | 98.5 (0.62) |
| time points a pulse deck | 6325 | 6325 |
| eye_height_mv (row model_eye_height_ss, at least 60) | 240.017 | 240.069 |
| eye_net_mv | 230.199 | 230.250 |
| eye_net_noise_mv | 168.072 | 168.123 |
| pulse_alone_eye_mv | 233.592 | 233.562 |
| eye_width_ui, timing_margin_ui, boost_code, cdr_lock_us | 0.884, 0.55387, 1, 0.97 | the same |

No other figure of the bench moved by more than the eye's 0.052 mV or 0.011 ps (eye_code0..3
+0.027 / +0.052 / +0.010 / +0.004 mV, cdr_tau_ps +0.011 ps; the interpolator's, the slicer's,
the noise's and the budget's figures come from other decks and did not move). The sign-off
results' model column (240.02 mV at ss) is dae3399's figure. The waveforms at ss, by code 0..3 (mV): the slicer input over the reference
window and the pulse 0.026 / 0.030 / 0.030 / 0.029; the pulse 0.039 / 0.039 / 0.037 / 0.036,
rise 0.035, fall at most 0.039.

The pulse decks' own time-step error is 2.6 to 3.8 mV (the pulse at their 2 ps largest step
against a 1 ps run; design note "Link model: what the pulse runs cost, and the cheaper runs that
were tried"): the load moves the waveform by a fiftieth of that.

## The whole-cell check in bench lane

At each corner bench lane runs, at the boost code its model picks, the same deck with four whole
slicers (pulse.write_deck slicers="whole", the die's draws on every device of the cell) from time
0 to the single one's pulse's end, and compares it with the load's run of that code
(pulse.load_check): `lane.pulse_load_error_mv`, the largest difference of the differential
slicer-input waveform over the reference window and the pulse, and `lane.pulse_load_pulse_error_mv`,
of the pulse read from each, beside `lane.pulse_load_bound_mv` = 0.5 mV; the bench stops with one
line when either is over it. The bound is a fifth of the smallest time-step error above and ten
times the largest difference measured. The run stops at the pulse's end: the reference window and
the pulse are all that is compared, and the run of ones and zeros after them would take as long
again.

Its cost and figures, die 1, the corner's picked code (the driver above, the same calls as
bench lane; commit 8ca6e35 at tt, 9d8b1b7 at ss and ff, the same code): 3548 time points (the load's run holds 3547 to the same time), against
6325 for a whole pulse deck;

| corner, code | pulse_load_error_mv | pulse_load_pulse_error_mv | CPU s |
|---|---|---|---|
| tt, 1 | 0.052 | 0.067 | 29.1 (23.5 in bench lane below) |
| ss, 1 | 0.034 | 0.048 | 22.2 |
| ff, 2 | 0.073 | 0.091 | 21.6 |

(the four load decks at ss and ff took 104.8 and 116.6 CPU s in those runs).

**Bench lane at tt** (`make sim BENCH=lane CORNER=tt`, commit 4ab55a9 against dae3399, one after
the other, each beside other runs on the shared machine, so CPU compares roughly):
bit_errors 0 of 304 in both; every row that dae3399 meets is met but the stretch row cdr_lock (below), and pi_step_die misses on both (3.51 ps, pending); the transistor lane's figures are the
same to the last digit (eye_height_mv 274.728, eye_width_ui 0.864, latency_ui 13.6486,
energy_pj_per_bit 0.198033, codes boost 1, tde 31, tdo 31, tee 23, teo 42, tfe 39, pi 53, the
same as the sign-off results' tt column); the model's eye 268.030 against 268.002 mV,
pd_eye_error_pct 2.438 against 2.448, timing_margin_noise_ui 0.30668 against 0.30690,
eye_net_noise_mv 178.517 against 178.490; model_cpu_pulse_s 103.3 against 197.6, with the check's
23.5; bench_cpu_s 788.5 against 825.7 (the transistor lane alone, unchanged, took 448.2 against
407.7 there: the machine's load). pulse_load_error_mv 0.052, pulse_load_pulse_error_mv 0.067 (the
bound 0.5), at code 1.

**What moved: the die's CDR lock at +300 ppm at tt**, model_cdr_lock_us 9.794 us against 2.924
(the stretch row cdr_lock, at most 4 us, so missed at tt where dae3399 meets it; -300 ppm 0.874
us in both). It is not the load: the link model of die 1 at tt run again on the two runs'
pulse responses, the same die blocks otherwise (a driver, not committed, that runs model.measure_and_model's
block runs once and model.link on each set of responses, commit 9d8b1b7), gives 2.924 us on
dae3399's responses and 9.794 on the load's, and on dae3399's responses nudged by amounts below
the load's: a 0.02 mV ripple on the pulse, 10.836 us; 0.05 mV at three phases, 5.632, 13.0
(not locked within the 15 us run) and 10.836; a slow 0.05 mV ripple, 13.0; the pulse scaled by
1 +- 1e-4, 2.924. The lock time at +300 ppm of this die at tt takes any value from 2.9 to over
13 us for changes of the pulse fifty times below the decks' own time-step error, so dae3399's
2.924 us is one draw of that spread, not a margin; the row stays a stretch row that gates
nothing (its pending entry says the cause is not yet established at ss and ff, where it misses
on both commits).

**The ctle_zero_cap fault is still caught** (tests/faults/ctle_zero_cap.patch applied to a copy,
`make sim BENCH=model CORNER=ss`): eye_height_mv 55.301 mV against 60 at commit 4ab55a9
(bench_cpu_s 234.9, cpu_pulse_s 102.0), 55.296 mV at dae3399 (392.5, 231.5).
