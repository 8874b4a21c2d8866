# The edge clock's skew trim: clk_trim on cke_b

**The skew.** cke and cke_b come from the edge slice's complementary outputs, each through its own
buffer, so a die's draws put cke_b off its place half a period (62.5 ps) after cke. The bang-bang
loop then locks with the two edge slicers' samples split about the data's transitions
(docs/notes/die-cdr-lock-plus-300-ppm.md). cke_b's phase less cke's less 62.5 ps (negative:
cke_b early), and ckd_b's against ckd beside it, on dies 1 to 8 at tt, interpolator code 8, light
load, each with its draws (schematic; a scratch script calling `pi_meas.measure(run, folder, [8],
"light", pi_meas.NETS, pi_meas.deck_draws(mismatch.draws(k), "light"))`, standalone runs,
KASCADERX_JOBS=1, commit 952bea4, the clock nets on clk_buf; about 10 CPU s a die):

| die | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| cke_b, ps | -2.35 | +2.25 | +0.50 | +5.60 | +1.43 | -1.35 | -2.06 | -2.07 |
| ckd_b, ps | -0.26 | +1.20 | +4.01 | -0.58 | -0.69 | -3.24 | -0.88 | -2.75 |

cke_b: mean +0.24 ps, sample sigma 2.78 ps over the 8 dies, so +-4 sigma is +-11.1 ps.

**The reach the dies ask for.** The bank is binary about the reset code: 8 steps below code 8
(bit 3 alone) and 7 above (bits 0 to 2), so a die whose cke_b is late (positive skew: it needs
codes below 8) has a step more to draw on than an early one. The cell is sized so that at every
corner the reach on each side covers the largest skew of dies 1 to 8 on that side plus 1 ps. The
latest die is die 4 at every corner, the earliest die 8 or 7 (tables below, on this cell): below
code 8 the reach must cover die 4's skew + 1 ps, above it the earliest die's |skew| + 1 ps, and
with 8 steps against 7 and die 4 two to three times as far off, the side below binds. Of the
corners ff binds: the trim's delay falls from ss to ff about as a die's skew does (ff / ss 0.62
on the matched reach below code 8, 0.65 on die 4's skew), and the fixed 1 ps is the largest
share of the reach there. The first sizing (5 fins of pull-up at 28 nm, 1 + 1 fin units) reached
-3.31 / -4.44 / -2.74 ps at tt / ss / ff, 2.3 ps short of die 4 at tt alone. The step follows
from the reach: about 8 steps must span die 4 + 1 ps at ff, so the matched step at ss is 1.39 ps,
2.45 times the first sizing's 0.568 ps, and over the 1.2 ps at ss that die 4's tt figure alone
asks for (7.19 ps in 8 steps, times the ss / tt step ratio 1.33). A finer step with the same
reach needs a fifth bit; the interface fixes four.

**The form (cells/clk_trim.sp).** Four inverters in a row, in -> mid -> dl -> n3 -> out, and on dl
a binary bank: bit k an NMOS switch (gate on tsk_k, m = 2^k, 2 fins) to a PMOS gate capacitor (2 fins,
m = 2^k) on vdd. The same cell sits on all four clock nets, ckd, ckd_b and cke tied to code 8, so
the nets keep their delays and loads matched and the data clock its place against the edge clock.
clk_buf's four devices keep their names, so a die's draws on them are the ones they had. Three
forms were tried first (schematic, scratch runs on commit 952bea4's tree with each form in place),
and then the step was widened for the dies' reach (item 4):

1. The bank on clk_buf's own middle node (NMOS switch and NMOS capacitor, 1 + 1 fins a unit).
   *Failed:* out's rise went from 7.03 to 8.54 ps over codes 0 to 15 at tt for a range of only
   1.97 ps (a sizing deck: the cell fed from a clk_buf on a 12 ps edge, 3 fF and three clk_buf
   inputs on out); the output stage's input was the slowed node. *Fix:* two restoring inverters
   after the trimmed node (2 + 4 fins a unit: rise 6.79 / 6.81 / 6.83 ps at codes 0 / 8 / 15).
2. That four-inverter form with the bank on the first inverter's node (mid), 2 + 3 fins a unit.
   *Failed:* the first inverter's input is the interpolator's slower edge, and the delay grew
   less than linearly with the load (sizing deck, ss: steps 0.546 ps at code 0 to 0.440 ps at 15;
   0.409 to 0.434 ps with a 2 ps input edge instead), so the largest step reached 0.585 ps at ss
   with a range of 7.28 ps at ss and 5.72 ps at tt, +2.7 ps above the reset code
   (kascaderx/skew_meas.py on rx_clocks, matched, 2 ps time step); die 1 needed about that.
   *Fix:* the bank on the second inverter's node, whose driver takes mid's sharp edge. The edge
   it trims there is dl's rise, so the capacitor is a PMOS on vdd (inverted from 0 V to about
   vdd - |Vtp|, the whole range the NMOS switch passes); the pull-up's drive sets the step.
3. The pull-up at 4 fins, 20 nm: largest step 0.606 ps at ss (range 8.66 ps); 9 fins at 40 nm
   0.413 ps (5.75 ps); 5 fins at 28 nm, the first sizing, 0.583 ps (8.28 ps), all at ss with a
   2 ps time step. Larger units with a stronger pull-up made the steps fall off with the code again (2 + 2
   fins with 7 fins of pull-up: 0.563 to 0.481 ps at ss, sizing deck).
4. The reach (above) with the bank on dl. Each try measured with skew_meas.die_skew_table (a
   scratch script calling it with `pi_meas.deck_draws(mismatch.draws(4), "light")` for die 4, or
   no draws for the matched cell; KASCADERX_JOBS=1, 0.5 ps time step, commit 894b01f's tree with
   the sizes in place). Units of 2 + 2 fins, pull-up 5 fins at 28 nm: matched at ss step 0.965 ps,
   range 13.89 ps; die 4 reached -6.06 / -7.96 / -5.05 ps below code 8 at tt / ss / ff against
   its skew + 1 ps of 7.01 / 9.65 / 6.68 ps, 0.95 / 1.69 / 1.63 ps short. The same units with the pull-up
   at 4 fins, 28 nm: matched at ss step 1.202 ps, range 17.34 ps; die 4 at ff -6.34 against 6.81
   ps. 4 fins at 32 nm: die 4 at ff -6.70 against 6.80 ps, 0.1 ps short. 4 fins at 36 nm, the
   cell's: die 4 at ff -7.07 against 6.78 ps. The steps stay even on the weaker pull-up (largest
   over mean step 1.04 matched at ss, 1.15 on die 4 at ff). The last 10 % came from the pull-up's
   length, which scales the step finely where a fin more or less on the unit or the pull-up moves
   it by 20 to 50 %. 2 + 2 fins a unit also halves the bank's threshold variance against 1 + 1.

**The time step of the measurement.** With pi_meas's 2 ps largest time step the table's steps at
ff read 0.28 to 0.44 ps in a beat of about six codes, and cke_b's rise times moved with them (3.96
to 4.63 ps): the crossings' interpolation between time points about 2 ps apart on 4 ps edges
moved by tenths of a ps as the trim moved the edge against the time points. At 0.5 ps the same
table reads 0.33 to 0.37 ps and the rise 3.62 to 3.72 ps. At 1 ps the ff deck lost its first stop
(the script printed PI_OVERRAN, which parse_windows refuses, so the run failed rather than measure
the start code). skew_meas's chains run at 0.5 ps (TSTEP_PS).

**Measured, matched** (schematic; `kascaderx/skew_meas.py` `die_skew_table`: the 16 codes in
two chains, [0..7] from 15 and [8..15] from 7, each code settled as pi_meas's chains settle the
interpolator codes, interpolator code 8, light load, 0.5 ps time step):

| corner | range, ps | largest step, ps | smallest step, ps | mean step, ps | code 0 / 15, ps | cke_b skew at code 8, ps | ckd_b skew, ps | CPU s | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15.422 | 1.050 | 0.984 | 1.028 | -8.330 / +7.092 | +0.019 | -0.083 | 81.9 | A |
| ss | 20.089 | 1.391 | 1.220 | 1.339 | -11.041 / +9.048 | +0.001 | -0.133 | 87.3 | B |
| ff | 12.731 | 0.865 | 0.822 | 0.849 | -6.857 / +5.874 | +0.014 | -0.073 | 75.6 | C |

Runs (commit 4fc6a13, schematic, KASCADERX_JOBS=2): A `make sim BENCH=pi CORNER=tt`, B `signoff
sim signoff/kascaderx.toml pi --corner ss --out build/signoff_pi_ss`, C the same with `--corner ff
--out build/signoff_pi_ff` (bench pi's `skew_trim_range_ps`, `skew_trim_step_ps`,
`skew_trim_cpu_s`; the bench's whole CPU 513.7 / 515.1 / 409.6 s, tt and ss side by side, then
ff). No code was retried. The largest step is at most 1.04 times the mean at every corner; the
steps fall off a little toward code 15 (1.388 ps at 0 -> 1 to 1.220 ps at 14 -> 15 at ss), where
dl carries the most of the bank. Each chain's log holds one ngspice line "Too many iterations
without convergence" at its first stop, as the first sizing's chains did; the chain goes on from
it, and every code settled. The same runs' interpolator figures against the first sizing's runs
(commit c468773) and docs/results.md (commit 7e22013's sign-off run): `pi.step_ps` 2.855 / 2.455
/ 3.762 ps at tt / ss / ff against 2.805 / 2.567 / 3.759 and 2.873 / 2.438 / 3.773, `pi.inl_ps`
2.031 / 1.520 / 3.237 ps against 1.953 / 1.518 / 3.209 and 1.950 / 1.538 / 3.235 (`pi_step` at ff
is over its 3 ps as it was before the trim).

*The first sizing* (5 fins of pull-up at 28 nm, 1 + 1 fin units; bench pi on commit c468773, the
same commands): range 6.236 / 8.330 / 5.131 ps, largest step 0.427 / 0.568 / 0.370 ps, code 0 /
15 -3.314 / +2.922, -4.439 / +3.891, -2.738 / +2.394 ps at tt / ss / ff.

**The dies on this cell.** cke_b less cke less 62.5 ps at skew code 8, interpolator code 8, light
load, each die with its draws (schematic, commit 4fc6a13's tree, KASCADERX_JOBS=1). Dies 1 and 4
from their whole tables (below, 0.5 ps time step); dies 2, 3 and 5 to 8 from the scratch script
that gave the clk_buf table above (`pi_meas.measure` at the one code, 2 ps time step, 11 to 16
CPU s a die, none retried):

| corner | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | reach needed below / above code 8, ps | reach, matched, ps |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -1.91 | +2.75 | +1.19 | +6.19 | +0.81 | -1.75 | -2.12 | -2.18 | 7.19 / 3.18 | 8.33 / 7.09 |
| ss | -2.48 | +3.87 | +1.53 | +8.94 | +1.44 | -2.27 | -2.57 | -3.33 | 9.94 / 4.33 | 11.04 / 9.05 |
| ff | -2.16 | +2.46 | +1.88 | +5.78 | +1.70 | -2.14 | -2.50 | -1.78 | 6.78 / 3.50 | 6.86 / 5.87 |

The latest die is die 4 at every corner, the earliest die 8 at tt and ss and die 7 at ff. On die 4's
own table the reach below code 8 is 8.65 / 11.55 / 7.07 ps at tt / ss / ff, over the 7.19 / 9.94 /
6.78 ps needed by 1.47 / 1.61 / 0.29 ps; the matched reach at ff is 0.08 ps over (die 4's draws
make its steps a little longer than the matched ones). Above code 8 the margin is 2 ps or
more at every corner.

**Die 1, the sign-off die, and die 4, the latest** (their whole tables: a scratch script calling
`skew_meas.die_skew_table(run, folder, pi_meas.deck_draws(mismatch.draws(k), "light"))`, commit
4fc6a13's tree, KASCADERX_JOBS=1, no code retried; "code" is the skew code whose cke_b skew,
skew at 8 plus the table's entry, is closest to 0, and what is left there):

| die | corner | range, ps | largest step, ps | mean step, ps | largest / mean | code 0 / 15, ps | cke_b skew at code 8, ps | ckd_b skew, ps | code (left, ps) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | tt | 14.684 | 1.140 (7 -> 8) | 0.979 | 1.16 | -8.031 / +6.653 | -1.913 | -0.109 | 10 (-0.005) | 103.0 |
| 1 | ss | 18.896 | 1.446 (7 -> 8) | 1.260 | 1.15 | -10.575 / +8.320 | -2.481 | -0.424 | 10 (+0.009) | 121.3 |
| 1 | ff | 12.222 | 0.918 (7 -> 8) | 0.815 | 1.13 | -6.644 / +5.578 | -2.160 | -0.683 | 11 (+0.264) | 127.3 |
| 4 | tt | 16.259 | 1.246 (3 -> 4) | 1.084 | 1.15 | -8.654 / +7.604 | +6.187 | -0.921 | 2 (-0.317) | 104.2 |
| 4 | ss | 21.504 | 1.671 (3 -> 4) | 1.434 | 1.17 | -11.546 / +9.958 | +8.939 | -1.450 | 2 (+0.280) | 116.7 |
| 4 | ff | 13.319 | 1.020 (3 -> 4) | 0.888 | 1.15 | -7.072 / +6.246 | +5.781 | -0.359 | 1 (-0.407) | 123.2 |

Each die is brought within half its mean step at every corner, and no step on either die is over
1.17 times its mean step (the bound kept: 1.5). Die 1's cke_b sits 1.91 ps early at tt on this
cell (1.87 ps on the first sizing, 2.35 ps with clk_buf: the new devices' draws move it). The
die's own table is longer than the matched one (die 4 at ss 21.50 ps against 20.09): its steps
carry the die's draws on the pull-up and bank as well as the corner.

*Die 1's carry step.* On the first sizing die 1's largest step at ss was 0.666 ps at the carry 7
-> 8, 1.19 times the matched cell's largest (0.568 ps): its one-fin units' draws (threshold sigma
30 mV, kascaderx/mismatch.py) made bit 3 weigh 7.97 times bit 0, and bit 1 1.88 times. A try of
two-fin units on a 7-fin pull-up at 20 nm then (the same scratch runs, ss, commit 8d513be's tree)
left die 1's largest step at 0.655 ps and gave less range. On this cell die 1's carry is still
its largest step (1.446 ps at ss, 1.15 times its mean step, 1.04 times the matched cell's
largest), within the bound of 1.5 times the mean step.

**Edges and delay.** One buffer against one clk_trim on the same drive and load (a scratch deck:
each fed from a clk_buf on a 12 ps edge, 3 fF and three clk_buf inputs on its output, its own
supply source; commit 4fc6a13's cells, 0.2 ps step, about 7 CPU s a corner):

| corner | clk_buf rise / fall, ps | clk_trim code 0 / 8 / 15 rise, ps | fall, ps | delay clk_buf / code 0 / 8 / 15, ps |
|---|---|---|---|---|
| tt | 6.69 / 6.92 | 6.31 / 6.50 / 6.67 | 7.04 / 7.48 / 7.88 | 10.22 / 18.52 / 26.73 / 33.82 |
| ss | 9.30 / 9.49 | 8.90 / 9.26 / 9.64 | 9.67 / 10.29 / 10.85 | 13.09 / 24.70 / 35.63 / 44.58 |
| ff | 5.35 / 5.60 | 5.01 / 5.16 / 5.28 | 5.68 / 6.05 / 6.39 | 8.51 / 14.89 / 21.66 / 27.56 |

The rising edge, which the slicers use, is faster than clk_buf's at every code at tt and ff and up
to code 8 at ss (at code 15, ss, 0.34 ps slower than clk_buf's; the first sizing's was faster at
every code); the falling edge is 0.1 to 1.4 ps slower (the bank
loads dl's fall too). The first sizing's rise at code 0 / 8 / 15 was 6.20 / 6.26 / 6.31 ps at tt
and its code 8 delay 19.04 ps. On bench pi's next-stage load at tt (run A) ckd rises in 7.898 ps
and falls in 8.595 ps (ss 10.888 / 11.457, ff 6.525 / 7.229), against 7.665 / 8.400 ps at tt on
the first sizing and 8.328 / 8.189 ps with clk_buf (docs/notes/pi-bench-cost.md's run, commit
cd9486f's measurement code). All four nets run 16.5 ps later at tt (code 8 against clk_buf; 8.8
ps on the first sizing), the same on each, so the interpolator's table moves as a whole (bench
pi's clk_buf_delay_ps, from the data slice's output to ckd, 28.80 / 38.46 / 23.31 ps at tt / ss
/ ff, runs A to C, against 21.14 ps at tt on the first sizing).

**Cost.** Current of one cell at 8 GHz (the scratch deck above): tt 82.08 uA at code 8 against
59.84 uA for clk_buf (73.63 / 89.67 uA at codes 0 / 15); ss 73.50 against 53.78 uA; ff 96.79
against 69.54 uA. Four cells add about 89 uA at tt, 62 uW, about 3.9 fJ a bit at 16 Gb/s (the
first sizing 77.69 uA a cell at tt, 3.1 fJ a bit). The lane holds 1434 transistors (1386 with
clk_buf; 16 a cell against 4), bench pi's chain deck 593 (545); the sizes do not change the
counts. The lane at tt on the first sizing (`make sim BENCH=lane CORNER=tt`, commit c468773, die
1, trim at code 8, schematic): energy 0.200928 pJ/bit against 0.19803 (docs/results.md, commit
7e22013's sign-off run), eye 274.24 mVppd / 0.864 UI against 274.73 / 0.864, 0 bit errors in 304
bits, bench CPU 749.1 s (lane transient 389.6 s, 1.076 CPU s a UI, 11325 rows of waveform
written). Bench lane has not run on this sizing, whose clock nets run 7.7 ps later at tt than
the first sizing's.

**Later.** The chains run at a 0.75 ps largest step and a drawn chain's lead-in is 1.5 ns: every table
entry within 0.01 ps of the 0.5 ps, 3 ns runs at each corner, with two thirds of the time points or
fewer (docs/notes/ci-cut-dfe-room.md).
