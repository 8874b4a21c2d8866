# Logic flow: what the detailed router spends its time on

Bench `flow` (`flow/flow.py`: the stock ORFS asap7 flow on rx_logic, the read-back at the slow
and fast libraries, the activity replay) took 35 CPU minutes in run R5 (README, 3 to 4 threads),
25 to 27 of them in the detailed router. Runs here in `build/flow_*` of this worktree (not
committed), 2026-12-20/21, each with `/usr/bin/time -v`, on the shared eight-core machine with
four other workers (load average 7 to 9), so a CPU figure moves by some 10 to 20 % from run to
run with the load alone.

## What the logs say (run `flow_base`, commit f3e6a2a, `flow.py --work build/flow_base --cores 2`)

Whole bench 1,210 s of CPU (20.2 minutes: user 1,135 s, system 75 s), 13:05 of wall time. The
steps' own CPU times: synthesis 18 s, floorplan 27 s, placement 73 s, clock tree 32 s, global
route 143 s, detailed route 815 s, the last step 39 s; the logic bench, the replay and the
read-back about 63 s together.

- **Not congested.** Core 1,258.7 um2 at 40 % utilisation (41.9 % at the end, 531 um2 of
  cells), placement density 0.60 (the placer's least feasible 0.44). The global router's final
  report: M2 22.4 %, M3 17.6 %, M4 3.0 %, M5 1.5 %, M6 and M7 0 % of their capacity, no
  overflow on any layer, 17,529 um of wire. Routing layers M2 to M7, clocks M4 to M7.
- **Few iterations.** The detailed router stopped at 0 violations after four iterations:
  889 (4:45 CPU), 94 (3:52), 73 (1:48), 0 (0:31); 10:59 of CPU in its iterations. The first
  iteration's 889 were mostly on M2 (eolKeepOut 330, Recheck 173, EOL 45, short 41), with 107
  metal-spacing and 23 shorts on M1 at the pins. The second iteration costs as much as the
  first: after the first iteration the router routes again each clip that holds a marker
  (OpenROAD's FlexDRWorker skips the others), and the 889 lie all over the core. So the
  router's cost is about two full passes over the layout plus its pin access, not a long tail of
  iterations; the limit of 64 iterations is never near.
- **Pin access twice.** The global route step runs pin access (1:48 CPU) and the detailed router
  runs it again on the repaired netlist (2:18): 4,538 instances, 189 unique, 13,772 pins, 2,636
  groups of abutting cells.
- **Clock trees.** ck2g: 116 sinks, 17 buffers, two buffers deep; ck500m: 430 sinks, 27 buffers,
  three deep; 46 clock nets. Hold: 69 buffers at the clock tree step, 2 more at global route;
  274 repair buffers in all, 4,210 cells (fill and tap left out).
- **The power grid's fixed cuts.** The router's region query held 137,722 V1 shapes beside
  78,005 M1 shapes and under 4,000 on any other layer: the platform's grid joins each of the 132
  M1 rails to the M2 rail drawn over it with a cut at the minimum pitch, 988 cuts a rail, and
  every via that pin access and routing try near a rail is checked against them: the first
  suspect, tried below.

## What was tried (each a whole run, `--cores 2 --activity` with the base run's record unless said)

| run | change | pin access CPU (global / detailed) | iterations: violations (CPU) | detailed route step CPU | bench CPU | figures |
| --- | --- | --- | --- | --- | --- | --- |
| flow_base | none (commit f3e6a2a; logic bench run, no `--activity`) | 1:48 / 2:18 | 889 (4:45), 94 (3:52), 73 (1:48), 0 (0:31) | 815 s | 1,210 s (logic bench included) | the R5 figures |
| flow_m5 | MAX_ROUTING_LAYER M5 (M6, M7 unused) | 1:58 / 2:02 | 834 (3:32), 86 (4:27), 63 (2:17), 9 (0:38), 5, 5, then stubborn tiles | stopped by hand at iteration 6, 5 violations left | - | - |
| flow_pdn | the grid's M1-M2 rail cuts 0.54 um apart, not 0.036 | 1:44 / 1:33 | 889 (3:21), 94 (4:15), 73 (1:41), 0 (0:36) | 707 s | 1,095 s (no logic bench) | the same as base to the last digit |
| flow_pad | flow_pdn and cell padding 1 site (global and detailed placement) | 0:22 / 0:24 | 877 (4:06), 97 (5:24), 51 (1:51), 1 (0:18), 1, 0 (1:19, stubborn tiles) | 824 s | 1,124 s (no logic bench) | setup / hold 0.1129 / 0.0465 ns ss, 0.1788 / 0.0186 ns ff |
| flow_clkm2 | MIN_CLK_ROUTING_LAYER M2 (clocks on M2 to M7, not M4 to M7), commit 94294eb | 1:59 / 2:02 | 903 (4:06), 96 (4:36), then stopped by hand | - | - | - |
| flow_final | flow_pdn's settings again, as signoff runs the bench (commit 18a4a1a, `flow.py --work build/flow_final`, no options) | 1:57 / 1:53 | 889 (3:42), 94 (4:44), 73 (2:17), 0 (0:38) | 816 s | 1,326 s (logic bench included) | the same as base to the last digit |

- The top layer at M5 shrank the first iteration but left the router five violations it could not
  clear in six iterations: not taken.
- Spacing the rail cuts cut the router's V1 region query from 137,722 to 16,018 shapes and left
  the routing alone (the same violation counts at every iteration, the same slack, power and cell
  figures). Its first run (flow_pdn) took 115 s less CPU than the base; its second with the same
  settings (flow_final) took 116 s more. The first iteration was cheaper in both (3:21 and 3:42
  against 4:45), the second dearer in both (4:15 and 4:44 against 3:52). What the change saves
  is inside the spread of two runs of the same settings on this machine, so it was not kept
  (commit ab17a64 puts the platform's grid back).
- Clocks routed from M2 left the first two iterations where they were (903 and 96 violations):
  the clocks' via stacks to M4 are not what the first iteration's markers come from. Not
  taken; the run was stopped after its second iteration.
- Padding every cell by a site cut both pin accesses by a factor of five (no abutting groups to
  resolve: 4,217 groups of one against 2,636), but the router then needed a stubborn-tile
  iteration for its last violation, and its iterations together cost more than the pin access
  saved; the slacks also fell (setup 0.1129 against 0.1176 ns at ss). Not taken.
- Threads: the flow's default was 4 (`flow.py --cores`), and signoff runs it without `--cores`.
  R5's 35 CPU minutes at 3 to 4 threads against 20.2 here at 2, with the same figures, point at
  the thread count for most of the difference; that is inferred from runs on a loaded machine,
  not measured side by side (no run here used more than 2 threads). The default is now 2, the
  cores of CI's machine. This is the one change kept.

## Result

The committed flow is the base run's configuration (flow/config.mk as at f3e6a2a, unchanged)
with two threads by default. Its measurement is run flow_base (the same settings, `--cores 2`
given): 1,210 s, 20.2 CPU minutes, 13:05 of wall time, against R5's 35 CPU minutes (README's
benchmark, 3 to 4 threads). Its figures (layout; OpenROAD timer on the routed, extracted layout;
ss the kit's slow library, ff its fast one; 5 % derate): 0 route violations; setup / hold slack
0.1176 / 0.0483 ns at ss, 0.1789 / 0.0192 ns at ff; derate 5 %; stream clock 0.5 ns, word clock
2.0 ns; 4,210 cells (10,560 instances with fill and tap), 546 registers, 62 tie cells, 531 um2 of
cells in a 1,258.7 um2 core (42 %); power 2.14 / 3.59 mW at ss / ff with the tool's default
activity, 1.35 / 2.25 mW with the trained run's activity, 14,002 of 14,002 pins annotated
(100 %); the logic's energy 0.0844 / 0.1406 pJ/b (0.1338 / 0.2244 at the default activity).
docs/plots/layout.png is drawn from this run's GDS.

## What is left

The aim was 10 CPU minutes for the whole bench; this is not there. What is left is the router's
two full passes (3.5 to 4.5 CPU minutes each here) and the pin access it runs twice (about 2
minutes each). Neither the layer range, nor the clocks' layers, nor the grid's cuts, nor the cell padding, nor (R5's
note flow-constraints.md) a sparser floorplan changed the first iteration's violation count by
much (834 to 903), and the second iteration's cost follows that count. Not tried, for lack of
time: a hold margin below 20 ps (fewer of the 71 hold buffers), the padding with the slack it cost
put back, and any CPU measure steadier than one run on a machine shared with four other workers
(the same settings gave 1,095 and 1,326 s, without and with the logic bench's 60 s or so).

## The planted fault

tests/faults/flow_stream_period.patch applied (`patch -p1`) to a copy of commit ab17a64 (the
committed configuration, `git archive` into build/fault_copy), and the copy's
`flow/flow.py --work build/flow_fault` run as signoff runs it: stream_clock_period_ns = 2.0000
against the row's at most 0.5, so the row flow_stream_clock fails and the fault is caught. Its
other figures: word clock 2.0 ns, 0 route violations, setup / hold 0.1206 / 0.0462 ns at ss and
0.6899 / 0.0180 ns at ff, derate 5 %, 4,206 cells, 100 % of 13,993 pins annotated; 1,375 s of
CPU (22.9 minutes), 14:42 of wall time.

## The AO221 cells and the stubborn-tiles iteration (2026-12-22)

By then bench flow on the configuration of commit 0866504 took 25.7 CPU minutes, 19.7 of them
in the detailed router: its iterations ended at 878 / 134 / 81 / 6 / 6 markers and a
stubborn-tiles iteration (the router's last resort on a few markers it has not cleared) then
took 8.5 CPU minutes and 3.7 GB to clear the last 6, every one of them the M2 end-of-line
keep-out between the wires reaching the adjacent input pins B2, B1 and C of an AO221x1 cell.
AO221x1 and AO221x2 are now on the list of cells not to use (flow/config.mk, commit a917436;
AOI221 takes their place). Bench flow prints the router's iterations from its log since that
commit (droute_iterations, droute_stubborn_iterations, droute_markers_0 ..., each iteration's
count at its end, and droute_iterations_cpu_s; a log it cannot read fails the bench).

Runs (layout, stock ORFS asap7 flow at two threads; `make sim BENCH=flow CORNER=tt` unless said,
its bench_cpu_s; the direct runs are `python -m kascaderx.benchcpu flow/flow.py --work ...` in a
copy of the named commit with only the list of cells changed). "Route step" is 5_2_route's CPU
(user + system), "grt step" 5_1_grt's (global route, its pin access and the timing repair after
it); the iterations' kinds are optimization but for g (guides tiles) and s (stubborn tiles).

| run | logic | cells not used (besides the platform's and DFFHQx4) | cells / registers | markers at each iteration's end (CPU s) | route step / grt step CPU s | setup / hold ss (ns) | setup / hold ff (ns) | bench CPU s |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| flow_ao221, commit a917436 | binary code | AO221x1, AO221x2 | 4,769 / 575 | 827 (168), 99 (202), 50 (90), 4 g (25), 4 g (2), 0 s (106) | 684 / 133 | 0.0780 / 0.0481 | 0.1781 / 0.0193 | 1,001.9 |
| flow_oa211, direct, dae3399 | binary code | and OA211x2 | 4,773 / 575 | 666 (159), 85 (199), 49 (72), 0 g (19) | 536 / 278 | 0.0514 / 0.0514 | 0.1706 / 0.0196 | 996.7 |
| flow_decoded, commit a1e8566 | decoded code (docs/notes/logic-pi-decode.md) | AO221x1, AO221x2 | 4,862 / 595 | 925 (172), 91 (201), 42 (91), 2 g (22), 2 g (2), 0 s (201) | 782 / 124 | 0.1057 / 0.0470 | 0.1783 / 0.0161 | 1,099.5 |
| flow_decoded_oa211, direct, a1e8566 | decoded code | and OA211x2 | 4,850 / 595 | 850 (189), 98 (246), 76 (61), 4 g (20), 4 g (1), 0 s (69) | 684 / 219 | 0.0874 / 0.0505 | 0.1715 / 0.0186 | 1,099.9 |

Every run: 0 violations, derate 5 %, stream clock 0.5 ns and word clock 2.0 ns read back, 100 %
of the activity's pins annotated. The detailed router's own total (its log's last cpu time) was
9:56 in flow_ao221, 7:31 in flow_oa211, 11:31 in flow_decoded and 9:48 in flow_decoded_oa211.

- **AO221 out.** The stubborn iteration fell from 8.5 CPU minutes to 106 s and the detailed
  route from 19.7 CPU minutes to 9:56 by the router's own count (11.4 minutes for the whole route
  step); the bench took 1,002 CPU s (16.7 minutes) against 25.7 minutes, at 0.0780 ns of setup
  slack at ss. Kept.
- **OA211x2 out too** (the cell the remaining markers sat at in an earlier run of the same
  configuration). On the binary-code logic the router then ended after a guides-tiles iteration
  with no stubborn one (2:25 less CPU in the route step), but the timing repair after global
  routing worked harder (86 s against 19 s: 77 endpoints under the 10 ps margin against 72, 37
  cells resized against 13, 6 hold buffers against none), so the bench's CPU was the same
  (996.7 against 1,001.9 s), and setup slack at ss fell from 0.0780 to 0.0514 ns. On the decoded
  logic a stubborn iteration came back anyway (4 markers, 69 s), the bench's CPU was again the
  same (1,099.9 against 1,099.5 s) and setup at ss fell from 0.1057 to 0.0874 ns. Not taken.
- **What the decoded logic's stubborn iteration clears.** A copy of flow_decoded's work folder,
  its detailed route run again with a marker report after every iteration
  (`DETAILED_ROUTE_ARGS="-droute_end_iter 5 -verbose 1 -drc_report_iter_step 1"`, the same 925 /
  91 / 42 / 2 / 2 markers): after iteration 4, an M1 metal spacing between the B input and the
  output of a NAND3x1 cell, and an M3 short between a signal net and VDD over an OA21x2 cell.
  Two ordinary cells of many, not one cell's pin pattern as AO221x1's was: no cell was taken
  out for them. The stubborn iteration is 201 of the bench's 1,099.5 CPU s there.

What is left: the stubborn iteration comes and goes with the placement (0, 69, 106 or 201 CPU s
above), and the two optimization passes (about 3 and 3.5 CPU minutes) with the pin access
(about 1.3 minutes, twice) are the router's fixed cost.
