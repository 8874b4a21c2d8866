# The logic with the DFE mode through the flow: cells, slack and the route's cost

**Run.** `make flow` (flow/flow.py --work build/flow: the stock ORFS asap7 flow on two threads,
the routed layout read back into the OpenROAD timer at the kit's slow and fast libraries with
flow/rx_logic.sdc's 5 % derate; layout) on the RTL and constraints of commit 1e087d7, against
main's figures of commit 6b77ec8's results (docs/results.md) and the configuration's notes:

| | main (6b77ec8's results) | the DFE mode's logic (1e087d7) |
|---|---|---|
| cells | 4,769 (flow/config.mk's note, a917436) | 6,741 |
| registers | 569 (docs/notes/logic-cells-budget.md, 5f291a6) | 818 |
| design area (um2) | 571 (5f291a6) | 856 |
| tie cells | 62 (a92e10c) | 131 |
| setup / hold slack, slow library (ns) | 0.0403 / 0.0474 | 0.0961 / 0.0560 |
| setup / hold slack, fast library (ns) | 0.1788 / 0.0168 | 0.1758 / 0.0202 |
| route violations | 0 | 0 |
| detailed route's markers by iteration | 827 / 99 / 50 / 4 / 4 / 0 (a917436) | 1,244 / 149 / 99 / 0 |
| power with the trained run's activity, ss / ff (mW) | 1.30 / 2.15 (5f291a6) | 1.81 / 3.00 |
| the flow's steps, CPU s | 1,002 for the bench (a917436); 18.4 CPU minutes (results) | 1,488 (the ORFS steps' logs), 918 of them the detailed router's iterations; 1,360 s of wall time |

Every flow row is met (derate 5 %, clocks 2 and 0.5 ns read back). The worst setup endpoint at
the slow library is offset_cal's code register (u_cal.code[5]), as before the DFE (the shared
reading's selection, popcount and carry to the rule's step); the selection of the reading is now
registered (rx_logic's rd_sel), which took the slicer register's decode off that path. The worst
hold endpoint at the fast library is reg_rdata[14], as before. The power figure is the first
mode's trained activity (the logic bench's ppm_0 record): the DFE's logic (dfe_lms, the error
word) is idle there, so it shows the DFE mode's area and clock load, not its loop running.

**The constraints** (flow/rx_logic.sdc). The error streams x_0..x_3 are launched as d's and e's
are (a demux_1to4 on ck2g's falling edge): they join the streams' input delays. The error word's
holding register hold_x joins the holding registers' two-period crossing (its paths to the
error word as hold_d's to the word). The DFE pins (dfe_en, h, lv, the trims of ne, no, xe) take
the codes' load. A first run of the flow had started before the constraints named the error
streams (the streams and the holding register unconstrained, so the crossing would have been
timed as one ck2g period); it was stopped at the global route and run again with them.

**Cost.** The DFE's logic is some 1,970 cells (41 %) on 4,769: dfe_lms (its popcount, votes,
sums and clamps, some 770 cells before mapping), rx_regs' eight registers and read-back, the
error word in rx_deser, offset_cal's three trims and its forced halves, train_seq's step and a
fourth state bit, and the pins' selection. The flow's CPU grew by some 400 to 500 s (the ORFS
steps' 1,488 s against the bench's 1,002 s of a917436 and 18.4 minutes in the results): section
10's budget has to carry it (CI runs this flow once; its planted fault reruns bench sdc, 27.7 CPU
s on this branch: `make sim BENCH=sdc CORNER=tt`, both clocks met). Not reduced here.
