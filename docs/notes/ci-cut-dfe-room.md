# CI cut for the DFE mode's room: what was cut, what it moved, what was tried

**Aim.** The DFE mode (specification, section 11) adds its own transistor lane at ss, the long
channel's block runs and three slicers to CI, and section 10's budget (110 minutes, about 200 CPU
minutes on two cores) must still hold. This work looked for at least 15 CPU minutes in `signoff
run` (every corner, the faults included) on the design of commit 6b77ec8, without dropping a row,
corner, die, seed, bit count or fault and without sharing results between benches.

Every figure here is schematic (ngspice 45 on the hand-written netlists). Unless a row says
otherwise, a comparison ran side by side on this eight-core machine, shared with other work (load
average 10 to 20), so CPU seconds carry that load and compare only within a pair; time points do
not depend on the load. The scratch scripts named below live in this worktree's build/exp/ and are
not committed: `skew_x.py` and `skew_y.py` (skew_meas.run_chains / die_skew_table with the time
step and the drawn lead-in set, matched or die 1, the tables from the run's own waveforms),
`lane_x.py` and `lane_y.py` (`kascaderx.lane --codes` with another largest time step or an extra
option), `pidie_x.py` (pi_meas.die_tables with another drawn lead-in). The base is commit 6b77ec8
(a second worktree of it, for the benches run side by side).

## Where the CPU goes (base, tt)

`signoff sim signoff/kascaderx.toml lane --corner tt` on 6b77ec8: `bench_cpu_s` 993.0, of which
the transistor run 444.3 (362 UI, 11,328 time points, 1.227 CPU s a UI) and die 1's block runs
and model 525: interpolators as drawn 147.8, skew trim table 113.9, pulse runs 109.3, slicers
58.5, the pulse load check 23.6, the link model 13.2 (its lock runs at the reset code among them),
front end ac 12.4, noise 12.0, the lock runs at the trained skew code 8.3, the channel, the
front end's trims and table and the trained slicers 26.3; about 23 s outside these (training in
Icarus, the matched operating point, the script).
`signoff sim ... pi --corner tt`: `bench_cpu_s` 545.3: chains 356.0, load check 93.8, skew trim
table 95.2. `signoff sim ... model --corner ss` (the spec check's run and the planted fault
`ctle_zero_cap`'s): 270.1: pulse runs 123.4, light interpolator run 47.6, slicer 29.2, front end
17.8, the link model 15.6.

## What was cut

**1. Bench lane's lock runs made once** (commit a6efc2a). The link model made the CDR's lock runs
at the skew trim's reset code (8), and after training `model.lock_at_skew` made them again at the
trained code (11 / 11 / 12 at tt / ss / ff in the sign-off run of d3ebbf5), replacing the first
set; bench lane prints only the second. Now bench lane calls the model with `lock=False` and the
runs are made once, at the trained code (at code 8 as well, where training leaves 8). Bench model
keeps its lock runs in the link (its `cdr_lock_us` figures are the reset code's). Figures: the
same runs, so the same figures to the digit (a test checks link(lock=False) followed by
lock_at_skew at the reset code against link's own figures).

**2. The skew trim table's time step 0.75 ps, not 0.5 ps** (commit 52b293b): both bench lane (die
1's table, which the lock runs and training take) and bench pi (`skew_trim_range_ps`,
`skew_trim_step_ps`, matched). Each pair below is skew_y.py at both steps side by side, the rest
of the chain (windows, codes, lead-in) as the bench runs it; "largest entry difference" is the
largest |table(c) at 0.75 ps less table(c) at 0.5 ps| over the 16 codes:

| run | largest entry difference, ps | step, ps (0.75 / 0.5) | range, ps | time points | CPU s | windows |
|---|---|---|---|---|---|---|
| matched, ff | 0.0081 | 0.8644 / 0.8650 | 12.727 / 12.731 | 11,132 / 16,564 | 53.1 / 76.8 | the same |
| die 1, ff | 0.0082 | 0.9139 / 0.9180 | 12.220 / 12.222 | 18,672 / 27,782 | 94.1 / 119.2 | the same |
| die 1, ss | 0.0041 | 1.4461 / 1.4459 | 18.888 / 18.896 | 16,436 / 24,454 | 72.2 / 105.5 | the same |
| matched, tt (against bench pi's base run, not side by side) | 0.0064 | 1.0528 / 1.0500 | 15.419 / 15.422 | - | 68.2 / 95.2 | the same |

cke_b's skew at the reset code moved by 0.003 ps at most, ckd_b's by 0.002 ps. The tolerance
stated for this change: every table entry within 0.01 ps of the 0.5 ps table (a hundredth of a
step of the trim, which is 0.82 to 1.45 ps).

**3. A drawn skew chain's lead-in 1.5 ns, not 3 ns** (commit 45a76d1; bench lane only: bench pi's
chains are matched and keep their 800 ps). A chain with a die's draws starts from the matched
operating point and holds its start code while the die's bias settles; the 3 ns was set for the
interpolator chains, whose slices' bias creeps after an interpolator code change. At the skew
chains' one interpolator code, with every code held until settled as before (die 1, 0.75 ps,
against the 0.5 ps, 3 ns run):

| run | lead-in | largest entry difference, ps | windows, periods | time points | CPU s |
|---|---|---|---|---|---|
| die 1, tt (side by side) | 1.5 ns | 0.0092 | 3 to 4, the same as 3 ns | 12,528 / 24,710 | 69.0 / 128.9 |
| die 1, ss | 1.5 ns | 0.0050 | 3 at every code, the same as 3 ns | 12,356 / 24,454 | 53.6 / 105.5 (not side by side) |
| die 1, ff | 1.5 ns | 0.0083 | 3 to 4, the same as 3 ns | 14,592 / 27,782 | 83.2 / 119.2 (not side by side) |
| die 1, ss (not taken) | 0.8 ns | 0.0085 | codes 0 and 8: 6; the others 4 | 13,890 | 87.4 |

At 0.8 ns the bias still moves when the chain starts (its windows grow and take back what the
lead-in saves); at 1.5 ns nothing moves that the settled test sees.

## The benches whole after the cuts

**Bench lane at tt, side by side** (`signoff sim signoff/kascaderx.toml lane --corner tt` on commit
45a76d1 in this worktree and on 6b77ec8 in a second one, started together, 2026-12-22 22:44, load
average 9 to 19): `bench_cpu_s` 982.6 against 1039.4 (-56.8 s); the skew table 73.2 against
129.6 CPU s, the link model 5.2 against 14.6 (its lock runs gone), the transistor run 386.4
against 390.8 (11,328 time points both; the same deck), every other part within the load's noise.
Every printed figure other than the CPU seconds is the same to the digit: 0 errors in 296 bits,
eye 274.517 mVppd, 0.864 UI, latency 13.6325 UI, energy 0.202094 pJ/bit, the trained codes (tsk
11), model_cdr_lock_us 0.95 (0.922 / 0.95), pi_edge_skew_trimmed_ps -1.89685 (at code 11 the
trimmed worst is cke's, which the trim does not move).

**Bench lane at ff, side by side** (the same commands with `--corner ff`, commit 0ae154e against
6b77ec8, started together at 23:21): `bench_cpu_s` 963.5 against 1035.8 (-72.3 s); the skew
table 68.5 against 119.0 CPU s, the link model 4.6 against 25.2 (at ff its lock runs cost more),
the transistor run 402.9 against 414.2 (11,326 time points both). Every printed figure the same
but one: pi_edge_skew_trimmed_ps 2.39696 against 2.39502 (die 1's table at the trained code 12,
0.002 ps); 0 errors in 304 bits, eye 227.999 mVppd, 0.808 UI, latency 13.2197 UI, energy 0.263975
pJ/bit, the codes (tsk 12, pi 53), model_cdr_lock_us 1.132 (1.132 / 1.064). The stretch rows
pi_step_die and timing_margin_noise stay missed at ff with the same figures (4.23622 ps, 0.16809
UI), as in the sign-off run of d3ebbf5.

**Bench pi at tt** (`signoff sim ... pi --corner tt` on 45a76d1, 23:10, load average about 9,
against the base run on 6b77ec8 at 21:45, load average 10 to 20, not side by side):
`bench_cpu_s` 429.9 against 545.3; the skew table 54.1 against 95.2 CPU s (the chains 298.2
against 356.0 and the load check 77.3 against 93.8 are the same decks: that difference is the
machine's load). skew_trim_range_ps 15.4191 against 15.4218, skew_trim_step_ps 1.0528 against
1.0500, skew_trim_skew_ps 0.0182 against 0.0186, skew_trim_ckd_b_skew_ps -0.0831 against -0.0827;
every table entry within 0.006 ps; cke_b's 10-90 % rise in the comment lines 0.03 to 0.07 ps
longer (its linear reading between time points 0.75 ps apart). Every interpolator figure
(step_ps 2.85471, inl_ps 2.03066, the spacing, the transient, the load check's shift) the same
to the digit.

**The whole run, estimated from these** (not a sign-off run): bench lane 57 s at tt and 72 s at ff
(measured side by side), about 60 s at ss (the skew table's pair at ss, 105.5 against 53.6 CPU s,
and the lock runs' 8 to 9 s); bench pi about 41 s at tt, 24 s at ff (the matched pair above) and
about 30 s at ss; no planted fault reruns either bench. About 285 CPU s, 4.7 CPU minutes, in all.

## Tried and not taken

- **The transistor lane's largest time step at 3 ps** (2 ps now). At tt, side by side with the
  base, on the sign-off run's trained codes (`lane_x.py ... 3e-12 - --corner tt --codes
  boost=1,tde=31,tdo=30,tee=23,teo=42,tfe=39,pi=12,tsk=11`): transient 369.3 against 492.5 CPU s
  (-25 %), 7,559 against 11,328 time points; 0 errors in 296 bits both; eye 274.123 against
  274.517 mVppd, width 0.864 UI both, latency 13.6477 against 13.6325 UI, energy 0.202223 against
  0.202094 pJ/bit, ckd's phase 0.37 ps later. At ss (the sign-off run's ss codes): 0 errors in 296
  bits, eye 236.451 mVppd (docs/results.md: 237.57), width 0.864 UI, latency 14.3177 UI (14.308).
  At ff the transient stopped with "Timestep too small" at 3 ps (at 0.125 ns), at 2.5 ps (at 4.26
  ns), at 3 ps with `itl4=50` (0.125 ns) and at 3 ps with a 3 ps print step (0.205 ns), each time
  naming a node of the channel ladder. The 2 ps step has run every corner and every die of `make
  dies`; a step that fails at one corner is not taken. This was the largest lever found (about 6
  CPU minutes over the three corners were it to hold at ff).
- **The skew table at 1 ps**: the chains lose their stops (PI_OVERRAN) matched at tt and ff and
  with die 1's draws at tt, as docs/notes/pi-skew-trim.md found at ff; 0.75 ps keeps them.
- **The skew table at 2 ps with cubic crossings** (a cubic through the four time points about each
  linear crossing, on the same waveforms): matched at ff the entries lie up to 0.185 ps off the
  0.5 ps table with linear crossings and 0.153 ps with cubic ones (step 0.980 and 0.945 against
  0.865 ps): the error is in the solution at 2 ps, not in reading it; 4,382 time points, 24.9 CPU s.
- **Die 1's interpolator tables with a 1.5 ns drawn lead-in** (3 ns now; `pidie_x.py ss ... 1
  1500` beside `... 1 3000`): 204.4 against 207.3 CPU s, 28,986 against 30,478 time points (the 64
  codes' 353 periods of windows are the cost), step 2.8290 ps both, INL 1.8079 against 1.8131 ps:
  1.4 % for a moved figure; not taken. The windows themselves are the settled test (three
  crossings within 0.09 ps, 5.5 periods a code on average: the first crossing after a change still
  carries the old code), and the time step is that of every interpolator deck (docs/notes/pi-bench-
  cost.md: 0.3 ps of phase at 3 ps).
- Not measured here, each out of this work's reach or against a rule: fewer codes or corners in
  bench pi's load check (section 10); fewer bits in the transistor lane (row `prbs_bits` and
  section 10); the planted fault `ctle_zero_cap` aimed at bench ctle's peaking instead of bench
  model's eye (section 10 names it a fault caught through the model); the slicer bench (its
  cells change for the DFE's threshold DAC).

## What is left

Against the aim of 15 CPU minutes this work cut about 4.7 (estimated from the corner runs above;
a whole sign-off run was not made). The rest of the room would come from the transistor lane (40
to 45 % of bench lane at every corner), where a 3 ps step saved 25 % at tt and held the eye within
1.2 mV at tt and ss but stopped at ff: the next step is to find what fails there (each failure
names a node of the channel ladder, whose series inductors and skin branches have no capacitance
at their inner nodes, so that once the step is cut they leave the matrix nearly singular; what
first cuts the step at ff was not found). Then the interpolator chains' windows (the settled
test, about 5.5 periods a code) and the pulse runs (four boost codes, 109 to 160 CPU s a corner
in bench lane, 123 s in each of bench model's two runs).
