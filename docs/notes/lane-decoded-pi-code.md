# Lane: the interpolator code decoded in the logic (fewer devices a time point)

**Why.** The transistor lane's cost a UI is set by device evaluation at every Newton iteration
of every time point (82 % of the run, docs/notes/lane-cost.md), devices whose inputs never move
included. The two interpolator slices' decoders were such devices: the code is static through a
lane run, yet each slice carried 102 devices to decode it. The page "kascaderx blocks and ports"
lets a code arrive from the logic already decoded where the block's file says why; the slices
now take the decoded word, the 20 current-cell enables of kascaderx/pi_code.py (five one-hot
words of four), which the logic decodes and registers (rtl/pi_decode.sv, on the logic's side).

**Devices by count** (kascaderx/mismatch.py's table of rx_lane, and each deck flattened through
its subcircuits; commit `dae3399` with the binary code against `9c5cf65` with the decoded one):

| what | binary code | decoded | less |
|---|---|---|---|
| one pi_slice | 203 | 101 | 102: 12 code inverters, 24 in the four XOR multiplexers b_j (with their inverters), 6 for the I sign, 60 in the 20 cell enables (a transmission gate and a pull-down each) |
| rx_clocks (two slices, four clk_buf, four div2) | 474 | 270 | 204 |
| rx_lane (the lane deck) | 1590 | 1386 | 204 (12.8 %) |
| bench pi's chain deck (load "next") | 749 | 545 | 27.2 % |
| bench pi's load-check deck (load "lane") | 1525 | 1321 | 13.4 % |
| the light run's deck (load "light") | 493 | 289 | 41.4 % |

rx_lane's instance has 82 nodes instead of 68, rx_clocks' 34 instead of 20, pi_slice's 29
instead of 15 (ngspice reads at most 100 nodes on one instance, so no split is needed). Every
draw of a die is keyed by its device's path, so the draws of the devices that stay are the same
(die 1: all 1386 equal to dae3399's; the 204 that went are all under xck.xpid. and xck.xpie.).

**The same function.** The binary-code cell's own decoder (cells/pi_slice.sp at `dae3399`)
gives exactly pi_code.enables(code): one slice alone, tt, the four clocks held at ck0 = ck90 =
vdd and ck180 = ck270 = 0, 20 uA into ib, each code bit from an ideal DC source; one operating
point a code for the 64 codes in one ngspice deck (`alter` of the six sources, `op`, `print` of
the 20 enable nodes); all 1280 enables at pi_code's levels read at vdd/2, the highest low
4.3 uV and the lowest high 0.6998 V (schematic, ngspice 45; one of the 64 operating points needed
ngspice's source stepping). pi_code.py needed no change.

**Bench pi** (`make sim BENCH=pi CORNER=tt`, then `CORNER=ss`, schematic, ngspice 45; each run of
commit `9c5cf65` started together with the same bench in a worktree of `dae3399`; the dae3399
runs give docs/results.md's figures to the last digit):

| figure | tt binary | tt decoded | ss binary | ss decoded |
|---|---|---|---|---|
| step (ps) | 2.8618 | 2.8733 | 2.4536 | 2.4376 |
| INL (ps) | 1.9483 | 1.9497 | 1.5372 | 1.5376 |
| edge spacing min / max (ps) | 30.511 / 30.750 | 30.521 / 30.752 | 30.384 / 30.537 | 30.371 / 30.564 |
| code-change peak (ps) | 7.4481 | 2.8863 | 6.7624 | 2.9483 |
| code-change settling (ns) | 0.4996 | 0.3824 | 0.5811 | 0.5193 |
| windows (periods, all 64 codes) | 373 | 372 | 426 | 425 |
| codes run again | 0 | 0 | 0 | 0 |
| chain time points (two chains) | 26210 | 26142 | 29814 | 29746 |
| time points a simulated ns | 543.5 | 543.5 | 543.6 | 543.6 |
| chains' CPU (s) | 347.7 | 249.1 (-28.4 %) | 347.7 | 248.3 (-28.6 %) |
| load check's CPU (s) | 82.8 | 74.4 | 72.0 | 61.3 |
| bench_cpu_s | 430.8 | 323.7 (-24.9 %) | 420.0 | 309.9 (-26.2 %) |

Each code's settled phase lies within 0.075 ps of the binary form's on ckd and 0.046 ps on cke
(mean -0.002 to +0.003 ps at tt, -0.002 / -0.005 ps at ss), inside the 0.1 ps to which a code
is settled. The code-change peak falls by more than half: with the binary code the worst changes
were 23 -> 24 and 55 -> 56 (7.45 / 7.43 ps at tt), against 3.39 ps at 7 -> 8 and 3.26 ps at
39 -> 40, which move the same cells; in the first two c_4 is high, so the decoder's multiplexers
pass the low bits' complements, one inverter later than the bits themselves, and its enables do
not all move at once (inferred from where the peaks fall; the decoder's nodes were not saved).
Now every enable that a change moves switches at once, each a 20 ps edge from its source as the
code bits had (the logic's register gives them on one clock edge), and the four changes that move the
weight-8 cell (7 -> 8, 23 -> 24, 39 -> 40, 55 -> 56) are the worst and alike, 2.86 to 2.89 ps at
tt and 2.93 to 2.95 ps at ss (the newly enabled sources charge from vbn). What this leaves out:
the skew between the logic's 20 outputs at a change (the bench switches them together).

At ff (`make sim BENCH=pi CORNER=ff`, the same pair of commits started together): step 3.7733
against 3.7771 ps (both miss the every-corner stretch row's 3 ps, as docs/results.md has it), INL
3.2346 against 3.2241 ps, code-change peak 3.82 against 7.50 ps, settling 0.360 against 0.392 ns,
no code run again, the settled phases within 0.037 ps, 325 against 333 periods of windows and
22946 against 23490 chain time points, bench_cpu_s 272.5 against 379.9 (-28.3 %; chains 205.5
against 297.8 s). Its load check moved from 0.0006 to 0.043 ps (code 32 on ckd, 0.025 ps on
ckd_b), the two runs each settled to the bench's 0.1 ps; at tt and ss the load check stays at
0.0008 and 0.0022 ps.

One chain alone with `rusage all` (bench pi's chain 0, codes 0 to 31, load "next", tt,
standalone run, written by each commit's pi_meas; the two started together): 13003 time points
and 52438 iterations, 1525 circuit equations, 111.6 CPU s (decoded) against 13207 points, 53231
iterations, 1907 equations and 164.3 s (binary): 4.03 iterations a point in both, 8.58 against
12.44 ms a time point (-31 %).

**The light run** (pi_meas.light, codes 0 to 15, load "light", standalone runs, KASCADERX_JOBS=1,
each commit's run started together; its code-change transient is the link model's
pi_transient_ps):

| run | step (ps) | INL (ps) | code-change transient (ps) | settling (ns) | CPU (s) |
|---|---|---|---|---|---|
| tt matched, binary / decoded | 2.8988 / 2.8899 | 1.9940 / 2.0039 | 3.4234 / 3.0799 | 0.4363 / 0.3738 | 84.8 / 49.8 |
| tt die 1, binary / decoded | 3.5126 / 3.5079 | 4.0896 / 4.0741 | 3.8032 / 3.2144 | 0.4223 / 0.3623 | 83.9 / 53.6 |
| ss matched, binary / decoded | 2.4323 / 2.4276 | 1.5621 / 1.5642 | 4.5730 / 3.3726 | 0.5799 / 0.5174 | 72.5 / 42.4 |
| ss die 1, binary / decoded | 4.8004 / 4.7960 | 4.2985 / 4.2923 | 4.3379 / 2.6320 | 0.5656 / 0.3935 | 78.4 / 46.4 |

No code was run again in any of them; die 1's light deck carries 285 draws instead of 489.

**The lane on given codes** (`build/venv/bin/python -m kascaderx.lane --corner tt --codes
boost=1,tde=31,tdo=31,tee=23,teo=42,tfe=39,pi=53`, docs/results.md's tt codes, die 1 as drawn,
362 UI, schematic; commit `9c5cf65` and `dae3399` started together):

| corner | code | bits | errors | eye (mV) | width (UI) | latency (UI) | energy (pJ/b) | ckd phase (ps) | time points | lane_cpu_s | lane_cpu_s_per_ui |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | binary | 304 | 0 | 274.728 | 0.864 | 13.6486 | 0.198033 | 44.4991 | 11325 | 453.4 | 1.2525 |
| tt | decoded | 304 | 0 | 274.728 | 0.864 | 13.6485 | 0.198028 | 44.4978 | 11325 | 382.7 | 1.0571 (-15.6 %) |
| ss | binary | 296 | 0 | 236.359 | 0.864 | 14.3007 | 0.159811 | 49.4828 | 11325 | 388.7 | 1.0737 |
| ss | decoded | 296 | 0 | 236.357 | 0.864 | 14.3007 | 0.159803 | 49.4802 | 11325 | 352.3 | 0.9732 (-9.4 %) |

(ss: `--corner ss --codes boost=1,tde=31,tdo=31,tee=23,teo=41,tfe=39,pi=13`, docs/results.md's ss
codes, the pair started together after the tt pair.) The eye within 0.002 mV, the data clock
within 0.003 ps, the energy 0.003 to 0.005 % lower (the decoders' leakage), the same time points.

The first 100 UI of each tt deck alone (the same deck and `.ic` state, `tran` cut to 6.25 ns,
`rusage all`, CPU by /usr/bin/time; the two started together, twice): the same 3140 time points
and 12934 / 12928 iterations (decoded / binary), 6726 / 7164 circuit equations; 132.2 against
144.1 CPU s (-8.3 %) and 110.5 against 125.9 s (-12.2 %). With the full runs' -15.6 % (tt) and
-9.4 % (ss), the decoded code saves 8 to 16 % of the lane's cost a UI, about its 12.8 % of the
devices; the CPU of
a run moves by several per cent with the machine's load, which is why each pair ran side by side.

**An earlier run of the same change** (on the cells of commit `36f8c18`, since changed; the
lane on the sign-off codes of that time, die 1, 362 UI): the same 11325 time points, the eye
within 0.001 mV and the data clock within 0.002 ps at tt and ss, and 11.5 to 17.6 % less CPU a UI
on the first 100 UI side by side; the present figures above agree with it.

**Bench lane with the logic's decoded word.** Bench lane trains the logic in Icarus, and the
logic that puts out the decoded word (rtl/pi_decode.sv, rx_logic's 20 ports pi_ip_0 .. pi_qm_e)
is built on its own branch: on this branch rx_logic still puts out pi_0 .. pi_5. The bench was
run on a merge of this branch's commit `c9273ba` with that branch's commit `148bc29` (a
throwaway worktree, not committed; the merge had no conflict): `make sim BENCH=lane CORNER=tt`
started together with the same bench on `dae3399`, then `CORNER=ss` alone (schematic, die 1):

| figure | tt dae3399 | tt merged | ss merged (dae3399 in docs/results.md) |
|---|---|---|---|
| trained codes (boost, tde, tdo, tee, teo, tfe, pi) | 1, 31, 31, 23, 42, 39, 53 | the same | 1, 31, 31, 23, 41, 39, 14 (pi 13) |
| bit errors / bits | 0 / 304 | 0 / 304 | 0 / 296 (0 / 296) |
| eye (mV), width (UI) | 274.728, 0.864 | 274.728, 0.864 | 237.834, 0.864 (236.36, 0.864) |
| latency (UI) | 13.6486 | 13.6485 | 14.3179 (14.301) |
| energy (pJ/b) | 0.198033 | 0.198028 | 0.159829 |
| model_pi_transient_ps (die 1's light run) | 3.8032 | 3.2144 | 2.6320 |
| model timing margin (UI) | 0.4949 | 0.5145 | 0.4625 (0.40524) |
| timing margin with noise (UI) | 0.3069 | 0.3265 | 0.2865 (0.22924) |
| model CDR lock (us) | 2.924 | 2.716 | 1.378 (11.418) |
| lane time points | 11325 | 11325 | 11325 |
| lane_cpu_s, lane_cpu_s_per_ui | 383.8, 1.0603 | 334.3, 0.9234 (-12.9 %) | 328.0, 0.9061 |
| bench_cpu_s | 783.6 | 700.4 (-10.6 %) | 671.0 |

The tt pair's transistor figures are the --codes runs' above. The model's figures move with the
light run's smaller code-change transient: at ss the timing margin with noise rises above the
stretch row's 0.25 UI and the CDR's lock at +300 ppm falls from 11.418 to 0.982 us (the model's
run, not a transistor one); at ss the training stopped at interpolator code 14 instead of 13, so
the ss lane's figures are those of another code. ff was not run.
