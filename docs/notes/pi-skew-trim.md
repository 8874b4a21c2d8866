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

**The range that a 0.6 ps step allows.** With 16 codes the range is at most 15 times the largest
step, and the step is largest at ss (the trim's delay goes with the buffer's: ss / tt about 1.34,
ff / tt about 0.82 on the measured tables below). A step of at most 0.6 ps at every corner so caps
the range near 9 ps at ss and 6.7 ps at tt: neither +-4 sigma (+-11 ps) nor +-5 ps can be had
with four bits and that step. The cell takes the step bound and the largest range that it left:
-3.31 / +2.92 ps about the reset code at tt. Of the 8 dies above, 7 fall inside at tt (die 4,
+5.6 ps on clk_buf, needs 2.3 ps more than the lowest code gives). A wider range needs a fifth bit or a
coarser step; the interface fixes four bits.

**The form (cells/clk_trim.sp).** Four inverters in a row, in -> mid -> dl -> n3 -> out, and on dl
a binary bank: bit k an NMOS switch (gate on tsk_k, m = 2^k, 1 fin) to a PMOS gate capacitor (1 fin,
m = 2^k) on vdd. The same cell sits on all four clock nets, ckd, ckd_b and cke tied to code 8, so
the nets keep their delays and loads matched and the data clock its place against the edge clock.
clk_buf's four devices keep their names, so a die's draws on them are the ones they had. Three
forms were tried first (schematic, scratch runs on commit 952bea4's tree with each form in place):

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
   0.413 ps (5.75 ps); 5 fins at 28 nm, the cell's, 0.583 ps (8.28 ps), all at ss with a 2 ps time
   step. Larger units with a stronger pull-up made the steps fall off with the code again (2 + 2
   fins with 7 fins of pull-up: 0.563 to 0.481 ps at ss, sizing deck).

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

| corner | range, ps | largest step, ps | smallest step, ps | code 0 / 15, ps | cke_b skew at code 8, ps | ckd_b skew, ps | CPU s | run |
|---|---|---|---|---|---|---|---|---|
| tt | 6.236 | 0.427 | 0.407 | -3.314 / +2.922 | +0.028 | -0.081 | 99.0 | A |
| ss | 8.330 | 0.568 | 0.549 | -4.439 / +3.891 | +0.020 | -0.099 | 91.1 | B |
| ff | 5.131 | 0.370 | 0.326 | -2.738 / +2.394 | +0.044 | -0.073 | 66.8 | C |

Runs (commit c468773, schematic, KASCADERX_JOBS=2): A `make sim BENCH=pi CORNER=tt`, B `make sim
BENCH=pi CORNER=ss`, C `signoff sim signoff/kascaderx.toml pi --corner ff --out
build/signoff_pi_ff` (bench pi's `skew_trim_range_ps`, `skew_trim_step_ps`, `skew_trim_cpu_s`;
the bench's whole CPU 472.5 / 449.9 / 397.0 s). No code was retried. The same tables came out of
standalone runs of `skew_meas.die_skew_table` on the same tree to the third decimal. The CPU is
over the 60 s a corner first aimed for: the 0.5 ps step costs about three times the 2 ps one (24
to 30 CPU s a corner at 2 ps). The same runs' interpolator figures against docs/results.md
(commit 7e22013's sign-off run): `pi.step_ps` 2.805 / 2.567 / 3.759 ps at tt / ss / ff against
2.873 / 2.438 / 3.773, `pi.inl_ps` 1.953 / 1.518 / 3.209 ps against 1.950 / 1.538 / 3.235.

**Die 1, the sign-off die** (its draws on the light deck, the same scratch script with
`pi_meas.deck_draws(mismatch.draws(1), "light")`, commit c468773's tree, KASCADERX_JOBS=1):

| corner | range, ps | largest step, ps | code 0 / 15, ps | cke_b skew at code 8, ps | ckd_b skew, ps | CPU s |
|---|---|---|---|---|---|---|
| tt | 5.982 | 0.500 (7 -> 8) | -3.225 / +2.757 | -1.874 | -0.280 | 104.0 |
| ss | 7.943 | 0.666 (7 -> 8) | -4.310 / +3.632 | -2.349 | -0.593 | 103.7 |
| ff | 4.944 | 0.426 (7 -> 8) | -2.672 / +2.271 | -2.112 | -0.799 | 105.2 |

Die 1's cke_b sits 1.87 ps early at tt with clk_trim (2.35 ps with clk_buf: the new devices'
draws move it); the trim's code 13 puts it within 0.11 ps at tt, code 15 within 0.16 ps at ff,
and code 13 within 0.27 ps at ss, so die 1 is inside at every corner, close to the end at ff.

*Not met on die 1:* its largest step at ss is 0.666 ps, at the carry 7 -> 8, over the 0.6 ps that
the matched cell keeps (0.568 ps). Cause: the bank's units are one fin each, threshold sigma 30 mV
(kascaderx/mismatch.py), and die 1's draws make bit 0 weigh 0.541 ps against bit 1's 1.019 ps
(1.88 times) and bit 3 4.310 ps (7.97 times), so the carry steps by bit 3 less bits 0 to 2.
*Tried:* units of two fins each (sigma / sqrt(2)) with 7 fins of pull-up at 20 nm (the same
scratch runs, ss, commit 8d513be's tree with that bank): die 1's largest step 0.655 ps, still at
7 -> 8, and matched 0.593 ps with the steps falling from 0.583 to 0.501 ps over the codes, +3.736
ps above the reset code against +3.891: the carry's excess is not the bank's own draws alone, and
the form gave less range for no step. Not taken; the carry step on the die is left open.

**Edges and delay.** One buffer against one clk_trim on the same drive and load (a scratch deck:
each fed from a clk_buf on a 12 ps edge, 3 fF and three clk_buf inputs on its output, its own
supply source; commit c468773's cells, 0.2 ps step):

| corner | clk_buf rise / fall, ps | clk_trim code 0 / 8 / 15 rise, ps | fall, ps | delay clk_buf / code 8, ps |
|---|---|---|---|---|
| tt | 6.69 / 6.92 | 6.20 / 6.26 / 6.31 | 7.02 / 7.26 / 7.50 | 10.22 / 19.04 |
| ss | 9.30 / 9.49 | 8.69 / 8.82 / 8.92 | 9.65 / 9.99 / 10.34 | 13.09 / 25.12 |
| ff | 5.35 / 5.60 | 4.93 / 5.00 / 5.03 | 5.68 / 5.89 / 6.09 | 8.51 / 15.56 |

The rising edge, which the slicers use, is faster than clk_buf's at every code (the wider NMOS
that pulls n3 down); the falling edge is 0.1 to 0.85 ps slower (the bank loads dl's fall too). On
bench pi's next-stage load at tt (run A) ckd rises in 7.665 ps and falls in 8.400 ps, against
8.328 / 8.189 ps with clk_buf (docs/notes/pi-bench-cost.md's run, commit cd9486f's measurement
code). All four nets run 8.8 ps later at tt (code 8 against clk_buf), the same on each, so the
interpolator's table moves as a whole (bench pi's clk_buf_delay_ps, from the data slice's output
to ckd, 21.14 ps at tt, run A).

**Cost.** Current of one cell at 8 GHz (the scratch deck above): tt 77.69 uA at code 8 against
59.84 uA for clk_buf (72.96 / 82.01 uA at codes 0 / 15); ss 69.48 against 53.78 uA; ff 91.12
against 69.54 uA. Four cells add about 72 uA at tt, 50 uW, about 3.1 fJ a bit at 16 Gb/s. The lane
holds 1434 transistors (1386 with clk_buf; 16 a cell against 4), bench pi's chain deck 593 (545).
The lane at tt (`make sim BENCH=lane CORNER=tt`, commit c468773, die 1, trim at code 8, schematic):
energy 0.200928 pJ/bit against 0.19803 (docs/results.md, commit 7e22013's sign-off run), eye 274.24
mVppd / 0.864 UI against 274.73 / 0.864, 0 bit errors in 304 bits, bench CPU 749.1 s (lane
transient 389.6 s, 1.076 CPU s a UI, 11325 rows of waveform written).
