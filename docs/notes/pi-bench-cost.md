# Interpolator bench: where its CPU goes, and what was cut

Bench `pi` (benches/pi.py, kascaderx/pi_meas.py) took 40 to 60 CPU minutes a corner against an
aim of 15. All figures here are from ngspice on the schematic decks of kascaderx/pi_meas.py
(the lane's load: rx_clocks with bias_gen, four slicers, four demultiplexers), run standalone
with `KASCADERX_JOBS=2` on this machine while other benches shared it.

## Where it went (tt, before)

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

## What was tried, on the first 1.2 ns of chain 0 (tt), against the deck as it stood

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

## The whole bench at tt with behavioural clocks and KLU (not taken)

`build/venv/bin/python benches/pi.py --corner tt --dir build/h_cost/pi_tt_new`, against the run
above (schematic): chains 2040 CPU s (2615 before, -22 %), light 175 s (156; the machine was
busier); step 3.303 ps (3.261), INL 2.964 ps (2.989), spacing 30.707 to 30.762 ps (30.692 to
30.756), code-change peak 8.52 ps (8.41), settling 0.405 ns (0.405), worst settled spread
0.086 ps (0.058), no code retried; ckd's phase moved by 0.17 ps at worst (code 3), 0.035 ps on
average, cke's by 0.17 ps, the light table's by 0.19 ps. Step and INL stayed within 0.1 ps, the
phases did not stay within 0.05 ps, and the settled spread grew towards its 0.1 ps limit: not
taken.

## Taken

KLU alone (`PI_OPTIONS`): the same solution (0.0000 ps on every crossing of the 1.2 ns deck),
about 6 % less CPU. The bench's cost is therefore set by what it measures: 64 codes of six or
seven periods each on a deck of 1708 transistors at 685 time points a ns, about 44 CPU minutes
at tt (2615 s of chains and 156 s of light run, the run above). Reaching 15 would take fewer
devices (the slicers' and demultiplexers' 1221 transistors are the lane's clock load, which
the specification's section 2 asks for), a larger step (0.3 ps of phase at 3 ps) or fewer codes
measured (the quadrant symmetry: the light run's method, which reads 48 of the 64 codes from the
other nets and leaves out their load differences); none is taken.

## ss: the retries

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
