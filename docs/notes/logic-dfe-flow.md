# The logic with the DFE mode through the flow: cells, slack and the route's cost

**Run.** `make flow` (flow/flow.py --work build/flow: the stock ORFS asap7 flow on two threads,
the routed layout read back into the OpenROAD timer at the kit's slow and fast libraries with
flow/rx_logic.sdc's 5 % derate; layout) on the RTL and constraints of commit 1e087d7 and again
on commit 4c56b82 (the window's mean at the freeze, the DFE mode's other parts merged in), against main's figures of
commit 6b77ec8's results (docs/results.md) and the configuration's notes:

| | main (6b77ec8's results) | 1e087d7 | 4c56b82 |
|---|---|---|---|
| cells | 4,769 (flow/config.mk's note, a917436) | 6,741 | 6,877 |
| registers | 569 (docs/notes/logic-cells-budget.md, 5f291a6) | 818 | 829 |
| design area (um2) | 571 (5f291a6) | 856 | 872 |
| tie cells | 62 (a92e10c) | 131 | 131 |
| setup / hold slack, slow library (ns) | 0.0403 / 0.0474 | 0.0961 / 0.0560 | 0.0497 / 0.0515 |
| setup / hold slack, fast library (ns) | 0.1788 / 0.0168 | 0.1758 / 0.0202 | 0.1762 / 0.0174 |
| route violations | 0 | 0 | 0 |
| detailed route's markers by iteration | 827 / 99 / 50 / 4 / 4 / 0 (a917436) | 1,244 / 149 / 99 / 0 | 1,375 / 256 / 132 / 2 / 2 / 0 (a stubborn-tiles iteration, 118 CPU s) |
| power with the trained run's activity, ss / ff (mW) | 1.30 / 2.15 (5f291a6) | 1.81 / 3.00 | 1.74 / 2.89 |
| the flow's steps, CPU s | 1,002 for the bench (a917436); 18.4 CPU minutes (results) | 1,488 (the ORFS steps' logs), 918 of them the detailed router's iterations; 1,360 s of wall time | 1,650, the detailed router's iterations 1,065; 1,563 s of wall time |

Every flow row is met in both runs (derate 5 %, clocks 2 and 0.5 ns read back). The worst setup
endpoint at the slow library was offset_cal's code register (u_cal.code[5]) in the first run,
as before the DFE (the shared reading's selection, popcount and carry to the rule's step; the
selection of the reading is now registered, rx_logic's rd_sel, which took the slicer
register's decode off that path), and pi_decode's enable register (u_pidec.en[16]) in the
second: the two runs' slacks differ by placement and routing more than by the few tens of cells
between them. The worst hold endpoint at the fast library was reg_rdata[14], then rx_regs'
ovr[5]. The power figure is the first
mode's trained activity (the logic bench's ppm_0 record): the DFE's logic (dfe_lms, the error
word) is idle there, so it shows the DFE mode's area and clock load, not its loop running.

**The constraints** (flow/rx_logic.sdc). The error streams x_0..x_3 are launched as d's and e's
are (a demux_1to4 on ck2g's falling edge): they join the streams' input delays. The error word's
holding register hold_x joins the holding registers' two-period crossing (its paths to the
error word as hold_d's to the word). The DFE pins (dfe_en, h, lv, the trims of ne, no, xe) take
the codes' load. A first run of the flow had started before the constraints named the error
streams (the streams and the holding register unconstrained, so the crossing would have been
timed as one ck2g period); it was stopped at the global route and run again with them.

**Cost.** The DFE's logic is some 1,970 to 2,110 cells (41 to 44 %) on 4,769: dfe_lms (its popcount, votes,
sums and clamps, some 770 cells before mapping), rx_regs' eight registers and read-back, the
error word in rx_deser, offset_cal's three trims and its forced halves, train_seq's step and a
fourth state bit, and the pins' selection. The flow's CPU grew by some 400 to 650 s (the ORFS
steps' 1,488 and 1,650 s against the bench's 1,002 s of a917436 and 18.4 minutes in the
results; the machine shared with other runs both times): section
10's budget has to carry it (CI runs this flow once; its planted fault reruns bench sdc, 27.7 CPU
s on this branch: `make sim BENCH=sdc CORNER=tt`, both clocks met). Not reduced here.
